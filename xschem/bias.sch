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
C {devices/res.sym} 600 400 0 0 {name=R3 value=\{7.292k*rspread\} m=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 430 0 0 {name=l6 sig_type=std_logic lab=vset}
T {48 uA = vdd/(2 R3), same kind as the filter's R1} 660 440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 400 0 0 {name=N1_0 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 920 370 0 0 {name=l7 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 880 400 0 0 {name=l8 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 920 430 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 400 0 0 {name=l10 sig_type=std_logic lab=vss}
T {4 per side: the pair offset is most of what is left of the current error} 960 440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 400 0 0 {name=N1_1 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l11 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l12 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 660 0 0 {name=N1_2 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 20 630 0 0 {name=l15 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} -20 660 0 0 {name=l16 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 690 0 0 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 660 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 300 660 0 0 {name=N1_3 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 320 630 0 0 {name=l19 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 280 660 0 0 {name=l20 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 320 690 0 0 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 660 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 600 660 0 0 {name=N2_0 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 620 630 0 0 {name=l23 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 580 660 0 0 {name=l24 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 620 690 0 0 {name=l25 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 660 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 900 660 0 0 {name=N2_1 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 920 630 0 0 {name=l27 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 880 660 0 0 {name=l28 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 920 690 0 0 {name=l29 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 660 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 660 0 0 {name=N2_2 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l31 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1180 660 0 0 {name=l32 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l33 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 660 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 920 0 0 {name=N2_3 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 20 890 0 0 {name=l35 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} -20 920 0 0 {name=l36 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 20 950 0 0 {name=l37 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 920 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/res.sym} 300 920 0 0 {name=R4 value=\{50k*rspread\} m=1}
C {devices/lab_pin.sym} 300 890 0 0 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 300 950 0 0 {name=l40 sig_type=std_logic lab=vss}
T {resistor tail has no off state} 360 960 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 920 0 0 {name=N3_0 model=pmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 620 890 0 0 {name=l41 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 580 920 0 0 {name=l42 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 620 950 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 920 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {2 x 2 fins per side: mirror offset averaged} 660 960 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 920 0 0 {name=N3_1 model=pmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 920 890 0 0 {name=l45 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 880 920 0 0 {name=l46 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 920 950 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 920 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1200 920 0 0 {name=N4_0 model=pmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 1220 890 0 0 {name=l49 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 1180 920 0 0 {name=l50 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1220 950 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 920 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 0 1180 0 0 {name=N4_1 model=pmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l53 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l54 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 20 1210 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1180 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 300 1180 0 0 {name=N5_0 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 320 1150 0 0 {name=l57 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 280 1180 0 0 {name=l58 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 320 1210 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1180 0 0 {name=l60 sig_type=std_logic lab=vss}
T {master: 64 one-fin copies at the sink units' current density, offsets average} 360 1220 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 1180 0 0 {name=N5_1 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 620 1150 0 0 {name=l61 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 580 1180 0 0 {name=l62 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 620 1210 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1180 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 900 1180 0 0 {name=N5_2 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 920 1150 0 0 {name=l65 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 880 1180 0 0 {name=l66 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 920 1210 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1180 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 1180 0 0 {name=N5_3 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1220 1150 0 0 {name=l69 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 1180 1180 0 0 {name=l70 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 1220 1210 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1180 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 1440 0 0 {name=N5_4 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l73 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l74 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 300 1440 0 0 {name=N5_5 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 320 1410 0 0 {name=l77 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 280 1440 0 0 {name=l78 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1440 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 600 1440 0 0 {name=N5_6 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 620 1410 0 0 {name=l81 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 580 1440 0 0 {name=l82 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1440 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 900 1440 0 0 {name=N5_7 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 920 1410 0 0 {name=l85 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 880 1440 0 0 {name=l86 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1440 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 1440 0 0 {name=N5_8 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1220 1410 0 0 {name=l89 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 1180 1440 0 0 {name=l90 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1440 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 1700 0 0 {name=N5_9 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 20 1670 0 0 {name=l93 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l94 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1700 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 300 1700 0 0 {name=N5_10 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 320 1670 0 0 {name=l97 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 280 1700 0 0 {name=l98 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 320 1730 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1700 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 600 1700 0 0 {name=N5_11 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 620 1670 0 0 {name=l101 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 580 1700 0 0 {name=l102 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 620 1730 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1700 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 900 1700 0 0 {name=N5_12 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 920 1670 0 0 {name=l105 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 880 1700 0 0 {name=l106 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 920 1730 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1700 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 1700 0 0 {name=N5_13 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1220 1670 0 0 {name=l109 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 1180 1700 0 0 {name=l110 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 1220 1730 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1700 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 1960 0 0 {name=N5_14 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l113 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} -20 1960 0 0 {name=l114 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 20 1990 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1960 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 300 1960 0 0 {name=N5_15 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 320 1930 0 0 {name=l117 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 280 1960 0 0 {name=l118 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 320 1990 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1960 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 600 1960 0 0 {name=N5_16 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 620 1930 0 0 {name=l121 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 580 1960 0 0 {name=l122 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 620 1990 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1960 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 900 1960 0 0 {name=N5_17 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 920 1930 0 0 {name=l125 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 880 1960 0 0 {name=l126 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 920 1990 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1960 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 1960 0 0 {name=N5_18 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1220 1930 0 0 {name=l129 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 1180 1960 0 0 {name=l130 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 1220 1990 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1960 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 2220 0 0 {name=N5_19 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 20 2190 0 0 {name=l133 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} -20 2220 0 0 {name=l134 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 20 2250 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2220 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 300 2220 0 0 {name=N5_20 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 320 2190 0 0 {name=l137 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 280 2220 0 0 {name=l138 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 320 2250 0 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 2220 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 600 2220 0 0 {name=N5_21 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 620 2190 0 0 {name=l141 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 580 2220 0 0 {name=l142 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 620 2250 0 0 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 2220 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 900 2220 0 0 {name=N5_22 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 920 2190 0 0 {name=l145 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 880 2220 0 0 {name=l146 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 920 2250 0 0 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 2220 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 2220 0 0 {name=N5_23 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1220 2190 0 0 {name=l149 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 1180 2220 0 0 {name=l150 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 1220 2250 0 0 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 2220 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 2480 0 0 {name=N5_24 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 20 2450 0 0 {name=l153 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} -20 2480 0 0 {name=l154 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 20 2510 0 0 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2480 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 300 2480 0 0 {name=N5_25 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 320 2450 0 0 {name=l157 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 280 2480 0 0 {name=l158 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 320 2510 0 0 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 2480 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 600 2480 0 0 {name=N5_26 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 620 2450 0 0 {name=l161 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 580 2480 0 0 {name=l162 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 620 2510 0 0 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 2480 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 900 2480 0 0 {name=N5_27 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 920 2450 0 0 {name=l165 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 880 2480 0 0 {name=l166 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 920 2510 0 0 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 2480 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 2480 0 0 {name=N5_28 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1220 2450 0 0 {name=l169 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 1180 2480 0 0 {name=l170 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 1220 2510 0 0 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 2480 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 2740 0 0 {name=N5_29 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 20 2710 0 0 {name=l173 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} -20 2740 0 0 {name=l174 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 20 2770 0 0 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2740 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 300 2740 0 0 {name=N5_30 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 320 2710 0 0 {name=l177 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 280 2740 0 0 {name=l178 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 320 2770 0 0 {name=l179 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 2740 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 600 2740 0 0 {name=N5_31 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 620 2710 0 0 {name=l181 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 580 2740 0 0 {name=l182 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 620 2770 0 0 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 2740 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 900 2740 0 0 {name=N5_32 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 920 2710 0 0 {name=l185 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 880 2740 0 0 {name=l186 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 920 2770 0 0 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 2740 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 2740 0 0 {name=N5_33 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1220 2710 0 0 {name=l189 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 1180 2740 0 0 {name=l190 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 1220 2770 0 0 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 2740 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 3000 0 0 {name=N5_34 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l193 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l194 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 300 3000 0 0 {name=N5_35 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 320 2970 0 0 {name=l197 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 280 3000 0 0 {name=l198 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 320 3030 0 0 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 3000 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 600 3000 0 0 {name=N5_36 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 620 2970 0 0 {name=l201 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 580 3000 0 0 {name=l202 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 620 3030 0 0 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 3000 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 900 3000 0 0 {name=N5_37 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 920 2970 0 0 {name=l205 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 880 3000 0 0 {name=l206 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 920 3030 0 0 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 3000 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 3000 0 0 {name=N5_38 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1220 2970 0 0 {name=l209 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l210 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 1220 3030 0 0 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 3000 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 3260 0 0 {name=N5_39 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 20 3230 0 0 {name=l213 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} -20 3260 0 0 {name=l214 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 20 3290 0 0 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 3260 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 300 3260 0 0 {name=N5_40 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 320 3230 0 0 {name=l217 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 280 3260 0 0 {name=l218 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 320 3290 0 0 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 3260 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 600 3260 0 0 {name=N5_41 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 620 3230 0 0 {name=l221 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 580 3260 0 0 {name=l222 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 620 3290 0 0 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 3260 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 900 3260 0 0 {name=N5_42 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 920 3230 0 0 {name=l225 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 880 3260 0 0 {name=l226 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 920 3290 0 0 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 3260 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 3260 0 0 {name=N5_43 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1220 3230 0 0 {name=l229 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 1180 3260 0 0 {name=l230 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 1220 3290 0 0 {name=l231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 3260 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 3520 0 0 {name=N5_44 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 20 3490 0 0 {name=l233 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} -20 3520 0 0 {name=l234 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 20 3550 0 0 {name=l235 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 3520 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 300 3520 0 0 {name=N5_45 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 320 3490 0 0 {name=l237 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 280 3520 0 0 {name=l238 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 320 3550 0 0 {name=l239 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 3520 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 600 3520 0 0 {name=N5_46 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 620 3490 0 0 {name=l241 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 580 3520 0 0 {name=l242 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 620 3550 0 0 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 3520 0 0 {name=l244 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 900 3520 0 0 {name=N5_47 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 920 3490 0 0 {name=l245 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 880 3520 0 0 {name=l246 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 920 3550 0 0 {name=l247 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 3520 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 3520 0 0 {name=N5_48 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1220 3490 0 0 {name=l249 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 1180 3520 0 0 {name=l250 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 1220 3550 0 0 {name=l251 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 3520 0 0 {name=l252 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 3780 0 0 {name=N5_49 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 20 3750 0 0 {name=l253 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} -20 3780 0 0 {name=l254 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 20 3810 0 0 {name=l255 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 3780 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 300 3780 0 0 {name=N5_50 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 320 3750 0 0 {name=l257 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 280 3780 0 0 {name=l258 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 320 3810 0 0 {name=l259 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 3780 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 600 3780 0 0 {name=N5_51 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 620 3750 0 0 {name=l261 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 580 3780 0 0 {name=l262 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 620 3810 0 0 {name=l263 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 3780 0 0 {name=l264 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 900 3780 0 0 {name=N5_52 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 920 3750 0 0 {name=l265 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 880 3780 0 0 {name=l266 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 920 3810 0 0 {name=l267 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 3780 0 0 {name=l268 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 3780 0 0 {name=N5_53 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1220 3750 0 0 {name=l269 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 1180 3780 0 0 {name=l270 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 1220 3810 0 0 {name=l271 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 3780 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 4040 0 0 {name=N5_54 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 20 4010 0 0 {name=l273 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} -20 4040 0 0 {name=l274 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 20 4070 0 0 {name=l275 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 4040 0 0 {name=l276 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 300 4040 0 0 {name=N5_55 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 320 4010 0 0 {name=l277 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 280 4040 0 0 {name=l278 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 320 4070 0 0 {name=l279 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 4040 0 0 {name=l280 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 600 4040 0 0 {name=N5_56 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 620 4010 0 0 {name=l281 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 580 4040 0 0 {name=l282 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 620 4070 0 0 {name=l283 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 4040 0 0 {name=l284 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 900 4040 0 0 {name=N5_57 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 920 4010 0 0 {name=l285 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 880 4040 0 0 {name=l286 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 920 4070 0 0 {name=l287 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 4040 0 0 {name=l288 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 4040 0 0 {name=N5_58 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1220 4010 0 0 {name=l289 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 1180 4040 0 0 {name=l290 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 1220 4070 0 0 {name=l291 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 4040 0 0 {name=l292 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 4300 0 0 {name=N5_59 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 20 4270 0 0 {name=l293 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} -20 4300 0 0 {name=l294 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 20 4330 0 0 {name=l295 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 4300 0 0 {name=l296 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 300 4300 0 0 {name=N5_60 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 320 4270 0 0 {name=l297 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 280 4300 0 0 {name=l298 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 320 4330 0 0 {name=l299 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 4300 0 0 {name=l300 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 600 4300 0 0 {name=N5_61 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 620 4270 0 0 {name=l301 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 580 4300 0 0 {name=l302 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 620 4330 0 0 {name=l303 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 4300 0 0 {name=l304 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 900 4300 0 0 {name=N5_62 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 920 4270 0 0 {name=l305 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 880 4300 0 0 {name=l306 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 920 4330 0 0 {name=l307 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 4300 0 0 {name=l308 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 4300 0 0 {name=N5_63 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1220 4270 0 0 {name=l309 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 1180 4300 0 0 {name=l310 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 1220 4330 0 0 {name=l311 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 4300 0 0 {name=l312 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 4560 0 0 {name=C1 value=\{200f*cspread\} m=1}
C {devices/lab_pin.sym} 0 4530 0 0 {name=l313 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 0 4590 0 0 {name=l314 sig_type=std_logic lab=vss}
T {dominant pole of the current loop} 60 4600 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 4560 0 0 {name=C2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 4530 0 0 {name=l315 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 300 4590 0 0 {name=l316 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 4560 0 0 {name=C3 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 4530 0 0 {name=l317 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 600 4590 0 0 {name=l318 sig_type=std_logic lab=vss}
C {devices/capa.sym} 900 4560 0 0 {name=C4 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 4530 0 0 {name=l319 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 900 4590 0 0 {name=l320 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 4560 0 0 {name=C5 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 4530 0 0 {name=l321 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1200 4590 0 0 {name=l322 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 4820 0 0 {name=C6 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 4790 0 0 {name=l323 sig_type=std_logic lab=icp_ref}
C {devices/lab_pin.sym} 0 4850 0 0 {name=l324 sig_type=std_logic lab=vss}
