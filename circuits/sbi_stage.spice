* Gain-enhanced self-bias inverter stage
.subckt sbi_stage in out fb vddr vss

* Every device is three fingers of the first cut's size. The ring's swing at 80 mV and ss 0 C
* spreads mostly with the N/P mismatch of the main devices (ten samples: sigma 4.7 % of VIN with
* one finger, 2.3 % with three), and fingers keep each device in the model bin that the sizes
* were balanced in. Diffusions are 0.29 um at the ends and 0.5 um between fingers.
* The drawn ring splits the main nfet further, into twelve fingers of 3.5 um, which falls in another
* model bin. The ring rows simulate the extracted ring, so they hold for the drawn fingers.

* main inverter
* 14/0.35 fingers: L = 0.35 gives the most nfet current per gate area, and its current moves the
* most between ss 0 C and ff 70 C, nearest the pfet. 42 against 15 leaves the least of 30 mismatch
* samples at 72 % (ss 0 C) and 69 % (ff 70 C), 80 mV
xn out in vss fb sky130_fd_pr__nfet_01v8_lvt w=42 l=0.35 nf=3 ad=11.06 as=11.06 pd=57.58 ps=57.58
* 5/2 fingers: wider fingers fall into the next bin, which carries less current at ss 0 C
xp out in vddr fb sky130_fd_pr__pfet_01v8_lvt w=15 l=2 nf=3 ad=3.95 as=3.95 pd=21.58 ps=21.58

* feedback inverter to both wells
* At the corners fb sits near one rail and biases the weak device forward, which pulls the
* switching point back toward the middle. Three fingers keep its drive in step with the wells
xfn fb out vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=3 ad=1.58 as=1.58 pd=9.58 ps=9.58
* smallest fingers, because a stronger pull-up on fb slows the 200 mV ring
xfp fb out vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.26 l=2 nf=3 ad=0.3318 as=0.3318 pd=3.26 ps=3.26

.ends sbi_stage
