# Design notes

Failures met while bringing up the circuits and drawing the core, with their cause and fix, and the runs that are recorded outside CI. Each figure names the bench or deck that made it and the netlist it ran on: the schematic (the five blocks with the estimated wire loads of benches/lerbti_core_wired.spice) or the extracted layout of lerbti_core. Figures of the second release (DUT and replica of 256/1 um, cascoded mirrors) come from `.ci/run` on commit 4f8d1b2 in a clean clone, which ended SIGNOFF PASS for both configurations in 1,146 s of wall time ("the CI run" below), unless a line names another run. Sections that give first-release figures say so.

## Ring load and pull-up length

- With 1.5 by 1.5 um MIM loads and 0.5 um pull-ups the ring ran at 4.6 MHz at code 28 (tt core deck, 27 C), far below the 9.77 MHz target.
- Removing the MIM loads altogether did not make it faster. The nodes then never fell far enough for the next pull-up to win quickly, and the ring dropped into a slow mode near 0.8 MHz with the trigger stuck.
- Fix: pull-ups of 0.42/0.15 um, which trip at a lower source-gate voltage with less gate load, and a MIM load of 1.15 by 1.15 um on every node. The ring then ran at 10.1 MHz at code 28 (same deck).

## Stress power of 10.7 uW

- The first power run gave 10,657 nW in stress mode against the 30 nW row (power bench, tt).
- Cause: the inverter after the trigger latch sat on VDD while its input came from the switched ring rail, which floats in stress. It drew crowbar current all through the stress.
- Fix: that inverter became a NAND with RING_EN, so its pull-down stack is cut whenever the ring is off. The stress power fell to 6.2 nW (power bench, tt).

## Trim DC sweep returned picoamps at random codes

- The trim bench's operating points gave 20 pA to 30 nA at codes where 30 to 400 nA was expected, and ngspice reported a singular matrix.
- Cause: the 20 fF wire load of RING_OUT had been written as a series capacitor to the clock pin, so the pin had no DC path and every operating point fell back to gmin stepping.
- Fix: the wire is a shunt capacitor on RING_OUT, which drives the clock buffer directly.

## Trim LSB step of 0.5 LSB at 100 C

- At tt and 100 C the least step was 0.50 LSB and the code-0 current 30 nA (trim bench, first cut).
- Cause: the branch switches were 0.15 um long. An open branch leaked about 3 nA from its units at VDD into the ring bias node, so each bit was worth less than its units.
- Fix: 1 um switches. The least step became 0.97 LSB at 0, 27 and 100 C (trim bench, tt).

## Trigger missed toggles at 100 C and at ff_hot

- At tt, 100 C and 66 mV the ring ran at 4 MHz but RING_OUT stayed high (sens bench at tt and 100 C, last shift). The latch output B had a pull-down starved at IRING and could not follow the short high pulse of A.
- At ff_hot the ring nodes swing only from 1.9 V down to about 1.05 V, because each node falls for just one stage delay before its input returns. A trigger whose stages switch near mid-rail never toggled (supply and ripple benches at ff_hot, first cut).
- Fix: every trigger stage now trips one PMOS source-gate voltage below VDD, as a ring stage does. The input stage has a pull-up four times a ring pull-up against a 3 IRING starver, the forward inverter has a full pull-up against a 2 IRING starver, and the latch feedback stays at IRING/2. A and B then swing rail to rail at ff_hot and at tt with 100 C and 66 mV (core deck at each).

## Frequency scatter from the time step

- Single ring periods scattered by up to 90 % with a 4 ns step ceiling, and by 1.5 % with 1 ns, against 0.01 % with 0.5 ns (tt core deck, code 28).
- Fix: every frequency measurement of the core benches runs with a 0.5 ns step.
- The sensor bench cannot afford that step through its 256 us settle, so it runs with a 100 ns ceiling and single periods in the gate scatter by about 3 % (sensor bench, tt). The count is taken over the whole gate, and the count row compares it with the RING_OUT edges of the same waveform. A train of source breakpoints was tried to hold the step near the ring, but a pulse with zero width sets no breakpoints in ngspice and one with a width makes the step ten times finer than needed.

