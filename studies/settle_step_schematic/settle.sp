* Settle bench on the accumulator's schematic, at its own maximum step
.include models.spice
.include library.spice
.include settle.bench
.end
