* Settle bench on the extracted accumulator, at its own maximum step
.include models.spice
.include extracted.spice
.include settle.bench
.end
