* sitap_keep: keeper of one input bus for the breakdown tests

.subckt sitap_keep inp inn dump samp0 samp1 vdd vss

* NOR of the samp inputs, high only while no tap samples

XNOR_P0 nor1 samp0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XNOR_N0 keep samp0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5

XNOR_P1 keep samp1 nor1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XNOR_N1 keep samp1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5


* bus switches to the dump node
XKEEP_P inp keep dump vss sky130_fd_pr__nfet_g5v0d10v5 w=1.75 l=0.5
XKEEP_N inn keep dump vss sky130_fd_pr__nfet_g5v0d10v5 w=1.75 l=0.5

.ends sitap_keep
