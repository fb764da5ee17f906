# lerbti datasheet

lerbti is an NBTI wear sensor macro in SKY130 for the compute tiles of a processor. A pfet_01v8 DUT is stressed with its gate at ground and its source and well on the stress rail VSTR. For a read, the DUT is biased in weak inversion at the gate-source voltage of an unstressed replica, so its current falls exponentially with its threshold shift. A 6-bit trim mirror copies that current into a five-stage ring starved on its pull-down, a starved Schmitt trigger squares the ring, and the controller counts it over a gate of 16 to 4096 cycles of a 1 MHz clock. The sensitivity is about 2.2 %/mV of threshold shift at 27 C and 1.8 %/mV at 100 C.

The macro is two parts. lerbti_core is the analog core, drawn as one layout of 181.8 by 132.25 um (24,043 um2). lerbti_ctrl is the controller in SystemVerilog, hardened with the stock OpenROAD flow on sky130hd.

## Block diagram

```
 IBIAS 100 nA                      TRIM[5:0]               RING_EN
     |                                 |                      |
     v                                 v                      v
 lerbti_sense --IDUT--> lerbti_trim (IRING = g(code) IDUT) --> lerbti_ring --> lerbti_trigger --RING_OUT--+
  replica, DUT,                                                                                            |
  cascodes      <--DUT_GATE-- lerbti_mux <-- STRESS                                                        |
                                                                                                           v
 clk 1 MHz, rst_n, start, gate_log2, settle_log2, calibrate, trim_load ------------------------------> lerbti_ctrl
 count, done, overflow, cal_count, frozen <--------------------------------------------------------- (ring_clk)
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.7 to 1.9 V | core and controller |
| VSS | ground | 0 V | |
| VSTR | supply | at most 1.9 V | DUT and replica source and well; joined to VDD in measure mode |
| IBIAS | current in | 100 nA | sourced into the pin by the system's bias generator, cut in stress mode; the pin sits at 0.89 to 1.16 V in measure mode |
| clk | in | VDD logic | 1 MHz reference |
| rst_n | in | VDD logic | asynchronous reset, active low |
| stress_en | in | VDD logic | return to stress after each read |
| start | in | VDD logic | one read for each rising edge |
| gate_log2[3:0] | in | VDD logic | gate of 2^n clk cycles, clamped to 4..12 |
| settle_log2[3:0] | in | VDD logic | settle of 2^n clk cycles after stress, clamped to 8..15 (0 gives 256 cycles) |
| calibrate | in | VDD logic | run the calibration search once; ignored while frozen |
| trim_load, trim_in[5:0], cal_in[15:0] | in | VDD logic | restore a stored code and its cal_count, which also sets frozen |
| count[15:0], done, overflow | out | VDD logic | last count, saturating at 65535 with overflow |
| trim[5:0] | out | VDD logic | trim code in use |
| cal_count[15:0], frozen | out | VDD logic | count at the frozen code, and the freeze flag |

STRESS, RING_EN, TRIM[5:0] and RING_OUT join the controller to the core inside the macro.

## Operating conditions

| Quantity | Range |
|---|---|
| VDD | 1.7 to 1.9 V |
| VSTR in stress | at most 1.9 V |
| Junction temperature | 0 to 100 C |
| IBIAS | 100 nA |
| Ring frequency | 1 to 15 MHz counted; above 16 MHz a 4096-cycle gate saturates |

The rows are judged at three corners. The process corner sets the transistors, and the resistor and capacitor corners are the kit's.

| Corner | Process | VDD and VSTR | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.7 V | 0 C | high |
| ff_hot | ff | 1.9 V | 100 C | low |

## Core pins

The core's LEF abstract (build/layout/lerbti_core.lef, written by `make layout`) is 181.8 by 132.25 um. Every pin is on metal3 at the bottom edge (y = 0) and runs up its bus line; the rest of the core is obstruction on each layer it uses.

| Pin | x (um) | Direction | Use |
|---|---|---|---|
| VSS | 0.0 to 2.0 | inout | ground |
| VDD | 2.8 to 4.8 | inout | power |
| VSTR | 5.6 to 6.8 | inout | power |
| IBIAS | 7.6 to 8.4 | input | analog |
| STRESS | 9.2 to 10.0 | input | signal |
| RING_EN | 10.8 to 11.6 | input | signal |
| TRIM0 to TRIM5 | 12.4 to 13.2, then every 1.6 up to 20.4 to 21.2 | input | signal |
| RING_OUT | 22.0 to 22.8 | output | signal |

## Integration

- IBIAS must be 100 nA sourced into the pin, with at least 0.54 V between VDD and the pin. The pin sits at 1.16 V at ss_cold, where VDD is 1.7 V, at 1.07 V at tt and at 0.89 V at ff_hot (DC operating point of the wired schematic). The reading follows IBIAS, because the replica copies it into the DUT, and the conversion is characterised with a constant 100 nA, so a drift of IBIAS between calibration and read, with temperature or with age, reads as false shift (see What is not verified).
- VSTR is the stress rail, at most 1.9 V in stress. It must be joined to VDD before STRESS falls and stay joined until STRESS rises again, because the replica, DUT and cascodes sit on it during a read and every bench verifies a read with VSTR joined to VDD.
- A read starts 2^settle_log2 clk cycles (256 us by default) after stress ends. NBTI recovery in that time is not modelled, because the benches apply the shift as a static delvto: a reading is the shift that remains at the read, below the shift under stress.

## Read and calibration timing

A read leaves stress, waits 2^settle_log2 clk cycles (256 by default) with the ring enabled only for the last 8, and counts the ring for 2^gate_log2 clk cycles. The gate is carried into the ring domain by a two-flop synchroniser, so the count equals the ring edges in the gate within one. After the gate closes, the controller waits for the synchronised acknowledge from the ring domain, takes the count, asserts done, and only then stops the ring and returns to stress when stress_en is set. A ring that never acknowledges the gate gives a count of 0 within 16 cycles of the gate's end. A 16-cycle read takes 272 us and a 4096-cycle read 4.35 ms.

The calibration search runs once on the fresh die at 27 C. It makes six successive-approximation reads of 4096 cycles, MSB first from code 32, and keeps a bit when the count stays at or below 40,000. The final code c and c + 1 were both read as trials, so the nearer of their counts to 40,000 picks the frozen code without another read, and that count becomes cal_count. The search takes 26.1 ms. A search that ends at code 0 or 63 freezes the rail code, which the system must treat as a failed die (code 0 also gives a cal_count of 0, which the conversion refuses). Reset clears frozen and sets the code to 32. The system stores code and cal_count and restores both with trim_load after power-up, so wear is never calibrated away.

## Model

rtl/lerbti_model.sv is a real-number model of the core, which emits ring_clk at

f = K(T, VDD) (g(code) IDUT(dVth, T))^alpha(T)

with ln IDUT(dVth, T) = ln I0(T) - s(T) dVth - c(T) dVth^2 and ln K(T, VDD) = ln K(T) + k_V (VDD - VDD_ref). Each parameter is given at 0, 27 and 100 C and taken through a quadratic in T. The parameter file is written by the model bench from three block simulations at the corner: the sense block's current against delvto at 0, 27 and 100 C (I0, s, c), the trim block's gain of every code at each temperature (g), and the ring with trigger against a bench current into its diode, temperature and supply (K, alpha, k_V). The files at the three corners are in tests/cases/model/ (make model_params), from which the table below is read at 27 C.

| Parameter | tt, 27 C | ss_cold, 27 C | ff_hot, 27 C | tt at 0 / 100 C |
|---|---|---|---|---|
| I0 | 99.7 nA | 99.4 nA | 99.9 nA | 99.5 / 100.0 nA |
| s | 2.460 %/mV | 2.456 %/mV | 2.463 %/mV | 2.486 / 2.210 %/mV |
| c | 23.7e-6 /mV2 | 23.8e-6 /mV2 | 23.5e-6 /mV2 | 33.1e-6 / 9.4e-6 /mV2 |
| alpha | 0.879 | 0.905 | 0.857 | 0.896 / 0.835 |
| ln K (f in Hz, IRING in A) | 29.60 | 29.85 | 29.45 | 29.81 / 29.10 |
| g(32) | 1.992 | 1.989 | 1.996 | 1.989 / 2.000 |
| k_V | -5.1 %/V | -4.4 %/V | +3.8 %/V | |
| Code at 40,000 counts, 27 C | 35 | 41 | 28 | |

ss_cold is ss at 1.7 V and ff_hot ff at 1.9 V, with the resistor and capacitor corners of the rows.

## Conversion

`python3 -m lerbti.readout COUNTS CAL` reads a count file and a calibration record and prints `time_s,temp_c,shift_mv` for each read. The conversion takes f = count / (gate_cycles x 1 us) and the reference f_ref(T) = f_cal R(T), where f_cal is cal_count over 4096 us and R(T) = exp(r1 dT + r2 dT^2) with dT = T - 27 C. It then solves ln(f_ref / f) / alpha = dVth / (n(T) UT) + q(T) dVth^2 for dVth. R(T), n(T), q(T) and alpha are smooth functions of the calibrated code, which the die knows and which tracks its process corner. A code moved by mismatch does not carry the temperature law with it. Their coefficients in lerbti/readout_coefficients.toml are generated by `make coefficients` from characterisation at tt at 1.7 and 1.9 V and at sf and fs at 1.7, 1.8 and 1.9 V, where the calibrated codes are 25 to 46. The ss and ff corners of the rows, and tt at 1.8 V where readout_zero is judged at typical, stay out of the fit. The conversion never takes the corner of the die.

| File | Format | Refused |
|---|---|---|
| count file | CSV with the header `time_s,temp_c,gate_cycles,count,code,frozen`, one read a row | a missing or truncated row, a non-number, count 0 or 65535, gate_cycles outside 16..4096 or not a power of two, temp_c outside -40..150, frozen other than 1, a code other than the record's |
| calibration record | CSV with the header `code,cal_count,temp_c,gate_cycles`, one row | cal_count 0 or 65535, gate_cycles other than 4096, a code outside 0..63 |

A refusal is an error that names the file, the line and the field, and nothing is returned for a file that holds one bad row.

## Results

The figures below come from `.ci/run` on commit 4f8d1b2 in a clean clone, whose whole `signoff run` of both configurations ended SIGNOFF PASS in 1,146 s of wall time. The netlist column gives what was simulated: the extracted layout of lerbti_core (Magic, capacitance only), the schematic of the five blocks with the estimated wire loads of benches/lerbti_core_wired.spice, or the model. The rows held on the extracted core run at the fielded code, the code nearest the target at 27 C with the corner's process and supply (35 at tt, 41 at ss_cold, 28 at ff_hot), and then at the corner's own temperature.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| function (count slope, 0 to 20 mV) | at least 1.2 %/mV | 2.22 | 2.20 | 1.75 | sensor | schematic |
| count (count against RING_OUT edges in the gate) | at most 1 count | 1 | 0 | 1 | sensor | schematic |
| sensitivity (least local slope, 0 to 66 mV) | at least 1.2 %/mV | 2.20 | 2.20 | 1.77 | sens | extracted |
| sensitivity_hot, stretch (tt at 100 C) | at least 2 %/mV | 1.85, missed | | | sens | extracted |
| supply (1.8 V to 1.7 or 1.9 V) | at most 4 mV | 0.78 | 0.41 | 0.40 | supply | extracted |
| ripple (50 mVpp, 20 MHz) | at most 2 mV | 0.056 | 0.049 | 0.077 | ripple | schematic |
| trim_range (spare codes, least of 0, 27 and 100 C) | at least 4 codes | 26.5 | 19.2 | 21.0 | trim | schematic |
| trim_monotonic (least step, 20 samples) | at least 0 LSB | 0.48 | | | trim | schematic |
| readout_zero (0, 27 and 100 C after a 27 C calibration) | at most 3 mV | 0.39 | 0.55 | 0.39 | readout | model, from schematic blocks |
| power_measure | at most 8 uW | 5.38 | | | power | schematic |
| power_stress | at most 30 nW | 0.38 | | | power | schematic |
| model_agreement (0, 20 and 66 mV) | at most 4 % | 1.02 | 2.22 | 0.95 | model | model against the extracted core |
| ctrl_bench | 0 failures | 0 (222 checks) | | | ctrl | RTL around the model |
| flow_violations | 0 | 0 | | | flow | routed controller |
| flow_setup_slack (slow and fast, 5 % derate) | at least 0 ns | 7.52 | | | flow | routed controller |
| flow_hold_slack (slow and fast, 5 % derate) | at least 0 ns | 0.160 | | | flow | routed controller |
| core_function (drawn core alone, 0 to 20 mV) | at least 1.2 %/mV | 2.21 | 2.26 | 1.79 | core | extracted |
| offset_zero, our own (bias chain from IBIAS to IRING at code 32 with the ring stopped, 20 samples at tt) | at most 1.5 mV | 0.34 | | | offset | schematic |
| trim_range_mismatch, our own (20 samples) | at least 4 codes | | 10.8 | 17.7 | trim_mismatch | schematic |

The sensitivity_hot row is a stretch row and gates nothing. The DUT's gm/Id x UT at 100 C is 0.71 against 0.77 in weak inversion, and the ring's alpha 0.84, so the chain bounds the slope near 1.85 %/mV at 100 C; three attempts on it are recorded in doc/design_notes.md. The DUT sits at gm/Id x UT of 0.63 (tt), 0.58 (ss_cold) and 0.71 (ff_hot) and at 9.0, 8.4 and 9.0 UT of drain-source voltage (sens bench). The calibration search in the readout bench freezes codes 35, 41 and 28 at 27 C, each the code that the model's own parameters predict. The power bench at code 32 splits the 5.38 uW into 249 nA from VSTR (replica, cascode bias and DUT), 100 nA of IBIAS, 398 nA in the trim reference, 199 nA in the ring bias and 1.57 uA on the ring and trigger rail. The controller routes to 1,325 cells on 23,133 um2 of die with slacks of 7.52 / 0.478 ns (setup / hold) at the slow corner and 9.00 / 0.160 ns at the fast one. The setup figure is set by the 10 ns bound on the release of rst_n.

## What is not verified

- Noise and read repeatability are not given. ngspice's devices are silent in transient, and no estimate from .noise has been made yet.
- IBIAS is a bench source in every run: an ideal 100 nA reference through a PMOS mirror. Its drift and noise are not simulated. A change of IBIAS between calibration and read reads as about 0.4 mV of shift for each 1 % (alpha times the change, over the sensitivity), an estimate that no run has checked at each corner yet.
- VSTR is joined to VDD in every measure-mode bench, so VSTR moved apart from VDD is not simulated.
- NBTI recovery during the settle is not modelled, because the shift is a static delvto.
- The extraction is capacitance only, so wire resistance is not simulated. Antenna and density rules are not run on the core.
- The crossings of the operating ranges are run on the schematic only, outside CI (doc/design_notes.md).
- offset_zero does not cover the zero error of a whole die under mismatch, with the ring's and the trigger's devices and the code from the die's own search, and no bench reads such a die's zero error. At tt such dies were seen to read beyond 1.5 mV at 100 C, and some beyond the 3 mV of readout_zero, in a review run that no make target repeats. readout_zero is judged on the model without mismatch.
- The controller's layout is not joined to the core's.
- The specification's later work is not built: the oxide-leakage mode and the lifetime fit, a power-law fit of threshold shift against time extrapolated to the mean plus three sigma.

## Curves

![Ring frequency against threshold shift](curve_frequency_shift.png)

![Local sensitivity against threshold shift](curve_slope_shift.png)

![Ring frequency against trim code](curve_frequency_code.png)

![Zero-shift ring frequency against temperature at the calibrated code](curve_frequency_temperature.png)

![lerbti_core as drawn](lerbti_core.png)

The curves are drawn by `make curves` from the run named under each, and the layout by `make png`.
