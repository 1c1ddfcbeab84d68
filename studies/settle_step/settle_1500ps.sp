* Settle bench on the extracted accumulator, at a maximum step of 1500ps
.include models.spice
.include extracted.spice
.include settle_1500ps.bench
.end
