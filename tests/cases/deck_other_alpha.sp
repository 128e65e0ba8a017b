comparator deck whose alpha_min differs from the cell description

.param alpha_min=0.86
.param lsb={2*vdd/1024*alpha_min}
.end
