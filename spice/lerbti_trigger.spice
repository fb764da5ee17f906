* lerbti_trigger: starved Schmitt trigger on the ring tap, output driver held low while the ring is off
.subckt lerbti_trigger VDD VSS VRING VBN RING_EN IN RING_OUT

* INPUT STAGE
XPI A IN VRING VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four ring pull-ups against 3.5 IRING, trips with the ring
XNI A IN SI VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSI SI VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 IRING, pulls A past the latch within one ring stage delay

* PMOS BIAS FOR THE LATCH
XNPB PB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ IRING into the PMOS diode
XPPB PB PB VRING VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FORWARD INVERTER A TO B, PULL-DOWN STARVED AT 2 IRING
XPA B A VRING VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ trips one Vsg below VDD, as A never falls far at ff_hot
XNA B A FA_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNSA FA_N VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FEEDBACK B TO A, STARVED AT IRING/2 SO THE INPUT ALWAYS WINS
XPSF FB_P PB VRING VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the diode's W/L
XPF A B FB_P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNF A B FB_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNSF FB_N VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ half the starver's W/L

* OUTPUT DRIVER, LOW WHILE RING_EN IS LOW
XGP1 B_B B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND with RING_EN, so a floating B draws no current
XGP2 B_B RING_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGN1 B_B B GATE_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGN2 GATE_N RING_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOP RING_OUT B_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ 2 ns into 20 fF of wire, 0.25 long as it is off all through the stress
XON RING_OUT B_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
.ends lerbti_trigger
