** mirror blocks for the block finders: a plain mirror, a cascoded one and a top that places them
.subckt plain_mirror vdd vss in out en
xdiode in in vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
xcopy out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
xpkn in en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
xpkp out en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
.ends

* cascode diode on IN, mirror diode under it on GATE; LOAD is a diode on VSS that joins no stack
.subckt cascode_mirror vss in out en
xcasd in in gate vss sky130_fd_pr__nfet_01v8 w=4 l=1
xd gate gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4
xm mid gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4
xmc out in mid vss sky130_fd_pr__nfet_01v8 w=4 l=1
xload out out vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xpkn gate en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
xsub out in vss pair
.ends

.subckt pair d g s
xa d g s s sky130_fd_pr__nfet_01v8 w=1 l=1
.ends

.subckt mirror_top vdd vss in1 in2 out1 out2 en
xplain vdd vss in1 out1 en plain_mirror
xleft vss in2 out2 en cascode_mirror
xright vss in2 out2 en cascode_mirror
.ends
