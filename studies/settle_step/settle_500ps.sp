* Settle bench on the extracted accumulator, at a maximum step of 500ps
.include models.spice
.include extracted.spice
.include settle_500ps.bench
.end
