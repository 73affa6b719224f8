v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ref_in}
C {devices/lab_pin.sym} -400 0 0 0 {name=l1 sig_type=std_logic lab=ref_in}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=ref}
C {devices/lab_pin.sym} -400 40 0 0 {name=l2 sig_type=std_logic lab=ref}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {devices/lab_pin.sym} -400 80 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {devices/lab_pin.sym} -400 120 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 200 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {2 fins: light load on the 200 ohm source} -20 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 160 200 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 180 170 0 0 {name=l9 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 140 200 0 0 {name=l10 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 180 230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 200 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 400 0 0 {name=N3 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 370 0 0 {name=l13 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -20 400 0 0 {name=l14 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 20 430 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {4 fins: 8 ps edge (20 to 80%) on the long ref net (10 cwire)} -20 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 160 400 0 0 {name=N4 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 180 370 0 0 {name=l17 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 140 400 0 0 {name=l18 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 180 430 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 400 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 600 0 0 {name=C1 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 0 570 0 0 {name=l21 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 0 630 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/capa.sym} 160 600 0 0 {name=C2 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 160 570 0 0 {name=l23 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 160 630 0 0 {name=l24 sig_type=std_logic lab=vss}
