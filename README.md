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

The whole `signoff run` of each configuration that `.ci/run` makes was run in a clean clone of these sources (1,219 s and 1,618 s of wall time on eight cores in two runs of the same circuits, with the same figures). Both `signoff/lerbti.toml` and `signoff/lerbti_core.toml` ended SIGNOFF PASS: every binding row held, the three planted faults of the first and the layout fault of the second were caught, and the core has zero DRC errors in the kit's KLayout deck and in Magic's full rules and an LVS match.

The figure of every row at each corner, with its bench and the netlist it ran on (extracted layout, schematic or model), is in the results table of doc/datasheet.md. The drawn core is 22,589 um2:

![lerbti_core as drawn](doc/lerbti_core.png)

The datasheet also gives the pins, the read and calibration timing, the model's equation and its parameters at each corner, the conversion's formats and the main curves.

## Tools

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.
- ngspice 45 with the XSPICE code models and its Icarus Verilog link (d_cosim), Icarus Verilog, Yosys, Magic, KLayout, and OpenROAD with its flow scripts under `$FLOW_HOME`.
- The SKY130 kit under `$PDK_ROOT` (sky130A and its sky130_fd_sc_hd cells).
- Python 3 with numpy and pytest, installed by `make deps`. `make curves` also installs matplotlib, which only the datasheet's curves import. scipy is not imported, so it is not installed.

Two commands do the whole set-up:

```
make sensor   # builds the controller for d_cosim and runs the whole sensor at tt, printing its counts
make layout   # draws lerbti_core with Magic into build/layout/lerbti_core.gds
make test     # installs numpy and pytest and passes the tests (python3 -m pytest -q tests)
```

`.ci/run` builds everything from source (the controller for d_cosim and the core's layout), runs `signoff run` on each configuration in signoff/ (which also hardens the controller through flow/run.sh), runs the tests and prints signoff/pending. Longer runs are make targets whose results are recorded in doc/design_notes.md: `make wake`, `make trigger`, `make mismatch`, `make ripple_rails`, `make parks` (the leakage of the park switches at ff_hot) and `make crossings` (the corners of crossings/lerbti.toml, which CI does not run). These targets and the generators below run one `signoff sim` for each corner, each into a folder of its own under build/, and print a line as each corner's run starts and ends, with its printout after it. Generated files are committed with the target that makes them:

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
