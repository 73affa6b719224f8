v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {devices/lab_pin.sym} -400 0 0 0 {name=l1 sig_type=std_logic lab=ref}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=fb}
C {devices/lab_pin.sym} -400 40 0 0 {name=l2 sig_type=std_logic lab=fb}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=up}
C {devices/lab_pin.sym} -400 80 0 0 {name=l3 sig_type=std_logic lab=up}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=upb}
C {devices/lab_pin.sym} -400 120 0 0 {name=l4 sig_type=std_logic lab=upb}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=dn}
C {devices/lab_pin.sym} -400 160 0 0 {name=l5 sig_type=std_logic lab=dn}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=dnb}
C {devices/lab_pin.sym} -400 200 0 0 {name=l6 sig_type=std_logic lab=dnb}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/lab_pin.sym} -400 240 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {devices/lab_pin.sym} -400 280 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 200 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 170 0 0 {name=l9 sig_type=std_logic lab=ref_inv}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 20 230 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {2 fins: sharp edge into the input NAND} -20 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 160 200 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 180 170 0 0 {name=l13 sig_type=std_logic lab=ref_inv}
C {devices/lab_pin.sym} 140 200 0 0 {name=l14 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 180 230 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 200 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 400 0 0 {name=N3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 370 0 0 {name=l17 sig_type=std_logic lab=up_trig}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 sig_type=std_logic lab=ref_inv}
C {devices/lab_pin.sym} 20 430 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {2-fin series pull-down, 1-fin pull-up: balanced NAND2} -20 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 160 400 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 180 370 0 0 {name=l21 sig_type=std_logic lab=up_trig}
C {devices/lab_pin.sym} 140 400 0 0 {name=l22 sig_type=std_logic lab=up_low}
C {devices/lab_pin.sym} 180 430 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 400 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 320 400 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 340 370 0 0 {name=l25 sig_type=std_logic lab=up_trig}
C {devices/lab_pin.sym} 300 400 0 0 {name=l26 sig_type=std_logic lab=ref_inv}
C {devices/lab_pin.sym} 340 430 0 0 {name=l27 sig_type=std_logic lab=up_trig_s1}
C {devices/lab_pin.sym} 340 400 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 480 400 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 500 370 0 0 {name=l29 sig_type=std_logic lab=up_trig_s1}
C {devices/lab_pin.sym} 460 400 0 0 {name=l30 sig_type=std_logic lab=up_low}
C {devices/lab_pin.sym} 500 430 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 400 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 600 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 570 0 0 {name=l33 sig_type=std_logic lab=up_hold}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 sig_type=std_logic lab=up_trig}
C {devices/lab_pin.sym} 20 630 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 600 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 160 600 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 180 570 0 0 {name=l37 sig_type=std_logic lab=up_hold}
C {devices/lab_pin.sym} 140 600 0 0 {name=l38 sig_type=std_logic lab=up_clear}
C {devices/lab_pin.sym} 180 630 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 600 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 320 600 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 340 570 0 0 {name=l41 sig_type=std_logic lab=up_hold}
C {devices/lab_pin.sym} 300 600 0 0 {name=l42 sig_type=std_logic lab=up_trig}
C {devices/lab_pin.sym} 340 630 0 0 {name=l43 sig_type=std_logic lab=up_hold_s1}
C {devices/lab_pin.sym} 340 600 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 480 600 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 500 570 0 0 {name=l45 sig_type=std_logic lab=up_hold_s1}
C {devices/lab_pin.sym} 460 600 0 0 {name=l46 sig_type=std_logic lab=up_clear}
C {devices/lab_pin.sym} 500 630 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 600 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 800 0 0 {name=N11 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 770 0 0 {name=l49 sig_type=std_logic lab=up_clear}
C {devices/lab_pin.sym} -20 800 0 0 {name=l50 sig_type=std_logic lab=up_hold}
C {devices/lab_pin.sym} 20 830 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 800 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 160 800 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 180 770 0 0 {name=l53 sig_type=std_logic lab=up_clear}
C {devices/lab_pin.sym} 140 800 0 0 {name=l54 sig_type=std_logic lab=reset_late}
C {devices/lab_pin.sym} 180 830 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 800 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 320 800 0 0 {name=N13 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 340 770 0 0 {name=l57 sig_type=std_logic lab=up_clear}
C {devices/lab_pin.sym} 300 800 0 0 {name=l58 sig_type=std_logic lab=up_hold}
C {devices/lab_pin.sym} 340 830 0 0 {name=l59 sig_type=std_logic lab=up_clear_s1}
C {devices/lab_pin.sym} 340 800 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 480 800 0 0 {name=N14 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 500 770 0 0 {name=l61 sig_type=std_logic lab=up_clear_s1}
C {devices/lab_pin.sym} 460 800 0 0 {name=l62 sig_type=std_logic lab=reset_late}
C {devices/lab_pin.sym} 500 830 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 800 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 1000 0 0 {name=N15 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 970 0 0 {name=l65 sig_type=std_logic lab=up_low}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l66 sig_type=std_logic lab=up_trig}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {3/2 fins: drives the NAND2 and both output paths} -20 1045 0 0 0.2 0.2 {}
C {sym/pfet.sym} 160 1000 0 0 {name=N16 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 180 970 0 0 {name=l69 sig_type=std_logic lab=up_low}
C {devices/lab_pin.sym} 140 1000 0 0 {name=l70 sig_type=std_logic lab=up_hold}
C {devices/lab_pin.sym} 180 1030 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 320 1000 0 0 {name=N17 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 340 970 0 0 {name=l73 sig_type=std_logic lab=up_low}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l74 sig_type=std_logic lab=reset_late}
C {devices/lab_pin.sym} 340 1030 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 1000 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 480 1000 0 0 {name=N18 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 500 970 0 0 {name=l77 sig_type=std_logic lab=up_low}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l78 sig_type=std_logic lab=up_trig}
C {devices/lab_pin.sym} 500 1030 0 0 {name=l79 sig_type=std_logic lab=up_low_s1}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 640 1000 0 0 {name=N19 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 660 970 0 0 {name=l81 sig_type=std_logic lab=up_low_s1}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l82 sig_type=std_logic lab=up_hold}
C {devices/lab_pin.sym} 660 1030 0 0 {name=l83 sig_type=std_logic lab=up_low_s2}
C {devices/lab_pin.sym} 660 1000 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 800 1000 0 0 {name=N20 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 820 970 0 0 {name=l85 sig_type=std_logic lab=up_low_s2}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l86 sig_type=std_logic lab=reset_late}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 1200 0 0 {name=N21 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l89 sig_type=std_logic lab=up_pass}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l91 sig_type=std_logic lab=up_low}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l92 sig_type=std_logic lab=vss}
T {1-fin pass gate stands in for an inverter delay} -20 1245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 160 1200 0 0 {name=N22 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 180 1170 0 0 {name=l93 sig_type=std_logic lab=up_pass}
C {devices/lab_pin.sym} 140 1200 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 1230 0 0 {name=l95 sig_type=std_logic lab=up_low}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 0 1400 0 0 {name=N23 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l97 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l98 sig_type=std_logic lab=up_pass}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {2 fins: two 4-fin steering gates plus wire} -20 1445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 160 1400 0 0 {name=N24 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 180 1370 0 0 {name=l101 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 140 1400 0 0 {name=l102 sig_type=std_logic lab=up_pass}
C {devices/lab_pin.sym} 180 1430 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 1600 0 0 {name=N25 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l105 sig_type=std_logic lab=upb_mid}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l106 sig_type=std_logic lab=up_low}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {1n/2p fins: sets upb against up within 2 ps} -20 1645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 160 1600 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 180 1570 0 0 {name=l109 sig_type=std_logic lab=upb_mid}
C {devices/lab_pin.sym} 140 1600 0 0 {name=l110 sig_type=std_logic lab=up_low}
C {devices/lab_pin.sym} 180 1630 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 1800 0 0 {name=N27 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l113 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l114 sig_type=std_logic lab=upb_mid}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {2n/3p fins: balances the upb rise against the up fall} -20 1845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 160 1800 0 0 {name=N28 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 180 1770 0 0 {name=l117 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 140 1800 0 0 {name=l118 sig_type=std_logic lab=upb_mid}
C {devices/lab_pin.sym} 180 1830 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 2000 0 0 {name=N29 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l121 sig_type=std_logic lab=fb_inv}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l122 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {dn side mirrors the up side device for device} -20 2045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 160 2000 0 0 {name=N30 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 180 1970 0 0 {name=l125 sig_type=std_logic lab=fb_inv}
C {devices/lab_pin.sym} 140 2000 0 0 {name=l126 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 180 2030 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 2200 0 0 {name=N31 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l129 sig_type=std_logic lab=dn_trig}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l130 sig_type=std_logic lab=fb_inv}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 160 2200 0 0 {name=N32 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 180 2170 0 0 {name=l133 sig_type=std_logic lab=dn_trig}
C {devices/lab_pin.sym} 140 2200 0 0 {name=l134 sig_type=std_logic lab=dn_low}
C {devices/lab_pin.sym} 180 2230 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 320 2200 0 0 {name=N33 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 340 2170 0 0 {name=l137 sig_type=std_logic lab=dn_trig}
C {devices/lab_pin.sym} 300 2200 0 0 {name=l138 sig_type=std_logic lab=fb_inv}
C {devices/lab_pin.sym} 340 2230 0 0 {name=l139 sig_type=std_logic lab=dn_trig_s1}
C {devices/lab_pin.sym} 340 2200 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 480 2200 0 0 {name=N34 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 500 2170 0 0 {name=l141 sig_type=std_logic lab=dn_trig_s1}
C {devices/lab_pin.sym} 460 2200 0 0 {name=l142 sig_type=std_logic lab=dn_low}
C {devices/lab_pin.sym} 500 2230 0 0 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 2200 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 2400 0 0 {name=N35 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l145 sig_type=std_logic lab=dn_hold}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l146 sig_type=std_logic lab=dn_trig}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 160 2400 0 0 {name=N36 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 180 2370 0 0 {name=l149 sig_type=std_logic lab=dn_hold}
C {devices/lab_pin.sym} 140 2400 0 0 {name=l150 sig_type=std_logic lab=dn_clear}
C {devices/lab_pin.sym} 180 2430 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 320 2400 0 0 {name=N37 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 340 2370 0 0 {name=l153 sig_type=std_logic lab=dn_hold}
C {devices/lab_pin.sym} 300 2400 0 0 {name=l154 sig_type=std_logic lab=dn_trig}
C {devices/lab_pin.sym} 340 2430 0 0 {name=l155 sig_type=std_logic lab=dn_hold_s1}
C {devices/lab_pin.sym} 340 2400 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 480 2400 0 0 {name=N38 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 500 2370 0 0 {name=l157 sig_type=std_logic lab=dn_hold_s1}
C {devices/lab_pin.sym} 460 2400 0 0 {name=l158 sig_type=std_logic lab=dn_clear}
C {devices/lab_pin.sym} 500 2430 0 0 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 2400 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 2600 0 0 {name=N39 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l161 sig_type=std_logic lab=dn_clear}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l162 sig_type=std_logic lab=dn_hold}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2600 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 160 2600 0 0 {name=N40 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 180 2570 0 0 {name=l165 sig_type=std_logic lab=dn_clear}
C {devices/lab_pin.sym} 140 2600 0 0 {name=l166 sig_type=std_logic lab=reset_late}
C {devices/lab_pin.sym} 180 2630 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 2600 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 320 2600 0 0 {name=N41 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 340 2570 0 0 {name=l169 sig_type=std_logic lab=dn_clear}
C {devices/lab_pin.sym} 300 2600 0 0 {name=l170 sig_type=std_logic lab=dn_hold}
C {devices/lab_pin.sym} 340 2630 0 0 {name=l171 sig_type=std_logic lab=dn_clear_s1}
C {devices/lab_pin.sym} 340 2600 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 480 2600 0 0 {name=N42 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 500 2570 0 0 {name=l173 sig_type=std_logic lab=dn_clear_s1}
C {devices/lab_pin.sym} 460 2600 0 0 {name=l174 sig_type=std_logic lab=reset_late}
C {devices/lab_pin.sym} 500 2630 0 0 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 2600 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 2800 0 0 {name=N43 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2770 0 0 {name=l177 sig_type=std_logic lab=dn_low}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l178 sig_type=std_logic lab=dn_trig}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2800 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 160 2800 0 0 {name=N44 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 180 2770 0 0 {name=l181 sig_type=std_logic lab=dn_low}
C {devices/lab_pin.sym} 140 2800 0 0 {name=l182 sig_type=std_logic lab=dn_hold}
C {devices/lab_pin.sym} 180 2830 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 2800 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 320 2800 0 0 {name=N45 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 340 2770 0 0 {name=l185 sig_type=std_logic lab=dn_low}
C {devices/lab_pin.sym} 300 2800 0 0 {name=l186 sig_type=std_logic lab=reset_late}
C {devices/lab_pin.sym} 340 2830 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 2800 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 480 2800 0 0 {name=N46 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 500 2770 0 0 {name=l189 sig_type=std_logic lab=dn_low}
C {devices/lab_pin.sym} 460 2800 0 0 {name=l190 sig_type=std_logic lab=dn_trig}
C {devices/lab_pin.sym} 500 2830 0 0 {name=l191 sig_type=std_logic lab=dn_low_s1}
C {devices/lab_pin.sym} 500 2800 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 640 2800 0 0 {name=N47 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 660 2770 0 0 {name=l193 sig_type=std_logic lab=dn_low_s1}
C {devices/lab_pin.sym} 620 2800 0 0 {name=l194 sig_type=std_logic lab=dn_hold}
C {devices/lab_pin.sym} 660 2830 0 0 {name=l195 sig_type=std_logic lab=dn_low_s2}
C {devices/lab_pin.sym} 660 2800 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 800 2800 0 0 {name=N48 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 820 2770 0 0 {name=l197 sig_type=std_logic lab=dn_low_s2}
C {devices/lab_pin.sym} 780 2800 0 0 {name=l198 sig_type=std_logic lab=reset_late}
C {devices/lab_pin.sym} 820 2830 0 0 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 2800 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 3000 0 0 {name=N49 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l201 sig_type=std_logic lab=dn_pass}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l203 sig_type=std_logic lab=dn_low}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 160 3000 0 0 {name=N50 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 180 2970 0 0 {name=l205 sig_type=std_logic lab=dn_pass}
C {devices/lab_pin.sym} 140 3000 0 0 {name=l206 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 3030 0 0 {name=l207 sig_type=std_logic lab=dn_low}
C {devices/lab_pin.sym} 180 3000 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 0 3200 0 0 {name=N51 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 3170 0 0 {name=l209 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l210 sig_type=std_logic lab=dn_pass}
C {devices/lab_pin.sym} 20 3230 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3200 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 160 3200 0 0 {name=N52 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 180 3170 0 0 {name=l213 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 140 3200 0 0 {name=l214 sig_type=std_logic lab=dn_pass}
C {devices/lab_pin.sym} 180 3230 0 0 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 3200 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 3400 0 0 {name=N53 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 3370 0 0 {name=l217 sig_type=std_logic lab=dnb_mid}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l218 sig_type=std_logic lab=dn_low}
C {devices/lab_pin.sym} 20 3430 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3400 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 160 3400 0 0 {name=N54 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 180 3370 0 0 {name=l221 sig_type=std_logic lab=dnb_mid}
C {devices/lab_pin.sym} 140 3400 0 0 {name=l222 sig_type=std_logic lab=dn_low}
C {devices/lab_pin.sym} 180 3430 0 0 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 3400 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 3600 0 0 {name=N55 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 3570 0 0 {name=l225 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l226 sig_type=std_logic lab=dnb_mid}
C {devices/lab_pin.sym} 20 3630 0 0 {name=l227 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3600 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 160 3600 0 0 {name=N56 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 180 3570 0 0 {name=l229 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 140 3600 0 0 {name=l230 sig_type=std_logic lab=dnb_mid}
C {devices/lab_pin.sym} 180 3630 0 0 {name=l231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 3600 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 3800 0 0 {name=N57 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 3770 0 0 {name=l233 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} -20 3800 0 0 {name=l234 sig_type=std_logic lab=up_trig}
C {devices/lab_pin.sym} 20 3830 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3800 0 0 {name=l236 sig_type=std_logic lab=vdd}
T {3n/2p fins: sharp edge into the 30-fin delay input} -20 3845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 160 3800 0 0 {name=N58 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 180 3770 0 0 {name=l237 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 140 3800 0 0 {name=l238 sig_type=std_logic lab=dn_trig}
C {devices/lab_pin.sym} 180 3830 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 3800 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 320 3800 0 0 {name=N59 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 340 3770 0 0 {name=l241 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 300 3800 0 0 {name=l242 sig_type=std_logic lab=up_hold}
C {devices/lab_pin.sym} 340 3830 0 0 {name=l243 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 3800 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 480 3800 0 0 {name=N60 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 500 3770 0 0 {name=l245 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 460 3800 0 0 {name=l246 sig_type=std_logic lab=dn_hold}
C {devices/lab_pin.sym} 500 3830 0 0 {name=l247 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 3800 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 640 3800 0 0 {name=N61 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 660 3770 0 0 {name=l249 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 620 3800 0 0 {name=l250 sig_type=std_logic lab=up_trig}
C {devices/lab_pin.sym} 660 3830 0 0 {name=l251 sig_type=std_logic lab=reset_s1}
C {devices/lab_pin.sym} 660 3800 0 0 {name=l252 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 800 3800 0 0 {name=N62 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 820 3770 0 0 {name=l253 sig_type=std_logic lab=reset_s1}
C {devices/lab_pin.sym} 780 3800 0 0 {name=l254 sig_type=std_logic lab=dn_trig}
C {devices/lab_pin.sym} 820 3830 0 0 {name=l255 sig_type=std_logic lab=reset_s2}
C {devices/lab_pin.sym} 820 3800 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 960 3800 0 0 {name=N63 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 980 3770 0 0 {name=l257 sig_type=std_logic lab=reset_s2}
C {devices/lab_pin.sym} 940 3800 0 0 {name=l258 sig_type=std_logic lab=up_hold}
C {devices/lab_pin.sym} 980 3830 0 0 {name=l259 sig_type=std_logic lab=reset_s3}
C {devices/lab_pin.sym} 980 3800 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1120 3800 0 0 {name=N64 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1140 3770 0 0 {name=l261 sig_type=std_logic lab=reset_s3}
C {devices/lab_pin.sym} 1100 3800 0 0 {name=l262 sig_type=std_logic lab=dn_hold}
C {devices/lab_pin.sym} 1140 3830 0 0 {name=l263 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 3800 0 0 {name=l264 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 4000 0 0 {name=N65 model=pmos_slvt l=20n nfin=5}
C {devices/lab_pin.sym} 20 3970 0 0 {name=l265 sig_type=std_logic lab=reset_d1_p1}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l266 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 20 4030 0 0 {name=l267 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 4000 0 0 {name=l268 sig_type=std_logic lab=vdd}
T {3-stack slvt, 5 fins: least corner spread, device load well above wire load} -20 4045 0 0 0.2 0.2 {}
C {sym/pfet.sym} 160 4000 0 0 {name=N66 model=pmos_slvt l=20n nfin=5}
C {devices/lab_pin.sym} 180 3970 0 0 {name=l269 sig_type=std_logic lab=reset_d1_p2}
C {devices/lab_pin.sym} 140 4000 0 0 {name=l270 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 180 4030 0 0 {name=l271 sig_type=std_logic lab=reset_d1_p1}
C {devices/lab_pin.sym} 180 4000 0 0 {name=l272 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 320 4000 0 0 {name=N67 model=pmos_slvt l=20n nfin=5}
C {devices/lab_pin.sym} 340 3970 0 0 {name=l273 sig_type=std_logic lab=reset_d1}
C {devices/lab_pin.sym} 300 4000 0 0 {name=l274 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 340 4030 0 0 {name=l275 sig_type=std_logic lab=reset_d1_p2}
C {devices/lab_pin.sym} 340 4000 0 0 {name=l276 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 480 4000 0 0 {name=N68 model=nmos_slvt l=20n nfin=5}
C {devices/lab_pin.sym} 500 3970 0 0 {name=l277 sig_type=std_logic lab=reset_d1_n1}
C {devices/lab_pin.sym} 460 4000 0 0 {name=l278 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 500 4030 0 0 {name=l279 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 4000 0 0 {name=l280 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 640 4000 0 0 {name=N69 model=nmos_slvt l=20n nfin=5}
C {devices/lab_pin.sym} 660 3970 0 0 {name=l281 sig_type=std_logic lab=reset_d1_n2}
C {devices/lab_pin.sym} 620 4000 0 0 {name=l282 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 660 4030 0 0 {name=l283 sig_type=std_logic lab=reset_d1_n1}
C {devices/lab_pin.sym} 660 4000 0 0 {name=l284 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 800 4000 0 0 {name=N70 model=nmos_slvt l=20n nfin=5}
C {devices/lab_pin.sym} 820 3970 0 0 {name=l285 sig_type=std_logic lab=reset_d1}
C {devices/lab_pin.sym} 780 4000 0 0 {name=l286 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 820 4030 0 0 {name=l287 sig_type=std_logic lab=reset_d1_n2}
C {devices/lab_pin.sym} 820 4000 0 0 {name=l288 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 4200 0 0 {name=N71 model=pmos_slvt l=20n nfin=5}
C {devices/lab_pin.sym} 20 4170 0 0 {name=l289 sig_type=std_logic lab=reset_d2_p1}
C {devices/lab_pin.sym} -20 4200 0 0 {name=l290 sig_type=std_logic lab=reset_d1}
C {devices/lab_pin.sym} 20 4230 0 0 {name=l291 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 4200 0 0 {name=l292 sig_type=std_logic lab=vdd}
T {3-stack slvt, 5 fins} -20 4245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 160 4200 0 0 {name=N72 model=pmos_slvt l=20n nfin=5}
C {devices/lab_pin.sym} 180 4170 0 0 {name=l293 sig_type=std_logic lab=reset_d2_p2}
C {devices/lab_pin.sym} 140 4200 0 0 {name=l294 sig_type=std_logic lab=reset_d1}
C {devices/lab_pin.sym} 180 4230 0 0 {name=l295 sig_type=std_logic lab=reset_d2_p1}
C {devices/lab_pin.sym} 180 4200 0 0 {name=l296 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 320 4200 0 0 {name=N73 model=pmos_slvt l=20n nfin=5}
C {devices/lab_pin.sym} 340 4170 0 0 {name=l297 sig_type=std_logic lab=reset_d2}
C {devices/lab_pin.sym} 300 4200 0 0 {name=l298 sig_type=std_logic lab=reset_d1}
C {devices/lab_pin.sym} 340 4230 0 0 {name=l299 sig_type=std_logic lab=reset_d2_p2}
C {devices/lab_pin.sym} 340 4200 0 0 {name=l300 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 480 4200 0 0 {name=N74 model=nmos_slvt l=20n nfin=5}
C {devices/lab_pin.sym} 500 4170 0 0 {name=l301 sig_type=std_logic lab=reset_d2_n1}
C {devices/lab_pin.sym} 460 4200 0 0 {name=l302 sig_type=std_logic lab=reset_d1}
C {devices/lab_pin.sym} 500 4230 0 0 {name=l303 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 4200 0 0 {name=l304 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 640 4200 0 0 {name=N75 model=nmos_slvt l=20n nfin=5}
C {devices/lab_pin.sym} 660 4170 0 0 {name=l305 sig_type=std_logic lab=reset_d2_n2}
C {devices/lab_pin.sym} 620 4200 0 0 {name=l306 sig_type=std_logic lab=reset_d1}
C {devices/lab_pin.sym} 660 4230 0 0 {name=l307 sig_type=std_logic lab=reset_d2_n1}
C {devices/lab_pin.sym} 660 4200 0 0 {name=l308 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 800 4200 0 0 {name=N76 model=nmos_slvt l=20n nfin=5}
C {devices/lab_pin.sym} 820 4170 0 0 {name=l309 sig_type=std_logic lab=reset_d2}
C {devices/lab_pin.sym} 780 4200 0 0 {name=l310 sig_type=std_logic lab=reset_d1}
C {devices/lab_pin.sym} 820 4230 0 0 {name=l311 sig_type=std_logic lab=reset_d2_n2}
C {devices/lab_pin.sym} 820 4200 0 0 {name=l312 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 4400 0 0 {name=N77 model=pmos_slvt l=20n nfin=5}
C {devices/lab_pin.sym} 20 4370 0 0 {name=l313 sig_type=std_logic lab=reset_d3_p1}
C {devices/lab_pin.sym} -20 4400 0 0 {name=l314 sig_type=std_logic lab=reset_d2}
C {devices/lab_pin.sym} 20 4430 0 0 {name=l315 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 4400 0 0 {name=l316 sig_type=std_logic lab=vdd}
T {3-stack slvt, 5 fins} -20 4445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 160 4400 0 0 {name=N78 model=pmos_slvt l=20n nfin=5}
C {devices/lab_pin.sym} 180 4370 0 0 {name=l317 sig_type=std_logic lab=reset_d3_p2}
C {devices/lab_pin.sym} 140 4400 0 0 {name=l318 sig_type=std_logic lab=reset_d2}
C {devices/lab_pin.sym} 180 4430 0 0 {name=l319 sig_type=std_logic lab=reset_d3_p1}
C {devices/lab_pin.sym} 180 4400 0 0 {name=l320 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 320 4400 0 0 {name=N79 model=pmos_slvt l=20n nfin=5}
C {devices/lab_pin.sym} 340 4370 0 0 {name=l321 sig_type=std_logic lab=reset_d3}
C {devices/lab_pin.sym} 300 4400 0 0 {name=l322 sig_type=std_logic lab=reset_d2}
C {devices/lab_pin.sym} 340 4430 0 0 {name=l323 sig_type=std_logic lab=reset_d3_p2}
C {devices/lab_pin.sym} 340 4400 0 0 {name=l324 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 480 4400 0 0 {name=N80 model=nmos_slvt l=20n nfin=5}
C {devices/lab_pin.sym} 500 4370 0 0 {name=l325 sig_type=std_logic lab=reset_d3_n1}
C {devices/lab_pin.sym} 460 4400 0 0 {name=l326 sig_type=std_logic lab=reset_d2}
C {devices/lab_pin.sym} 500 4430 0 0 {name=l327 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 4400 0 0 {name=l328 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 640 4400 0 0 {name=N81 model=nmos_slvt l=20n nfin=5}
C {devices/lab_pin.sym} 660 4370 0 0 {name=l329 sig_type=std_logic lab=reset_d3_n2}
C {devices/lab_pin.sym} 620 4400 0 0 {name=l330 sig_type=std_logic lab=reset_d2}
C {devices/lab_pin.sym} 660 4430 0 0 {name=l331 sig_type=std_logic lab=reset_d3_n1}
C {devices/lab_pin.sym} 660 4400 0 0 {name=l332 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 800 4400 0 0 {name=N82 model=nmos_slvt l=20n nfin=5}
C {devices/lab_pin.sym} 820 4370 0 0 {name=l333 sig_type=std_logic lab=reset_d3}
C {devices/lab_pin.sym} 780 4400 0 0 {name=l334 sig_type=std_logic lab=reset_d2}
C {devices/lab_pin.sym} 820 4430 0 0 {name=l335 sig_type=std_logic lab=reset_d3_n2}
C {devices/lab_pin.sym} 820 4400 0 0 {name=l336 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 4600 0 0 {name=N83 model=pmos_rvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 4570 0 0 {name=l337 sig_type=std_logic lab=reset_late}
C {devices/lab_pin.sym} -20 4600 0 0 {name=l338 sig_type=std_logic lab=reset_d3}
C {devices/lab_pin.sym} 20 4630 0 0 {name=l339 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 4600 0 0 {name=l340 sig_type=std_logic lab=vdd}
T {rvt 3 fins: drives 4 NAND inputs, trims the delay to 53 ps at tt} -20 4645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 160 4600 0 0 {name=N84 model=nmos_rvt l=20n nfin=3}
C {devices/lab_pin.sym} 180 4570 0 0 {name=l341 sig_type=std_logic lab=reset_late}
C {devices/lab_pin.sym} 140 4600 0 0 {name=l342 sig_type=std_logic lab=reset_d3}
C {devices/lab_pin.sym} 180 4630 0 0 {name=l343 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 4600 0 0 {name=l344 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 4800 0 0 {name=C1 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 0 4770 0 0 {name=l345 sig_type=std_logic lab=ref_inv}
C {devices/lab_pin.sym} 0 4830 0 0 {name=l346 sig_type=std_logic lab=vss}
C {devices/capa.sym} 160 4800 0 0 {name=C2 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 160 4770 0 0 {name=l347 sig_type=std_logic lab=up_trig}
C {devices/lab_pin.sym} 160 4830 0 0 {name=l348 sig_type=std_logic lab=vss}
C {devices/capa.sym} 320 4800 0 0 {name=C3 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 320 4770 0 0 {name=l349 sig_type=std_logic lab=up_trig_s1}
C {devices/lab_pin.sym} 320 4830 0 0 {name=l350 sig_type=std_logic lab=vss}
C {devices/capa.sym} 480 4800 0 0 {name=C4 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 480 4770 0 0 {name=l351 sig_type=std_logic lab=up_hold}
C {devices/lab_pin.sym} 480 4830 0 0 {name=l352 sig_type=std_logic lab=vss}
C {devices/capa.sym} 640 4800 0 0 {name=C5 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 640 4770 0 0 {name=l353 sig_type=std_logic lab=up_hold_s1}
C {devices/lab_pin.sym} 640 4830 0 0 {name=l354 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 4800 0 0 {name=C6 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 800 4770 0 0 {name=l355 sig_type=std_logic lab=up_clear}
C {devices/lab_pin.sym} 800 4830 0 0 {name=l356 sig_type=std_logic lab=vss}
C {devices/capa.sym} 960 4800 0 0 {name=C7 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 960 4770 0 0 {name=l357 sig_type=std_logic lab=up_clear_s1}
C {devices/lab_pin.sym} 960 4830 0 0 {name=l358 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1120 4800 0 0 {name=C8 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 1120 4770 0 0 {name=l359 sig_type=std_logic lab=up_low}
C {devices/lab_pin.sym} 1120 4830 0 0 {name=l360 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1280 4800 0 0 {name=C9 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 1280 4770 0 0 {name=l361 sig_type=std_logic lab=up_low_s1}
C {devices/lab_pin.sym} 1280 4830 0 0 {name=l362 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1440 4800 0 0 {name=C10 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 1440 4770 0 0 {name=l363 sig_type=std_logic lab=up_low_s2}
C {devices/lab_pin.sym} 1440 4830 0 0 {name=l364 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 4800 0 0 {name=C11 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 1600 4770 0 0 {name=l365 sig_type=std_logic lab=up_pass}
C {devices/lab_pin.sym} 1600 4830 0 0 {name=l366 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1760 4800 0 0 {name=C12 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 1760 4770 0 0 {name=l367 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1760 4830 0 0 {name=l368 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1920 4800 0 0 {name=C13 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 1920 4770 0 0 {name=l369 sig_type=std_logic lab=upb_mid}
C {devices/lab_pin.sym} 1920 4830 0 0 {name=l370 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2080 4800 0 0 {name=C14 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 2080 4770 0 0 {name=l371 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 2080 4830 0 0 {name=l372 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2240 4800 0 0 {name=C15 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 2240 4770 0 0 {name=l373 sig_type=std_logic lab=fb_inv}
C {devices/lab_pin.sym} 2240 4830 0 0 {name=l374 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2400 4800 0 0 {name=C16 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 2400 4770 0 0 {name=l375 sig_type=std_logic lab=dn_trig}
C {devices/lab_pin.sym} 2400 4830 0 0 {name=l376 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2560 4800 0 0 {name=C17 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 2560 4770 0 0 {name=l377 sig_type=std_logic lab=dn_trig_s1}
C {devices/lab_pin.sym} 2560 4830 0 0 {name=l378 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2720 4800 0 0 {name=C18 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 2720 4770 0 0 {name=l379 sig_type=std_logic lab=dn_hold}
C {devices/lab_pin.sym} 2720 4830 0 0 {name=l380 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2880 4800 0 0 {name=C19 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 2880 4770 0 0 {name=l381 sig_type=std_logic lab=dn_hold_s1}
C {devices/lab_pin.sym} 2880 4830 0 0 {name=l382 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3040 4800 0 0 {name=C20 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 3040 4770 0 0 {name=l383 sig_type=std_logic lab=dn_clear}
C {devices/lab_pin.sym} 3040 4830 0 0 {name=l384 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3200 4800 0 0 {name=C21 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 3200 4770 0 0 {name=l385 sig_type=std_logic lab=dn_clear_s1}
C {devices/lab_pin.sym} 3200 4830 0 0 {name=l386 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3360 4800 0 0 {name=C22 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 3360 4770 0 0 {name=l387 sig_type=std_logic lab=dn_low}
C {devices/lab_pin.sym} 3360 4830 0 0 {name=l388 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3520 4800 0 0 {name=C23 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 3520 4770 0 0 {name=l389 sig_type=std_logic lab=dn_low_s1}
C {devices/lab_pin.sym} 3520 4830 0 0 {name=l390 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3680 4800 0 0 {name=C24 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 3680 4770 0 0 {name=l391 sig_type=std_logic lab=dn_low_s2}
C {devices/lab_pin.sym} 3680 4830 0 0 {name=l392 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3840 4800 0 0 {name=C25 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 3840 4770 0 0 {name=l393 sig_type=std_logic lab=dn_pass}
C {devices/lab_pin.sym} 3840 4830 0 0 {name=l394 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4000 4800 0 0 {name=C26 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 4000 4770 0 0 {name=l395 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 4000 4830 0 0 {name=l396 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4160 4800 0 0 {name=C27 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 4160 4770 0 0 {name=l397 sig_type=std_logic lab=dnb_mid}
C {devices/lab_pin.sym} 4160 4830 0 0 {name=l398 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4320 4800 0 0 {name=C28 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 4320 4770 0 0 {name=l399 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 4320 4830 0 0 {name=l400 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4480 4800 0 0 {name=C29 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 4480 4770 0 0 {name=l401 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 4480 4830 0 0 {name=l402 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4640 4800 0 0 {name=C30 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 4640 4770 0 0 {name=l403 sig_type=std_logic lab=reset_s1}
C {devices/lab_pin.sym} 4640 4830 0 0 {name=l404 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4800 4800 0 0 {name=C31 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 4800 4770 0 0 {name=l405 sig_type=std_logic lab=reset_s2}
C {devices/lab_pin.sym} 4800 4830 0 0 {name=l406 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4960 4800 0 0 {name=C32 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 4960 4770 0 0 {name=l407 sig_type=std_logic lab=reset_s3}
C {devices/lab_pin.sym} 4960 4830 0 0 {name=l408 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5120 4800 0 0 {name=C33 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 5120 4770 0 0 {name=l409 sig_type=std_logic lab=reset_d1_p1}
C {devices/lab_pin.sym} 5120 4830 0 0 {name=l410 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5280 4800 0 0 {name=C34 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 5280 4770 0 0 {name=l411 sig_type=std_logic lab=reset_d1_p2}
C {devices/lab_pin.sym} 5280 4830 0 0 {name=l412 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5440 4800 0 0 {name=C35 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 5440 4770 0 0 {name=l413 sig_type=std_logic lab=reset_d1}
C {devices/lab_pin.sym} 5440 4830 0 0 {name=l414 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5600 4800 0 0 {name=C36 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 5600 4770 0 0 {name=l415 sig_type=std_logic lab=reset_d1_n1}
C {devices/lab_pin.sym} 5600 4830 0 0 {name=l416 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5760 4800 0 0 {name=C37 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 5760 4770 0 0 {name=l417 sig_type=std_logic lab=reset_d1_n2}
C {devices/lab_pin.sym} 5760 4830 0 0 {name=l418 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5920 4800 0 0 {name=C38 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 5920 4770 0 0 {name=l419 sig_type=std_logic lab=reset_d2_p1}
C {devices/lab_pin.sym} 5920 4830 0 0 {name=l420 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6080 4800 0 0 {name=C39 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 6080 4770 0 0 {name=l421 sig_type=std_logic lab=reset_d2_p2}
C {devices/lab_pin.sym} 6080 4830 0 0 {name=l422 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6240 4800 0 0 {name=C40 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 6240 4770 0 0 {name=l423 sig_type=std_logic lab=reset_d2}
C {devices/lab_pin.sym} 6240 4830 0 0 {name=l424 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6400 4800 0 0 {name=C41 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 6400 4770 0 0 {name=l425 sig_type=std_logic lab=reset_d2_n1}
C {devices/lab_pin.sym} 6400 4830 0 0 {name=l426 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6560 4800 0 0 {name=C42 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 6560 4770 0 0 {name=l427 sig_type=std_logic lab=reset_d2_n2}
C {devices/lab_pin.sym} 6560 4830 0 0 {name=l428 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6720 4800 0 0 {name=C43 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 6720 4770 0 0 {name=l429 sig_type=std_logic lab=reset_d3_p1}
C {devices/lab_pin.sym} 6720 4830 0 0 {name=l430 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6880 4800 0 0 {name=C44 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 6880 4770 0 0 {name=l431 sig_type=std_logic lab=reset_d3_p2}
C {devices/lab_pin.sym} 6880 4830 0 0 {name=l432 sig_type=std_logic lab=vss}
C {devices/capa.sym} 7040 4800 0 0 {name=C45 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 7040 4770 0 0 {name=l433 sig_type=std_logic lab=reset_d3}
C {devices/lab_pin.sym} 7040 4830 0 0 {name=l434 sig_type=std_logic lab=vss}
C {devices/capa.sym} 7200 4800 0 0 {name=C46 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 7200 4770 0 0 {name=l435 sig_type=std_logic lab=reset_d3_n1}
C {devices/lab_pin.sym} 7200 4830 0 0 {name=l436 sig_type=std_logic lab=vss}
C {devices/capa.sym} 7360 4800 0 0 {name=C47 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 7360 4770 0 0 {name=l437 sig_type=std_logic lab=reset_d3_n2}
C {devices/lab_pin.sym} 7360 4830 0 0 {name=l438 sig_type=std_logic lab=vss}
C {devices/capa.sym} 7520 4800 0 0 {name=C48 m=1 value="\{cwire\}"}
C {devices/lab_pin.sym} 7520 4770 0 0 {name=l439 sig_type=std_logic lab=reset_late}
C {devices/lab_pin.sym} 7520 4830 0 0 {name=l440 sig_type=std_logic lab=vss}
