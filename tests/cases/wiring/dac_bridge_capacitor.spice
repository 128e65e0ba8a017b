* dac_bridge_capacitor with a round value
.subckt dac_bridge_capacitor top bottom
Cw0 bottom top 6f
Cw1 bottom vss 1f
.ends dac_bridge_capacitor
