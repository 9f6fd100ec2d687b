* Clock buffer from the ring to the pump
.subckt clock_buffer osc oscb clk clkb a1 a2 a3 b1 b2 b3 vddr vss

* Devices only. The well diodes come from the drawing in clock_buffer_wells, which hangs on the
* stage nodes since each PMOS n-well sits on one of them.

* Every NMOS sits in one isolated p-well tied to VDDR. The forward body bias of VDDR raises its
* current about four times at 200 mV (0.40 against 0.10 nA/um, tt), so the chain needs a quarter
* of the gate area. Keep VDDR under the source junctions' turn-on, which holds up to 300 mV.

* The PMOS of each stage sits in an n-well on the other chain's node of the same stage, which is
* low while this PMOS pulls up and at VDDR while it is off. The pull-up then has forward body bias
* and the off device none. Ratios alone cannot serve both ends: at 180 mV an off pfet_01v8_lvt at
* ff 70 C leaks 58 nA/um at L = 0.35, a hundred times what it gives when on at ss 0 C, so a stage
* ratioed for the ss_cold rise left CLK 32 mV above VSS at ff_hot and the pump short of READY

* The small PMOS of the first three stages are each two pairs of identical devices in series, so
* they keep the short-channel current of one device at four times its area. A single 0.42/0.35
* pfet_01v8_lvt has 36 mV of threshold sigma, and at ff_hot such a draw left b2 stuck at 0.16 V in
* two of ten mismatch samples, with CLKB overlapping CLK for a third of the period and RAIL at 0.59 V

* first stage, on a ring node
* Each NMOS is about a hundred times its PMOS in current at ff 70 C, so an off PMOS holds a low
* output under 5 % of VDDR there. Fanout of about four from here on
xn1 a1 osc vss vddr sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp1a a1_mid osc vddr b1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1b a1_mid osc vddr b1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1c a1 osc a1_mid b1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1d a1 osc a1_mid b1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1 b1 oscb vss vddr sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xq1a b1_mid oscb vddr a1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1b b1_mid oscb vddr a1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1c b1 oscb b1_mid a1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1d b1 oscb b1_mid a1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* taper
xn2 a2 a1 vss vddr sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2a a2_mid a1 vddr b2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2b a2_mid a1 vddr b2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2c a2 a1 a2_mid b2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2d a2 a1 a2_mid b2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 b2 b1 vss vddr sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xq2a b2_mid b1 vddr a2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2b b2_mid b1 vddr a2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2c b2 b1 b2_mid a2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2d b2 b1 b2_mid a2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn3 a3 a2 vss vddr sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.58 ps=128.58
xp3a a3_mid a2 vddr b3 sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xp3b a3_mid a2 vddr b3 sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xp3c a3 a2 a3_mid b3 sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xp3d a3 a2 a3_mid b3 sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xm3 b3 b2 vss vddr sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.58 ps=128.58
xq3a b3_mid b2 vddr a3 sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xq3b b3_mid b2 vddr a3 sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xq3c b3 b2 b3_mid a3 sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xq3d b3 b2 b3_mid a3 sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* output stage, five flying capacitors of one phase
* 256 um gives its falling edge 6 % of the period at ff_hot, 180 mV, into the pump. The 2.5 um
* PMOS with its well bias gives the rising edge 3 % at ss_cold, 200 mV
xn4 clk a3 vss vddr sky130_fd_pr__nfet_01v8_lvt w=256 l=0.35 ad=74.24 as=74.24 pd=512.58 ps=512.58
xp4 clk a3 vddr clkb sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm4 clkb b3 vss vddr sky130_fd_pr__nfet_01v8_lvt w=256 l=0.35 ad=74.24 as=74.24 pd=512.58 ps=512.58
xq4 clkb b3 vddr clk sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends clock_buffer
