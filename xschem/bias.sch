v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 0 0 0 {name=p1 lab=icp_ref}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vss}
C {devices/res.sym} 0 400 0 0 {name=R1 value=\{100k*rspread\} m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 430 0 0 {name=l2 sig_type=std_logic lab=vref}
T {vref = vdd/2, 3.5 uA} 60 440 0 0 0.2 0.2 {}
C {devices/res.sym} 300 400 0 0 {name=R2 value=\{100k*rspread\} m=1}
C {devices/lab_pin.sym} 300 370 0 0 {name=l3 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 300 430 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/res.sym} 600 400 0 0 {name=R3 value=\{29.17k*rspread\} m=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l5 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 600 430 0 0 {name=l6 sig_type=std_logic lab=vss}
T {12 uA = vdd/(2 R3), two units} 660 440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 400 0 0 {name=N1_0 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 920 370 0 0 {name=l7 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 880 400 0 0 {name=l8 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 920 430 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 400 0 0 {name=l10 sig_type=std_logic lab=vss}
T {slvt 40n: room for the tail at vref 0.33 V} 960 440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 400 0 0 {name=N1_1 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l11 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l12 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1500 400 0 0 {name=N2_0 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l15 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l16 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 660 0 0 {name=N2_1 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 20 630 0 0 {name=l19 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} -20 660 0 0 {name=l20 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 20 690 0 0 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 660 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/res.sym} 300 660 0 0 {name=R4 value=\{50k*rspread\} m=1}
C {devices/lab_pin.sym} 300 630 0 0 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 300 690 0 0 {name=l24 sig_type=std_logic lab=vss}
T {resistor tail has no off state} 360 700 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 660 0 0 {name=N3 model=pmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 620 630 0 0 {name=l25 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 580 660 0 0 {name=l26 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 620 690 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 660 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 900 660 0 0 {name=N4 model=pmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 920 630 0 0 {name=l29 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 880 660 0 0 {name=l30 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 920 690 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 660 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1200 660 0 0 {name=N5_0 model=pmos_lvt l=80n nfin=8}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l33 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 1180 660 0 0 {name=l34 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 660 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {2 x 8 fins 80n: 12 uA, same Vsd as N6} 1260 700 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 660 0 0 {name=N5_1 model=pmos_lvt l=80n nfin=8}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l37 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 1480 660 0 0 {name=l38 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1520 690 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 660 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 0 920 0 0 {name=N6_0 model=pmos_lvt l=80n nfin=8}
C {devices/lab_pin.sym} 20 890 0 0 {name=l41 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} -20 920 0 0 {name=l42 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 950 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 920 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {copy into the pump master} 60 960 0 0 0.2 0.2 {}
C {sym/pfet.sym} 300 920 0 0 {name=N6_1 model=pmos_lvt l=80n nfin=8}
C {devices/lab_pin.sym} 320 890 0 0 {name=l45 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 280 920 0 0 {name=l46 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 320 950 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 920 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 600 920 0 0 {name=C1 value=\{200f*cspread\} m=1}
C {devices/lab_pin.sym} 600 890 0 0 {name=l49 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 600 950 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {dominant pole of the current loop} 660 960 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 920 0 0 {name=C2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 890 0 0 {name=l51 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 900 950 0 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 920 0 0 {name=C3 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 890 0 0 {name=l53 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 1200 950 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 920 0 0 {name=C4 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1500 890 0 0 {name=l55 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1500 950 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 1180 0 0 {name=C5 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 1150 0 0 {name=l57 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 0 1210 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 1180 0 0 {name=C6 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 1150 0 0 {name=l59 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 300 1210 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 1180 0 0 {name=C7 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 1150 0 0 {name=l61 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 600 1210 0 0 {name=l62 sig_type=std_logic lab=vss}
T {4 fins 40n mirror: OTA load, matched pair} 660 700 0 0 0.2 0.2 {}
