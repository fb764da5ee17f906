# lerbti

lerbti is an on-die NBTI wear sensor macro in SKY130 for the compute tiles of a processor. A pfet_01v8 DUT is stressed with its gate at ground and its source on the stress rail VSTR. For a read, the DUT is biased in weak inversion at the gate-source voltage of an unstressed replica, so its current falls exponentially with its threshold shift. A 6-bit trim mirror copies that current into a five-stage current-starved ring, a starved Schmitt trigger squares the ring, and the controller counts it over a gate of 16 to 4096 cycles of a 1 MHz clock.

```
            VSTR                                    VDD
             |                                       |
 STRESS -> lerbti_mux --DUT_GATE--> lerbti_sense --IDUT--> lerbti_trim --IRING--> lerbti_ring --tap--> lerbti_trigger --> RING_OUT
             ^   (TG to VG or VSS)   replica, DUT,          6-bit binary       5 stages, pull-down      starved latch      |
             |                       cascodes, parks        PMOS mirror        starved only                                |
            VG <---------------------------------------+    TRIM[5:0]          RING_EN                                     v
                                                                                                        lerbti_ctrl (ring_clk)
 IBIAS (100 nA) -> lerbti_sense                                                  lerbti_ctrl: stress, ring_en, trim, count
```

## Results

The table holds every row of signoff/lerbti.toml and signoff/lerbti_core.toml with its limit and its figure at each corner, from `.ci/run` on commit 4f8d1b2 in a clean clone (1,146 s of wall time on eight cores). Both configurations ended SIGNOFF PASS: every binding row held, the three planted faults of the first and the layout fault of the second were caught, and the core has zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match and a LEF abstract that signoff's lef check passes. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 100 C, low). Rows on the extracted core run at the fielded code, the code nearest the target at 27 C (35, 41 and 28), at the corner's own temperature.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Bench |
|---|---|---|---|---|---|---|
| function | at least 1.2 %/mV | 2.22 | 2.20 | 1.75 | schematic | sensor |
| count | at most 1 count | 1 | 0 | 1 | schematic | sensor |
| sensitivity | at least 1.2 %/mV | 2.20 | 2.20 | 1.77 | extracted | sens |
| sensitivity_hot (stretch, tt at 100 C) | at least 2 %/mV | 1.85, missed | | | extracted | sens |
| supply | at most 4 mV | 0.78 | 0.41 | 0.40 | extracted | supply |
| ripple | at most 2 mV | 0.056 | 0.049 | 0.077 | schematic | ripple |
| trim_range | at least 4 codes | 26.5 | 19.2 | 21.0 | schematic | trim |
| trim_monotonic (20 samples) | at least 0 LSB | 0.48 | | | schematic | trim |
| readout_zero | at most 3 mV | 0.39 | 0.55 | 0.39 | model | readout |
| power_measure | at most 8 uW | 5.38 | | | schematic | power |
| power_stress | at most 30 nW | 0.38 | | | schematic | power |
| model_agreement | at most 4 % | 1.02 | 2.22 | 0.95 | model against extracted | model |
| ctrl_bench | 0 failures | 0 of 222 checks | | | RTL and model | ctrl |
| flow_violations | 0 | 0 | | | routed controller | flow |
| flow_setup_slack | at least 0 ns | 7.52 | | | routed controller | flow |
| flow_hold_slack | at least 0 ns | 0.160 | | | routed controller | flow |
| core_function (lerbti_core.toml) | at least 1.2 %/mV | 2.21 | 2.26 | 1.79 | extracted | core |
| offset_zero, our own (bias chain from IBIAS to IRING at code 32 with the ring stopped, 20 samples at tt) | at most 1.5 mV | 0.34 | | | schematic | offset |
| trim_range_mismatch, our own (20 samples) | at least 4 codes | | 10.8 | 17.7 | schematic | trim_mismatch |

