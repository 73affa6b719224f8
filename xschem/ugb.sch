v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {sym/nfet.sym} 0 400 0 0 {name=N1_0 model=nmos_slvt l=80n nfin=4}
C {devices/lab_pin.sym} 20 370 0 0 {name=l1 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 430 0 0 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 400 0 0 {name=l4 sig_type=std_logic lab=vss}
T {4 x 4 slvt fins 80n: gain at vin 0.19 V} 60 440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 400 0 0 {name=N1_1 model=nmos_slvt l=80n nfin=4}
C {devices/lab_pin.sym} 320 370 0 0 {name=l5 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 280 400 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 430 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 400 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 600 400 0 0 {name=N1_2 model=nmos_slvt l=80n nfin=4}
C {devices/lab_pin.sym} 620 370 0 0 {name=l9 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 580 400 0 0 {name=l10 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 620 430 0 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 400 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 900 400 0 0 {name=N1_3 model=nmos_slvt l=80n nfin=4}
C {devices/lab_pin.sym} 920 370 0 0 {name=l13 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 880 400 0 0 {name=l14 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 920 430 0 0 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 400 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 400 0 0 {name=N2_0 model=nmos_slvt l=80n nfin=4}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l17 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l18 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1500 400 0 0 {name=N2_1 model=nmos_slvt l=80n nfin=4}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l21 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l22 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 660 0 0 {name=N2_2 model=nmos_slvt l=80n nfin=4}
C {devices/lab_pin.sym} 20 630 0 0 {name=l25 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} -20 660 0 0 {name=l26 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 690 0 0 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 660 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 300 660 0 0 {name=N2_3 model=nmos_slvt l=80n nfin=4}
C {devices/lab_pin.sym} 320 630 0 0 {name=l29 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 280 660 0 0 {name=l30 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 320 690 0 0 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 660 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/res.sym} 600 660 0 0 {name=R1 value=\{15k*rspread\} m=1}
C {devices/lab_pin.sym} 600 630 0 0 {name=l33 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 600 690 0 0 {name=l34 sig_type=std_logic lab=vss}
T {resistor tail: no off state to start from} 660 700 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 660 0 0 {name=N3_0 model=pmos_lvt l=80n nfin=6}
C {devices/lab_pin.sym} 920 630 0 0 {name=l35 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 880 660 0 0 {name=l36 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 920 690 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 660 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1200 660 0 0 {name=N3_1 model=pmos_lvt l=80n nfin=6}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l39 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1180 660 0 0 {name=l40 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 660 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1500 660 0 0 {name=N3_2 model=pmos_lvt l=80n nfin=6}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l43 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1480 660 0 0 {name=l44 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1520 690 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 660 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 0 920 0 0 {name=N3_3 model=pmos_lvt l=80n nfin=6}
C {devices/lab_pin.sym} 20 890 0 0 {name=l47 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} -20 920 0 0 {name=l48 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 20 950 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 920 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 300 920 0 0 {name=N4_0 model=pmos_lvt l=80n nfin=6}
C {devices/lab_pin.sym} 320 890 0 0 {name=l51 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 280 920 0 0 {name=l52 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 320 950 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 920 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 600 920 0 0 {name=N4_1 model=pmos_lvt l=80n nfin=6}
C {devices/lab_pin.sym} 620 890 0 0 {name=l55 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 580 920 0 0 {name=l56 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 620 950 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 920 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 900 920 0 0 {name=N4_2 model=pmos_lvt l=80n nfin=6}
C {devices/lab_pin.sym} 920 890 0 0 {name=l59 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 880 920 0 0 {name=l60 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 920 950 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 920 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1200 920 0 0 {name=N4_3 model=pmos_lvt l=80n nfin=6}
C {devices/lab_pin.sym} 1220 890 0 0 {name=l63 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1180 920 0 0 {name=l64 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1220 950 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 920 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1500 920 0 0 {name=N5 model=pmos_slvt l=20n nfin=96}
C {devices/lab_pin.sym} 1520 890 0 0 {name=l67 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1480 920 0 0 {name=l68 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1520 950 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 920 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {96/18 fins: 250 uA either way within 5 mV} 1560 960 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1180 0 0 {name=N6 model=nmos_lvt l=20n nfin=18}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l71 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l72 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 20 1210 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1180 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/res.sym} 300 1180 0 0 {name=R2 value=\{2k*rspread\} m=1}
C {devices/lab_pin.sym} 300 1150 0 0 {name=l75 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 300 1210 0 0 {name=l76 sig_type=std_logic lab=cz}
T {moves the zero off the right half plane} 360 1220 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1180 0 0 {name=C1 value=\{100f*cspread\} m=1}
C {devices/lab_pin.sym} 600 1150 0 0 {name=l77 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 600 1210 0 0 {name=l78 sig_type=std_logic lab=out}
T {Miller 100f: output pole with the dump load, 60 deg} 660 1220 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1180 0 0 {name=C2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 1150 0 0 {name=l79 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 900 1210 0 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 1180 0 0 {name=C3 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 1150 0 0 {name=l81 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1200 1210 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 1180 0 0 {name=C4 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1500 1150 0 0 {name=l83 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1500 1210 0 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 1440 0 0 {name=C5 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l85 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 1440 0 0 {name=C6 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 1410 0 0 {name=l87 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 300 1470 0 0 {name=l88 sig_type=std_logic lab=vss}
T {4 x 6 fins 80n mirror: matches the pair current} 960 700 0 0 0.2 0.2 {}
