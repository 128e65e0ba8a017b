* strongarm whose pair nests each side one level further, in upper case
.SUBCKT PAIR_SIDE DRAIN GATE SOURCE BODY
XF_1 DRAIN GATE SOURCE BODY sky130_fd_pr__nfet_01v8 W=1 L=0.5
XF_2 DRAIN GATE SOURCE BODY sky130_fd_pr__nfet_01v8 W=1 L=0.5
XF_3 DRAIN GATE SOURCE BODY sky130_fd_pr__nfet_01v8 W=1 L=0.5
.ENDS PAIR_SIDE

.SUBCKT DIFFPAIR DRAIN_A DRAIN_B GATE_A GATE_B SOURCE BODY
XA DRAIN_A GATE_A SOURCE BODY PAIR_SIDE
XB DRAIN_B GATE_B SOURCE BODY PAIR_SIDE
XDUMMY SOURCE SOURCE SOURCE BODY sky130_fd_pr__nfet_01v8 W=1 L=0.5
.ENDS DIFFPAIR

.SUBCKT STRONGARM INP INN CLKB Q QB VDD VSS
XTAIL TAIL CLKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPAIR DP DN INP INN TAIL VSS DIFFPAIR
XLNP OP ON DP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XLNN ON OP DN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ENDS STRONGARM
