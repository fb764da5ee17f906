** stand-in core for the park finder: sense and trim blocks with park switches, and a block without any
.subckt park_core VDD VSS VSTR IBIAS STRESS RING_EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RING_OUT
XSENSE VDD VSS VSTR IBIAS STRESS lerbti_sense
XTRIM VDD VSS STRESS IBIAS lerbti_trim
XRING VDD VSS RING_EN RING_OUT lerbti_ring
.ends

.subckt lerbti_sense VDD VSS VSTR IBIAS STRESS
XMNB BIAS_N BIAS_N VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4
XPKN BIAS_N STRESS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XPKGATE VG STRESS VSTR VSTR sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 $ a new park is found by its prefix
XPKCAP VG VSTR sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ not a switch
.ends

.subckt lerbti_trim VDD VSS STRESS IDUT
XMND IDUT IDUT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4
XPKP VBP STRESS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
.ends

.subckt lerbti_ring VDD VSS RING_EN RING_OUT
XPKR RING_OUT RING_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ outside the park blocks
.ends
