v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/res.sym} 0 400 0 0 {name=R1 value=\{4k*rspread\} m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l1 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 0 430 0 0 {name=l2 sig_type=std_logic lab=mid}
C {devices/capa.sym} 300 400 0 0 {name=C1 value=\{20p*cspread\} m=1}
C {devices/lab_pin.sym} 300 370 0 0 {name=l3 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 300 430 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 400 0 0 {name=C2 value=\{0.5p*cspread\} m=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l5 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 600 430 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/capa.sym} 900 400 0 0 {name=C3 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 370 0 0 {name=l7 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 900 430 0 0 {name=l8 sig_type=std_logic lab=vss}
T {R1 4k: sets the zero with C1; Icp*R1 fixes fc} 30 390 0 0 0.2 0.2 {}
T {C1 20p: zero at 2 MHz, 57 deg over 8-16 MHz} 330 390 0 0 0.2 0.2 {}
T {C2 0.5p: pole at 80 MHz, trims ripple} 630 390 0 0 0.2 0.2 {}
