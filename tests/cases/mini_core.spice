** block that joins the leaf blocks
.subckt mini_core vdd vss stress ring_out
xdut0 vss dut_gate vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
xload dut_gate vss vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
xsense1 vdd dut_gate ring_out sense_cell
xsense2 vdd stress n1 sense_cell nf=2
xbuf stress vss vss vdd vdd dut_gate sky130_fd_sc_hd__inv_1
c1 n1 vss 1f
.ends
