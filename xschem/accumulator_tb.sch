v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Accumulator at tt, reset for the first period and then one integration of vin - vdac} -1300 -300 0 0 0.4 0.4 {}
N 150 120 250 120 {lab=out}
C {accumulator.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -150 0 0 0 {name=p1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -150 20 0 0 {name=p2 sig_type=std_logic lab=vin}
C {lab_pin.sym} -150 40 0 0 {name=p3 sig_type=std_logic lab=vdac}
C {lab_pin.sym} -150 60 0 0 {name=p4 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -150 80 0 0 {name=p5 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -150 100 0 0 {name=p6 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} -150 120 0 0 {name=p7 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -150 140 0 0 {name=p8 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} -150 160 0 0 {name=p9 sig_type=std_logic lab=phi1d}
C {lab_pin.sym} -150 180 0 0 {name=p10 sig_type=std_logic lab=phi1d_b}
C {lab_pin.sym} -150 200 0 0 {name=p11 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} -150 220 0 0 {name=p12 sig_type=std_logic lab=phi2d_b}
C {lab_pin.sym} -150 240 0 0 {name=p13 sig_type=std_logic lab=rst}
C {lab_pin.sym} -150 260 0 0 {name=p14 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 0 -40 0 0 {name=p15 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 300 0 0 {name=l16 lab=GND}
C {lab_pin.sym} 150 120 0 1 {name=p17 sig_type=std_logic lab=out}
C {capa.sym} 250 150 0 0 {name=cload m=1 value=1p}
C {gnd.sym} 250 180 0 0 {name=l18 lab=GND}
C {vsource.sym} -1100 -100 0 0 {name=vsupply value=1.8}
C {lab_pin.sym} -1100 -130 0 0 {name=p19 sig_type=std_logic lab=vdd}
C {gnd.sym} -1100 -70 0 0 {name=l20 lab=GND}
C {isource.sym} -1000 -100 0 0 {name=ibias value=5u}
C {lab_pin.sym} -1000 -130 0 0 {name=p21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1000 -70 0 0 {name=p22 sig_type=std_logic lab=ibias}
C {vsource.sym} -900 -100 0 0 {name=vcommon value=0.9}
C {lab_pin.sym} -900 -130 0 0 {name=p23 sig_type=std_logic lab=vcm}
C {gnd.sym} -900 -70 0 0 {name=l24 lab=GND}
C {vsource.sym} -800 -100 0 0 {name=vinput value=1.0}
C {lab_pin.sym} -800 -130 0 0 {name=p25 sig_type=std_logic lab=vin}
C {gnd.sym} -800 -70 0 0 {name=l26 lab=GND}
C {vsource.sym} -700 -100 0 0 {name=vlevel value=0.8}
C {lab_pin.sym} -700 -130 0 0 {name=p27 sig_type=std_logic lab=vdac}
C {gnd.sym} -700 -70 0 0 {name=l28 lab=GND}
C {vsource.sym} -1300 250 0 0 {name=vphi1 value="pulse(1.8 0 480n 1n 1n 519n 1u)"}
C {lab_pin.sym} -1300 220 0 0 {name=p29 sig_type=std_logic lab=phi1}
C {gnd.sym} -1300 280 0 0 {name=l30 lab=GND}
C {vsource.sym} -1200 250 0 0 {name=vphi1_b value="pulse(0 1.8 480n 1n 1n 519n 1u)"}
C {lab_pin.sym} -1200 220 0 0 {name=p31 sig_type=std_logic lab=phi1_b}
C {gnd.sym} -1200 280 0 0 {name=l32 lab=GND}
C {vsource.sym} -1100 250 0 0 {name=vphi2 value="pulse(0 1.8 500n 1n 1n 479n 1u)"}
C {lab_pin.sym} -1100 220 0 0 {name=p33 sig_type=std_logic lab=phi2}
C {gnd.sym} -1100 280 0 0 {name=l34 lab=GND}
C {vsource.sym} -1000 250 0 0 {name=vphi2_b value="pulse(1.8 0 500n 1n 1n 479n 1u)"}
C {lab_pin.sym} -1000 220 0 0 {name=p35 sig_type=std_logic lab=phi2_b}
C {gnd.sym} -1000 280 0 0 {name=l36 lab=GND}
C {vsource.sym} -900 250 0 0 {name=vphi1d value="pulse(1.8 0 485n 1n 1n 514n 1u)"}
C {lab_pin.sym} -900 220 0 0 {name=p37 sig_type=std_logic lab=phi1d}
C {gnd.sym} -900 280 0 0 {name=l38 lab=GND}
C {vsource.sym} -800 250 0 0 {name=vphi1d_b value="pulse(0 1.8 485n 1n 1n 514n 1u)"}
C {lab_pin.sym} -800 220 0 0 {name=p39 sig_type=std_logic lab=phi1d_b}
C {gnd.sym} -800 280 0 0 {name=l40 lab=GND}
C {vsource.sym} -700 250 0 0 {name=vphi2d value="pulse(0 1.8 500n 1n 1n 484n 1u)"}
C {lab_pin.sym} -700 220 0 0 {name=p41 sig_type=std_logic lab=phi2d}
C {gnd.sym} -700 280 0 0 {name=l42 lab=GND}
C {vsource.sym} -600 250 0 0 {name=vphi2d_b value="pulse(1.8 0 500n 1n 1n 484n 1u)"}
C {lab_pin.sym} -600 220 0 0 {name=p43 sig_type=std_logic lab=phi2d_b}
C {gnd.sym} -600 280 0 0 {name=l44 lab=GND}
C {vsource.sym} -500 250 0 0 {name=vrst value="pwl(0 1.8 990n 1.8 991n 0)"}
C {lab_pin.sym} -500 220 0 0 {name=p45 sig_type=std_logic lab=rst}
C {gnd.sym} -500 280 0 0 {name=l46 lab=GND}
C {vsource.sym} -400 250 0 0 {name=vrst_b value="pwl(0 0 990n 0 991n 1.8)"}
C {lab_pin.sym} -400 220 0 0 {name=p47 sig_type=std_logic lab=rst_b}
C {gnd.sym} -400 280 0 0 {name=l48 lab=GND}
C {sky130_fd_pr/corner.sym} 300 -450 0 0 {name=CORNER only_toplevel=false corner=tt}
C {code_shown.sym} 300 -250 0 0 {name=control only_toplevel=false value=".option reltol=1e-4
.control
set num_threads=1
tran 1n 2500n
meas tran vcm_level find v(vcm) at=1479n > /dev/null
meas tran vin_level find v(vin) at=1479n > /dev/null
meas tran vdac_level find v(vdac) at=1479n > /dev/null
meas tran out_reset find v(out) at=1479n > /dev/null
meas tran out_step find v(out) at=2479n > /dev/null
let out_moved = out_step - out_reset
print vcm_level vin_level vdac_level out_reset out_moved
.endc"}
