* Noise bench on the extracted OTA and networks, at 25 points a decade with the default path to each operating point
.include models.spice
.include extracted.spice
.include noise_25.bench
.end
