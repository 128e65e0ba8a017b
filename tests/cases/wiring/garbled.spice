* split_dac with a value that is no number
.subckt split_dac topp topn vss
Ce1p e1p_plate topp 32q
Ctopp topp vss 20f
.ends split_dac
