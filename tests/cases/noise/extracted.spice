* strongarm in the form of the extracted netlist: flat, devices numbered, wire capacitors after them
.subckt strongarm inp inn clkb q qb vdd vss
X0 vdd on op vdd sky130_fd_pr__pfet_01v8 ad=0.168 pd=1.22 as=0.168 ps=1.22 w=0.42 l=0.15
X1 op clk vdd vdd sky130_fd_pr__pfet_01v8 ad=0.168 pd=1.22 as=0.0588 ps=0.7 w=0.42 l=0.15
X2 vdd clk on vdd sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.168 ps=1.22 w=0.42 l=0.15
X3 clk clkb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X4 vss clk tail vss sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X5 tail tail tail vss sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=2.3752 ps=23.34 w=1 l=0.5
X6 tail inp dp vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X7 clk clkb vss vss sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X8 dp inp tail vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X9 tail inn dn vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X10 dn inn tail vss sky130_fd_pr__nfet_01v8
+ ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X11 on op dn vss sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.265 ps=2.53 w=1 l=0.15
X12 dp on op vss sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.265 ps=2.53 w=1 l=0.15
X13 on op vdd vdd sky130_fd_pr__pfet_01v8 ad=0.168 pd=1.22 as=0.168 ps=1.22 w=0.42 l=0.15
X14 q on vss vss sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X15 qb op vss vss sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
Cw0 clk inp 2.08e-18
Cw1 inn op 1.2e-18
Cw2 dp tail 3.1e-16
.ends
