* strongarm in the form of the schematic netlist, with the pair as a subcircuit of its own
.subckt diffpair_nfet_w1000_l500_abba_d1 drain_a drain_b gate_a gate_b source body
XA_1 drain_a gate_a source body sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.28 as=0.28 pd=2.56 ps=2.56
XA_2 drain_a gate_a source body sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.28 as=0.28 pd=2.56 ps=2.56
XB_1 drain_b gate_b source body sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.28 as=0.28 pd=2.56 ps=2.56
XB_2 drain_b gate_b source body sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.28 as=0.28 pd=2.56 ps=2.56
XDUMMY_1 source source source body sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.28 as=0.28 pd=2.56 ps=2.56
XDUMMY_2 source source source body sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.28 as=0.28 pd=2.56 ps=2.56
.ends diffpair_nfet_w1000_l500_abba_d1

.subckt strongarm inp inn clkb q qb vdd vss
XCLKN_1 clk clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XCLKP_1 clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XTAIL_1 tail clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XPAIR dp dn inp inn tail vss diffpair_nfet_w1000_l500_abba_d1
XLNP_1 op on dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
XLNN_1 on op dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
XLPP_1 op on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XLPN_1 on op vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XROP_1 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XRON_1 on clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XQNR_1 q on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XQBNS_1 qb op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
.ends strongarm
