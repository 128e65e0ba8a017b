* ideal split dac with a 10 fF unit and a bridge of one unit, 2 fF between the two lsb-side nodes,
* and 150 fF on topp against 120 fF on topn, so that the cross-side responses of the two sides differ

.model ideal_switch sw vt=0.9 vh=0.1 ron=1k roff=1e15

.subckt split_dac vinp vinn topp topn sample sampleb reset
+ e1p e2p e3p e4p d6ap d6bp d5ap d5bp d4ap d4bp d3ap d3bp d2ap d2bp d1ap d1bp d0p
+ e1n e2n e3n e4n d6an d6bn d5an d5bn d4an d4bn d3an d3bn d2an d2bn d1an d1bn d0n
+ vdd vss

ssamplep vinp topp sample vss ideal_switch
ssamplen vinn topn sample vss ideal_switch
sresetp lsbp vss reset vss ideal_switch
sresetn lsbn vss reset vss ideal_switch
rholdtopp topp vss 1e15
rholdtopn topn vss 1e15
rholdlsbp lsbp vss 1e15
rholdlsbn lsbn vss 1e15

* bottom plates, VDD for a low line and VSS for a high one
be1p e1p_plate vss v=v(vdd,vss) - v(e1p,vss)
be2p e2p_plate vss v=v(vdd,vss) - v(e2p,vss)
be3p e3p_plate vss v=v(vdd,vss) - v(e3p,vss)
be4p e4p_plate vss v=v(vdd,vss) - v(e4p,vss)
bd6ap d6ap_plate vss v=v(vdd,vss) - v(d6ap,vss)
bd6bp d6bp_plate vss v=v(vdd,vss) - v(d6bp,vss)
bd5ap d5ap_plate vss v=v(vdd,vss) - v(d5ap,vss)
bd5bp d5bp_plate vss v=v(vdd,vss) - v(d5bp,vss)
bd4ap d4ap_plate vss v=v(vdd,vss) - v(d4ap,vss)
bd4bp d4bp_plate vss v=v(vdd,vss) - v(d4bp,vss)
bd3ap d3ap_plate vss v=v(vdd,vss) - v(d3ap,vss)
bd3bp d3bp_plate vss v=v(vdd,vss) - v(d3bp,vss)
bd2ap d2ap_plate vss v=v(vdd,vss) - v(d2ap,vss)
bd2bp d2bp_plate vss v=v(vdd,vss) - v(d2bp,vss)
bd1ap d1ap_plate vss v=v(vdd,vss) - v(d1ap,vss)
bd1bp d1bp_plate vss v=v(vdd,vss) - v(d1bp,vss)
bd0p d0p_plate vss v=v(vdd,vss) - v(d0p,vss)
be1n e1n_plate vss v=v(vdd,vss) - v(e1n,vss)
be2n e2n_plate vss v=v(vdd,vss) - v(e2n,vss)
be3n e3n_plate vss v=v(vdd,vss) - v(e3n,vss)
be4n e4n_plate vss v=v(vdd,vss) - v(e4n,vss)
bd6an d6an_plate vss v=v(vdd,vss) - v(d6an,vss)
bd6bn d6bn_plate vss v=v(vdd,vss) - v(d6bn,vss)
bd5an d5an_plate vss v=v(vdd,vss) - v(d5an,vss)
bd5bn d5bn_plate vss v=v(vdd,vss) - v(d5bn,vss)
bd4an d4an_plate vss v=v(vdd,vss) - v(d4an,vss)
bd4bn d4bn_plate vss v=v(vdd,vss) - v(d4bn,vss)
bd3an d3an_plate vss v=v(vdd,vss) - v(d3an,vss)
bd3bn d3bn_plate vss v=v(vdd,vss) - v(d3bn,vss)
bd2an d2an_plate vss v=v(vdd,vss) - v(d2an,vss)
bd2bn d2bn_plate vss v=v(vdd,vss) - v(d2bn,vss)
bd1an d1an_plate vss v=v(vdd,vss) - v(d1an,vss)
bd1bn d1bn_plate vss v=v(vdd,vss) - v(d1bn,vss)
bd0n d0n_plate vss v=v(vdd,vss) - v(d0n,vss)

* side p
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
cbridgep topp lsbp 10f
cd3ap d3ap_plate lsbp 40f
cd3bp d3bp_plate lsbp 40f
cd2ap d2ap_plate lsbp 20f
cd2bp d2bp_plate lsbp 20f
cd1ap d1ap_plate lsbp 10f
cd1bp d1bp_plate lsbp 10f
cd0p d0p_plate lsbp 10f
cparasiticp topp vss 150f

* side n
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
cbridgen topn lsbn 10f
cd3an d3an_plate lsbn 40f
cd3bn d3bn_plate lsbn 40f
cd2an d2an_plate lsbn 20f
cd2bn d2bn_plate lsbn 20f
cd1an d1an_plate lsbn 10f
cd1bn d1bn_plate lsbn 10f
cd0n d0n_plate lsbn 10f
cparasiticn topn vss 120f

* coupling between the lsb-side nodes
ccoupling lsbp lsbn 2f
.ends split_dac
