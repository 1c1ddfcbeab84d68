* Settle bench with the accumulator on its schematic and its cells on their extraction
.include models.spice
.include extracted.spice
.include library.spice
.include settle.bench
.end