## Bench faults

- The bias generator of the first benches had a PMOS from VDD straight onto the IBIAS line, which fed 7.8 uA into the core and ran the ring at 180 MHz (power bench). It was removed, so IBIAS comes from a 1:1 PMOS mirror through a series switch.
- ngspice's notes on stderr landed inside printed values when both streams shared one file, which lost one code of the trim sweep. The measurement package now keeps the two streams apart.
- ngspice's Icarus link holds each d_cosim port in one 32-bit word, so cal_in and cal_count do not cross into the analog benches. The Icarus testbench covers both.

## Trim MSB step sigma of 0.28 LSB

- With units of 1 by 8 um the step from code 31 to 32 had a sigma of 0.28 LSB over the 20 fixed seeds (trim bench, tt), above the 0.25 LSB that keeps a negative step near 4 sigma.
- Fix: units of 1 by 12 um. The sigma fell to 0.22 LSB and the least step over the 20 samples to 0.53 LSB (trim bench, tt). VBP then carries about 13 pF of gate capacitance, which slews at 4 IDUT and still settles inside the 256 us default (see the wake run below).

## Drawn ring ran at 61 % of the schematic

- The first drawing of the ring row kept a 1.15 um MIM on every stage node. Its node wiring (equal metal2 tracks in the folded stage order 0 4 1 3 2, the MIM's via stack and plate edge) extracted at 2.5 to 2.8 fF a node and 3.25 fF at the tap, so the drawn ring ran at 61 % of the schematic's frequency at the same bias (ring row alone, extracted, 60 nA into VBN at tt: 2.34 against 3.86 MHz). The code at the target would have moved from 30 to about 45 at tt and past 60 at ss_cold.
- Taking the node MIMs out, so that the wiring alone loads each node, put the target at code 16 at tt and 10 at ff_hot (core bench, extracted). The sens bench at ff_hot then failed at 60 and 66 mV: RING_OUT stayed high (extracted). The ring node capacitance had halved while the trigger's node B kept its 2.7 fF of wiring, so its pull-down of 2 IRING took B only down to 0.92 V within half a ring period, short of the output gate's threshold. The wired schematic, which has no wiring inside the trigger, still toggled, so the trigger bench on the schematic did not show it.
- Fix: the least MIM that the rules allow (1 by 1 um, capm.1) on every stage node beside its wiring, and the ring bias diode at 4:5 of each starver (0.8 um against 1 um wide, both 2 um long), so that the ring and the trigger run at 1.25 IRING. The target then falls at code 32 at tt, 43 at ss_cold and 19 at ff_hot, and RING_OUT toggles at every shift of the sens bench at every corner (core and sens benches, extracted). The stage nodes became ports of lerbti_ring, so that the wired schematic carries their extracted wire loads of 2.5 to 3.2 fF.

## Instances left in place by the layout script

- The first layout script moved each placed instance with Magic's `move by`, which does nothing when one of the two offsets is zero. Two MIMs of the sense row stayed at the wrong place until the row measured and moved them again. Fix: the script moves an instance one axis at a time.

## Ripple figure moved with the edge counter

- The ripple figure at ff_hot went from 0.45 to 0.67 mV with no circuit change when the bench gained the XSPICE edge counter (schematic, with the MIMs of 1.15 um). ngspice reduces trtol to 1 once a circuit holds XSPICE devices, so the time steps changed. Both figures are well inside the 2 mV row, and every later figure is taken with the counter in place.

## Offset of the bias chain over temperature

- The offset bench takes ln(IRING/IBIAS) at code 32 at 27, 0 and 100 C for each mismatch sample, and again for the same circuit with the kit's MC_MM_SWITCH at 0, and converts the difference in its drift from 27 C to millivolts at the local slope of each temperature (schematic, tt). The nominal drift is the model's to carry, so only the difference counts against the 1.5 mV budget of this term.
- A first try switched the mismatch off inside the sample's own ngspice run (alterparam mismatch_factor = 0 and reset). The currents then still differed from the nominal run by up to 3.4 %, so the nominal runs as a second ngspice process with the switch at 0 in its header.
- In this kit mismatch enters each pfet_01v8 and nfet_01v8 only through its delvto. The sample run therefore prints the delvto of every device of the three matched groups, and the nominal run repeats its sweep once for each group with that group's devices set to the sample's values. A group's share is its drift less the nominal drift, and the three shares add up to the total within about 0.04 mV.
- First release (32/1 um pair, uncascoded 2/4 um mirrors): sigma 0.49 mV at 100 C, worst 1.49 mV against 1.5, and a nominal drift of -0.98 mV at 100 C.
- Second release, the CI run (20 samples): worst 0.34 mV, sigma 0.19 mV at 100 C and 0.08 mV at 0 C, nominal drift -0.18 mV at 100 C and +0.08 mV at 0 C. The cascodes took most of the nominal drift away, since the mirror outputs no longer sit at a drain voltage that moves with temperature.
- Shares at 100 C (sigma over the 20 samples): DUT and replica 0.035 mV, IBIAS mirror 0.16 mV, trim NMOS mirror 0.13 mV. The pair is now the least of the three, so any further area belongs in the IBIAS mirror first, then the trim mirror.

## Extracted core against its schematic (first release)

These figures are of the first release and were not repeated in full for the second. The same benches on the extracted core (the whole `signoff run`) and on the bare schematic of lerbti_core, which has neither the drawn wiring nor the estimated wire loads (`signoff sim --schematic`). The wiring slows the ring, so the code at the target rises, and the slopes and supply errors move by less than 0.1 %/mV and 0.5 mV.

| Figure | Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| code at the target | extracted | 32 | 43 | 19 |
| code at the target | schematic | 17 | 23 | 8 |
| sensitivity, least slope (%/mV) | extracted | 1.68 | 1.68 | 1.48 |
| sensitivity, least slope (%/mV) | schematic | 1.65 | 1.70 | 1.48 |
| supply error (mV) | extracted | 0.62 | 1.04 | 1.36 |
| supply error (mV) | schematic | 0.94 | 0.52 | 1.45 |
| core_function slope (%/mV) | extracted | 1.69 | 1.70 | 1.51 |
| core_function slope (%/mV) | schematic | 1.67 | 1.73 | 1.50 |

## Stress power at the fast hot crossings

- At ff, 1.9 V and 100 C (res and cap high) the core drew 622 nW in stress mode at code 32, and 394 nW at ff, 1.7 V, 100 C, against 2.7 nW at tt (power deck, make crossings). The limit of 30 nW is the specification's at typical, but twenty times it at a corner inside the operating range was not acceptable.
- Cause: five kinds of minimum-length pfets held off with the whole rail across them. With a 0 V source in series with every terminal of every device (a copy of the power deck, stress mode, averaged over 30 to 40 us), the trigger's output pull-up XOP gave 95 nA, the stress inverters of the mux, the sense block and the trim gave 56 nA each, and each trim driver whose bit is set gave 56 nA more. The kit's pfet_01v8 at L = 0.15 um leaks 66 to 76 nA/um when off at ff and 100 C, against 3 nA/um at 0.18 um, 0.016 nA/um at 0.25 um and 0.07 nA/um for an nfet at 0.15 um. No gate floated and every park level was right. At code 63 the same core drew 1,158 nW.
- Fix: the 11 pfets that stay off through the stress (XINVP of mux, sense and trim, XTIP0 to XTIP5, XTG1P and the trigger's XOP) are 0.25 um long, with the same widths. In the layout each gate grows by 0.1 um, the trim drivers' straps cover their whole contact columns, and XOP grows towards its output. On the schematic copy this gave 14.3 nW at ff, 1.9 V, 100 C and 0.35 nW at tt, with the ring at code 32 unchanged (9.7648 against 9.7653 MHz, 0.5 ns step). What remains at ff is the ring header's off current into the starvers while VBN decays after measure mode.

## Model parameters that Icarus would not read

- The first model read its parameter file with a case statement on a string, which Icarus compiles but runs as a width mismatch (VVP ERROR on every line), and the bench found no frequency. The names are now compared in an if chain.
- A typed string parameter (parameter string PARAMS) cannot be overridden at an instance in Icarus 13 ("Unable to bind variable"), which stopped the controller bench with three parameter sets. PARAMS is untyped, and +lerbti_params=FILE overrides it at run time.
- $isunknown of a concatenation returns 1 in Icarus 13 even when every bit is known, so the first reset test failed on a clean reset. The reset test takes the reduction XOR of all outputs, which is unknown when any bit is.
- The model worked out exp and ln on every half period, and the controller bench took 120 s with three model instances toggling at once. The frequency is now worked out only when an input moves, and only the selected instance sees ring_en, so the bench takes 7 s.

## Model against the drawn core

The model bench fits the parameters from block simulations at the corner and compares the model in Icarus with the extracted core at 0.5 ns, at the fielded code (the code nearest the target at 27 C). Each block's share is its part of ln(f_model / f_core), taken from the core's own IDUT and IRING (the currents of the trim input diode and the ring bias diode at the operating point before the ring starts).

- The worst error in the CI run is 2.22 % (ss_cold, 66 mV), against 4 %, and 1.02 % at tt and 0.95 % at ff_hot. The ring's share is 0.2 to 2.4 %, because the schematic ring with estimated wire loads runs a little faster than the drawn one, and the sense and trim shares stay within 0.8 %.
- One exponential with the sense block's I0 would miss by more. The fitted curvature of ln IDUT is 24e-6 /mV2 at 27 C, about 0.13 of the slope at 66 mV, as the DUT goes deeper into weak inversion with the shift.
- The ring's power law is fitted over 0.2 to 1.4 of the current at the target, which covers 0 to 66 mV at the calibrated code. Its worst residual there is 0.54 % (ss_cold).

## Controller flow

Traps met with the stock flow on sky130hd, each fixed in flow/:

- The flow erases SDC_FILE before clock tree synthesis, so the config exports the SDC path again as LERBTI_SDC for the post-CTS hook and the timing script.
- ABC reads the SDC's first period as picoseconds (1000 ns would become 1 ns), so the config sets ABC_CLOCK_PERIOD_IN_PS to the ring clock's 62,500.
- The port budgets follow the built tree. SKIP_CTS_REPAIR_TIMING is set, and the post-CTS hook marks the tree as built, reads the SDC again, repairs timing and legalises.
- The flow's final report merges the slow and fast corners into one worst figure, so the bench times each corner in its own OpenROAD run with its own Liberty (flow/timing.tcl).
- This flow has no metric for unrouted nets, so flow/timing.tcl counts the signal nets of two or more pins that have no wire.
- conb_1 is padded one site on each side before every legalisation. The present netlist holds no conb_1, so this guard has not been exercised.

## DUT, replica and mirrors for the second release

The first release left little margin in the offset row of our own (1.49 mV against 1.5) and missed the stretch row (1.54 %/mV at 100 C), both because the 32/1 um DUT and replica sat near moderate inversion at 100 nA. Its NMOS mirrors also ran with drains 0.3 to 0.45 V away from their diodes, so the copies followed VDD and VSTR, and the three parks that are off in measure mode were 0.15 um long. We changed the following, each with its reason beside the device in the netlist.

- DUT and replica at 256/1 um, eight times the first release's W/L and area, drawn as 16 fingers of 16 um each in one common-centroid row (A B B A, a dummy at each end, one well on VSTR). gm/Id x UT at 100 nA is 0.635 at 27 C and 0.708 at 100 C by a single-device kit sweep (0.509 and 0.611 for 32/1, 0.594 and 0.681 for 128/1). The cascodes and the cascode-bias diode keep their sizes, since the DUT's |Vds| is set by their ratio alone.
- The IBIAS mirror and the trim's NMOS mirror are cascoded. A diode stacked on each input diode (XMNBC, XMNDC, 4/1 um in weak inversion) biases a cascode on each output (XMNRC, XMNCC, XMNMC0 to XMNMC3) at the same current density, so each mirror drain sits within 4 mV of its diode's drain at every corner (DC operating point of the wired schematic). The mirror devices grew from 2/4 to 8/4 um, four times the area and a gate voltage 40 to 50 mV lower, which leaves the cascodes in saturation at ss_cold with 0.10 V (VC) and 0.18 V (VBP) to spare.
- The comment on the mirrors' output resistance was wrong: the kit's nfet_01v8 at L = 4 um moves about 9 %/V with its drain, not below 1 %/V. The cascodes are the fix.
- Every park that is off in measure mode (XPKN, XPKC and XPKG of the sense block, XPKN and XPKP of the trim block) is 0.25 um long.
- The sense block's measure inverter drove only the IBIAS switch, which is now a pfet gated by STRESS, so the inverter was removed.

## IBIAS input collapsed at ss_cold

- With the cascode diode stacked under the old nfet input switch, IBIAS rose to the bench generator's compliance at ss_cold and IDUT fell from 99 to 16 nA (DC operating point, wired schematic, ss, 1.7 V, 0 C). The nfet switch, with its source on the stack at about 1.15 V and its gate at VDD, had too little gate drive at ss and 0 C.
- Fix: the switch is a pfet (1/0.25 um, gate STRESS, body VSTR), on at a source-gate voltage of the whole IBIAS pin voltage. IBIAS then sits at 0.89 V (ff_hot), 1.07 V (tt) and 1.16 V (ss_cold), which the datasheet states as the compliance the system's source must give.

## Layout of the new devices

- LVS first failed on the trim's park pfet XPKP, drawn apart from the other parks and left at 0.15 um. It is 0.25 um long now.
- Magic reported a metal1 notch (m1.2) at the trim's XPKN after it grew to 0.25 um, because its straps covered only part of the wider contact strips, and via1 enclosure errors (via.4a and via.5a, 81 places) on the 0.23 um contact strips of the new trim mirror fingers. The straps now cover the whole strips, and each such via1 sits on a metal1 pad of its own.
- With longer DUT fingers the feed of VG's MIM and the VSTR bus moved 10.1 um apart, too far for the MIM's bottom plate to reach both; the plate now drops to VSTR through its own metal2 stub off the left spine.
- With 16 um fingers, the VSTR tap above the pair was placed at a fixed height and landed on the buses (licon, poly and n-well spacing errors in both decks). Its height now follows the fingers' top.

## Rows at the fielded code

A fielded die keeps the code that its 27 C calibration found. The sens, supply, ripple and core benches and the model's whole-core runs therefore probe the ring at 27 C with the corner's process and supply, take the code nearest the target there, and then run at the corner's own temperature. Each prints fielded_code and fielded_code_temp_c. In the CI run the code is 35 at tt, 41 at ss_cold and 28 at ff_hot on the extracted core (34, 41 and 28 on the wired schematic of the ripple bench), where the code nearest the target at the corner's own temperature would be 34, 44 and 21 (trim bench, wired schematic). The stretch row runs at tt's 27 C code, 35.

## Supply error with cascoded mirrors

- The CI run gives 0.78 mV at tt (1.7 V), 0.41 mV at ss_cold and 0.40 mV at ff_hot on the extracted core at the fielded code, against 0.60, 1.06 and 1.36 mV in the first release. Every corner is inside the 1 mV that we aimed for.
- With the mirrors cascoded, IRING moves only 0.3 % for 0.1 V of VDD and VSTR at ss_cold (DC operating point, wired schematic), so what remains is the ring's own supply coefficient. The ring and trigger alone, with their estimated wire loads and 150 nA into the ring's diode at ss and 0 C, run 1.6 % slower at 1.9 V than at 1.8 V. In the first release the uncascoded mirror copies rose with VDD by about 9 %/V of their drain move, which offset part of it.

## Trim range under mismatch

The row trim_range_mismatch runs 20 fixed-seed samples at ss_cold and ff_hot. Each sample is one ngspice process: the DC ring current at nine codes, a short ring run at code 32 (2 periods skipped, 6 measured), and a second short run at a code that the first predicts just beyond the target, so that the two bracket it. The code at the target comes from a log-log interpolation of frequency against ring current between the two runs and a lookup of that current in the code table. On the same seeds it agreed with `make mismatch` within 0.3 codes. In the CI run the code at the target is 44.7 with a sigma of 4.1 codes at ss_cold (0 C) and 21.0 with a sigma of 1.8 at ff_hot (100 C); the least spare is 10.8 codes (ss_cold, sample 15) against the four the row asks.

## Park leakage

`make parks` (bench parks, ff_hot, schematic operating point in measure mode at code 32) gives 0.013 nA in the sense block's XPKN, 0.062 nA in XPKC, 0.051 nA in XPKG, 0.013 nA in the trim block's XPKN and 0.057 nA in XPKP. The 0.15 um parks of the first release leaked 1.9 to 2.6 nA each there.

## Settling after stress with the larger pair

The 256/1 um pair puts about four times the first release's gate capacitance on VG and DUT_GATE. `make wake` (ss_cold, 66 mV, wired schematic, code 32): after stress, the default settle of 256 cycles gives an IRING of 33.213 nA against 33.216 nA after 2048 cycles (0.010 %), and the 16-cycle counts agree (24 and 24).

## Stretch row: three attempts

The local slope is alpha (gm/Id) of the DUT, so 2 %/mV at 100 C needs alpha x (gm/Id x UT) of at least 0.64. With the DUT and replica at 128/1 um (gm/Id x UT of 0.681 at 100 C) and alpha of 0.835 at 100 C, the row read 1.78 %/mV on the extracted core (sens bench, tt at 100 C, tt's 27 C code 35), and 1.78 %/mV on the bare schematic of lerbti_core. Each attempt below was first run on the bare schematic (`signoff sim --schematic`, sens at tt and tt at 100 C, the code nearest the target at 100 C) and budgeted against the power, supply and trim rows before any layout was changed.

| Attempt | Idea | Stretch figure (schematic) | Cost | Kept |
|---|---|---|---|---|
| 1 | DUT and replica at 256/1 um, a lower current density (gm/Id x UT 0.708 at 100 C) | 1.85 %/mV | pair gate area 512 um2 (256 um2 at 128/1) and a sense row 8 um taller; measure power 5.38 uW unchanged (power deck, tt); least spare codes 19.2 unchanged (trim bench, wired schematic); supply error 0.80, 1.16 and 0.56 mV against 0.85, 1.25 and 0.59 (tt, ss_cold, ff_hot) | yes |
| 2 | Ring pull-ups 0.3 um long in place of 0.15, which deepens the trip point and raises alpha | 1.85 %/mV (on the 128/1 pair) | the code at the target rises by about 64 %: least spare codes 8.0 at ss_cold and 0 C (trim bench, wired schematic, code 55) against 19.2, which leaves fewer than four codes for a sample one sigma above the mean (the sigma at ss_cold is 4.1 codes in the CI run of trim_range_mismatch), so that row would fail; measure power 4.62 uW at code 32 and about 6.3 uW at its target code; supply error 1.40, 0.36 and 0.39 mV | no |
| 3 | Both: 256/1 pair and 0.3 um pull-ups | 1.92 %/mV | the trim cost of attempt 2 | no |

Attempt 1 keeps every row and stays. On the extracted core it gives 1.85 %/mV at tt and 100 C. Attempts 2 and 3 would also need a larger trim mirror ratio, which raises the ring and trigger current at every code. Even the best of the three stays below 2 %/mV, as the plan's analysis expected: with gm/Id x UT at 0.71, alpha would have to reach 0.90 at 100 C against 0.84, and the longer period that a larger alpha brings runs into the trim and power rows. The stretch row therefore stays missed on this chain; a translinear stage that squares the DUT's current ratio is the next architecture to consider.

## Bench times and CPU budget

Every free ring run ends at the 17th rising edge of RING_OUT (4 to start, 12 whole periods to measure), counted by an XSPICE divider in the bench that stops the transient, so no run is sized for a frequency it may not reach. The times below are the wall times of each run in the whole `signoff run` of both configurations, with eight runs sharing the eight cores as in CI. Each run is one single-threaded ngspice process, so its wall time is also its CPU time.

| Bench | Runs in CI | CPU seconds in CI | Longest run | Netlist | What one run holds |
|---|---|---|---|---|---|
| sensor | 3 | 752 | 297 s (ff_hot) | schematic | two reads of 8 + 16 us through d_cosim |
| sens | 4 | 1,140 | 346 s (ss_cold) | extracted | three probe runs at 27 C, then twelve shifts |
| supply | 3 | 289 | 111 s (ss_cold) | extracted | three probe runs at 27 C, then four runs |
| core | 3 | 222 | 84 s (ss_cold) | extracted | three probe runs at 27 C, then two shifts |
| ripple | 3 | 684 | 232 s (ff_hot) | schematic | three probe runs at 27 C, 212 cycles with and without ripple, one slope run |
| trim | 29 | 653 | 47 s | schematic | 64 operating points and three probe runs; a mismatch sample skips the ring runs |
| trim_mismatch | 40 | 522 | 16 s | schematic | nine operating points and two short ring runs |
| offset | 20 | 138 | 8 s | schematic | twelve operating points for the sample; the same for the nominal and for each of three matched groups |
| power | 1 | 51 | 51 s | schematic | 5.3 us in measure mode, then 34 us in stress |
| model | 3 | 609 | 233 s (ss_cold) | schematic blocks and extracted core | 219 operating points of sense and trim, 26 ring runs, three probe runs and three shifts of the core, the model in Icarus |
| readout | 3 | 263 | 101 s (ss_cold) | schematic blocks | the same block runs, then the search and three reads in Icarus (1 s) |
| ctrl | 1 | 5 | 5 s | RTL | 222 checks around three model instances |
| flow | 1 | 152 | 152 s | RTL to routed layout | the stock flow on two cores, then timing at each corner |
| faults | 3 | about 660 | 375 s of wall time | as their rows | model at three corners with the ring fault, power with the park fault, ctrl with the search fault |

The budget is about 6,100 CPU seconds, which is 13 minutes on eight cores. The CI run took 1,146 s of wall time in all, of which 665 s were the rows of signoff/lerbti.toml, 375 s its planted faults and about 100 s the core's configuration; the longest runs and the faults finish last. DRC, LVS and the extraction of the core take under 20 s. The times are the spans of each run's folder, so a run's own library load of about 12 s is included.

## Recorded runs

Runs outside CI on the circuits of the second release, with the make target that repeats each. Wake and park leakage are in their own sections above.

- Trigger (`make trigger`, schematic): at the least ring current (code 16 with 66 mV) and the most (code 63 with no shift), RING_OUT toggles once per ring cycle at ss_cold (20 and 34 cycles) and ff_hot (33 and 36), and at the five crossings below. The extracted core is covered by the sens bench, whose twelve shifts at the fielded code all toggle at every corner.
- Mismatch (`make mismatch`, schematic, 20 fixed seeds at tt): the ring frequency at code 28 has a sigma of 0.685 MHz (8.5 % of 8.06 MHz), and the code at the target is 35.0 on average with a sigma of 3.09 codes (29.1 to 39.7). The spread comes mostly from the minimum-size pull-ups of the ring, whose trip voltage is a PMOS Vsg. Row trim_range_mismatch judges the same spread at ss_cold and ff_hot.
- Ripple by rail (`make ripple_rails`, schematic): on VDD alone 0.038 and 0.078 mV, on VSTR alone 0.086 and 0.025 mV, against 0.056 and 0.077 mV on both (tt and ff_hot, at the fielded codes 34 and 28).
- IBIAS step (`signoff sim signoff/lerbti.toml ibias_step`, schematic): a step of 10 nA on the 100 nA of IBIAS moves VG by about -4 mV, which settles within 2 % in 2.5 us (tt), 3.7 us (ss_cold) and 2.7 us (ff_hot) with no overshoot and no ringing, and in 2.4 to 3.6 us at the crossings below. The first release settled in 0.7 to 0.9 us; the larger pair's gate capacitance on VG slows the replica's loop, which stays well damped and settles far inside the 256 us default settle.
- Coefficients (`make coefficients`, schematic blocks, characterisation/lerbti.toml): the character bench at tt (1.7 and 1.9 V) and at sf and fs (1.7, 1.8 and 1.9 V) finds calibrated codes of 34 and 35 (tt), 45 and 46 (sf) and 25 and 26 (fs). The temperature ratio's linear term falls from 2.86e-3 /K at code 26 to 1.90e-3 /K at code 45, so one typical value would misread the process corners as R13 found. Each coefficient is a line in the code; the worst residual of the ratio's first term is 3.0e-4 /K.
- Model parameters for the controller bench (`make model_params`, extracted core and schematic blocks): freq_error_pct 1.02 (tt), 2.22 (ss_cold) and 0.95 % (ff_hot), and codes at 40,000 counts and 27 C of 35, 41 and 28, the same figures as the CI run.

## Crossings

`make crossings` ran each block's shortest bench once at the crossings of the specification's ranges, from crossings/lerbti.toml (schematic, second release). The trim bench takes its own temperatures of 0, 27 and 100 C at each crossing's process and supply.

| Crossing | trim: least spare codes | trigger: toggles per cycle, least and most IRING | sensor: count slope, count error | IBIAS step: overshoot, settling |
|---|---|---|---|---|
| ss, 1.7 V, 100 C | 25.1 | 1, 1 | 1.98 %/mV, 0 | 0 %, 2.9 us |
| ff, 1.9 V, 0 C | 23.9 | 1, 1 | 2.32 %/mV, 0 | 0 %, 2.4 us |
| ff, 1.7 V, 100 C | 24.2 | 1, 1 | 1.81 %/mV, 0 | 0 %, 2.8 us |
| ss, 1.7 V, 0 C, res and cap low | 25.9 | 1, 1 | 2.30 %/mV, 0 | 0 %, 3.6 us |
| ff, 1.9 V, 100 C, res and cap high | 24.2 | 1, 1 | 1.78 %/mV, 0 | 0 %, 2.9 us |

Every block works at every crossing, and the least step of the trim over its 20 samples is 0.43 LSB. Stress power (power deck at code 32, `signoff sim crossings/lerbti.toml power`) is 1.5 nW at ss, 1.7 V, 100 C, 11.8 nW at ff, 1.7 V, 100 C and 14.3 nW at ff, 1.9 V, 100 C with res and cap high (622 nW in the first cut of the first release, before its off pfets went to 0.25 um). Measure power is 5.21, 6.98 and 8.79 uW there at code 32, where the ring runs at 10.5, 12.2 and 11.0 MHz; a die of the fast process calibrates near code 28 and runs at the target. The power rows are the specification's at typical, where they hold, so the crossing figures are recorded here and are not rows; the make target reports the last crossing as failed because its measure power at code 32 exceeds the typical row's 8 uW.
