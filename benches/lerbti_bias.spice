* bench bias generator, 100 nA into IBIAS through a 1:1 PMOS mirror, cut by STRESS
.subckt lerbti_bias VDD STRESS IBIAS
IREF BIAS_REF 0 100n
XBG1 BIAS_REF BIAS_REF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBG2 BIAS_OUT BIAS_REF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBG3 BIAS_OUT STRESS IBIAS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lerbti_bias
