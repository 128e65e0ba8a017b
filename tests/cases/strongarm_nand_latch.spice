* interdigitated differential pair, ABBA with 1 dummy finger(s) at each end
.subckt diffpair_nfet_w1000_l500_abba_d1 drain_a drain_b gate_a gate_b source body
XA drain_a gate_a source body sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=4 ad=0.28 as=0.28 pd=2.56 ps=2.56
XB drain_b gate_b source body sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=4 ad=0.28 as=0.28 pd=2.56 ps=2.56
XDUMMY source source source body sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 ad=0.28 as=0.28 pd=2.56 ps=2.56
.ends diffpair_nfet_w1000_l500_abba_d1


* strongarm comparator with a nand sr latch behind its output inverters
* both inverters are low in reset, so this latch sets q and qb high in every reset phase
.subckt strongarm inp inn clkb q qb vdd vss

* clock inverter
XCLKN clk clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1 ad=0.14 as=0.14 pd=1.56 ps=1.56
XCLKP clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 ad=0.28 as=0.28 pd=2.56 ps=2.56

* tail and input pair
XTAIL tail clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XPAIR dp dn inp inn tail vss diffpair_nfet_w1000_l500_abba_d1

* regenerative latch
XLNP op on dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 ad=0.28 as=0.28 pd=2.56 ps=2.56
XLNN on op dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 ad=0.28 as=0.28 pd=2.56 ps=2.56
XLPP op on vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1 ad=0.14 as=0.14 pd=1.56 ps=1.56
XLPN on op vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1 ad=0.14 as=0.14 pd=1.56 ps=1.56

* reset of all four internal nodes
XROP op clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XRON on clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XRDP dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XRDN dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.1176 as=0.1176 pd=1.4 ps=1.4

* output inverters
XBNP s op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XBPP s op vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XBNN r on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XBPN r on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.1176 as=0.1176 pd=1.4 ps=1.4

* nand sr latch
XQBNS qb s qbmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XQBNQ qbmid q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XQBPS qb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XQBPQ qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XQNR q r qmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XQNQB qmid qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XQPR q r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XQPQB q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
.ends strongarm
