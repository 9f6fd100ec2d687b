* Self-bias inverter stage for the low-input ring
.subckt sbi_stage_low in out vddr vss

* At 50 mV a plain inverter's peak gain is near one at 70 C, so this stage trades speed for gain.
* Longer channels cut DIBL and strengthen the body's pull on the channel, which the self-bias wells
* feed back, but every um of length slows the ring at 200 mV. At ff 70 C the pump must feed the
* detector's own current near its trip and then the charge of G, so READY rises and holds there
* only while the ring's period stays under about 21 us. These lengths give 18.5 us.
* Each finger sits inside one model bin and clear of its edges (nfet 10 um at L = 1.25 in the
* 1 to 2 um bin, pfet 6 um at L = 3.5 in the 5 to 7 um wide, 2 to 4 um long bin). Diffusions
* are 0.29 um at the ends and 0.5 um between fingers.

* main inverter
* 40/1.25 against 18/3.5 puts the switching point at 44 % of VIN at tt 27 C and 54 % at 70 C
* (50 mV), with a gain of 1.89 and 1.25 there against 1.55 and 1.07 for the first ring's stage
* (DC sweep of one stage). At 3 and 6 um the gain at 70 C reaches 1.33, but the period at ff 70 C,
* 200 mV, is 58 us. The ring runs at tt 70 C only inside a narrow ratio: 30 or 60 um of nfet
* against the same pfet stop it there. The wider pfet speeds the 200 mV ring at ff 70 C
* (13.5 um: 20.3 us)
xn out in vss fb sky130_fd_pr__nfet_01v8_lvt w=40 l=1.25 nf=4 ad=10 as=10.8 pd=42 ps=62.16
xp out in vddr fb sky130_fd_pr__pfet_01v8_lvt w=18 l=3.5 nf=3 ad=4.74 as=4.74 pd=25.58 ps=25.58

* feedback inverter to both wells
* Its lengths follow the main inverter's, so that its switching point tracks the main output over
* temperature. As in the first ring, a stronger pull-up on fb slows the 200 mV ring
xfn fb out vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 nf=3 ad=1.58 as=1.58 pd=9.58 ps=9.58
xfp fb out vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.26 l=3.5 nf=3 ad=0.3318 as=0.3318 pd=3.26 ps=3.26

* wells, estimated for a stage 17 um wide
* p-well 7.6 x 13.7 um around both nfets and its tap, deep n-well 1.5 um beyond it, and the n-well
* ring on VDDR around that, which also holds the feedback pfet
xpw fb vddr sky130_fd_pr__model__parasitic__diode_pw2dn_card area=104 perim=42.6
xdn vss vddr sky130_fd_pr__model__parasitic__diode_ps2dn_card area=177 perim=54.6
xring vss vddr sky130_fd_pr__model__parasitic__diode_ps2nw_card area=22.8 perim=59.3
* n-well of the main pfet, 14 x 7.4 um with its tap
xnw vss fb sky130_fd_pr__model__parasitic__diode_ps2nw_card area=103.6 perim=42.8

* local wires
* fb runs 20 um to both taps, out 10 um to the feedback gates
cfb fb vss 2f
cout out vss 1f
.ends sbi_stage_low
