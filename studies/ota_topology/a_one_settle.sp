* Topology A settling with Cs of 1.0 pF
.include models.spice
.include library.spice
.include ota_a.spice
.include caps_one.spice
.include settle.spice
.end
