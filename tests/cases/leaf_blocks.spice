** leaf blocks for the gate net finder
.SUBCKT sense_cell VDD gate_in OUT params: nf=1
* port net, gate on a continuation line
XM1 out
+ gate_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W = 1 nf={nf} ; kit pfet
* local net named like the parent net
XM2 out dut_gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1   $ must not match
XM3 dut_gate dut_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1
XPAIR out gate_in vdd dut_pair
R1 dut_gate 0 10k
.ENDS

.subckt dut_pair d g s
xa d g s s sky130_fd_pr__pfet_01v8 l=0.15 w=1
xb d s g s sky130_fd_pr__pfet_01v8 l=0.15 w=1
.ends