The stretch row sensitivity_hot is missed and gates nothing; its three recorded attempts are in doc/design_notes.md. The datasheet (doc/datasheet.md) gives the pins and pin map, the timing, the model and its parameters, the conversion, what is not verified and the main curves. The drawn core is 181.8 by 132.25 um (24,043 um2):

![lerbti_core as drawn](doc/lerbti_core.png)

## Design

The three techniques of the design are in the first circuit:

- The ring stages starve only their pull-down, so a node trips the next stage one PMOS source-gate voltage below VDD and the period does not follow VDD to first order.
- DUT and replica are each cascoded, with the cascode gate VC taken from a small PMOS diode on VSTR, so both sit at the same drain-source voltage whatever VSTR does.
- In stress mode only the DUT sees a gate-source stress. The ring and trigger rail is switched off, VG, VC and the trim gates are parked at their sources, and IBIAS is cut.

Since the second release the DUT and replica are 256/1 um in one common-centroid row, deep enough in weak inversion at 100 nA for about 2.2 %/mV at 27 C, and both NMOS mirrors are cascoded, so each copy holds its drain at its diode's and no longer follows VDD and VSTR.

## Tools

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.
- ngspice 45 with the XSPICE code models and its Icarus Verilog link (d_cosim), Icarus Verilog, Yosys, Magic, KLayout, and OpenROAD with its flow scripts under `$FLOW_HOME`.
- The SKY130 kit under `$PDK_ROOT` (sky130A and its sky130_fd_sc_hd cells).
- Python 3 with numpy and pytest, installed by `make deps`. `make curves` also installs matplotlib, which only the datasheet's curves import. scipy is not imported, so it is not installed.

Two commands do the whole set-up:

```
make signoff  # builds the controller for d_cosim and the core's layout, then runs signoff on both configurations
make test     # installs numpy and pytest and passes the tests (python3 -m pytest -q tests)
```

`make sensor` runs the whole sensor with its controller at tt alone, and `make layout` draws lerbti_core with Magic into build/layout/ (GDS and LEF).

`.ci/run` builds everything from source (the controller for d_cosim and the core's layout), runs `signoff run` on each configuration in signoff/ (which also hardens the controller through flow/run.sh), runs the tests with `make test` and prints signoff/pending. Longer runs are make targets whose results are recorded in doc/design_notes.md: `make wake`, `make trigger`, `make mismatch`, `make ripple_rails`, `make parks` (the leakage of the park switches at ff_hot) and `make crossings` (the corners of crossings/lerbti.toml, which CI does not run). These targets and the generators below run one `signoff sim` for each corner, each into a folder of its own under build/, and print a line as each corner's run starts and ends, with its printout after it. Generated files are committed with the target that makes them:

| Target | Writes | From |
|---|---|---|
| `make coefficients` | lerbti/readout_coefficients.toml | the character bench at tt, 1.7 and 1.9 V, and at sf and fs, 1.7 to 1.9 V (characterisation/lerbti.toml). tt at 1.8 V is left out, as row readout_zero is judged there |
| `make model_params` | tests/cases/model/*.params | the model bench at tt, ss_cold and ff_hot, for the controller bench |
| `make curves` | doc/curve_*.png | the sens and trim benches and the model parameters |
| `make png` | doc/lerbti_core.png | the built layout |
| `make flow` | build/flow | the controller through the stock flow, as the flow bench runs it |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit per block, and lerbti_core that joins them as drawn |
| layout/ | the Magic script that draws lerbti_core, and the PNG renderer |
| crossings/ | the corners of the crossing runs, outside CI |
| characterisation/ | the corners of the conversion's characterisation, outside CI |
| rtl/ | lerbti_ctrl, the controller, and lerbti_model, the real-number model of the core |
| flow/ | the controller's hardening with the stock OpenROAD flow |
| benches/ | the power deck, the wired schematic core, the bench bias generator, the d_cosim wrapper of the controller, and the Icarus testbenches of the controller, the model and the readout |
| lerbti/ | command benches, the DUT finder, the measurements, the model fit and the conversion (lerbti.readout) |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest tests, test inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | the datasheet, design notes and the design review table |
