* OTA settling in the integration stage
.include models.spice
.include library.spice
.include settle.spice
.end
