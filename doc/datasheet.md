# lerbti datasheet

lerbti is an NBTI wear sensor macro in SKY130 for the compute tiles of a processor. A pfet_01v8 DUT is stressed with its gate at ground and its source and well on the stress rail VSTR. For a read, the DUT is biased near weak inversion at the gate-source voltage of an unstressed replica, so its current falls exponentially with its threshold shift. A 6-bit trim mirror copies that current into a five-stage ring starved on its pull-down, a starved Schmitt trigger squares the ring, and the controller counts it over a gate of 16 to 4096 cycles of a 1 MHz clock. The sensitivity is about 1.7 %/mV of threshold shift at 27 C.

The macro is two parts. lerbti_core is the analog core, drawn as one layout of 21,498 um2. lerbti_ctrl is the controller in SystemVerilog, hardened with the stock OpenROAD flow on sky130hd.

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
| IBIAS | current in | 100 nA | sourced into the pin by the system's bias generator, cut in stress mode |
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

## Read and calibration timing

A read leaves stress, waits 2^settle_log2 clk cycles (256 by default) with the ring enabled only for the last 8, and counts the ring for 2^gate_log2 clk cycles. The gate is carried into the ring domain by a two-flop synchroniser, so the count equals the ring edges in the gate within one. After the gate closes, the controller waits for the synchronised acknowledge from the ring domain, takes the count, asserts done, and only then stops the ring and returns to stress when stress_en is set. A ring that never acknowledges the gate gives a count of 0 within 16 cycles of the gate's end. A 16-cycle read takes 272 us and a 4096-cycle read 4.35 ms.

The calibration search runs once on the fresh die at 27 C. It makes six successive-approximation reads of 4096 cycles, MSB first from code 32, and keeps a bit when the count stays at or below 40,000. The final code c and c + 1 were both read as trials, so the nearer of their counts to 40,000 picks the frozen code without another read, and that count becomes cal_count. The search takes 26.1 ms. A search that ends at code 0 or 63 freezes the rail code, which the system must treat as a failed die (code 0 also gives a cal_count of 0, which the conversion refuses). Reset clears frozen and sets the code to 32. The system stores code and cal_count and restores both with trim_load after power-up, so wear is never calibrated away.

## Model

rtl/lerbti_model.sv is a real-number model of the core, which emits ring_clk at

f = K(T, VDD) (g(code) IDUT(dVth, T))^alpha(T)

with ln IDUT(dVth, T) = ln I0(T) - s(T) dVth - c(T) dVth^2 and ln K(T, VDD) = ln K(T) + k_V (VDD - VDD_ref). Each parameter is given at 0, 27 and 100 C and taken through a quadratic in T. The parameter file is written by the model bench from three block simulations at the corner: the sense block's current against delvto at 0, 27 and 100 C (I0, s, c), the trim block's gain of every code at each temperature (g), and the ring with trigger against a bench current into its diode, temperature and supply (K, alpha, k_V). The files at the three corners are in tests/cases/model/ (make model_params), from which the table below is read at 27 C.

| Parameter | tt, 27 C | ss_cold, 27 C | ff_hot, 27 C | tt at 0 / 100 C |
|---|---|---|---|---|
| I0 | 104.3 nA | 102.8 nA | 105.7 nA | 103.7 / 105.2 nA |
| s | 1.887 %/mV | 1.880 %/mV | 1.893 %/mV | 1.904 / 1.860 %/mV |
| c | 24.1e-6 /mV2 | 23.9e-6 /mV2 | 24.4e-6 /mV2 | 21.2e-6 / 17.2e-6 /mV2 |
| alpha | 0.879 | 0.905 | 0.857 | 0.896 / 0.835 |
| ln K (f in Hz, IRING in A) | 29.60 | 29.85 | 29.45 | 29.81 / 29.10 |
| g(32) | 2.050 | 2.023 | 2.077 | 2.037 / 2.077 |
| k_V | -5.1 %/V | -4.4 %/V | +3.8 %/V | |
| Code at 40,000 counts, 27 C | 32 | 39 | 25 | |

ss_cold is ss at 1.7 V and ff_hot ff at 1.9 V, with the resistor and capacitor corners of the rows.

## Conversion

`python3 -m lerbti.readout COUNTS CAL` reads a count file and a calibration record and prints `time_s,temp_c,shift_mv` for each read. The conversion takes f = count / (gate_cycles x 1 us) and the reference f_ref(T) = f_cal R(T), where f_cal is cal_count over 4096 us and R(T) = exp(r1 dT + r2 dT^2) with dT = T - 27 C. It then solves ln(f_ref / f) / alpha = dVth / (n(T) UT) + q(T) dVth^2 for dVth. R(T), n(T), q(T) and alpha are smooth functions of the calibrated code, which the die knows and which tracks its process. Their coefficients in lerbti/readout_coefficients.toml are generated by `make coefficients` from characterisation at tt, sf and fs at 1.7, 1.8 and 1.9 V, so the ss and ff corners of the rows stay out of the fit. The conversion never takes the corner of the die.

