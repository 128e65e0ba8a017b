* strongarm cut off in the middle of its input pair
.subckt strongarm inp inn clkb q qb vdd vss
X0 vdd on op vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X1 tail inp dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
X2 tail inn
