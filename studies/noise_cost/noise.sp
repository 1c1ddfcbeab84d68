* Noise bench on the extracted OTA and networks, as it is built
.include models.spice
.include extracted.spice
.include noise.bench
.end
