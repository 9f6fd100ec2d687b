* Gain-enhanced self-bias inverter stage
.subckt sbi_stage in out fb vddr vss

* main inverter
* L = 0.35 gives the most nfet current per gate area (1.2 pA/um at 40 mV, tt). W*L = 4.9 um2
xn out in vss fb sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
* W*L = 10 um2 for mismatch. With 14/0.35 against 5/2 the switching point sits 20 mV above ground
* at ss 0 C and 26 mV below VIN at ff 70 C (80 mV), which balances the ring's swing at the two
xp out in vddr fb sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* feedback inverter to both wells
* W = 2 rather than 1 lifts the ring's swing at ss 0 C from 76 to 80 % (80 mV)
xfn fb out vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* smallest width, because a stronger pull-up on fb slows the 200 mV ring (0.6 um: 9.3 to 6.4 kHz, tt)
xfp fb out vddr vddr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sbi_stage
