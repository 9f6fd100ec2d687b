* top case
.include ring.spice
