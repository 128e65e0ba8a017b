comparator deck with no alpha_min parameter

.param lsb={2*vdd/1024*0.85}
.end
