* sitap_gsw: gate switch with half-size dummy for the breakdown tests

.subckt sitap_gsw in gate phase phase_b vss

* switch, opened by the advanced phase 1
XSW in phase gate vss sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=0.5

* dummy on the held side, driven by the opposite phase
XDUMMY gate phase_b gate vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5

.ends sitap_gsw
