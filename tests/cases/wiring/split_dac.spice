* split_dac with round couplings: unit 4 fF, half unit 2 fF, bridge 6 fF
.subckt split_dac vinp vinn topp topn sample sampleb reset e1p e2p e3p e4p d6ap d6bp d5ap d5bp d4ap d4bp d3ap d3bp d2ap d2bp d1ap d1bp d0p e1n e2n e3n e4n d6an d6bn d5an d5bn d4an d4bn d3an d3bn d2an d2bn d1an d1bn d0n vdd vss
Ce1p e1p_plate topp 32f
Ce2p e2p_plate topp 32f
Ce3p e3p_plate topp 16f
Ce4p e4p_plate topp 16f
Cd6ap d6ap_plate topp 8f
Cd6bp d6bp_plate topp 8f
Cd5ap d5ap_plate topp 4f
Cd5bp d5bp_plate topp 4f
Cd4ap d4ap_plate topp 2f
Cd4bp d4bp_plate topp 2f
Cd3ap d3ap_plate lsbp 16f
Cd3bp d3bp_plate lsbp 16f
Cd2ap d2ap_plate lsbp 8f
Cd2bp d2bp_plate lsbp 8f
Cd1ap d1ap_plate lsbp 4f
Cd1bp d1bp_plate lsbp 4f
Cd0p d0p_plate lsbp 4f
Cbridgep topp lsbp 6f
Ctopp topp vss 20f
Clsbp lsbp vss 12f
Ce1n e1n_plate topn 32f
Ce2n e2n_plate topn 32f
Ce3n e3n_plate topn 16f
Ce4n e4n_plate topn 16f
Cd6an d6an_plate topn 8f
Cd6bn d6bn_plate topn 8f
Cd5an d5an_plate topn 4f
Cd5bn d5bn_plate topn 4f
Cd4an d4an_plate topn 2f
Cd4bn d4bn_plate topn 2f
Cd3an d3an_plate lsbn 16f
Cd3bn d3bn_plate lsbn 16f
Cd2an d2an_plate lsbn 8f
Cd2bn d2bn_plate lsbn 8f
Cd1an d1an_plate lsbn 4f
Cd1bn d1bn_plate lsbn 4f
Cd0n d0n_plate lsbn 4f
Cbridgen topn lsbn 6f
Ctopn topn vss 20f
Clsbn lsbn vss 12f
.ends split_dac
