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

The three techniques of the design are in the first circuit:

- The ring stages starve only their pull-down, so a node trips the next stage one PMOS source-gate voltage below VDD and the period does not follow VDD to first order.
- DUT and replica are each cascoded, with the cascode gate VC taken from a small PMOS diode on VSTR, so both sit at the same drain-source voltage whatever VSTR does.
- In stress mode only the DUT sees a gate-source stress. The ring and trigger rail is switched off, VG, VC and the trim gates are parked at their sources, and IBIAS is cut.

## Results

Every figure below comes from the schematic (no layout is drawn yet), with the SKY130 kit models, junction areas and estimated wire loads. Each was printed by the whole `signoff run signoff/lerbti.toml` that `.ci/run` makes, in a fresh clone of these circuits, which ended SIGNOFF OPEN with only the rows of signoff/pending open. The sensor bench takes long time steps through its settle, so its counts can move by one between runs.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| function (count slope, 0 to 20 mV) | at least 1.2 %/mV | 1.80 | 1.78 | 1.53 | sensor |
| count (count against RING_OUT edges in the gate) | at most 1 count | 1 | 0 | 0 | sensor |
| sensitivity (least local slope, 0 to 66 mV) | at least 1.2 %/mV | 1.69 | 1.75 | 1.47 | sens |
| sensitivity_hot, stretch (at 100 C) | at least 2 %/mV | 1.52 | 1.67 | 1.47 | sens |
| supply (1.8 V to 1.7 or 1.9 V) | at most 4 mV | 0.49 | 0.81 | 1.37 | supply |
| ripple (50 mVpp, 20 MHz) | at most 2 mV | 0.67 | 0.04 | 0.45 | ripple |
| trim_range (spare codes, least of 0, 27 and 100 C) | at least 4 codes | 23.6 | 21.7 | 15.7 | trim |
| trim_monotonic (least step, 20 samples) | at least 0 LSB | 0.53 | | | trim |
| power_measure | at most 8 uW | 5.15 | | | power |
| power_stress | at most 30 nW | 3.6 | | | power |

The sensitivity_hot row is a stretch row and gates nothing. Its figure is the least slope at 100 C, which is the corner's own temperature at ff_hot. At tt the sensor reads 152 counts at 0 mV and 106 at 20 mV in a 16-cycle gate at code 28. The trim bench finds the target of 9.77 MHz at code 29.6 at tt and 27 C, and the MSB step sigma over the 20 samples is 0.22 LSB. The DUT sits at 8.7 UT of drain-source voltage at tt (sens bench). The power bench splits the 5.15 uW at tt into 252 nA from VSTR (replica, cascode bias and DUT), 100 nA of IBIAS, 429 nA in the trim reference, 187 nA in the ring bias and 1.35 uA on the ring and trigger rail.

The rows of the model, the readout, the controller bench and its flow, the layout and the calibration search are not built yet. They stand in signoff/pending with their reasons.

## Tools

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.
- ngspice 45 with the XSPICE code models and its Icarus Verilog link (d_cosim), Icarus Verilog and Yosys.
- The SKY130 kit under `$PDK_ROOT` (sky130A and its sky130_fd_sc_hd cells).
- Python 3 with numpy and pytest, installed by `make deps`.

Two commands do the whole set-up:

```
make sensor   # builds the controller for d_cosim and runs the whole sensor at tt, printing its counts
make test     # installs numpy and pytest and passes the tests (python3 -m pytest -q tests)
```

`.ci/run` builds everything from source, runs `signoff run` on each configuration in signoff/, runs the tests and prints signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit per block, and lerbti_core that joins them with the wire loads |
| rtl/ | lerbti_ctrl, the controller |
| benches/ | the power deck and the d_cosim wrapper of the controller |
| lerbti/ | command benches, the DUT finder and the measurements |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests, the controller testbench, test inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | design notes and the design review table |
