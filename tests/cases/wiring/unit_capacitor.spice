* unit_capacitor with a round value
.subckt unit_capacitor top bottom
Cw0 bottom top 4f
Cw1 bottom vss 1f
.ends unit_capacitor
