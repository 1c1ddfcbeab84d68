* Settle bench on the behavioural accumulator with the card of the corner
.include models.spice
.include card.spice

* The accumulator's pins in the order of its cell, on the Verilog-A module
.subckt accumulator vdd vss ibias vin vdac vcm out phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b rst rst_b
naccumulator vdd vss ibias vin vdac vcm out phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b rst rst_b accumulator_model
.ends

.control
pre_osdi accumulator.osdi
.endc

.include settle.bench
.end
