* Noise bench on the extracted OTA and networks, at 50 points a decade with the default path to each operating point
.include models.spice
.include extracted.spice
.include noise_50.bench
.end
