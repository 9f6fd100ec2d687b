* Clock buffer from the ring to the pump
.subckt clock_buffer osc oscb clk clkb vddr vss

* Every NMOS sits in one isolated p-well tied to VDDR. The forward body bias of VDDR raises its
* current about four times at 200 mV (0.40 against 0.10 nA/um, tt), so the chain needs a quarter
* of the gate area. Keep VDDR under the source junctions' turn-on, which holds up to 300 mV.

* The small PMOS of the first three stages are each two pairs of identical devices in series, so
* they keep the short-channel current of one device at four times its area. A single 0.42/0.35
* pfet_01v8_lvt has 36 mV of threshold sigma, and at ff_hot such a draw left b2 stuck at 0.16 V in
* two of ten mismatch samples, with CLKB overlapping CLK for a third of the period and RAIL at 0.59 V

* first stage, on a ring node
* 7 fF of input charge per volt at 200 mV, tt. The PMOS at L = 0.42 balances the skew between
* ss_cold and ff_hot: at L = 0.5 the rise at ss_cold took 10 % of the period, and clk and clkb
* then shared a level for 19 % of it
xn1 a1 osc vss vddr sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1a a1_mid osc vddr vddr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1b a1_mid osc vddr vddr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1c a1 osc a1_mid vddr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1d a1 osc a1_mid vddr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1 b1 oscb vss vddr sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq1a b1_mid oscb vddr vddr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1b b1_mid oscb vddr vddr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1c b1 oscb b1_mid vddr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1d b1 oscb b1_mid vddr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* taper, fanout 2.5 to 3.6
* From here the PMOS is about 1/30 of the NMOS width, for equal rise and fall at ss_cold (1.03
* against 0.043 nA/um). Stages in pairs cancel the skew that this ratio gives at tt and ff_hot
xn2 a2 a1 vss vddr sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp2a a2_mid a1 vddr vddr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2b a2_mid a1 vddr vddr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2c a2 a1 a2_mid vddr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2d a2 a1 a2_mid vddr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 b2 b1 vss vddr sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xq2a b2_mid b1 vddr vddr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2b b2_mid b1 vddr vddr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2c b2 b1 b2_mid vddr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2d b2 b1 b2_mid vddr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn3 a3 a2 vss vddr sky130_fd_pr__nfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xp3a a3_mid a2 vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
xp3b a3_mid a2 vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
xp3c a3 a2 a3_mid vddr sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
xp3d a3 a2 a3_mid vddr sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3 b3 b2 vss vddr sky130_fd_pr__nfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xq3a b3_mid b2 vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
xq3b b3_mid b2 vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
xq3c b3 b2 b3_mid vddr sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
xq3d b3 b2 b3_mid vddr sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98

* output stage, five flying capacitors of one phase
* 128 um gives 50 nA at 200 mV, tt, for edges of 2 % of the period (3 % at ss_cold, 5.5 % at
* ff_hot). The 4 um PMOS gives the rising edge the same time at ss_cold
xn4 clk a3 vss vddr sky130_fd_pr__nfet_01v8_lvt w=128 l=0.35 ad=37.12 as=37.12 pd=256.58 ps=256.58
xp4 clk a3 vddr vddr sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 clkb b3 vss vddr sky130_fd_pr__nfet_01v8_lvt w=128 l=0.35 ad=37.12 as=37.12 pd=256.58 ps=256.58
xq4 clkb b3 vddr vddr sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wells
* p-well 90 x 8 um for both chains, deep n-well 3 um beyond it with its n-well ring
xpw vddr vddr sky130_fd_pr__model__parasitic__diode_pw2dn_card area=720 perim=196
xdn vss vddr sky130_fd_pr__model__parasitic__diode_ps2dn_card area=1344 perim=220
* n-well of the 26 PMOS, 20 x 4 um
xnw vss vddr sky130_fd_pr__model__parasitic__diode_ps2nw_card area=80 perim=48

* local wires
cwire_a1 a1 vss 1f
cwire_b1 b1 vss 1f
cwire_a2 a2 vss 2f
cwire_b2 b2 vss 2f
cwire_a3 a3 vss 4f
cwire_b3 b3 vss 4f
.ends clock_buffer
