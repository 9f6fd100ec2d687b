* Well diodes of the ring, one estimated set per stage until the layout gives them
.subckt sbi_ring_wells fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 vddr vss
xpw1 fb1 vddr sky130_fd_pr__model__parasitic__diode_pw2dn_card area=40 perim=35
xdn1 vss vddr sky130_fd_pr__model__parasitic__diode_ps2dn_card area=182 perim=59
xnw1 vss fb1 sky130_fd_pr__model__parasitic__diode_ps2nw_card area=24 perim=20
xpw2 fb2 vddr sky130_fd_pr__model__parasitic__diode_pw2dn_card area=40 perim=35
xdn2 vss vddr sky130_fd_pr__model__parasitic__diode_ps2dn_card area=182 perim=59
xnw2 vss fb2 sky130_fd_pr__model__parasitic__diode_ps2nw_card area=24 perim=20
xpw3 fb3 vddr sky130_fd_pr__model__parasitic__diode_pw2dn_card area=40 perim=35
xdn3 vss vddr sky130_fd_pr__model__parasitic__diode_ps2dn_card area=182 perim=59
xnw3 vss fb3 sky130_fd_pr__model__parasitic__diode_ps2nw_card area=24 perim=20
xpw4 fb4 vddr sky130_fd_pr__model__parasitic__diode_pw2dn_card area=40 perim=35
xdn4 vss vddr sky130_fd_pr__model__parasitic__diode_ps2dn_card area=182 perim=59
xnw4 vss fb4 sky130_fd_pr__model__parasitic__diode_ps2nw_card area=24 perim=20
xpw5 fb5 vddr sky130_fd_pr__model__parasitic__diode_pw2dn_card area=40 perim=35
xdn5 vss vddr sky130_fd_pr__model__parasitic__diode_ps2dn_card area=182 perim=59
xnw5 vss fb5 sky130_fd_pr__model__parasitic__diode_ps2nw_card area=24 perim=20
xpw6 fb6 vddr sky130_fd_pr__model__parasitic__diode_pw2dn_card area=40 perim=35
xdn6 vss vddr sky130_fd_pr__model__parasitic__diode_ps2dn_card area=182 perim=59
xnw6 vss fb6 sky130_fd_pr__model__parasitic__diode_ps2nw_card area=24 perim=20
xpw7 fb7 vddr sky130_fd_pr__model__parasitic__diode_pw2dn_card area=40 perim=35
xdn7 vss vddr sky130_fd_pr__model__parasitic__diode_ps2dn_card area=182 perim=59
xnw7 vss fb7 sky130_fd_pr__model__parasitic__diode_ps2nw_card area=24 perim=20
xpw8 fb8 vddr sky130_fd_pr__model__parasitic__diode_pw2dn_card area=40 perim=35
xdn8 vss vddr sky130_fd_pr__model__parasitic__diode_ps2dn_card area=182 perim=59
xnw8 vss fb8 sky130_fd_pr__model__parasitic__diode_ps2nw_card area=24 perim=20
xpw9 fb9 vddr sky130_fd_pr__model__parasitic__diode_pw2dn_card area=40 perim=35
xdn9 vss vddr sky130_fd_pr__model__parasitic__diode_ps2dn_card area=182 perim=59
xnw9 vss fb9 sky130_fd_pr__model__parasitic__diode_ps2nw_card area=24 perim=20
xpw10 fb10 vddr sky130_fd_pr__model__parasitic__diode_pw2dn_card area=40 perim=35
xdn10 vss vddr sky130_fd_pr__model__parasitic__diode_ps2dn_card area=182 perim=59
xnw10 vss fb10 sky130_fd_pr__model__parasitic__diode_ps2nw_card area=24 perim=20
xpw11 fb11 vddr sky130_fd_pr__model__parasitic__diode_pw2dn_card area=40 perim=35
xdn11 vss vddr sky130_fd_pr__model__parasitic__diode_ps2dn_card area=182 perim=59
xnw11 vss fb11 sky130_fd_pr__model__parasitic__diode_ps2nw_card area=24 perim=20
.ends sbi_ring_wells
