v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=oe}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
T {AC-coupled input stage} 0 -200 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 -100 0 0 {name=C1 value=\{20f*cspread\}}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l2 lab=a}
T {20 fF: about 20x the stage's gate load, so a keeps 95% of the swing} 70 -110 0 0 0.2 0.2 {}
C {devices/res.sym} 0 20 0 0 {name=R1 value=\{100k*rspread\}}
C {devices/lab_pin.sym} 0 -10 0 1 {name=l3 lab=b}
C {devices/lab_pin.sym} 0 50 0 1 {name=l4 lab=a}
T {100 k: 2 ns bias time constant, about 30 mV droop in a 2.5 GHz half cycle} 70 10 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 160 0 0 {name=N1[3:0] model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=b}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=vdd}
T {4 x 1 fin: offsets average, and the bias follows the trip point anyway} 70 150 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 260 0 0 {name=N2[3:0] model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l9 lab=b}
C {devices/lab_pin.sym} -20 260 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 20 290 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 260 0 1 {name=l12 lab=vss}
C {sym/pfet.sym} 0 400 0 0 {name=N3[3:0] model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l13 lab=c}
C {devices/lab_pin.sym} -20 400 0 0 {name=l14 lab=b}
C {devices/lab_pin.sym} 20 430 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l16 lab=vdd}
T {4 x 1 fin: same ratio as the input stage, so the pair cancels skew} 70 390 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 500 0 0 {name=N4[3:0] model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 470 0 1 {name=l17 lab=c}
C {devices/lab_pin.sym} -20 500 0 0 {name=l18 lab=b}
C {devices/lab_pin.sym} 20 530 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=l20 lab=vss}
T {Latch clocks} 800 -200 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 -100 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l21 lab=ckl}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l22 lab=b}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l24 lab=vdd}
T {1 fin: the latches have half a cycle of slack} 870 -110 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l25 lab=ckl}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 lab=b}
C {devices/lab_pin.sym} 820 30 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l28 lab=vss}
T {2 fins: trip point below the bias, so ckl sits low and the latches hold at DC} 870 -10 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 120 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 90 0 1 {name=l29 lab=ckbl}
C {devices/lab_pin.sym} 780 120 0 0 {name=l30 lab=ckl}
C {devices/lab_pin.sym} 820 150 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 820 120 0 1 {name=l32 lab=vdd}
T {1 fin: four latch gates of load} 870 110 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 220 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 190 0 1 {name=l33 lab=ckbl}
C {devices/lab_pin.sym} 780 220 0 0 {name=l34 lab=ckl}
C {devices/lab_pin.sym} 820 250 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 820 220 0 1 {name=l36 lab=vss}
T {Master latch, open while ckl high} 1600 -200 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 -100 0 0 {name=N11 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l37 lab=m1}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l38 lab=ckbl}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l40 lab=vdd}
T {1 fin throughout: the latches only load the clock} 1670 -110 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 0 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l41 lab=mb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l42 lab=oe}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l43 lab=m1}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l44 lab=vdd}
C {sym/nfet.sym} 1600 100 0 0 {name=N13 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l45 lab=mb}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l46 lab=oe}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l47 lab=m2}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l48 lab=vss}
C {sym/nfet.sym} 1600 200 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l49 lab=m2}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l50 lab=ckl}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l52 lab=vss}
C {sym/pfet.sym} 1600 340 0 0 {name=N15 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 310 0 1 {name=l53 lab=m}
C {devices/lab_pin.sym} 1580 340 0 0 {name=l54 lab=mb}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1620 340 0 1 {name=l56 lab=vdd}
C {sym/nfet.sym} 1600 440 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 410 0 1 {name=l57 lab=m}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l58 lab=mb}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1620 440 0 1 {name=l60 lab=vss}
C {sym/pfet.sym} 1600 580 0 0 {name=N17 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l61 lab=m5}
C {devices/lab_pin.sym} 1580 580 0 0 {name=l62 lab=ckl}
C {devices/lab_pin.sym} 1620 610 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1620 580 0 1 {name=l64 lab=vdd}
C {sym/pfet.sym} 1600 680 0 0 {name=N18 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 650 0 1 {name=l65 lab=mb}
C {devices/lab_pin.sym} 1580 680 0 0 {name=l66 lab=m}
C {devices/lab_pin.sym} 1620 710 0 1 {name=l67 lab=m5}
C {devices/lab_pin.sym} 1620 680 0 1 {name=l68 lab=vdd}
C {sym/nfet.sym} 1600 780 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l69 lab=mb}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l70 lab=m}
C {devices/lab_pin.sym} 1620 810 0 1 {name=l71 lab=m7}
C {devices/lab_pin.sym} 1620 780 0 1 {name=l72 lab=vss}
C {sym/nfet.sym} 1600 880 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 850 0 1 {name=l73 lab=m7}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l74 lab=ckbl}
C {devices/lab_pin.sym} 1620 910 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1620 880 0 1 {name=l76 lab=vss}
T {Slave latch, open while ckl low} 2200 -200 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2200 -100 0 0 {name=N21 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=l77 lab=s1}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l78 lab=ckl}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2220 -100 0 1 {name=l80 lab=vdd}
T {1 fin throughout, as the master} 2270 -110 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2200 0 0 0 {name=N22 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l81 lab=en}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l82 lab=mb}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l83 lab=s1}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l84 lab=vdd}
C {sym/nfet.sym} 2200 100 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l85 lab=en}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l86 lab=mb}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l87 lab=s3}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l88 lab=vss}
C {sym/nfet.sym} 2200 200 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l89 lab=s3}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l90 lab=ckbl}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l92 lab=vss}
C {sym/pfet.sym} 2200 340 0 0 {name=N25 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2220 310 0 1 {name=l93 lab=enb}
C {devices/lab_pin.sym} 2180 340 0 0 {name=l94 lab=en}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2220 340 0 1 {name=l96 lab=vdd}
C {sym/nfet.sym} 2200 440 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2220 410 0 1 {name=l97 lab=enb}
C {devices/lab_pin.sym} 2180 440 0 0 {name=l98 lab=en}
C {devices/lab_pin.sym} 2220 470 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2220 440 0 1 {name=l100 lab=vss}
C {sym/pfet.sym} 2200 580 0 0 {name=N27 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2220 550 0 1 {name=l101 lab=s5}
C {devices/lab_pin.sym} 2180 580 0 0 {name=l102 lab=ckbl}
C {devices/lab_pin.sym} 2220 610 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 2220 580 0 1 {name=l104 lab=vdd}
C {sym/pfet.sym} 2200 680 0 0 {name=N28 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2220 650 0 1 {name=l105 lab=en}
C {devices/lab_pin.sym} 2180 680 0 0 {name=l106 lab=enb}
C {devices/lab_pin.sym} 2220 710 0 1 {name=l107 lab=s5}
C {devices/lab_pin.sym} 2220 680 0 1 {name=l108 lab=vdd}
C {sym/nfet.sym} 2200 780 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2220 750 0 1 {name=l109 lab=en}
C {devices/lab_pin.sym} 2180 780 0 0 {name=l110 lab=enb}
C {devices/lab_pin.sym} 2220 810 0 1 {name=l111 lab=s7}
C {devices/lab_pin.sym} 2220 780 0 1 {name=l112 lab=vss}
C {sym/nfet.sym} 2200 880 0 0 {name=N30 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2220 850 0 1 {name=l113 lab=s7}
C {devices/lab_pin.sym} 2180 880 0 0 {name=l114 lab=ckl}
C {devices/lab_pin.sym} 2220 910 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 2220 880 0 1 {name=l116 lab=vss}
T {Gate and driver} 2800 -200 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2800 -100 0 0 {name=N31[3:0] model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2820 -130 0 1 {name=l117 lab=d}
C {devices/lab_pin.sym} 2780 -100 0 0 {name=l118 lab=c}
C {devices/lab_pin.sym} 2820 -70 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 2820 -100 0 1 {name=l120 lab=vdd}
C {sym/pfet.sym} 2800 20 0 0 {name=N32[3:0] model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2820 -10 0 1 {name=l121 lab=d}
C {devices/lab_pin.sym} 2780 20 0 0 {name=l122 lab=en}
C {devices/lab_pin.sym} 2820 50 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 2820 20 0 1 {name=l124 lab=vdd}
T {en side as the clock side: its offset also moves the edges} 2870 10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2800 140 0 0 {name=N33[4:0] model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2820 110 0 1 {name=l125 lab=d}
C {devices/lab_pin.sym} 2780 140 0 0 {name=l126 lab=c}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l127 lab=d3}
C {devices/lab_pin.sym} 2820 140 0 1 {name=l128 lab=vss}
T {5 x 1 fin in the stack: balances the 4-fin pull-up at 5 GHz} 2870 130 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2800 240 0 0 {name=N34[4:0] model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2820 210 0 1 {name=l129 lab=d3}
C {devices/lab_pin.sym} 2780 240 0 0 {name=l130 lab=en}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 2820 240 0 1 {name=l132 lab=vss}
C {sym/pfet.sym} 2800 380 0 0 {name=N35[4:0] model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2820 350 0 1 {name=l133 lab=e}
C {devices/lab_pin.sym} 2780 380 0 0 {name=l134 lab=d}
C {devices/lab_pin.sym} 2820 410 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 2820 380 0 1 {name=l136 lab=vdd}
T {5 p to 4 n: the pull-up is weaker at this fanout} 2870 370 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2800 480 0 0 {name=N36[3:0] model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2820 450 0 1 {name=l137 lab=e}
C {devices/lab_pin.sym} 2780 480 0 0 {name=l138 lab=d}
C {devices/lab_pin.sym} 2820 510 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 2820 480 0 1 {name=l140 lab=vss}
C {sym/pfet.sym} 2800 620 0 0 {name=N37[3:0] model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 2820 590 0 1 {name=l141 lab=f}
C {devices/lab_pin.sym} 2780 620 0 0 {name=l142 lab=e}
C {devices/lab_pin.sym} 2820 650 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 2820 620 0 1 {name=l144 lab=vdd}
T {4 x 3 fins: fanout of about 3 each side} 2870 610 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2800 720 0 0 {name=N38[3:0] model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 2820 690 0 1 {name=l145 lab=f}
C {devices/lab_pin.sym} 2780 720 0 0 {name=l146 lab=e}
C {devices/lab_pin.sym} 2820 750 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 2820 720 0 1 {name=l148 lab=vss}
C {sym/pfet.sym} 2800 860 0 0 {name=N39[3:0] model=pmos_lvt l=20n nfin=12}
C {devices/lab_pin.sym} 2820 830 0 1 {name=l149 lab=out}
C {devices/lab_pin.sym} 2780 860 0 0 {name=l150 lab=f}
C {devices/lab_pin.sym} 2820 890 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 2820 860 0 1 {name=l152 lab=vdd}
T {4 x 12 fins: 5 ps edges into the 18 fF stub} 2870 850 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2800 960 0 0 {name=N40[3:0] model=nmos_lvt l=20n nfin=12}
C {devices/lab_pin.sym} 2820 930 0 1 {name=l153 lab=out}
C {devices/lab_pin.sym} 2780 960 0 0 {name=l154 lab=f}
C {devices/lab_pin.sym} 2820 990 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 2820 960 0 1 {name=l156 lab=vss}
T {Wire loads} 3600 -200 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 -100 0 0 {name=C2 value=\{cwire\}}
C {devices/lab_pin.sym} 3600 -130 0 1 {name=l157 lab=a}
C {devices/lab_pin.sym} 3600 -70 0 1 {name=l158 lab=vss}
C {devices/capa.sym} 3760 -100 0 0 {name=C3 value=\{cwire\}}
C {devices/lab_pin.sym} 3760 -130 0 1 {name=l159 lab=b}
C {devices/lab_pin.sym} 3760 -70 0 1 {name=l160 lab=vss}
C {devices/capa.sym} 3920 -100 0 0 {name=C4 value=\{cwire\}}
C {devices/lab_pin.sym} 3920 -130 0 1 {name=l161 lab=c}
C {devices/lab_pin.sym} 3920 -70 0 1 {name=l162 lab=vss}
C {devices/capa.sym} 4080 -100 0 0 {name=C5 value=\{cwire\}}
C {devices/lab_pin.sym} 4080 -130 0 1 {name=l163 lab=ckl}
C {devices/lab_pin.sym} 4080 -70 0 1 {name=l164 lab=vss}
C {devices/capa.sym} 4240 -100 0 0 {name=C6 value=\{cwire\}}
C {devices/lab_pin.sym} 4240 -130 0 1 {name=l165 lab=ckbl}
C {devices/lab_pin.sym} 4240 -70 0 1 {name=l166 lab=vss}
C {devices/capa.sym} 4400 -100 0 0 {name=C7 value=\{cwire\}}
C {devices/lab_pin.sym} 4400 -130 0 1 {name=l167 lab=mb}
C {devices/lab_pin.sym} 4400 -70 0 1 {name=l168 lab=vss}
C {devices/capa.sym} 3600 20 0 0 {name=C8 value=\{cwire\}}
C {devices/lab_pin.sym} 3600 -10 0 1 {name=l169 lab=m}
C {devices/lab_pin.sym} 3600 50 0 1 {name=l170 lab=vss}
C {devices/capa.sym} 3760 20 0 0 {name=C9 value=\{cwire\}}
C {devices/lab_pin.sym} 3760 -10 0 1 {name=l171 lab=en}
C {devices/lab_pin.sym} 3760 50 0 1 {name=l172 lab=vss}
C {devices/capa.sym} 3920 20 0 0 {name=C10 value=\{cwire\}}
C {devices/lab_pin.sym} 3920 -10 0 1 {name=l173 lab=enb}
C {devices/lab_pin.sym} 3920 50 0 1 {name=l174 lab=vss}
C {devices/capa.sym} 4080 20 0 0 {name=C11 value=\{cwire\}}
C {devices/lab_pin.sym} 4080 -10 0 1 {name=l175 lab=m1}
C {devices/lab_pin.sym} 4080 50 0 1 {name=l176 lab=vss}
C {devices/capa.sym} 4240 20 0 0 {name=C12 value=\{cwire\}}
C {devices/lab_pin.sym} 4240 -10 0 1 {name=l177 lab=m2}
C {devices/lab_pin.sym} 4240 50 0 1 {name=l178 lab=vss}
C {devices/capa.sym} 4400 20 0 0 {name=C13 value=\{cwire\}}
C {devices/lab_pin.sym} 4400 -10 0 1 {name=l179 lab=m5}
C {devices/lab_pin.sym} 4400 50 0 1 {name=l180 lab=vss}
C {devices/capa.sym} 3600 140 0 0 {name=C14 value=\{cwire\}}
C {devices/lab_pin.sym} 3600 110 0 1 {name=l181 lab=m7}
C {devices/lab_pin.sym} 3600 170 0 1 {name=l182 lab=vss}
C {devices/capa.sym} 3760 140 0 0 {name=C15 value=\{cwire\}}
C {devices/lab_pin.sym} 3760 110 0 1 {name=l183 lab=s1}
C {devices/lab_pin.sym} 3760 170 0 1 {name=l184 lab=vss}
C {devices/capa.sym} 3920 140 0 0 {name=C16 value=\{cwire\}}
C {devices/lab_pin.sym} 3920 110 0 1 {name=l185 lab=s3}
C {devices/lab_pin.sym} 3920 170 0 1 {name=l186 lab=vss}
C {devices/capa.sym} 4080 140 0 0 {name=C17 value=\{cwire\}}
C {devices/lab_pin.sym} 4080 110 0 1 {name=l187 lab=s5}
C {devices/lab_pin.sym} 4080 170 0 1 {name=l188 lab=vss}
C {devices/capa.sym} 4240 140 0 0 {name=C18 value=\{cwire\}}
C {devices/lab_pin.sym} 4240 110 0 1 {name=l189 lab=s7}
C {devices/lab_pin.sym} 4240 170 0 1 {name=l190 lab=vss}
C {devices/capa.sym} 4400 140 0 0 {name=C19 value=\{cwire\}}
C {devices/lab_pin.sym} 4400 110 0 1 {name=l191 lab=d}
C {devices/lab_pin.sym} 4400 170 0 1 {name=l192 lab=vss}
C {devices/capa.sym} 3600 260 0 0 {name=C20 value=\{cwire\}}
C {devices/lab_pin.sym} 3600 230 0 1 {name=l193 lab=d3}
C {devices/lab_pin.sym} 3600 290 0 1 {name=l194 lab=vss}
C {devices/capa.sym} 3760 260 0 0 {name=C21 value=\{cwire\}}
C {devices/lab_pin.sym} 3760 230 0 1 {name=l195 lab=e}
C {devices/lab_pin.sym} 3760 290 0 1 {name=l196 lab=vss}
C {devices/capa.sym} 3920 260 0 0 {name=C22 value=\{cwire\}}
C {devices/lab_pin.sym} 3920 230 0 1 {name=l197 lab=f}
C {devices/lab_pin.sym} 3920 290 0 1 {name=l198 lab=vss}
C {devices/capa.sym} 4080 260 0 0 {name=C23 value=\{cwire\}}
C {devices/lab_pin.sym} 4080 230 0 1 {name=l199 lab=out}
C {devices/lab_pin.sym} 4080 290 0 1 {name=l200 lab=vss}
