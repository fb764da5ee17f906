Design review
=============

The plan was reviewed before any circuit was drawn, and a second set of cases was worked through the
plan and the specification later. A third reading (R13 to R17) took the measured schematic figures
into the plan for the drawn core, the model, the readout and the controller's flow. A review of the
first release and of the plan for the second (R18 to R37) followed; the rows below cover the findings
on margin, the fielded code, the coefficients, the abstract and the documents. Each row gives the
failing case, its severity, the fix taken, and the run or test that covers it. Figures come from the schematic unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The trigger latch holds its state against a starved input stage, so RING_OUT never toggles.
     - High
     - The latch feedback is starved at IRING/2 on both sides, below the input stage at 2 IRING. The
       forward inverter has a full-strength pull-down so that B follows the short high pulse of A at
       100 C and 66 mV, where the first cut missed every toggle.
     - ``make trigger`` (bench trigger at tt, ss_cold, ff_hot and the five crossings, least and most
       IRING): one toggle per ring cycle in every case; on the extracted core, the sens bench toggles
       at every shift and corner. Recorded in doc/design_notes.md
   * - R2
     - The first read after stress at ss_cold with 66 mV reads a bias chain that is still settling.
     - Medium
     - Settle of 2^settle_log2 clk cycles, 256 by default, with the ring enabled only for the last 8.
     - Bench wake at ss_cold, tt and ff_hot with 66 mV: IRING within 0.007 % (ss_cold) to 0.056 %
       (tt) of its value after a 2048-cycle settle, recorded in doc/design_notes.md
   * - R3
     - STRESS returns before the ring domain has seen the gate close, so the count is short.
     - High
     - The controller waits for the synchronised acknowledge, takes the count, raises done, and only
       then drops ring_en and returns to stress.
     - Row count (sensor bench, stress_en high, count against the RING_OUT edges inside the gate) and
       row ctrl_bench (case 2 of benches/tb_lerbti_ctrl.sv)
   * - R4
     - Trim steps lose monotonicity under mismatch with small weak-inversion units.
     - Medium
     - Unit pfet of 1 by 12 um in moderate inversion at IDUT/16, every unit a separate instance.
     - Row trim_monotonic over 20 fixed seeds, with msb_step_lsb printed beside it (sigma 0.22 LSB at
       tt)
   * - R5
     - Gate lengths and counts out of range give false wear.
     - Medium
     - gate_log2 is clamped to 4..12, the counter saturates and flags overflow. lerbti.readout refuses
       overflow, a zero count and a gate outside 16..4096 cycles or not a power of two.
     - Row ctrl_bench (cases 3 and 5); tests/test_readout.py, one case for each refusal
   * - R6
     - The calibration cannot be restored after power-up because cal_count is lost.
     - Medium
     - trim_load loads trim_in and cal_in and sets frozen.
     - Row ctrl_bench (case 1b after power-up, case 7 after a warm reset); tests/test_readout.py
       refuses a record with a cal_count of 0
   * - R7
     - The ring runs at twice the target.
     - High
     - IRING = IDUT x code / 16. Each ring node carries a 1 um MIM beside its drawn wiring, and the
       ring bias diode is 4:5 of each starver, so 9.77 MHz falls at code 32 at tt and 27 C on the
       extracted core (43 at ss_cold, 19 at ff_hot).
     - Bench trim prints code_at_target at each corner and temperature, row trim_range
   * - R8
     - The CI time budget cannot hold with a running ring through every settle.
     - Medium
     - The ring is off during the settle, the sensor bench takes long steps there, each bench sweeps
       inside one ngspice process.
     - Bench times in doc/design_notes.md, wall time printed by .ci/run
   * - R9
     - Each measure power line is over its budget.
     - Low
     - Lower IRING (R7). The power bench prints each branch current beside the total.
     - Row power_measure
   * - R10
     - The counter saturates at the top of the stated ring range.
     - Low
     - Stated range 1 to 15 MHz, saturation with overflow above it.
     - Row ctrl_bench, case 5 (16.5 MHz from the model, 4096-cycle gate)
   * - R11
     - DUT to replica offset reads as a temperature error after a 27 C calibration.
     - Medium
     - DUT and replica are 256 um2 each (256/1 um since the second release, sigma about 0.35 mV from the
       kit's mismatch model), drawn as 16 um fingers in a common-centroid row with a dummy at each end.
     - Row offset_zero (bench offset, 20 fixed seeds: the zero error at 0 and 100 C that the mismatch
       of DUT, replica and mirrors leaves after a 27 C calibration, at most 1.5 mV); row readout_zero
       (model, no mismatch) at every corner
   * - R12
     - The cascode bias leaves the DUT in triode, so the slope falls below the sensitivity row.
     - High
     - The cascode-bias diode is 0.42/8 um against a 16/0.5 um cascode (W/L ratio 1/600).
     - Bench sens prints dut_vds_over_ut at each corner on the extracted core (9.0 at tt, 8.4 at
       ss_cold, 9.0 at ff_hot in the CI run of the second release)
   * - C1
     - A read with a stopped ring (trim code 0) hangs the controller or returns the previous count.
     - High
     - Every wait on the acknowledge is bounded to 16 clk cycles. A gate that was never acknowledged,
       or an acknowledge that never falls, ends the read with count 0 and done.
     - Row ctrl_bench, case 6 (ring_clk held still, also after a good read)
   * - C2
     - After a warm reset the trim code returns to its reset value and reads are converted as wear.
     - High
     - Reset clears frozen and sets trim to 32, so a read before trim_load shows frozen low. The
       system must restore with trim_load after every reset. The conversion refuses a row that is
       unfrozen or whose code differs from the calibration record.
     - Row ctrl_bench, case 7; tests/test_readout.py (frozen 0 and a foreign code refused)
   * - C3
     - A tied-off settle_log2 gives a one-cycle settle, and the ring enable underflows.
     - High
     - settle_log2 is clamped to 8..15, so 0 gives the default 256 cycles.
     - Row ctrl_bench, case 4 (settle_log2 of 0, 6 and 9)
   * - C4
     - The ripple bench runs a fixed code with an assumed slope, so the second-harmonic pulling is
       not exercised at the slow and fast corners.
     - Medium
     - Bench ripple is a command bench that selects the code nearest the target at each corner and
       divides by the slope it measures there.
     - Row ripple at every corner
   * - R13
     - One typical K(T)/K(27 C) in the conversion reads +3.4 mV at ss_cold and -4.0 mV at ff_hot at
       100 C, because the ring's temperature drift at a frozen code depends on the process.
     - High
     - The conversion takes K(T)/K(27 C), n(T) and alpha as smooth functions of the calibrated code,
       fitted at tt, sf and fs only.
     - Row readout_zero at every corner (bench readout prints the calibrated code and the ratio
       that the conversion used); the coefficients come from make coefficients
   * - R14
     - With the core drawn, the benches still include the schematic core, so a layout key changes
       nothing, and the DUT finder stops on two definitions of lerbti_core.
     - High
     - sens, supply and core take lerbti_core from $SIGNOFF_NETLIST alone and refuse a netlist
       without it. Inner nets are probed by a name that follows the netlist's form (xsense.dut_d in
       the schematic, xsense_dut_d once extracted). Benches held on the schematic instantiate
       lerbti_core_wired, which keeps the estimated wire loads apart from the schematic that the
       layout is compared with.
     - tests/test_core.py on the extracted-style netlist tests/cases/extracted_core.spice; the netlist
       of each row is named in the README's results table
   * - R15
     - CI runs past 30 minutes and one extracted sens run past 10 minutes, because every ring run is
       sized for 25 cycles at 0.7 of the target with 30 % margin.
     - Medium
     - Every free ring run ends at the 17th rising edge of RING_OUT (4 to start, 12 whole periods),
       counted by a divider in the bench that stops the transient. Its stop time is only a bound at a
       quarter of the expected frequency.
     - tests/test_core.py (the counter stops a run at a known edge); bench times and the CPU budget
       in doc/design_notes.md; the wall time that .ci/run prints
   * - R16
     - The stock flow stops on CORNERS = slow fast, since the platform defines no slow or fast
       Liberty files, and it has no derate.
     - High
     - flow/run.sh sets SLOW_LIB_FILES and FAST_LIB_FILES, and the SDC applies the 5 % derate.
     - Rows flow_violations, flow_setup_slack and flow_hold_slack (bench flow, each corner timed in
       its own OpenROAD run)
   * - R17
     - One exponential of a single n misses the transistors by 5.6 % at 20 mV, as the DUT leaves
       moderate inversion, and IBIAS in place of the fitted IDUT is 3.6 % low.
     - High
     - The model takes I0(T) from the sense fit and follows the fitted curvature of ln IDUT.
     - Row model_agreement at every corner, with each block's share printed beside freq_error_pct;
       tests/test_model.py checks the fit of the curvature on a known curve
   * - C5
     - The sens bench runs at code 28 at every corner, while a fielded die runs at its calibrated code
       (21 at ff_hot and 38 at ss_cold), so the slope is judged at the wrong current.
     - Medium
     - sens first finds the code nearest the target from three probe runs, as supply and ripple do,
       and sweeps the shift at that code.
     - Row sensitivity, with the code printed beside it at each corner
   * - C6
     - lerbti/bench.py and lerbti/sensor.py import each other, because the command dispatch sits in
       bench.py.
     - Low
     - The dispatch has a module of its own (python3 -m lerbti BENCH).
     - tests/test_bench.py checks that every command of the configuration has a bench
   * - R18
     - DUT and replica of 32/1 um sit near moderate inversion at 100 nA (gm/Id x UT of 0.51 at 27 C
       and 0.61 at 100 C), which leaves offset_zero at 1.49 mV and the stretch row at 1.54 %/mV.
     - Medium
     - DUT and replica at 256/1 um, eight times the W/L and the area, in one common-centroid row of
       16 um fingers with a dummy at each end; the IBIAS and trim mirrors grew to 8/4 um, where the
       offset bench put the rest of the share.
     - Rows sensitivity and offset_zero; bench sens prints dut_gm_over_id_ut (0.63, 0.58 and 0.71 at tt, ss_cold and ff_hot on the extracted core, 0.71 at tt and 100 C); the stretch
       row's figure and the three attempts in doc/design_notes.md
   * - R19
     - The VG, VC and VBP parks are off at 0.15 um in measure mode and leak 1.9 to 2.6 nA each at
       ff_hot, about 1.2 mV of zero error that a calibration cannot remove.
     - Medium
     - Every park that is off in measure mode (XPKN, XPKC, XPKG, and the trim's XPKN and XPKP) is
       0.25 um long.
     - ``make parks`` (bench parks, ff_hot, schematic operating point): 0.013 to 0.062 nA each, against 1.9 to 2.6 nA at 0.15 um; row readout_zero
   * - R20
     - The sens, supply, ripple and core benches judge the code nearest the target at the corner's own
       temperature, which no fielded die uses.
     - Medium
     - Those benches and the model's whole-core runs find the code nearest the target at 27 C with the
       corner's process and supply, then run at the corner's temperature; the stretch row runs at
       tt's 27 C code.
     - Figures fielded_code and fielded_code_temp_c beside each of those rows (35, 41 and 28 on the extracted core)
   * - R21
     - NMOS mirror drains sit 0.3 to 0.45 V from their diodes, and the kit's nfet at L = 4 um moves
       about 9 %/V, so the copies follow VDD and VSTR.
     - Medium
     - Both NMOS mirrors are cascoded from a diode stacked on their input, so each drain sits within
       4 mV of its diode's; the comment on their output resistance was mended.
     - Row supply at every corner on the extracted core (0.78, 0.41 and 0.40 mV at tt, ss_cold and ff_hot against the 1 mV aim)
   * - R22
     - The trim range is judged on the nominal die only, while mismatch moves the code at the target
       by about 3.4 codes (sigma).
     - Medium
     - A row of our own, trim_range_mismatch: 20 fixed-seed samples at ss_cold and ff_hot, at least
       four codes spare, from DC ring currents and two short ring runs for each sample.
     - Row trim_range_mismatch (least 10.8 codes spare at ss_cold and 17.7 at ff_hot)
   * - R25
     - readout_zero at tt is judged on the conversion's own fitting data, since the coefficients
       include tt at 1.8 V.
     - Low
     - ``make coefficients`` takes tt at 1.7 and 1.9 V and sf and fs at 1.7 to 1.9 V, never tt at
       1.8 V; the generated file lists the runs that it used.
     - Row readout_zero at tt; tests/test_character.py fails if the characterisation holds tt at
       1.8 V
   * - R30
     - The macro cannot be placed by a user: no LEF and no pin map.
     - Medium
     - layout/lerbti_core.tcl writes a LEF abstract (pins on their metal, the rest as obstruction),
       which signoff/lerbti_core.toml names; the datasheet gives the pin map.
     - signoff's lef check on lerbti_core
   * - R32
     - The README has no results table and the notes give stale figures.
     - Low
     - The README opens with the IP, its block diagram and its results table; the datasheet and the
       notes take their figures from the last CI run and name it.
     - Read at each release
   * - R37
     - The margin levers give less than planned: a larger ring alpha needs about 2.75 times the
       period, and the DUT and replica are only about half of offset_zero's sigma at 100 C.
     - Medium
     - Each attempt on the stretch row was budgeted against the power, supply and trim rows, and only
       the one that keeps every row stayed; the offset bench prints each matched pair's share.
     - Stretch row sensitivity_hot (printed, 1.85 %/mV on the extracted core) with three attempts in
       doc/design_notes.md; row offset_zero with share_dut_replica, share_ibias_mirror and
       share_trim_mirror
   * - D1
     - The datasheet asked 0.6 V of IBIAS headroom (0.54 V at ss_cold), offset_zero read as a whole
       die's zero error, and signoff/pending omitted unbuilt parts.
     - Medium
     - Narrowed; oxide mode and lifetime fit pending as not built.
     - Read at each release
