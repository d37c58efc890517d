* small_tap: one or two devices in every part of the tap, with outlines of 2.25, 4 and 9 um2
* outline (L + 0.95) (W + 0.7): W 0.8 L 0.55 gives 2.25, W 1.3 L 1.05 gives 4, W 2.3 L 2.05 gives 9

.subckt sitap_group d g vdd vss
XMN d g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.3 l=1.05
.ends sitap_group

.subckt sitap_half in vdd vss
xunit0 in in vdd vss sitap_group
xunit1 in in vdd vss sitap_group
.ends sitap_half

.subckt sitap_dump dump vdd vss
XREP dump dump vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.3 l=2.05
.ends sitap_dump

.subckt sitap_bias ibias vdd vss
XMIRROR ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.3 l=2.05
XREPLICA0 ibias ibias vdd vss sitap_group
.ends sitap_bias

.subckt sitap_cross a b vss
XCROSS a b a vss sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=0.55
.ends sitap_cross

.subckt sitap_core inp inn ibias vdd vss
xhalf_a inp vdd vss sitap_half
xhalf_b inn vdd vss sitap_half
xdump dump vdd vss sitap_dump
xbias ibias vdd vss sitap_bias
xcross inp inn vss sitap_cross
.ends sitap_core

.subckt sitap_clk clk vdd vss
XINV clk_b clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.3 l=1.05
.ends sitap_clk

.subckt sitap_gdrv a vdd vss
XDRV a a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=0.55
.ends sitap_gdrv

.subckt sitap_logic start vdd vss
XGATE start start vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.3 l=2.05
.ends sitap_logic

.subckt sitap inp inn ibias clk vdd vss
xcore inp inn ibias vdd vss sitap_core
xclk clk vdd vss sitap_clk
xgdrv clk vdd vss sitap_gdrv
xlogic clk vdd vss sitap_logic
XSAMP samp clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=0.55
.ends sitap

.subckt sitap_keep inp dump vss
XKEEP inp dump dump vss sky130_fd_pr__nfet_g5v0d10v5 w=1.3 l=1.05
.ends sitap_keep
