* sitap_group: a unit for the breakdown tests

.subckt sitap_group in out dump gn gp vcn vcp to_in to_out to_dump vmem vss

* memory stack
XMN memn gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.43 l=4.5
XMNC drain vcn memn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.0
XMPC drain vcp memp vmem sky130_fd_pr__pfet_g5v0d10v5 w=1.19 l=1.0
XMP memp gp vmem vmem sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=4.5

.ends sitap_group
