* top case
.include ring.spice
.include pump.spice
