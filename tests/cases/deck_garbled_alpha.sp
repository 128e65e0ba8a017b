comparator deck whose alpha_min is not a number

.param alpha_min=0.8x5
.param lsb={2*vdd/1024*alpha_min}
.end
