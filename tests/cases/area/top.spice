* Case for tests/test_area.py: a top cell with a leaf used twice, a MIM, a well diode and a drawn leaf
.subckt leaf a b vss
xn a b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1 as=2 pd=1 ps=1
xc a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=5
xd vss a sky130_fd_pr__model__parasitic__diode_ps2nw_card area=400 perim=80
.ends leaf

.subckt pair a b vss
x1 a m vss leaf
x2 m b vss leaf
.ends pair

.subckt drawn a vss
xp a a vss vss sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=3 as=3 pd=1 ps=1
.ends drawn

.subckt top a b vss
xpair a b vss pair
xdrawn a vss drawn
xwire a vss sky130_fd_pr__cap_mim_m3_1 w=2 l=3 $ a plate at the top level
.ends top
