* Settle bench on the accumulator's schematic, at a maximum step of 500ps
.include models.spice
.include library.spice
.include settle_500ps.bench
.end
