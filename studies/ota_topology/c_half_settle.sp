* Topology C settling with Cs of 0.5 pF
.include models.spice
.include library.spice
.include ota_c.spice
.include caps_half.spice
.include settle.spice
.end
