v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=force_mid}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=force_lo}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=force_hi}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {devices/res.sym} 0 400 0 0 {name=R1 value=\{20k*rspread\} m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 430 0 0 {name=l2 sig_type=std_logic lab=tap_hi}
T {50 k ladder: 14 uA, 1.5 us to 2 mV on 20 pF} 60 440 0 0 0.2 0.2 {}
C {devices/res.sym} 300 400 0 0 {name=R2 value=\{5k*rspread\} m=1}
C {devices/lab_pin.sym} 300 370 0 0 {name=l3 sig_type=std_logic lab=tap_hi}
C {devices/lab_pin.sym} 300 430 0 0 {name=l4 sig_type=std_logic lab=tap_mid}
C {devices/res.sym} 600 400 0 0 {name=R3 value=\{5k*rspread\} m=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l5 sig_type=std_logic lab=tap_mid}
C {devices/lab_pin.sym} 600 430 0 0 {name=l6 sig_type=std_logic lab=tap_lo}
C {devices/res.sym} 900 400 0 0 {name=R4 value=\{20k*rspread\} m=1}
C {devices/lab_pin.sym} 900 370 0 0 {name=l7 sig_type=std_logic lab=tap_lo}
C {devices/lab_pin.sym} 900 430 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1200 400 0 0 {name=N10p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l9 sig_type=std_logic lab=force_mid_b}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l10 sig_type=std_logic lab=force_mid}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1500 400 0 0 {name=N10n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l13 sig_type=std_logic lab=force_mid_b}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l14 sig_type=std_logic lab=force_mid}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 660 0 0 {name=N20 model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 630 0 0 {name=l17 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -20 660 0 0 {name=l18 sig_type=std_logic lab=force_mid}
C {devices/lab_pin.sym} 20 690 0 0 {name=l19 sig_type=std_logic lab=tap_mid}
C {devices/lab_pin.sym} 20 660 0 0 {name=l20 sig_type=std_logic lab=vss}
T {slvt 4 fins: low on-resistance, nA leakage} 60 700 0 0 0.2 0.2 {}
C {sym/pfet.sym} 300 660 0 0 {name=N21 model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 320 630 0 0 {name=l21 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 280 660 0 0 {name=l22 sig_type=std_logic lab=force_mid_b}
C {devices/lab_pin.sym} 320 690 0 0 {name=l23 sig_type=std_logic lab=tap_mid}
C {devices/lab_pin.sym} 320 660 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 600 660 0 0 {name=N12p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 630 0 0 {name=l25 sig_type=std_logic lab=force_lo_b}
C {devices/lab_pin.sym} 580 660 0 0 {name=l26 sig_type=std_logic lab=force_lo}
C {devices/lab_pin.sym} 620 690 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 660 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 900 660 0 0 {name=N12n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 630 0 0 {name=l29 sig_type=std_logic lab=force_lo_b}
C {devices/lab_pin.sym} 880 660 0 0 {name=l30 sig_type=std_logic lab=force_lo}
C {devices/lab_pin.sym} 920 690 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 660 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 660 0 0 {name=N22 model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l33 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1180 660 0 0 {name=l34 sig_type=std_logic lab=force_lo}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l35 sig_type=std_logic lab=tap_lo}
C {devices/lab_pin.sym} 1220 660 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1500 660 0 0 {name=N23 model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l37 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1480 660 0 0 {name=l38 sig_type=std_logic lab=force_lo_b}
C {devices/lab_pin.sym} 1520 690 0 0 {name=l39 sig_type=std_logic lab=tap_lo}
C {devices/lab_pin.sym} 1520 660 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 0 920 0 0 {name=N14p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 890 0 0 {name=l41 sig_type=std_logic lab=force_hi_b}
C {devices/lab_pin.sym} -20 920 0 0 {name=l42 sig_type=std_logic lab=force_hi}
C {devices/lab_pin.sym} 20 950 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 920 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 300 920 0 0 {name=N14n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 890 0 0 {name=l45 sig_type=std_logic lab=force_hi_b}
C {devices/lab_pin.sym} 280 920 0 0 {name=l46 sig_type=std_logic lab=force_hi}
C {devices/lab_pin.sym} 320 950 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 920 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 600 920 0 0 {name=N24 model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 620 890 0 0 {name=l49 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 580 920 0 0 {name=l50 sig_type=std_logic lab=force_hi}
C {devices/lab_pin.sym} 620 950 0 0 {name=l51 sig_type=std_logic lab=tap_hi}
C {devices/lab_pin.sym} 620 920 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 900 920 0 0 {name=N25 model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 920 890 0 0 {name=l53 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 880 920 0 0 {name=l54 sig_type=std_logic lab=force_hi_b}
C {devices/lab_pin.sym} 920 950 0 0 {name=l55 sig_type=std_logic lab=tap_hi}
C {devices/lab_pin.sym} 920 920 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 1200 920 0 0 {name=C1 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 890 0 0 {name=l57 sig_type=std_logic lab=tap_hi}
C {devices/lab_pin.sym} 1200 950 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 920 0 0 {name=C2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1500 890 0 0 {name=l59 sig_type=std_logic lab=tap_mid}
C {devices/lab_pin.sym} 1500 950 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 1180 0 0 {name=C3 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 1150 0 0 {name=l61 sig_type=std_logic lab=tap_lo}
C {devices/lab_pin.sym} 0 1210 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 1180 0 0 {name=C4 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 1150 0 0 {name=l63 sig_type=std_logic lab=force_mid_b}
C {devices/lab_pin.sym} 300 1210 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 1180 0 0 {name=C5 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 1150 0 0 {name=l65 sig_type=std_logic lab=force_lo_b}
C {devices/lab_pin.sym} 600 1210 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/capa.sym} 900 1180 0 0 {name=C6 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 1150 0 0 {name=l67 sig_type=std_logic lab=force_hi_b}
C {devices/lab_pin.sym} 900 1210 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 1180 0 0 {name=C7 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 1150 0 0 {name=l69 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1200 1210 0 0 {name=l70 sig_type=std_logic lab=vss}
T {1-fin inverters: drive four TG gates only} 1260 440 0 0 0.2 0.2 {}
T {1-fin inverter: TG gate load only} 660 700 0 0 0.2 0.2 {}
T {1-fin inverter: TG gate load only} 60 960 0 0 0.2 0.2 {}
