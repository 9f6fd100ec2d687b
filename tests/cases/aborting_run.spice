Aborting run: a kit p-well diode driven past its sidewall's forward-bias knee stops the transient
* ngspice 45 stops this run with "Timestep too small" near 0.26 V of forward bias at 0 C, so it
* stands in for any analysis that aborts. With a drive of 0.2 V the same run completes. The
* test fills in the kit, the drive and the control part.
.option scale=1e-6 gmin=1e-15
.temp 0
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult=1.189
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult=1.008
.include {kit}/libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_pw2dn.model.spice
vddr vddr 0 {drive}
vramp ramp 0 pwl(0 0 10u 0 100u {drive})
rdrive ramp osc 1meg
dwell osc 0 sky130_fd_pr__model__parasitic__diode_pw2dn area=120 pj=58
{body}
.end
