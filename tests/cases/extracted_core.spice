* lerbti_core, extracted by Magic (a small stand-in of the flat form: renumbered devices, flattened net names)
.subckt lerbti_core VDD VSS VSTR IBIAS STRESS RING_EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RING_OUT
X0 xsense_dut_d dut_gate VSTR VSTR sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X1 xsense_rep_d vg VSTR VSTR sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X2 VSTR VSTR VSTR VSTR sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X3 xsense_dut_d dut_gate VSTR VSTR sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X4 IDUT xsense_vc xsense_dut_d VSTR sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X5 dut_gate stress_hb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X6 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X7 ring_node xring_n3 vring VDD sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X8 vg VSTR sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cw0 dut_gate VSS 1.52e-15
Cw1 xsense_dut_d VSTR 2.1e-15
Cw2 vbn VSS 6.4e-15
Rfloat0 net@(1.2,3.4) 0 1e15
.ends lerbti_core
