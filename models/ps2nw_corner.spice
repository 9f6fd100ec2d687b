* Substrate to n-well diode for the schematics' wells
* The combined models lack ps2nw, so its model card is included beside this file. Its two junction
* multipliers are set per corner in the kit's nonfet files (tt 0.98286 and 0.98954, ss 1.1178
* and 1.0401, ff 0.84794 and 0.93896). The combined models carry no corner name, so we follow
* the corner through the p-well to deep n-well capacitance, which moves by the same step
* (plus or minus 8.08e-5 F/m2) from tt to ss and to ff.
.param ps2nw_skew = {(sw_pw_dnw_cj - 3.824e-4) / 8.08e-5}
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = {0.98286 + 0.1349 * ps2nw_skew}
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = {0.98954 + 0.0506 * ps2nw_skew}

* The kit's other well diodes are subcircuits in the combined models, and signoff calls every
* kit device as a subcircuit, so the model card gets a subcircuit of the same name.
.subckt sky130_fd_pr__model__parasitic__diode_ps2nw a c area=1 perim=1
d1 a c sky130_fd_pr__model__parasitic__diode_ps2nw area={area} pj={perim}
.ends
