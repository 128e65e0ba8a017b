* strongarm subcircuit whose devices name a model that the kit does not have
.subckt strongarm inp inn clkb q qb vdd vss
XCLKN clk clkb vss vss sky130_fd_pr__nfet_nokit w=0.5 l=0.15
XCLKP clk clkb vdd vdd sky130_fd_pr__pfet_nokit w=1 l=0.15
XTAIL tail clk vss vss sky130_fd_pr__nfet_nokit w=0.42 l=0.15 m=4
XA dp inp tail vss sky130_fd_pr__nfet_nokit w=1 l=0.5 m=4
XB dn inn tail vss sky130_fd_pr__nfet_nokit w=1 l=0.5 m=4
.ends strongarm
