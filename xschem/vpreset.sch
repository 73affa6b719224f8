v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=preset}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=pcode3}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=pcode2}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=pcode1}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=pcode0}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sym/pfet.sym} 0 400 0 0 {name=N1 model=pmos_rvt l=20n nfin=600}
C {devices/lab_pin.sym} 20 370 0 0 {name=l1 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 20 430 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {rvt 600 fins: 14 ohm at tt, 0.6 uA leakage at ss 125 C when off} 60 440 0 0 0.2 0.2 {}
C {devices/res.sym} 300 400 0 0 {name=R1 value=\{246.5*rspread\} m=1}
C {devices/lab_pin.sym} 300 370 0 0 {name=l5 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 300 430 0 0 {name=l6 sig_type=std_logic lab=tap15}
T {13 units less the header's 13.5 ohm at tt} 360 440 0 0 0.2 0.2 {}
C {devices/res.sym} 600 400 0 0 {name=R2 value=\{20*rspread\} m=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l7 sig_type=std_logic lab=tap15}
C {devices/lab_pin.sym} 600 430 0 0 {name=l8 sig_type=std_logic lab=tap14}
T {20 ohm unit: 0.8 mA, 240 ohm behind the mid taps} 660 440 0 0 0.2 0.2 {}
C {devices/res.sym} 900 400 0 0 {name=R3 value=\{20*rspread\} m=1}
C {devices/lab_pin.sym} 900 370 0 0 {name=l9 sig_type=std_logic lab=tap14}
C {devices/lab_pin.sym} 900 430 0 0 {name=l10 sig_type=std_logic lab=tap13}
C {devices/res.sym} 1200 400 0 0 {name=R4 value=\{20*rspread\} m=1}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l11 sig_type=std_logic lab=tap13}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l12 sig_type=std_logic lab=tap12}
C {devices/res.sym} 1500 400 0 0 {name=R5 value=\{20*rspread\} m=1}
C {devices/lab_pin.sym} 1500 370 0 0 {name=l13 sig_type=std_logic lab=tap12}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l14 sig_type=std_logic lab=tap11}
C {devices/res.sym} 0 660 0 0 {name=R6 value=\{20*rspread\} m=1}
C {devices/lab_pin.sym} 0 630 0 0 {name=l15 sig_type=std_logic lab=tap11}
C {devices/lab_pin.sym} 0 690 0 0 {name=l16 sig_type=std_logic lab=tap10}
C {devices/res.sym} 300 660 0 0 {name=R7 value=\{20*rspread\} m=1}
C {devices/lab_pin.sym} 300 630 0 0 {name=l17 sig_type=std_logic lab=tap10}
C {devices/lab_pin.sym} 300 690 0 0 {name=l18 sig_type=std_logic lab=tap9}
C {devices/res.sym} 600 660 0 0 {name=R8 value=\{20*rspread\} m=1}
C {devices/lab_pin.sym} 600 630 0 0 {name=l19 sig_type=std_logic lab=tap9}
C {devices/lab_pin.sym} 600 690 0 0 {name=l20 sig_type=std_logic lab=tap8}
C {devices/res.sym} 900 660 0 0 {name=R9 value=\{20*rspread\} m=1}
C {devices/lab_pin.sym} 900 630 0 0 {name=l21 sig_type=std_logic lab=tap8}
C {devices/lab_pin.sym} 900 690 0 0 {name=l22 sig_type=std_logic lab=tap7}
C {devices/res.sym} 1200 660 0 0 {name=R10 value=\{20*rspread\} m=1}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l23 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 1200 690 0 0 {name=l24 sig_type=std_logic lab=tap6}
C {devices/res.sym} 1500 660 0 0 {name=R11 value=\{20*rspread\} m=1}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l25 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} 1500 690 0 0 {name=l26 sig_type=std_logic lab=tap5}
C {devices/res.sym} 0 920 0 0 {name=R12 value=\{20*rspread\} m=1}
C {devices/lab_pin.sym} 0 890 0 0 {name=l27 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 0 950 0 0 {name=l28 sig_type=std_logic lab=tap4}
C {devices/res.sym} 300 920 0 0 {name=R13 value=\{20*rspread\} m=1}
C {devices/lab_pin.sym} 300 890 0 0 {name=l29 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 300 950 0 0 {name=l30 sig_type=std_logic lab=tap3}
C {devices/res.sym} 600 920 0 0 {name=R14 value=\{20*rspread\} m=1}
C {devices/lab_pin.sym} 600 890 0 0 {name=l31 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 600 950 0 0 {name=l32 sig_type=std_logic lab=tap2}
C {devices/res.sym} 900 920 0 0 {name=R15 value=\{20*rspread\} m=1}
C {devices/lab_pin.sym} 900 890 0 0 {name=l33 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 900 950 0 0 {name=l34 sig_type=std_logic lab=tap1}
C {devices/res.sym} 1200 920 0 0 {name=R16 value=\{20*rspread\} m=1}
C {devices/lab_pin.sym} 1200 890 0 0 {name=l35 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 1200 950 0 0 {name=l36 sig_type=std_logic lab=tap0}
C {devices/res.sym} 1500 920 0 0 {name=R17 value=\{240*rspread\} m=1}
C {devices/lab_pin.sym} 1500 890 0 0 {name=l37 sig_type=std_logic lab=tap0}
C {devices/lab_pin.sym} 1500 950 0 0 {name=l38 sig_type=std_logic lab=vss}
T {12 units: tap 0 at 0.300 VDD} 1560 960 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1180 0 0 {name=N2p model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l39 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l40 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 20 1210 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1180 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {4 fins: the header gate is 600 fins} 60 1220 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 1180 0 0 {name=N2n model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 320 1150 0 0 {name=l43 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 280 1180 0 0 {name=l44 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 320 1210 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1180 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 600 1180 0 0 {name=N3p model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 1150 0 0 {name=l47 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 580 1180 0 0 {name=l48 sig_type=std_logic lab=pcode0}
C {devices/lab_pin.sym} 620 1210 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1180 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {2 fins: one small load on the input} 660 1220 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 1180 0 0 {name=N3n model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 1150 0 0 {name=l51 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 880 1180 0 0 {name=l52 sig_type=std_logic lab=pcode0}
C {devices/lab_pin.sym} 920 1210 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1180 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1200 1180 0 0 {name=N4p model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1220 1150 0 0 {name=l55 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 1180 1180 0 0 {name=l56 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 1220 1210 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1180 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {4 fins: drives eight tree gates} 1260 1220 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1500 1180 0 0 {name=N4n model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1520 1150 0 0 {name=l59 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 1480 1180 0 0 {name=l60 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 1520 1210 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1180 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 1440 0 0 {name=N5p model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l63 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l64 sig_type=std_logic lab=pcode1}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 300 1440 0 0 {name=N5n model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 1410 0 0 {name=l67 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 280 1440 0 0 {name=l68 sig_type=std_logic lab=pcode1}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1440 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 600 1440 0 0 {name=N6p model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 620 1410 0 0 {name=l71 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 580 1440 0 0 {name=l72 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1440 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 900 1440 0 0 {name=N6n model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 920 1410 0 0 {name=l75 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 880 1440 0 0 {name=l76 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1440 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1200 1440 0 0 {name=N7p model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 1410 0 0 {name=l79 sig_type=std_logic lab=code2_b}
C {devices/lab_pin.sym} 1180 1440 0 0 {name=l80 sig_type=std_logic lab=pcode2}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1440 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1500 1440 0 0 {name=N7n model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1520 1410 0 0 {name=l83 sig_type=std_logic lab=code2_b}
C {devices/lab_pin.sym} 1480 1440 0 0 {name=l84 sig_type=std_logic lab=pcode2}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1440 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 1700 0 0 {name=N8p model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 1670 0 0 {name=l87 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l88 sig_type=std_logic lab=code2_b}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1700 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 300 1700 0 0 {name=N8n model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 320 1670 0 0 {name=l91 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 280 1700 0 0 {name=l92 sig_type=std_logic lab=code2_b}
C {devices/lab_pin.sym} 320 1730 0 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1700 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 600 1700 0 0 {name=N10p1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 1670 0 0 {name=l95 sig_type=std_logic lab=sel_quad0_stack}
C {devices/lab_pin.sym} 580 1700 0 0 {name=l96 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 620 1730 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1700 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {preset and not code2, minimum size} 660 1740 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 1700 0 0 {name=N10p2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 1670 0 0 {name=l99 sig_type=std_logic lab=sel_quad0}
C {devices/lab_pin.sym} 880 1700 0 0 {name=l100 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 920 1730 0 0 {name=l101 sig_type=std_logic lab=sel_quad0_stack}
C {devices/lab_pin.sym} 920 1700 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1200 1700 0 0 {name=N10n1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 1670 0 0 {name=l103 sig_type=std_logic lab=sel_quad0}
C {devices/lab_pin.sym} 1180 1700 0 0 {name=l104 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 1220 1730 0 0 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1700 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1500 1700 0 0 {name=N10n2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1520 1670 0 0 {name=l107 sig_type=std_logic lab=sel_quad0}
C {devices/lab_pin.sym} 1480 1700 0 0 {name=l108 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 1520 1730 0 0 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1700 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 1960 0 0 {name=N11p1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l111 sig_type=std_logic lab=sel_quad1_stack}
C {devices/lab_pin.sym} -20 1960 0 0 {name=l112 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 20 1990 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1960 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {preset and code2} 60 2000 0 0 0.2 0.2 {}
C {sym/pfet.sym} 300 1960 0 0 {name=N11p2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 1930 0 0 {name=l115 sig_type=std_logic lab=sel_quad1}
C {devices/lab_pin.sym} 280 1960 0 0 {name=l116 sig_type=std_logic lab=code2_b}
C {devices/lab_pin.sym} 320 1990 0 0 {name=l117 sig_type=std_logic lab=sel_quad1_stack}
C {devices/lab_pin.sym} 320 1960 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 600 1960 0 0 {name=N11n1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 1930 0 0 {name=l119 sig_type=std_logic lab=sel_quad1}
C {devices/lab_pin.sym} 580 1960 0 0 {name=l120 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 620 1990 0 0 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1960 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 900 1960 0 0 {name=N11n2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 1930 0 0 {name=l123 sig_type=std_logic lab=sel_quad1}
C {devices/lab_pin.sym} 880 1960 0 0 {name=l124 sig_type=std_logic lab=code2_b}
C {devices/lab_pin.sym} 920 1990 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1960 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1200 1960 0 0 {name=N12p1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 1930 0 0 {name=l127 sig_type=std_logic lab=sel_low_stack}
C {devices/lab_pin.sym} 1180 1960 0 0 {name=l128 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 1220 1990 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1960 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {preset and not pcode3} 1260 2000 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 1960 0 0 {name=N12p2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1520 1930 0 0 {name=l131 sig_type=std_logic lab=sel_low}
C {devices/lab_pin.sym} 1480 1960 0 0 {name=l132 sig_type=std_logic lab=pcode3}
C {devices/lab_pin.sym} 1520 1990 0 0 {name=l133 sig_type=std_logic lab=sel_low_stack}
C {devices/lab_pin.sym} 1520 1960 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 0 2220 0 0 {name=N12n1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2190 0 0 {name=l135 sig_type=std_logic lab=sel_low}
C {devices/lab_pin.sym} -20 2220 0 0 {name=l136 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 20 2250 0 0 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2220 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 300 2220 0 0 {name=N12n2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 2190 0 0 {name=l139 sig_type=std_logic lab=sel_low}
C {devices/lab_pin.sym} 280 2220 0 0 {name=l140 sig_type=std_logic lab=pcode3}
C {devices/lab_pin.sym} 320 2250 0 0 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 2220 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 600 2220 0 0 {name=N13p1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 2190 0 0 {name=l143 sig_type=std_logic lab=sel_high_b}
C {devices/lab_pin.sym} 580 2220 0 0 {name=l144 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 620 2250 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 2220 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {preset and pcode3, active low} 660 2260 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 2220 0 0 {name=N13p2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 2190 0 0 {name=l147 sig_type=std_logic lab=sel_high_b}
C {devices/lab_pin.sym} 880 2220 0 0 {name=l148 sig_type=std_logic lab=pcode3}
C {devices/lab_pin.sym} 920 2250 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 2220 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1200 2220 0 0 {name=N13n1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 2190 0 0 {name=l151 sig_type=std_logic lab=sel_high_b}
C {devices/lab_pin.sym} 1180 2220 0 0 {name=l152 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 1220 2250 0 0 {name=l153 sig_type=std_logic lab=sel_high_stack}
C {devices/lab_pin.sym} 1220 2220 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1500 2220 0 0 {name=N13n2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1520 2190 0 0 {name=l155 sig_type=std_logic lab=sel_high_stack}
C {devices/lab_pin.sym} 1480 2220 0 0 {name=l156 sig_type=std_logic lab=pcode3}
C {devices/lab_pin.sym} 1520 2250 0 0 {name=l157 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 2220 0 0 {name=l158 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 2480 0 0 {name=N20_0 model=nmos_slvt l=20n nfin=120}
C {devices/lab_pin.sym} 20 2450 0 0 {name=l159 sig_type=std_logic lab=pair0}
C {devices/lab_pin.sym} -20 2480 0 0 {name=l160 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 20 2510 0 0 {name=l161 sig_type=std_logic lab=tap0}
C {devices/lab_pin.sym} 20 2480 0 0 {name=l162 sig_type=std_logic lab=vss}
T {slvt 120 fins: 100 ohm at tap 7, ss} 60 2520 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 2480 0 0 {name=N20_1 model=nmos_slvt l=20n nfin=120}
C {devices/lab_pin.sym} 320 2450 0 0 {name=l163 sig_type=std_logic lab=pair0}
C {devices/lab_pin.sym} 280 2480 0 0 {name=l164 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 320 2510 0 0 {name=l165 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 320 2480 0 0 {name=l166 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 600 2480 0 0 {name=N20_2 model=nmos_slvt l=20n nfin=120}
C {devices/lab_pin.sym} 620 2450 0 0 {name=l167 sig_type=std_logic lab=pair1}
C {devices/lab_pin.sym} 580 2480 0 0 {name=l168 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 620 2510 0 0 {name=l169 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 620 2480 0 0 {name=l170 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 900 2480 0 0 {name=N20_3 model=nmos_slvt l=20n nfin=120}
C {devices/lab_pin.sym} 920 2450 0 0 {name=l171 sig_type=std_logic lab=pair1}
C {devices/lab_pin.sym} 880 2480 0 0 {name=l172 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 920 2510 0 0 {name=l173 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 920 2480 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 2480 0 0 {name=N20_4 model=nmos_slvt l=20n nfin=120}
C {devices/lab_pin.sym} 1220 2450 0 0 {name=l175 sig_type=std_logic lab=pair2}
C {devices/lab_pin.sym} 1180 2480 0 0 {name=l176 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 1220 2510 0 0 {name=l177 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 1220 2480 0 0 {name=l178 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1500 2480 0 0 {name=N20_5 model=nmos_slvt l=20n nfin=120}
C {devices/lab_pin.sym} 1520 2450 0 0 {name=l179 sig_type=std_logic lab=pair2}
C {devices/lab_pin.sym} 1480 2480 0 0 {name=l180 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 1520 2510 0 0 {name=l181 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 1520 2480 0 0 {name=l182 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 2740 0 0 {name=N20_6 model=nmos_slvt l=20n nfin=120}
C {devices/lab_pin.sym} 20 2710 0 0 {name=l183 sig_type=std_logic lab=pair3}
C {devices/lab_pin.sym} -20 2740 0 0 {name=l184 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 20 2770 0 0 {name=l185 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} 20 2740 0 0 {name=l186 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 300 2740 0 0 {name=N20_7 model=nmos_slvt l=20n nfin=120}
C {devices/lab_pin.sym} 320 2710 0 0 {name=l187 sig_type=std_logic lab=pair3}
C {devices/lab_pin.sym} 280 2740 0 0 {name=l188 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 320 2770 0 0 {name=l189 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 320 2740 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 600 2740 0 0 {name=N20_8 model=pmos_slvt l=20n nfin=200}
C {devices/lab_pin.sym} 620 2710 0 0 {name=l191 sig_type=std_logic lab=pair4}
C {devices/lab_pin.sym} 580 2740 0 0 {name=l192 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 620 2770 0 0 {name=l193 sig_type=std_logic lab=tap8}
C {devices/lab_pin.sym} 620 2740 0 0 {name=l194 sig_type=std_logic lab=vdd}
T {slvt 200 fins: 105 ohm at tap 8, ss} 660 2780 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 2740 0 0 {name=N20_9 model=pmos_slvt l=20n nfin=200}
C {devices/lab_pin.sym} 920 2710 0 0 {name=l195 sig_type=std_logic lab=pair4}
C {devices/lab_pin.sym} 880 2740 0 0 {name=l196 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 920 2770 0 0 {name=l197 sig_type=std_logic lab=tap9}
C {devices/lab_pin.sym} 920 2740 0 0 {name=l198 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1200 2740 0 0 {name=N20_10 model=pmos_slvt l=20n nfin=200}
C {devices/lab_pin.sym} 1220 2710 0 0 {name=l199 sig_type=std_logic lab=pair5}
C {devices/lab_pin.sym} 1180 2740 0 0 {name=l200 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 1220 2770 0 0 {name=l201 sig_type=std_logic lab=tap10}
C {devices/lab_pin.sym} 1220 2740 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1500 2740 0 0 {name=N20_11 model=pmos_slvt l=20n nfin=200}
C {devices/lab_pin.sym} 1520 2710 0 0 {name=l203 sig_type=std_logic lab=pair5}
C {devices/lab_pin.sym} 1480 2740 0 0 {name=l204 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 1520 2770 0 0 {name=l205 sig_type=std_logic lab=tap11}
C {devices/lab_pin.sym} 1520 2740 0 0 {name=l206 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 0 3000 0 0 {name=N20_12 model=pmos_slvt l=20n nfin=200}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l207 sig_type=std_logic lab=pair6}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l208 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l209 sig_type=std_logic lab=tap12}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l210 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 300 3000 0 0 {name=N20_13 model=pmos_slvt l=20n nfin=200}
C {devices/lab_pin.sym} 320 2970 0 0 {name=l211 sig_type=std_logic lab=pair6}
C {devices/lab_pin.sym} 280 3000 0 0 {name=l212 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 320 3030 0 0 {name=l213 sig_type=std_logic lab=tap13}
C {devices/lab_pin.sym} 320 3000 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 600 3000 0 0 {name=N20_14 model=pmos_slvt l=20n nfin=200}
C {devices/lab_pin.sym} 620 2970 0 0 {name=l215 sig_type=std_logic lab=pair7}
C {devices/lab_pin.sym} 580 3000 0 0 {name=l216 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 620 3030 0 0 {name=l217 sig_type=std_logic lab=tap14}
C {devices/lab_pin.sym} 620 3000 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 900 3000 0 0 {name=N20_15 model=pmos_slvt l=20n nfin=200}
C {devices/lab_pin.sym} 920 2970 0 0 {name=l219 sig_type=std_logic lab=pair7}
C {devices/lab_pin.sym} 880 3000 0 0 {name=l220 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 920 3030 0 0 {name=l221 sig_type=std_logic lab=tap15}
C {devices/lab_pin.sym} 920 3000 0 0 {name=l222 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1200 3000 0 0 {name=N21_0 model=nmos_slvt l=20n nfin=160}
C {devices/lab_pin.sym} 1220 2970 0 0 {name=l223 sig_type=std_logic lab=quad0}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l224 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 1220 3030 0 0 {name=l225 sig_type=std_logic lab=pair0}
C {devices/lab_pin.sym} 1220 3000 0 0 {name=l226 sig_type=std_logic lab=vss}
T {slvt 160 fins, sqrt(2) the leaf size} 1260 3040 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1500 3000 0 0 {name=N21_1 model=nmos_slvt l=20n nfin=160}
C {devices/lab_pin.sym} 1520 2970 0 0 {name=l227 sig_type=std_logic lab=quad0}
C {devices/lab_pin.sym} 1480 3000 0 0 {name=l228 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 1520 3030 0 0 {name=l229 sig_type=std_logic lab=pair1}
C {devices/lab_pin.sym} 1520 3000 0 0 {name=l230 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 3260 0 0 {name=N21_2 model=nmos_slvt l=20n nfin=160}
C {devices/lab_pin.sym} 20 3230 0 0 {name=l231 sig_type=std_logic lab=quad1}
C {devices/lab_pin.sym} -20 3260 0 0 {name=l232 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 20 3290 0 0 {name=l233 sig_type=std_logic lab=pair2}
C {devices/lab_pin.sym} 20 3260 0 0 {name=l234 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 300 3260 0 0 {name=N21_3 model=nmos_slvt l=20n nfin=160}
C {devices/lab_pin.sym} 320 3230 0 0 {name=l235 sig_type=std_logic lab=quad1}
C {devices/lab_pin.sym} 280 3260 0 0 {name=l236 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 320 3290 0 0 {name=l237 sig_type=std_logic lab=pair3}
C {devices/lab_pin.sym} 320 3260 0 0 {name=l238 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 600 3260 0 0 {name=N21_4 model=pmos_slvt l=20n nfin=280}
C {devices/lab_pin.sym} 620 3230 0 0 {name=l239 sig_type=std_logic lab=quad2}
C {devices/lab_pin.sym} 580 3260 0 0 {name=l240 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 620 3290 0 0 {name=l241 sig_type=std_logic lab=pair4}
C {devices/lab_pin.sym} 620 3260 0 0 {name=l242 sig_type=std_logic lab=vdd}
T {slvt 280 fins} 660 3300 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 3260 0 0 {name=N21_5 model=pmos_slvt l=20n nfin=280}
C {devices/lab_pin.sym} 920 3230 0 0 {name=l243 sig_type=std_logic lab=quad2}
C {devices/lab_pin.sym} 880 3260 0 0 {name=l244 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 920 3290 0 0 {name=l245 sig_type=std_logic lab=pair5}
C {devices/lab_pin.sym} 920 3260 0 0 {name=l246 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1200 3260 0 0 {name=N21_6 model=pmos_slvt l=20n nfin=280}
C {devices/lab_pin.sym} 1220 3230 0 0 {name=l247 sig_type=std_logic lab=quad3}
C {devices/lab_pin.sym} 1180 3260 0 0 {name=l248 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 1220 3290 0 0 {name=l249 sig_type=std_logic lab=pair6}
C {devices/lab_pin.sym} 1220 3260 0 0 {name=l250 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1500 3260 0 0 {name=N21_7 model=pmos_slvt l=20n nfin=280}
C {devices/lab_pin.sym} 1520 3230 0 0 {name=l251 sig_type=std_logic lab=quad3}
C {devices/lab_pin.sym} 1480 3260 0 0 {name=l252 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 1520 3290 0 0 {name=l253 sig_type=std_logic lab=pair7}
C {devices/lab_pin.sym} 1520 3260 0 0 {name=l254 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 0 3520 0 0 {name=N22_0 model=nmos_lvt l=20n nfin=240}
C {devices/lab_pin.sym} 20 3490 0 0 {name=l255 sig_type=std_logic lab=half_low}
C {devices/lab_pin.sym} -20 3520 0 0 {name=l256 sig_type=std_logic lab=sel_quad0}
C {devices/lab_pin.sym} 20 3550 0 0 {name=l257 sig_type=std_logic lab=quad0}
C {devices/lab_pin.sym} 20 3520 0 0 {name=l258 sig_type=std_logic lab=vss}
T {lvt 240 fins: off with preset low, so 1 uA at ss 125 C} 60 3560 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 3520 0 0 {name=N22_1 model=nmos_lvt l=20n nfin=240}
C {devices/lab_pin.sym} 320 3490 0 0 {name=l259 sig_type=std_logic lab=half_low}
C {devices/lab_pin.sym} 280 3520 0 0 {name=l260 sig_type=std_logic lab=sel_quad1}
C {devices/lab_pin.sym} 320 3550 0 0 {name=l261 sig_type=std_logic lab=quad1}
C {devices/lab_pin.sym} 320 3520 0 0 {name=l262 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 600 3520 0 0 {name=N22_2 model=pmos_slvt l=20n nfin=400}
C {devices/lab_pin.sym} 620 3490 0 0 {name=l263 sig_type=std_logic lab=half_high}
C {devices/lab_pin.sym} 580 3520 0 0 {name=l264 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 620 3550 0 0 {name=l265 sig_type=std_logic lab=quad2}
C {devices/lab_pin.sym} 620 3520 0 0 {name=l266 sig_type=std_logic lab=vdd}
T {slvt 400 fins: sees no voltage when off} 660 3560 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 3520 0 0 {name=N22_3 model=pmos_slvt l=20n nfin=400}
C {devices/lab_pin.sym} 920 3490 0 0 {name=l267 sig_type=std_logic lab=half_high}
C {devices/lab_pin.sym} 880 3520 0 0 {name=l268 sig_type=std_logic lab=code2_b}
C {devices/lab_pin.sym} 920 3550 0 0 {name=l269 sig_type=std_logic lab=quad3}
C {devices/lab_pin.sym} 920 3520 0 0 {name=l270 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1200 3520 0 0 {name=N23 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 3490 0 0 {name=l271 sig_type=std_logic lab=half_low}
C {devices/lab_pin.sym} 1180 3520 0 0 {name=l272 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 1220 3550 0 0 {name=l273 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 3520 0 0 {name=l274 sig_type=std_logic lab=vdd}
T {parks half_low at vdd, so N24 is off at Vgs = -vctrl} 1260 3560 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1500 3520 0 0 {name=N24 model=nmos_lvt l=20n nfin=320}
C {devices/lab_pin.sym} 1520 3490 0 0 {name=l275 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1480 3520 0 0 {name=l276 sig_type=std_logic lab=sel_low}
C {devices/lab_pin.sym} 1520 3550 0 0 {name=l277 sig_type=std_logic lab=half_low}
C {devices/lab_pin.sym} 1520 3520 0 0 {name=l278 sig_type=std_logic lab=vss}
T {lvt 320 fins onto vctrl: pA a fin off} 1560 3560 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 3780 0 0 {name=N25 model=pmos_lvt l=20n nfin=560}
C {devices/lab_pin.sym} 20 3750 0 0 {name=l279 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -20 3780 0 0 {name=l280 sig_type=std_logic lab=sel_high_b}
C {devices/lab_pin.sym} 20 3810 0 0 {name=l281 sig_type=std_logic lab=half_high}
C {devices/lab_pin.sym} 20 3780 0 0 {name=l282 sig_type=std_logic lab=vdd}
T {lvt 560 fins: half_high sits at vss when off} 60 3820 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 3780 0 0 {name=C1 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 3750 0 0 {name=l283 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 300 3810 0 0 {name=l284 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 3780 0 0 {name=C2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 3750 0 0 {name=l285 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 600 3810 0 0 {name=l286 sig_type=std_logic lab=vss}
C {devices/capa.sym} 900 3780 0 0 {name=C3 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 3750 0 0 {name=l287 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 900 3810 0 0 {name=l288 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 3780 0 0 {name=C4 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 3750 0 0 {name=l289 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 1200 3810 0 0 {name=l290 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 3780 0 0 {name=C5 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1500 3750 0 0 {name=l291 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 1500 3810 0 0 {name=l292 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 4040 0 0 {name=C6 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 4010 0 0 {name=l293 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 0 4070 0 0 {name=l294 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 4040 0 0 {name=C7 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 4010 0 0 {name=l295 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 300 4070 0 0 {name=l296 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 4040 0 0 {name=C8 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 4010 0 0 {name=l297 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 600 4070 0 0 {name=l298 sig_type=std_logic lab=vss}
C {devices/capa.sym} 900 4040 0 0 {name=C9 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 4010 0 0 {name=l299 sig_type=std_logic lab=code2_b}
C {devices/lab_pin.sym} 900 4070 0 0 {name=l300 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 4040 0 0 {name=C10 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 4010 0 0 {name=l301 sig_type=std_logic lab=sel_quad0}
C {devices/lab_pin.sym} 1200 4070 0 0 {name=l302 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 4040 0 0 {name=C11 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1500 4010 0 0 {name=l303 sig_type=std_logic lab=sel_quad1}
C {devices/lab_pin.sym} 1500 4070 0 0 {name=l304 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 4300 0 0 {name=C12 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 4270 0 0 {name=l305 sig_type=std_logic lab=sel_low}
C {devices/lab_pin.sym} 0 4330 0 0 {name=l306 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 4300 0 0 {name=C13 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 4270 0 0 {name=l307 sig_type=std_logic lab=sel_high_b}
C {devices/lab_pin.sym} 300 4330 0 0 {name=l308 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 4300 0 0 {name=C14 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 4270 0 0 {name=l309 sig_type=std_logic lab=half_low}
C {devices/lab_pin.sym} 600 4330 0 0 {name=l310 sig_type=std_logic lab=vss}
C {devices/capa.sym} 900 4300 0 0 {name=C15 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 4270 0 0 {name=l311 sig_type=std_logic lab=half_high}
C {devices/lab_pin.sym} 900 4330 0 0 {name=l312 sig_type=std_logic lab=vss}
