* lerbti_sense: IBIAS mirrors, replica and DUT stacks with their cascodes
.subckt lerbti_sense VDD VSS VSTR IBIAS STRESS STRESS_HB VG DUT_GATE IDUT

* MEASURE ENABLE, VDD DOMAIN
XINVP MEAS STRESS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 0.25 long, off all through the stress
XINVN MEAS STRESS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* IBIAS INPUT
XSWB IBIAS MEAS BIAS_N VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, a few mV at 100 nA
XMNB BIAS_N BIAS_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching to the two mirrors
XMNR VG BIAS_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1, IBIAS through the replica
XMNC VC BIAS_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:2, IBIAS/2 through the cascode-bias diode
XPKN BIAS_N STRESS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirrors off in stress

* CASCODE BIAS
XMPCB VC VC VSTR VSTR sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ W/L 1/600 of the cascode, DUT |Vds| above 4 UT
XPKC VC STRESS_HB VSTR VSTR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascodes parked at VSTR in stress
XCVC VC VSTR sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ VC follows VSTR under ripple

* REPLICA, DIODE THROUGH ITS CASCODE
XREP REP_D VG VSTR VSTR sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=37.16 ps=46.4 $ equal to the DUT, weak inversion at 100 nA
XREPC VG VC REP_D VSTR sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ W/L 32, its Vsg well below the diode's
XPKG VG STRESS_HB VSTR VSTR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ replica parked off in stress
XCVG VG VSTR sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ VG follows VSTR under ripple

* DUT AND ITS CASCODE
XDUT DUT_D DUT_GATE VSTR VSTR sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=37.16 ps=46.4 $ stressed device, 32 um2 for a small offset
XDUTC IDUT VC DUT_D VSTR sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ same as the replica cascode
.ends lerbti_sense
