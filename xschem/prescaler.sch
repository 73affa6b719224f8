v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mode control inverter} -40 0 0 0 0.3 0.3 {}
T {2 fins: mcb has two input cycles to settle} 110 40 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 110 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 80 0 1 {name=l1 lab=mcb}
C {devices/lab_pin.sym} -20 110 0 0 {name=l2 lab=mc}
C {devices/lab_pin.sym} 20 140 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 110 0 1 {name=l4 lab=vdd}
C {sym/nfet.sym} 0 250 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 220 0 1 {name=l5 lab=mcb}
C {devices/lab_pin.sym} -20 250 0 0 {name=l6 lab=mc}
C {devices/lab_pin.sym} 20 280 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 250 0 1 {name=l8 lab=vss}
T {ff1 input stage, a = q1 or (q2 and mc)} -40 430 0 0 0.3 0.3 {}
T {3 fins: three pmos in series must charge a within half an input cycle} 110 470 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 540 0 0 {name=N3 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 510 0 1 {name=l9 lab=ff1_x}
C {devices/lab_pin.sym} -20 540 0 0 {name=l10 lab=q1b}
C {devices/lab_pin.sym} 20 570 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 540 0 1 {name=l12 lab=vdd}
C {sym/pfet.sym} 0 680 0 0 {name=N4 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 650 0 1 {name=l13 lab=ff1_y}
C {devices/lab_pin.sym} -20 680 0 0 {name=l14 lab=mcb}
C {devices/lab_pin.sym} 20 710 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 20 680 0 1 {name=l16 lab=vdd}
C {sym/pfet.sym} 0 820 0 0 {name=N5 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 790 0 1 {name=l17 lab=ff1_x}
C {devices/lab_pin.sym} -20 820 0 0 {name=l18 lab=q2b}
C {devices/lab_pin.sym} 20 850 0 1 {name=l19 lab=ff1_y}
C {devices/lab_pin.sym} 20 820 0 1 {name=l20 lab=vdd}
C {sym/pfet.sym} 0 960 0 0 {name=N6 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 930 0 1 {name=l21 lab=ff1_a}
C {devices/lab_pin.sym} -20 960 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 20 990 0 1 {name=l23 lab=ff1_x}
C {devices/lab_pin.sym} 20 960 0 1 {name=l24 lab=vdd}
C {sym/nfet.sym} 0 1100 0 0 {name=N7 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l25 lab=ff1_a}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l26 lab=q1b}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l27 lab=ff1_z}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l28 lab=vss}
C {sym/nfet.sym} 0 1240 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l29 lab=ff1_z}
C {devices/lab_pin.sym} -20 1240 0 0 {name=l30 lab=q2b}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 1240 0 1 {name=l32 lab=vss}
C {sym/nfet.sym} 0 1380 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l33 lab=ff1_z}
C {devices/lab_pin.sym} -20 1380 0 0 {name=l34 lab=mcb}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 1380 0 1 {name=l36 lab=vss}
T {ff1 evaluate and output stages} -40 1560 0 0 0.3 0.3 {}
T {3 fins: clock to q1b sets the 7 GHz limit} 110 1600 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1670 0 0 {name=N10 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 1640 0 1 {name=l37 lab=ff1_b}
C {devices/lab_pin.sym} -20 1670 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l40 lab=vdd}
C {sym/nfet.sym} 0 1810 0 0 {name=N11 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 1780 0 1 {name=l41 lab=ff1_b}
C {devices/lab_pin.sym} -20 1810 0 0 {name=l42 lab=ff1_a}
C {devices/lab_pin.sym} 20 1840 0 1 {name=l43 lab=ff1_w}
C {devices/lab_pin.sym} 20 1810 0 1 {name=l44 lab=vss}
C {sym/nfet.sym} 0 1950 0 0 {name=N12 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l45 lab=ff1_w}
C {devices/lab_pin.sym} -20 1950 0 0 {name=l46 lab=clk}
C {devices/lab_pin.sym} 20 1980 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l48 lab=vss}
C {sym/pfet.sym} 0 2090 0 0 {name=N13 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 2060 0 1 {name=l49 lab=q1b}
C {devices/lab_pin.sym} -20 2090 0 0 {name=l50 lab=ff1_b}
C {devices/lab_pin.sym} 20 2120 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 2090 0 1 {name=l52 lab=vdd}
C {sym/nfet.sym} 0 2230 0 0 {name=N14 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l53 lab=q1b}
C {devices/lab_pin.sym} -20 2230 0 0 {name=l54 lab=clk}
C {devices/lab_pin.sym} 20 2260 0 1 {name=l55 lab=ff1_v}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l56 lab=vss}
C {sym/nfet.sym} 0 2370 0 0 {name=N15 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l57 lab=ff1_v}
C {devices/lab_pin.sym} -20 2370 0 0 {name=l58 lab=ff1_b}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l60 lab=vss}
T {q1 for ff2} 580 0 0 0 0.3 0.3 {}
T {2 fins: drives one input stage} 730 40 0 0 0.2 0.2 {}
C {sym/pfet.sym} 620 110 0 0 {name=N16 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 640 80 0 1 {name=l61 lab=q1}
C {devices/lab_pin.sym} 600 110 0 0 {name=l62 lab=q1b}
C {devices/lab_pin.sym} 640 140 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 640 110 0 1 {name=l64 lab=vdd}
C {sym/nfet.sym} 620 250 0 0 {name=N17 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 640 220 0 1 {name=l65 lab=q1}
C {devices/lab_pin.sym} 600 250 0 0 {name=l66 lab=q1b}
C {devices/lab_pin.sym} 640 280 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 640 250 0 1 {name=l68 lab=vss}
T {ff2, q2b = q1 delayed} 580 430 0 0 0.3 0.3 {}
T {3 fins in the stacks as in ff1} 730 470 0 0 0.2 0.2 {}
C {sym/pfet.sym} 620 540 0 0 {name=N18 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 640 510 0 1 {name=l69 lab=ff2_x}
C {devices/lab_pin.sym} 600 540 0 0 {name=l70 lab=q1}
C {devices/lab_pin.sym} 640 570 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 640 540 0 1 {name=l72 lab=vdd}
C {sym/pfet.sym} 620 680 0 0 {name=N19 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 640 650 0 1 {name=l73 lab=ff2_a}
C {devices/lab_pin.sym} 600 680 0 0 {name=l74 lab=clk}
C {devices/lab_pin.sym} 640 710 0 1 {name=l75 lab=ff2_x}
C {devices/lab_pin.sym} 640 680 0 1 {name=l76 lab=vdd}
C {sym/nfet.sym} 620 820 0 0 {name=N20 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 640 790 0 1 {name=l77 lab=ff2_a}
C {devices/lab_pin.sym} 600 820 0 0 {name=l78 lab=q1}
C {devices/lab_pin.sym} 640 850 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 640 820 0 1 {name=l80 lab=vss}
C {sym/pfet.sym} 620 960 0 0 {name=N21 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 640 930 0 1 {name=l81 lab=ff2_b}
C {devices/lab_pin.sym} 600 960 0 0 {name=l82 lab=clk}
C {devices/lab_pin.sym} 640 990 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 640 960 0 1 {name=l84 lab=vdd}
C {sym/nfet.sym} 620 1100 0 0 {name=N22 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 640 1070 0 1 {name=l85 lab=ff2_b}
C {devices/lab_pin.sym} 600 1100 0 0 {name=l86 lab=ff2_a}
C {devices/lab_pin.sym} 640 1130 0 1 {name=l87 lab=ff2_w}
C {devices/lab_pin.sym} 640 1100 0 1 {name=l88 lab=vss}
C {sym/nfet.sym} 620 1240 0 0 {name=N23 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 640 1210 0 1 {name=l89 lab=ff2_w}
C {devices/lab_pin.sym} 600 1240 0 0 {name=l90 lab=clk}
C {devices/lab_pin.sym} 640 1270 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 640 1240 0 1 {name=l92 lab=vss}
C {sym/pfet.sym} 620 1380 0 0 {name=N24 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 640 1350 0 1 {name=l93 lab=q2b}
C {devices/lab_pin.sym} 600 1380 0 0 {name=l94 lab=ff2_b}
C {devices/lab_pin.sym} 640 1410 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 640 1380 0 1 {name=l96 lab=vdd}
C {sym/nfet.sym} 620 1520 0 0 {name=N25 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 640 1490 0 1 {name=l97 lab=q2b}
C {devices/lab_pin.sym} 600 1520 0 0 {name=l98 lab=clk}
C {devices/lab_pin.sym} 640 1550 0 1 {name=l99 lab=ff2_v}
C {devices/lab_pin.sym} 640 1520 0 1 {name=l100 lab=vss}
C {sym/nfet.sym} 620 1660 0 0 {name=N26 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 640 1630 0 1 {name=l101 lab=ff2_v}
C {devices/lab_pin.sym} 600 1660 0 0 {name=l102 lab=ff2_b}
C {devices/lab_pin.sym} 640 1690 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 640 1660 0 1 {name=l104 lab=vss}
T {output driver} 580 1840 0 0 0.3 0.3 {}
T {4 fins: drives the counter clock inputs} 730 1880 0 0 0.2 0.2 {}
C {sym/pfet.sym} 620 1950 0 0 {name=N27 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 640 1920 0 1 {name=l105 lab=out}
C {devices/lab_pin.sym} 600 1950 0 0 {name=l106 lab=q1b}
C {devices/lab_pin.sym} 640 1980 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 640 1950 0 1 {name=l108 lab=vdd}
C {sym/nfet.sym} 620 2090 0 0 {name=N28 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 640 2060 0 1 {name=l109 lab=out}
C {devices/lab_pin.sym} 600 2090 0 0 {name=l110 lab=q1b}
C {devices/lab_pin.sym} 640 2120 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 640 2090 0 1 {name=l112 lab=vss}
T {wire loads} 1280 -100 0 0 0.3 0.3 {}
C {devices/capa.sym} 1320 0 0 0 {name=C1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l113 lab=mcb}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l114 lab=vss}
C {devices/capa.sym} 1480 0 0 0 {name=C2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l115 lab=ff1_a}
C {devices/lab_pin.sym} 1480 30 0 0 {name=l116 lab=vss}
C {devices/capa.sym} 1640 0 0 0 {name=C3 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1640 -30 0 0 {name=l117 lab=ff1_x}
C {devices/lab_pin.sym} 1640 30 0 0 {name=l118 lab=vss}
C {devices/capa.sym} 1800 0 0 0 {name=C4 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l119 lab=ff1_y}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l120 lab=vss}
C {devices/capa.sym} 1960 0 0 0 {name=C5 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1960 -30 0 0 {name=l121 lab=ff1_z}
C {devices/lab_pin.sym} 1960 30 0 0 {name=l122 lab=vss}
C {devices/capa.sym} 2120 0 0 0 {name=C6 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l123 lab=ff1_b}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l124 lab=vss}
C {devices/capa.sym} 1320 140 0 0 {name=C7 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1320 110 0 0 {name=l125 lab=ff1_w}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l126 lab=vss}
C {devices/capa.sym} 1480 140 0 0 {name=C8 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1480 110 0 0 {name=l127 lab=ff1_v}
C {devices/lab_pin.sym} 1480 170 0 0 {name=l128 lab=vss}
C {devices/capa.sym} 1640 140 0 0 {name=C9 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1640 110 0 0 {name=l129 lab=q1b}
C {devices/lab_pin.sym} 1640 170 0 0 {name=l130 lab=vss}
C {devices/capa.sym} 1800 140 0 0 {name=C10 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1800 110 0 0 {name=l131 lab=q1}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l132 lab=vss}
C {devices/capa.sym} 1960 140 0 0 {name=C11 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1960 110 0 0 {name=l133 lab=ff2_a}
C {devices/lab_pin.sym} 1960 170 0 0 {name=l134 lab=vss}
C {devices/capa.sym} 2120 140 0 0 {name=C12 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2120 110 0 0 {name=l135 lab=ff2_b}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l136 lab=vss}
C {devices/capa.sym} 1320 280 0 0 {name=C13 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l137 lab=ff2_w}
C {devices/lab_pin.sym} 1320 310 0 0 {name=l138 lab=vss}
C {devices/capa.sym} 1480 280 0 0 {name=C14 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l139 lab=ff2_v}
C {devices/lab_pin.sym} 1480 310 0 0 {name=l140 lab=vss}
C {devices/capa.sym} 1640 280 0 0 {name=C15 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1640 250 0 0 {name=l141 lab=q2b}
C {devices/lab_pin.sym} 1640 310 0 0 {name=l142 lab=vss}
C {devices/capa.sym} 1800 280 0 0 {name=C16 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1800 250 0 0 {name=l143 lab=ff2_x}
C {devices/lab_pin.sym} 1800 310 0 0 {name=l144 lab=vss}
C {devices/capa.sym} 1960 280 0 0 {name=C17 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1960 250 0 0 {name=l145 lab=out}
C {devices/lab_pin.sym} 1960 310 0 0 {name=l146 lab=vss}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -300 -280 0 0 {name=p2 lab=mc}
C {devices/opin.sym} -300 -260 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -300 -240 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -220 0 0 {name=p5 lab=vss}
