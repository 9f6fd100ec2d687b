* chain case
.include top.spice
.end
