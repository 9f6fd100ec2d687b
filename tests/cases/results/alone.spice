* alone case
.include detector.spice
.end
