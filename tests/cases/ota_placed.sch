v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The OTA symbol with its supply, bias, inputs and load, each pin on a net named after it} -700 -120 0 0 0.4 0.4 {}
N 150 20 250 20 {lab=out}
C {ota.sym} 0 0 0 0 {name=xota}
C {lab_pin.sym} 0 -40 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 80 0 0 {name=l2 lab=GND}
C {lab_pin.sym} -150 0 0 0 {name=p3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -150 20 0 0 {name=p4 sig_type=std_logic lab=inp}
C {lab_pin.sym} -150 40 0 0 {name=p5 sig_type=std_logic lab=inn}
C {lab_pin.sym} 150 20 0 1 {name=p6 sig_type=std_logic lab=out}
C {capa.sym} 250 50 0 0 {name=cload m=1 value=1p}
C {gnd.sym} 250 80 0 0 {name=l7 lab=GND}
C {vsource.sym} -700 0 0 0 {name=vsupply value=1.8}
C {lab_pin.sym} -700 -30 0 0 {name=p8 sig_type=std_logic lab=vdd}
C {gnd.sym} -700 30 0 0 {name=l9 lab=GND}
C {isource.sym} -600 0 0 0 {name=ibias value=5u}
C {lab_pin.sym} -600 -30 0 0 {name=p10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 30 0 0 {name=p11 sig_type=std_logic lab=ibias}
C {vsource.sym} -500 0 0 0 {name=vplus value=0.9}
C {lab_pin.sym} -500 -30 0 0 {name=p12 sig_type=std_logic lab=inp}
C {gnd.sym} -500 30 0 0 {name=l13 lab=GND}
C {vsource.sym} -400 0 0 0 {name=vminus value=0.9}
C {lab_pin.sym} -400 -30 0 0 {name=p14 sig_type=std_logic lab=inn}
C {gnd.sym} -400 30 0 0 {name=l15 lab=GND}
