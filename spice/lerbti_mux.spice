* lerbti_mux: DUT gate to VG in measure mode, to VSS in stress mode
.subckt lerbti_mux VDD VSS VSTR STRESS VG DUT_GATE STRESS_H STRESS_HB

* STRESS complement, VDD domain
XINVP STRESS_B STRESS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 0.25 long, as a 0.15 pfet held off leaks 66 nA/um at ff and 100 C
XINVN STRESS_B STRESS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LEVEL SHIFTER TO VSTR
XLSN1 STRESS_HB STRESS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4x the cross-coupled pull-ups, flips at VSTR of 1.9 V and VDD of 1.7 V
XLSN2 STRESS_H STRESS_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLSP1 STRESS_HB STRESS_H VSTR VSTR sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so the pull-downs win
XLSP2 STRESS_H STRESS_HB VSTR VSTR sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TG1, VG to DUT gate in measure mode
XTG1N VG STRESS_HB DUT_GATE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ near minimum, carries only gate charge
XTG1P VG STRESS_H DUT_GATE VSTR sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.25 long, off across VSTR in stress

* TG2, DUT gate to VSS in stress mode
XTG2N DUT_GATE STRESS_H VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the stress at exactly 0 V
XTG2P DUT_GATE STRESS_HB VSS VSTR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lerbti_mux
