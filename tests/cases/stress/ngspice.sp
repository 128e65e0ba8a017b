* wrdata file of ngspice 45 for the stress tests (cases/stress/ngspice/stress_a.txt)
.subckt boost drive
r1 drive gate 1k
r2 gate 0 1k
.ends

vsample sample 0 pulse(0 1.8 0 0.1n 0.1n 4.8n 10n)
vsampleb sampleb 0 pulse(0 1.8 5.1n 0.1n 0.1n 4.6n 10n)
vdrive drive 0 pulse(0 4 0 0.1n 0.1n 4.8n 10n)
vin in 0 0.9
rtop in top 1k
xsw drive boost

.control
set wr_vecnames
set wr_singlescale
tran 0.1n 20n
wrdata stress_a.txt v(xsw.gate) v(top) v(in) v(sample) v(sampleb)
.endc
.end
