* sitap_group with a memory device of a kit that does not exist
.subckt sitap_group in out dump gn gp vcn vcp to_in to_out to_dump vmem vss
XMN drain gn vss vss nokit_nfet w=0.42 l=4.0
.ends sitap_group
