* sitap_half: a half of three units for the breakdown tests

.subckt sitap_half in out dump vcn vcp gate gate_b to_in to_out0 to_out1 to_dump0 to_dump1 vmem vss

* gate switches
xgsw_n in gn gate gate_b vss sitap_gsw
xgsw_p in gp gate gate_b vss sitap_gsw

* group 0: 1 unit(s)
xg0_0 in out dump gn gp vcn vcp to_in to_out0 to_dump0 vmem vss sitap_group

* group 1: 2 unit(s)
xg1_0 in out dump gn gp vcn vcp to_in to_out1 to_dump1 vmem vss sitap_group
xg1_1 in out dump gn gp vcn vcp to_in to_out1 to_dump1 vmem vss sitap_group

.ends sitap_half
