* Topology C small-signal figures with Cs of 1.0 pF
.include models.spice
.include library.spice
.include ota_c.spice
.include caps_one.spice
.include bench.spice
.end