| File | Format | Refused |
|---|---|---|
| count file | CSV with the header `time_s,temp_c,gate_cycles,count,code,frozen`, one read a row | a missing or truncated row, a non-number, count 0 or 65535, gate_cycles outside 16..4096 or not a power of two, temp_c outside -40..150, frozen other than 1, a code other than the record's |
| calibration record | CSV with the header `code,cal_count,temp_c,gate_cycles`, one row | cal_count 0 or 65535, gate_cycles other than 4096, a code outside 0..63 |

A refusal is an error that names the file, the line and the field, and nothing is returned for a file that holds one bad row.

## Results

The figures below come from the whole `signoff run` of both configurations in .ci/run, in a clean clone, which ended SIGNOFF PASS for both. The netlist column gives what was simulated: the extracted layout of lerbti_core (Magic, capacitance only), the schematic of the five blocks with the estimated wire loads of benches/lerbti_core_wired.spice, or the model. No row is out of reach.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| function (count slope, 0 to 20 mV) | at least 1.2 %/mV | 1.72 | 1.63 | 1.48 | sensor | schematic |
| count (count against RING_OUT edges in the gate) | at most 1 count | 0 | 0 | 0 | sensor | schematic |
| sensitivity (least local slope, 0 to 66 mV) | at least 1.2 %/mV | 1.68 | 1.67 | 1.49 | sens | extracted |
| sensitivity_hot, stretch (tt at 100 C) | at least 2 %/mV | 1.54 | | | sens | extracted |
| supply (1.8 V to 1.7 or 1.9 V) | at most 4 mV | 0.60 | 1.06 | 1.36 | supply | extracted |
| ripple (50 mVpp, 20 MHz) | at most 2 mV | 0.044 | 0.039 | 0.17 | ripple | schematic |
| trim_range (spare codes, least of 0, 27 and 100 C) | at least 4 codes | 25.4 | 20.9 | 19.2 | trim | schematic |
| trim_monotonic (least step, 20 samples) | at least 0 LSB | 0.53 | | | trim | schematic |
| readout_zero (0, 27 and 100 C after a 27 C calibration) | at most 3 mV | 0.22 | 0.87 | 0.70 | readout | model, from schematic blocks |
| power_measure | at most 8 uW | 5.73 | | | power | schematic |
| power_stress | at most 30 nW | 0.35 | | | power | schematic |
| model_agreement (0, 20 and 66 mV) | at most 4 % | 1.21 | 1.34 | 1.42 | model | model against the extracted core |
| ctrl_bench | 0 failures | 0 (222 checks) | | | ctrl | RTL around the model |
| flow_violations | 0 | 0 | | | flow | routed controller |
| flow_setup_slack (slow and fast, 5 % derate) | at least 0 ns | 7.52 | | | flow | routed controller |
| flow_hold_slack (slow and fast, 5 % derate) | at least 0 ns | 0.160 | | | flow | routed controller |
| core_function (drawn core alone, 0 to 20 mV) | at least 1.2 %/mV | 1.69 | 1.70 | 1.51 | core | extracted |
| offset_zero, the project's own (20 samples) | at most 1.5 mV | 1.49 | | | offset | schematic |

The sensitivity_hot row is a stretch row and gates nothing: the kit's pfet_01v8 near 100 nA sits in moderate inversion, which bounds the slope near 1.5 %/mV at 100 C. The code nearest the 9.77 MHz target on the extracted core is 32 at tt, 43 at ss_cold and 19 at ff_hot (sens bench), and the DUT sits at 8.7 UT of drain-source voltage at tt. The calibration search in the readout bench freezes codes 32, 39 and 25 at 27 C, each the code that the model's own parameters predict. The power bench at code 32 splits the 5.73 uW into 252 nA from VSTR (replica, cascode bias and DUT), 100 nA of IBIAS, 429 nA in the trim reference, 214 nA in the ring bias and 1.70 uA on the ring and trigger rail. The controller routes to 1,325 cells on 23,133 um2 of die with slacks of 7.52 / 0.478 ns (setup / hold) at the slow corner and 9.00 / 0.160 ns at the fast one. The setup figure is set by the 10 ns bound on the release of rst_n.

## Curves

![Ring frequency against threshold shift](curve_frequency_shift.png)

![Local sensitivity against threshold shift](curve_slope_shift.png)

![Ring frequency against trim code](curve_frequency_code.png)

![Zero-shift ring frequency against temperature at the calibrated code](curve_frequency_temperature.png)

![lerbti_core as drawn](lerbti_core.png)

The curves are drawn by `make curves` from the run named under each, and the layout by `make png`.
