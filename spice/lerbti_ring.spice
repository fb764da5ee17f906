* lerbti_ring: five-stage ring starved on its pull-down only
.subckt lerbti_ring VDD VSS RING_EN VBN VRING N0 N1 N2 N3 N4

* RAIL HEADER
XENP RING_EN_B RING_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XENN RING_EN_B RING_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHDR VRING RING_EN_B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 5 mV drop at the ring's peak current

* BIAS
XMNB VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.23 as=0.23 pd=2.38 ps=2.38 $ 4:5 to each starver, which centres the target near code 32
XCVB VBN VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ holds VBN against kicks from the stages

* STAGE 0, ENABLE GATE
XP0 N0 N4 VRING VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ trip one Vsg(IRING) below VDD
XPE N0 RING_EN VRING VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds N0 high while stopped
XN0 N0 N4 S0E VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNE S0E RING_EN S0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0 S0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starver, 1.25 times the diode current
XC0 N0 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ node load, the least MIM; with the drawn wiring it sets 10 MHz near code 32

* STAGE 1
XP1 N1 N0 VRING VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN1 N1 N0 S1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1 S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* STAGE 2
XP2 N2 N1 VRING VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2 N2 N1 S2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2 S2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2 N2 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* STAGE 3
XP3 N3 N2 VRING VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN3 N3 N2 S3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3 S3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC3 N3 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* STAGE 4
XP4 N4 N3 VRING VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN4 N4 N3 S4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4 S4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC4 N4 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1

.ends lerbti_ring
