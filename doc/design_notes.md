# Design notes

Failures met while bringing up the circuits and drawing the core, with their cause and fix, and the runs that are recorded outside CI. Each figure names the bench or deck that made it and the netlist it ran on: the schematic (the five blocks with the estimated wire loads of benches/lerbti_core_wired.spice) or the extracted layout of lerbti_core.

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

- The offset bench takes ln(IRING/IBIAS) at code 32 at 27, 0 and 100 C for each mismatch sample, and again for the same circuit with the kit's MC_MM_SWITCH at 0, and converts the difference in its drift from 27 C to millivolts at the local slope of each temperature (schematic, tt). The nominal drift is -0.98 mV at 100 C and +0.59 mV at 0 C. The model is to carry that part, so only the difference counts against the 1.5 mV budget of this term.
- A first try switched the mismatch off inside the sample's own ngspice run (alterparam mismatch_factor = 0 and reset). The currents then still differed from the nominal run by up to 3.4 %, so the nominal now runs as a second ngspice process with the switch at 0 in its header.
- Over the 20 samples the error at 100 C has a sigma of 0.49 mV and a worst case of 1.49 mV (sample 19), and the error at 0 C a sigma of 0.22 mV (offset bench, schematic, row offset_zero). The sigma at 100 C is about twice what the DUT-replica offset alone gives, so the IBIAS and trim mirrors, in weak and moderate inversion, add a share of their own. The row holds with little margin.

## Extracted core against its schematic

The same benches on the extracted core (the whole `signoff run`) and on the bare schematic of lerbti_core, which has neither the drawn wiring nor the estimated wire loads (`signoff sim --schematic`). The wiring slows the ring, so the code at the target rises, and the slopes and supply errors move by less than 0.1 %/mV and 0.5 mV.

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

The model bench fits the parameters from block simulations at the corner and compares the model in Icarus with the extracted core at 0.5 ns, at the code nearest the target. Each block's share is its part of ln(f_model / f_core), taken from the core's own IDUT and IRING (the currents of the trim input diode and the ring bias diode at the operating point before the ring starts).

- The worst error in CI was 1.42 % (ff_hot, 66 mV), against 4 %. The ring's share is 0.1 to 1.4 % (the schematic ring with estimated wire loads runs a little faster than the drawn one), and the trim's share grows to -2.1 % at 66 mV, because the mirror's gain falls slightly as IDUT drops to a quarter.
- One exponential with the sense block's I0 would miss by more. The fitted curvature of ln IDUT is 24e-6 /mV2 at 27 C, which is 0.1 of the slope at 66 mV, as the DUT leaves moderate inversion.
- The ring's power law is fitted over 0.2 to 1.4 of the current at the target, which covers 0 to 66 mV at the calibrated code. Its worst residual there is 0.55 % (ss_cold).

## Controller flow

Traps met with the stock flow on sky130hd, each fixed in flow/:

- The flow erases SDC_FILE before clock tree synthesis, so the config exports the SDC path again as LERBTI_SDC for the post-CTS hook and the timing script.
- ABC reads the SDC's first period as picoseconds (1000 ns would become 1 ns), so the config sets ABC_CLOCK_PERIOD_IN_PS to the ring clock's 62,500.
- The port budgets follow the built tree. SKIP_CTS_REPAIR_TIMING is set, and the post-CTS hook marks the tree as built, reads the SDC again, repairs timing and legalises.
- The flow's final report merges the slow and fast corners into one worst figure, so the bench times each corner in its own OpenROAD run with its own Liberty (flow/timing.tcl).
- This flow has no metric for unrouted nets, so flow/timing.tcl counts the signal nets of two or more pins that have no wire.
- conb_1 is padded one site on each side before every legalisation. The present netlist holds no conb_1, so this guard has not been exercised.

## Bench times and CPU budget

Every free ring run ends at the 17th rising edge of RING_OUT (4 to start, 12 whole periods to measure), counted by an XSPICE divider in the bench that stops the transient, so no run is sized for a frequency it may not reach. The times below are the wall times of each run in the whole `signoff run` of both configurations, with eight runs sharing the eight cores as in CI. Each run is one single-threaded ngspice process, so its wall time is also its CPU time.

| Bench | Runs in CI | CPU seconds in CI | Longest run | Netlist | What one run holds |
|---|---|---|---|---|---|
| sensor | 3 | 927 | 367 s (ff_hot) | schematic | two reads of 8 + 16 us through d_cosim |
| sens | 4 | 1,113 | 313 s (ss_cold) | extracted | three probe runs, then twelve shifts |
| supply | 3 | 331 | 128 s (ss_cold) | extracted | three probe runs, then four runs |
| core | 3 | 213 | 80 s (ss_cold) | extracted | three probe runs, then two shifts |
| ripple | 3 | 716 | 249 s (ss_cold) | schematic | three probe runs, 212 cycles with and without ripple, one slope run |
| trim | 29 | 875 | 54 s | schematic | 64 operating points and three probe runs; a mismatch sample skips the ring runs |
| offset | 20 | 107 | 6 s | schematic | twelve operating points, sample and nominal |
| power | 1 | 53 | 53 s | schematic | 5.3 us in measure mode, then 34 us in stress |
| model | 3 | 599 | 209 s (ss_cold) | schematic blocks and extracted core | 219 operating points of sense and trim, 26 ring runs, three probe runs and three shifts of the core, the model in Icarus |
| readout | 3 | 323 | 111 s (tt) | schematic blocks | the same block runs, then the search and three reads in Icarus (1 s) |
| ctrl | 1 | 5 | 5 s | RTL | 222 checks around three model instances |
| flow | 1 | 147 | 147 s | RTL to routed layout | the stock flow on two cores, then timing at each corner |
| faults | 3 | about 1,300 | 422 s of wall time | as their rows | model at three corners with the ring fault, power with the park fault, ctrl with the search fault |

