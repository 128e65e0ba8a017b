bridge capacitor of the split dac: capacitance between its plates and its ratio to the unit capacitor

* the bottom plate rises by vdd in 1 ns while the top plate is held at 0 V
.csparam supply={vdd}
vtop top 0 0
vbottom bottom 0 pwl(0 0 1n 0 2n {vdd})
xdut top bottom dac_bridge_capacitor
vunit_top unit_top 0 0
vunit_bottom unit_bottom 0 pwl(0 0 1n 0 2n {vdd})
xunit unit_top unit_bottom unit_capacitor

.control
tran 10p 4n
meas tran charge integ i(vtop) from=0 to=4n
meas tran unit_charge integ i(vunit_top) from=0 to=4n
let capacitance_ff = charge/supply*1e15
let bridge_ratio = charge/unit_charge
print capacitance_ff bridge_ratio
.endc

.end
