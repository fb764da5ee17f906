* lerbti_sense: IBIAS mirrors, replica and DUT stacks with their cascodes
.subckt lerbti_sense VDD VSS VSTR IBIAS STRESS STRESS_HB VG DUT_GATE IDUT

* IBIAS INPUT
XSWB IBIAS STRESS BIAS_C VSTR sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, a pfet as an nfet runs short of gate drive above the diode stack at ss and 0 C
XMNBC BIAS_C BIAS_C BIAS_N VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode-gate diode, weak inversion
XMNB BIAS_N BIAS_N VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 32 um2 for matching, wide for a low gate voltage
XMNR MIR_R BIAS_N VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 1:1, IBIAS through the replica
XMNRC VG BIAS_C MIR_R VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the drain at the diode's, as the kit's nfet at L = 4 moves about 9 %/V
XMNC MIR_C BIAS_N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:2, IBIAS/2 through the cascode-bias diode
XMNCC VC BIAS_C MIR_C VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the gate diode, same density
XPKN BIAS_N STRESS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirrors off in stress, 0.25 long as it is off while measuring

* CASCODE BIAS
XMPCB VC VC VSTR VSTR sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ W/L 1/600 of the cascode, DUT |Vds| above 4 UT
XPKC VC STRESS_HB VSTR VSTR sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascodes parked at VSTR in stress
XCVC VC VSTR sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ VC follows VSTR under ripple

* REPLICA, DIODE THROUGH ITS CASCODE
XREP REP_D VG VSTR VSTR sky130_fd_pr__pfet_01v8 w=256 l=1 nf=16 ad=37.12 as=46.4 pd=297.2 ps=371.2 $ equal to the DUT, in one common-centroid row with it
XREPC VG VC REP_D VSTR sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ W/L 32, its Vsg well below the diode's
XPKG VG STRESS_HB VSTR VSTR sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ replica parked off in stress
XCVG VG VSTR sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ VG follows VSTR under ripple

* DUT AND ITS CASCODE
XDUT DUT_D DUT_GATE VSTR VSTR sky130_fd_pr__pfet_01v8 w=256 l=1 nf=16 ad=37.12 as=46.4 pd=297.2 ps=371.2 $ stressed device, 256 um2 and W/L 256, deep in weak inversion with a small offset
XDUTC IDUT VC DUT_D VSTR sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ same as the replica cascode
.ends lerbti_sense
