* Well diodes for the schematics
* The combined models give pw2dn and ps2dn a series resistance of 900e-12 ohm. That adds a node with
* a conductance of about 1e10 S, whose rounding error swamps the pA currents of a well at 80 mV and
* stalls the ring, and they lack ps2nw. So every well diode here is the kit's own card from
* libs.tech/ngspice/parasitics (series resistance 900 ohm), included beside this file.
*
* The cards take junction multipliers that the kit sets per corner in its nonfet files. The combined
* models carry no corner name, so the corner is read from the p-well capacitance, which moves by
* +8.07e-5 F/m2 at ss and -8.09e-5 F/m2 at ff.
.param well_skew = {(sw_pw_dnw_cj - 3.824e-4) / 8.08e-5}
.param well_slow = {max(well_skew, 0)}
.param well_fast = {max(-well_skew, 0)}

* tt, ss and ff values of the kit's nonfet files
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = {0.98286 + 0.13494 * well_slow - 0.13492 * well_fast}
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = {0.98954 + 0.05056 * well_slow - 0.05058 * well_fast}
.param sky130_fd_pr__model__parasitic__diode_ps2dn__ajunction_mult = {0.98580 + 0.18820 * well_slow - 0.18975 * well_fast}
.param sky130_fd_pr__model__parasitic__diode_ps2dn__pjunction_mult = {1.01160 + 0.22240 * well_slow - 0.21527 * well_fast}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {0.98200 + 0.20700 * well_slow - 0.20772 * well_fast}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {0.96304 + 0.04496 * well_slow - 0.04505 * well_fast}

* Each wrapper carries the kit's name with _card added, so that the cells call it as a kit device.

* p-well to deep n-well
.subckt sky130_fd_pr__model__parasitic__diode_pw2dn_card pwell dnwell area=1 perim=1
d1 pwell dnwell sky130_fd_pr__model__parasitic__diode_pw2dn area={area} pj={perim}
.ends

* substrate to deep n-well
.subckt sky130_fd_pr__model__parasitic__diode_ps2dn_card sub dnwell area=1 perim=1
d1 sub dnwell sky130_fd_pr__model__parasitic__diode_ps2dn area={area} pj={perim}
.ends

* substrate to n-well
.subckt sky130_fd_pr__model__parasitic__diode_ps2nw_card sub nwell area=1 perim=1
d1 sub nwell sky130_fd_pr__model__parasitic__diode_ps2nw area={area} pj={perim}
.ends
