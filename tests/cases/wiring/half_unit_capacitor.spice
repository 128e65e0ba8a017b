* half_unit_capacitor with a round value
.subckt half_unit_capacitor top bottom
Cw0 bottom top 2f
Cw1 bottom vss 1f
.ends half_unit_capacitor