The budget is about 7,000 CPU seconds, which is 15 minutes on eight cores. `.ci/run` in a fresh clone took 1,219 s and, in a later run of the same sources, 1,618 s of wall time in all, since the longest runs and the faults finish last. DRC, LVS and the extraction of the core take under 20 s. The times are the spans of each run's folder, so a run's own library load of about 12 s is included.

## Recorded runs

Runs outside CI, on the final circuits, with the make target that repeats each.

- Wake (`signoff sim signoff/lerbti.toml wake`, schematic, 66 mV, code 32): after stress, the default settle of 256 cycles gives an IRING of 54.437 nA at ss_cold, against 54.440 nA after 2048 cycles (0.007 %); 0.056 % at tt and 0.043 % at ff_hot. The counts in the 16-cycle gate agree at every corner (48, 38 and 83).
- Trigger (`make trigger` and tt, schematic): at the least ring current (code 16 with 66 mV) and the most (code 63 with no shift), RING_OUT toggles once per ring cycle at tt, ss_cold and ff_hot, and at the five crossings below (31 to 36 cycles in each case). The extracted core is covered by the sens bench, whose twelve shifts at the corner's own code all toggle.
- Mismatch (`make mismatch`, schematic, 20 fixed seeds at tt): the ring frequency at code 28 has a sigma of 0.835 MHz (9.7 %), and the code at the target 32.0 on average with a sigma of 3.42 codes (26.4 to 39.5). The spare codes at the worst corner (19.2 at ff_hot and 100 C, trim bench) less three sigma leave 8.9 codes. The spread comes mostly from the minimum-size pull-ups of the ring, whose trip voltage is a PMOS Vsg.
- Ripple by rail (`make ripple_rails`, schematic): on VDD alone 0.018, 0.023 and 0.162 mV, on VSTR alone 0.024, 0.028 and 0.041 mV, against 0.012, 0.029 and 0.162 mV on both (tt, ss_cold, ff_hot).
- Coefficients (`make coefficients`, schematic blocks, characterisation/lerbti.toml): the character bench at tt, sf and fs and 1.7, 1.8 and 1.9 V finds calibrated codes of 32 (tt), 42 (sf) and 23 to 24 (fs). The temperature ratio's linear term falls from 2.92e-3 /K at code 23 to 2.14e-3 /K at code 42, so one typical value would misread the process corners as R13 found. Each coefficient is a line in the code; the worst residual of the ratio's first term is 1.6e-4 /K.
- Model parameters for the controller bench (`make model_params`, extracted core and schematic blocks): freq_error_pct 1.21 (tt), 1.34 (ss_cold) and 1.42 % (ff_hot), and codes at 40,000 counts and 27 C of 32, 39 and 25.
- IBIAS step (`signoff sim signoff/lerbti.toml ibias_step`, schematic): a step of 10 nA on the 100 nA of IBIAS moves VG by about -5 mV, which settles within 2 % in 0.71 to 0.90 us with no overshoot and no ringing at tt and at each crossing below. The replica's loop through its cascode is well damped.

## Crossings

`make crossings` ran each block's shortest bench once at the crossings of the specification's ranges, from crossings/lerbti.toml (schematic). The trim bench takes its own temperatures of 0, 27 and 100 C at each crossing's process and supply.

| Crossing | trim: least spare codes | trigger: toggles per cycle, least and most IRING | sensor: count slope, count error | IBIAS step: overshoot, settling |
|---|---|---|---|---|
| ss, 1.7 V, 100 C | 26.6 | 1, 1 | 1.58 %/mV, 0 | 0 %, 0.87 us |
| ff, 1.9 V, 0 C | 21.8 | 1, 1 | 1.77 %/mV, 0 | 0 %, 0.80 us |
| ff, 1.7 V, 100 C | 22.8 | 1, 1 | 1.59 %/mV, 0 | 0 %, 0.86 us |
| ss, 1.7 V, 0 C, res and cap low | 24.0 | 1, 1 | 1.69 %/mV, 0 | 0 %, 0.81 us |
| ff, 1.9 V, 100 C, res and cap high | 25.1 | 1, 1 | 1.48 %/mV, 0 | 0 %, 0.90 us |

Every block works at every crossing, and the least step of the trim stays at 0.97 LSB. Stress power with the 0.25 um pfets of the section above (power deck at code 32, `signoff sim crossings/lerbti.toml power`) is 0.35 nW at tt and 14.3 nW at ff, 1.9 V, 100 C with res and cap high, the highest of the hot crossings (it was 622 nW before). Measure power at that crossing is 9.32 uW at code 32, where the ring runs at 11.9 MHz, and 8.17 uW at code 25, where a die of that process calibrates (the same deck with the code changed, 9.69 MHz). The power rows are the specification's at typical, where they hold, so the crossing figure is recorded here and is not a row.
