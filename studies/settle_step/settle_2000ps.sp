* Settle bench on the extracted accumulator, at a maximum step of 2000ps
.include models.spice
.include extracted.spice
.include settle_2000ps.bench
.end
