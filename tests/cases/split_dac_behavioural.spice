* settings that the bench tests change
.param fake_drive=1
.param fake_leak_high=0
.param fake_leak_low=0
.param fake_peak_p=1.0
.param fake_peak_n=0.8
.param fake_ratio_p=20
.param fake_ratio_n=10

.subckt split_dac vinp vinn topp topn sample sampleb reset
+ e1p e2p e3p e4p d6ap d6bp d5ap d5bp d4ap d4bp d3ap d3bp d2ap d2bp d1ap d1bp d0p
+ e1n e2n e3n e4n d6an d6bn d5an d5bn d4an d4bn d3an d3bn d2an d2bn d1an d1bn d0n
+ vdd vss

* side p: sampling switch of 10 kohm, peaking at fake_peak_p, and lsb-side reset
bswitchp vinp topp i=v(sample,vss) > 0.5*v(vdd,vss) ? v(vinp,topp)/(10k*(1 + (fake_ratio_p - 1)*exp(-((v(vinp,vss) - fake_peak_p)/0.05)^2))) : 0
bresetp lsbp vss i=v(reset,vss) > 0.5*v(vdd,vss) ? v(lsbp,vss)/1k : 0

* leakage of the open switch, only while the input sits near a rail
bleakp vinp topp i=(v(vinp,vss) > 0.9*v(vdd,vss) ? fake_leak_high : 0) - (v(vinp,vss) < 0.1*v(vdd,vss) ? fake_leak_low : 0)

* side p: bottom plates
be1p e1p_plate vss v=v(vdd,vss) - fake_drive*v(e1p,vss)
be2p e2p_plate vss v=v(vdd,vss) - fake_drive*v(e2p,vss)
be3p e3p_plate vss v=v(vdd,vss) - fake_drive*v(e3p,vss)
be4p e4p_plate vss v=v(vdd,vss) - fake_drive*v(e4p,vss)
bd6ap d6ap_plate vss v=v(vdd,vss) - fake_drive*v(d6ap,vss)
bd6bp d6bp_plate vss v=v(vdd,vss) - fake_drive*v(d6bp,vss)
bd5ap d5ap_plate vss v=v(vdd,vss) - fake_drive*v(d5ap,vss)
bd5bp d5bp_plate vss v=v(vdd,vss) - fake_drive*v(d5bp,vss)
bd4ap d4ap_plate vss v=v(vdd,vss) - fake_drive*v(d4ap,vss)
bd4bp d4bp_plate vss v=v(vdd,vss) - fake_drive*v(d4bp,vss)
bd3ap d3ap_plate vss v=v(vdd,vss) - fake_drive*v(d3ap,vss)
bd3bp d3bp_plate vss v=v(vdd,vss) - fake_drive*v(d3bp,vss)
bd2ap d2ap_plate vss v=v(vdd,vss) - fake_drive*v(d2ap,vss)
bd2bp d2bp_plate vss v=v(vdd,vss) - fake_drive*v(d2bp,vss)
bd1ap d1ap_plate vss v=v(vdd,vss) - fake_drive*v(d1ap,vss)
bd1bp d1bp_plate vss v=v(vdd,vss) - fake_drive*v(d1bp,vss)
bd0p d0p_plate vss v=v(vdd,vss) - fake_drive*v(d0p,vss)

* side p: array, bridge and top-plate parasitic
ce1p e1p_plate topp 80f
ce2p e2p_plate topp 80f
ce3p e3p_plate topp 40f
ce4p e4p_plate topp 40f
cd6ap d6ap_plate topp 20f
cd6bp d6bp_plate topp 20f
cd5ap d5ap_plate topp 10f
cd5bp d5bp_plate topp 10f
cd4ap d4ap_plate topp 5f
cd4bp d4bp_plate topp 5f
cd3ap d3ap_plate lsbp 40f
cd3bp d3bp_plate lsbp 40f
cd2ap d2ap_plate lsbp 20f
cd2bp d2bp_plate lsbp 20f
cd1ap d1ap_plate lsbp 10f
cd1bp d1bp_plate lsbp 10f
cd0p d0p_plate lsbp 10f
cbridgep topp lsbp 10f
cparasiticp topp vss 150f

* a path to vss for the operating point of the floating nodes
rfloattopp topp vss 1e12
rfloatlsbp lsbp vss 1e12

* side n: sampling switch of 10 kohm, peaking at fake_peak_n, and lsb-side reset
bswitchn vinn topn i=v(sample,vss) > 0.5*v(vdd,vss) ? v(vinn,topn)/(10k*(1 + (fake_ratio_n - 1)*exp(-((v(vinn,vss) - fake_peak_n)/0.05)^2))) : 0
bresetn lsbn vss i=v(reset,vss) > 0.5*v(vdd,vss) ? v(lsbn,vss)/1k : 0

* side n: bottom plates
be1n e1n_plate vss v=v(vdd,vss) - fake_drive*v(e1n,vss)
be2n e2n_plate vss v=v(vdd,vss) - fake_drive*v(e2n,vss)
be3n e3n_plate vss v=v(vdd,vss) - fake_drive*v(e3n,vss)
be4n e4n_plate vss v=v(vdd,vss) - fake_drive*v(e4n,vss)
bd6an d6an_plate vss v=v(vdd,vss) - fake_drive*v(d6an,vss)
bd6bn d6bn_plate vss v=v(vdd,vss) - fake_drive*v(d6bn,vss)
bd5an d5an_plate vss v=v(vdd,vss) - fake_drive*v(d5an,vss)
bd5bn d5bn_plate vss v=v(vdd,vss) - fake_drive*v(d5bn,vss)
bd4an d4an_plate vss v=v(vdd,vss) - fake_drive*v(d4an,vss)
bd4bn d4bn_plate vss v=v(vdd,vss) - fake_drive*v(d4bn,vss)
bd3an d3an_plate vss v=v(vdd,vss) - fake_drive*v(d3an,vss)
bd3bn d3bn_plate vss v=v(vdd,vss) - fake_drive*v(d3bn,vss)
bd2an d2an_plate vss v=v(vdd,vss) - fake_drive*v(d2an,vss)
bd2bn d2bn_plate vss v=v(vdd,vss) - fake_drive*v(d2bn,vss)
bd1an d1an_plate vss v=v(vdd,vss) - fake_drive*v(d1an,vss)
bd1bn d1bn_plate vss v=v(vdd,vss) - fake_drive*v(d1bn,vss)
bd0n d0n_plate vss v=v(vdd,vss) - fake_drive*v(d0n,vss)

* side n: array, bridge and top-plate parasitic
ce1n e1n_plate topn 80f
ce2n e2n_plate topn 80f
ce3n e3n_plate topn 40f
ce4n e4n_plate topn 40f
cd6an d6an_plate topn 20f
cd6bn d6bn_plate topn 20f
cd5an d5an_plate topn 10f
cd5bn d5bn_plate topn 10f
cd4an d4an_plate topn 5f
cd4bn d4bn_plate topn 5f
cd3an d3an_plate lsbn 40f
cd3bn d3bn_plate lsbn 40f
cd2an d2an_plate lsbn 20f
cd2bn d2bn_plate lsbn 20f
cd1an d1an_plate lsbn 10f
cd1bn d1bn_plate lsbn 10f
cd0n d0n_plate lsbn 10f
cbridgen topn lsbn 10f
cparasiticn topn vss 150f

* a path to vss for the operating point of the floating nodes
rfloattopn topn vss 1e12
rfloatlsbn lsbn vss 1e12

* the nodes of the bootstrapped switches that the tracking bench writes out, held at vss here
rinnergatep gatep vss 1meg
rinnerboostp boostp vss 1meg
rinnerbasep basep vss 1meg
rinnerpgatep pgatep vss 1meg
rinnerkickp kickp vss 1meg
rinnerkickbp kickbp vss 1meg
rinnerpullp pullp vss 1meg
rinnergaten gaten vss 1meg
rinnerboostn boostn vss 1meg
rinnerbasen basen vss 1meg
rinnerpgaten pgaten vss 1meg
rinnerkickn kickn vss 1meg
rinnerkickbn kickbn vss 1meg
rinnerpulln pulln vss 1meg
.ends split_dac
