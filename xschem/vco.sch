v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=band[14:0]}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=osc}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
C {sym/nfet.sym} 0 0 0 0 {name=Nvti0 model=nmos_slvt l=20n nfin=384}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vpv}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=sv}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {384 fins slvt: low Vgs keeps the bottom of the range linear} 40 -60 0 0 0.2 0.2 {}
C {devices/res.sym} 0 200 0 0 {name=Rrv value="\{1.125k*rspread\}" m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l5 sig_type=std_logic lab=sv}
C {devices/lab_pin.sym} 0 230 0 0 {name=l6 sig_type=std_logic lab=vss}
T {13.5k/12: about 60 to 280 uA over the vctrl range at tt. The whole bias chain runs at 12 times the current of the first cut, because its noise sets the ring's phase noise} 40 140 0 0 0.2 0.2 {}
C {devices/res.sym} -200 400 0 0 {name=Rsd0 value="\{333.3*rspread\}" m=1}
C {devices/lab_pin.sym} -200 370 0 0 {name=l319 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 430 0 0 {name=l320 sig_type=std_logic lab=vsd}
T {333 ohm sources: a mirror offset moves the span 5 to 8 times less} -560 440 0 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 400 0 0 {name=Npvd0 model=pmos_slvt l=40n nfin=768}
C {devices/lab_pin.sym} 20 370 0 0 {name=l321 sig_type=std_logic lab=vpv}
C {devices/lab_pin.sym} -20 400 0 0 {name=l322 sig_type=std_logic lab=vpv}
C {devices/lab_pin.sym} 20 430 0 0 {name=l323 sig_type=std_logic lab=vsd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l324 sig_type=std_logic lab=vdd}
T {768 fins, 40n: low Vsg leaves room for the source drop and the V-to-I drain} 40 340 0 0 0 0.2 0.2 {}
C {devices/res.sym} -200 600 0 0 {name=Rsm0 value="\{333.3*rspread\}" m=1}
C {devices/lab_pin.sym} -200 570 0 0 {name=l325 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 630 0 0 {name=l326 sig_type=std_logic lab=vsm}
C {sym/pfet.sym} 0 600 0 0 {name=Npvm0 model=pmos_slvt l=40n nfin=768}
C {devices/lab_pin.sym} 20 570 0 0 {name=l327 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} -20 600 0 0 {name=l328 sig_type=std_logic lab=vpv}
C {devices/lab_pin.sym} 20 630 0 0 {name=l329 sig_type=std_logic lab=vsm}
C {devices/lab_pin.sym} 20 600 0 0 {name=l330 sig_type=std_logic lab=vdd}
C {devices/res.sym} 0 800 0 0 {name=Rrf value="\{750*rspread\}" m=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 830 0 0 {name=l16 sig_type=std_logic lab=vn}
T {9k/12: fixed part, about 500 uA at tt, sets the span near 1.27} 40 740 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1000 0 0 {name=Nnnd_0 model=nmos_slvt l=80n nfin=47}
C {devices/lab_pin.sym} 20 970 0 0 {name=l331 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l332 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l333 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l334 sig_type=std_logic lab=vss}
T {4 x 47 fins at 80n, offsets averaged over four. The long channel cuts the chain's flicker noise, and against the 40n starving devices the diode copies about half its current, which keeps band 0 under 2.5 GHz on every seed at ff, 0.735 V, 125 C} 40 940 0 0 0 0.2 0.2 {}
C {sym/nfet.sym} 160 1000 0 0 {name=Nnnd_1 model=nmos_slvt l=80n nfin=47}
C {devices/lab_pin.sym} 180 970 0 0 {name=l335 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 140 1000 0 0 {name=l336 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 180 1030 0 0 {name=l337 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l338 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 320 1000 0 0 {name=Nnnd_2 model=nmos_slvt l=80n nfin=47}
C {devices/lab_pin.sym} 340 970 0 0 {name=l339 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l340 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 340 1030 0 0 {name=l341 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 1000 0 0 {name=l342 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 480 1000 0 0 {name=Nnnd_3 model=nmos_slvt l=80n nfin=47}
C {devices/lab_pin.sym} 500 970 0 0 {name=l343 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l344 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 500 1030 0 0 {name=l345 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l346 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 1200 0 0 {name=Nnm_0 model=nmos_slvt l=80n nfin=47}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l347 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l348 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l349 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l350 sig_type=std_logic lab=vss}
T {4 x 47 fins at 80n, as Nnnd} 40 1140 0 0 0 0.2 0.2 {}
C {sym/nfet.sym} 160 1200 0 0 {name=Nnm_1 model=nmos_slvt l=80n nfin=47}
C {devices/lab_pin.sym} 180 1170 0 0 {name=l351 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 140 1200 0 0 {name=l352 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 180 1230 0 0 {name=l353 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l354 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 320 1200 0 0 {name=Nnm_2 model=nmos_slvt l=80n nfin=47}
C {devices/lab_pin.sym} 340 1170 0 0 {name=l355 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l356 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 340 1230 0 0 {name=l357 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l358 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 480 1200 0 0 {name=Nnm_3 model=nmos_slvt l=80n nfin=47}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l359 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l360 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l361 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l362 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 1400 0 0 {name=Nppd_0 model=pmos_slvt l=80n nfin=94}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l363 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l364 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l365 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l366 sig_type=std_logic lab=vdd}
T {2 x 94 fins at 80n, as Nnnd, offsets averaged over two} 40 1340 0 0 0 0.2 0.2 {}
C {sym/pfet.sym} 160 1400 0 0 {name=Nppd_1 model=pmos_slvt l=80n nfin=94}
C {devices/lab_pin.sym} 180 1370 0 0 {name=l367 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 140 1400 0 0 {name=l368 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 180 1430 0 0 {name=l369 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l370 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 0 1600 0 0 {name=Ccdp value="\{50f*cspread\}" m=1}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l29 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {50f: holds the starving gates against ring kickback} 40 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1800 0 0 {name=Ccdn value="\{50f*cspread\}" m=1}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l31 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 2000 0 0 {name=Nsp0_0 model=pmos_slvt l=40n nfin=16}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l33 sig_type=std_logic lab=sp0}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l34 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {4 x 16 fins, 40n: flicker noise and offset averaging} 40 1940 0 0 0.2 0.2 {}
C {sym/pfet.sym} 160 2000 0 0 {name=Nsp0_1 model=pmos_slvt l=40n nfin=16}
C {devices/lab_pin.sym} 180 1970 0 0 {name=l37 sig_type=std_logic lab=sp0}
C {devices/lab_pin.sym} 140 2000 0 0 {name=l38 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 180 2030 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 320 2000 0 0 {name=Nsp0_2 model=pmos_slvt l=40n nfin=16}
C {devices/lab_pin.sym} 340 1970 0 0 {name=l41 sig_type=std_logic lab=sp0}
C {devices/lab_pin.sym} 300 2000 0 0 {name=l42 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 340 2030 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 2000 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 480 2000 0 0 {name=Nsp0_3 model=pmos_slvt l=40n nfin=16}
C {devices/lab_pin.sym} 500 1970 0 0 {name=l45 sig_type=std_logic lab=sp0}
C {devices/lab_pin.sym} 460 2000 0 0 {name=l46 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 500 2030 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 2000 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 640 2000 0 0 {name=Nsp1_0 model=pmos_slvt l=40n nfin=16}
C {devices/lab_pin.sym} 660 1970 0 0 {name=l49 sig_type=std_logic lab=sp1}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l50 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 660 2030 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 2000 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 800 2000 0 0 {name=Nsp1_1 model=pmos_slvt l=40n nfin=16}
C {devices/lab_pin.sym} 820 1970 0 0 {name=l53 sig_type=std_logic lab=sp1}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l54 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 820 2030 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 960 2000 0 0 {name=Nsp1_2 model=pmos_slvt l=40n nfin=16}
C {devices/lab_pin.sym} 980 1970 0 0 {name=l57 sig_type=std_logic lab=sp1}
C {devices/lab_pin.sym} 940 2000 0 0 {name=l58 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 980 2030 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 2000 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1120 2000 0 0 {name=Nsp1_3 model=pmos_slvt l=40n nfin=16}
C {devices/lab_pin.sym} 1140 1970 0 0 {name=l61 sig_type=std_logic lab=sp1}
C {devices/lab_pin.sym} 1100 2000 0 0 {name=l62 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1140 2030 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 2000 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1280 2000 0 0 {name=Nsp2_0 model=pmos_slvt l=40n nfin=16}
C {devices/lab_pin.sym} 1300 1970 0 0 {name=l65 sig_type=std_logic lab=sp2}
C {devices/lab_pin.sym} 1260 2000 0 0 {name=l66 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1300 2030 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 2000 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1440 2000 0 0 {name=Nsp2_1 model=pmos_slvt l=40n nfin=16}
C {devices/lab_pin.sym} 1460 1970 0 0 {name=l69 sig_type=std_logic lab=sp2}
C {devices/lab_pin.sym} 1420 2000 0 0 {name=l70 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1460 2030 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 2000 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1600 2000 0 0 {name=Nsp2_2 model=pmos_slvt l=40n nfin=16}
C {devices/lab_pin.sym} 1620 1970 0 0 {name=l73 sig_type=std_logic lab=sp2}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l74 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1620 2030 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 2000 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1760 2000 0 0 {name=Nsp2_3 model=pmos_slvt l=40n nfin=16}
C {devices/lab_pin.sym} 1780 1970 0 0 {name=l77 sig_type=std_logic lab=sp2}
C {devices/lab_pin.sym} 1740 2000 0 0 {name=l78 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1780 2030 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 0 2200 0 0 {name=Nsn0_0 model=nmos_slvt l=40n nfin=16}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l81 sig_type=std_logic lab=sn0}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l82 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 160 2200 0 0 {name=Nsn0_1 model=nmos_slvt l=40n nfin=16}
C {devices/lab_pin.sym} 180 2170 0 0 {name=l85 sig_type=std_logic lab=sn0}
C {devices/lab_pin.sym} 140 2200 0 0 {name=l86 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 180 2230 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 320 2200 0 0 {name=Nsn0_2 model=nmos_slvt l=40n nfin=16}
C {devices/lab_pin.sym} 340 2170 0 0 {name=l89 sig_type=std_logic lab=sn0}
C {devices/lab_pin.sym} 300 2200 0 0 {name=l90 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 340 2230 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 2200 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 480 2200 0 0 {name=Nsn0_3 model=nmos_slvt l=40n nfin=16}
C {devices/lab_pin.sym} 500 2170 0 0 {name=l93 sig_type=std_logic lab=sn0}
C {devices/lab_pin.sym} 460 2200 0 0 {name=l94 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 500 2230 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 2200 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 640 2200 0 0 {name=Nsn1_0 model=nmos_slvt l=40n nfin=16}
C {devices/lab_pin.sym} 660 2170 0 0 {name=l97 sig_type=std_logic lab=sn1}
C {devices/lab_pin.sym} 620 2200 0 0 {name=l98 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 660 2230 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 2200 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 800 2200 0 0 {name=Nsn1_1 model=nmos_slvt l=40n nfin=16}
C {devices/lab_pin.sym} 820 2170 0 0 {name=l101 sig_type=std_logic lab=sn1}
C {devices/lab_pin.sym} 780 2200 0 0 {name=l102 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 820 2230 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 2200 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 960 2200 0 0 {name=Nsn1_2 model=nmos_slvt l=40n nfin=16}
C {devices/lab_pin.sym} 980 2170 0 0 {name=l105 sig_type=std_logic lab=sn1}
C {devices/lab_pin.sym} 940 2200 0 0 {name=l106 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 980 2230 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 2200 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1120 2200 0 0 {name=Nsn1_3 model=nmos_slvt l=40n nfin=16}
C {devices/lab_pin.sym} 1140 2170 0 0 {name=l109 sig_type=std_logic lab=sn1}
C {devices/lab_pin.sym} 1100 2200 0 0 {name=l110 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1140 2230 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 2200 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1280 2200 0 0 {name=Nsn2_0 model=nmos_slvt l=40n nfin=16}
C {devices/lab_pin.sym} 1300 2170 0 0 {name=l113 sig_type=std_logic lab=sn2}
C {devices/lab_pin.sym} 1260 2200 0 0 {name=l114 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1300 2230 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 2200 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1440 2200 0 0 {name=Nsn2_1 model=nmos_slvt l=40n nfin=16}
C {devices/lab_pin.sym} 1460 2170 0 0 {name=l117 sig_type=std_logic lab=sn2}
C {devices/lab_pin.sym} 1420 2200 0 0 {name=l118 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1460 2230 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 2200 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1600 2200 0 0 {name=Nsn2_2 model=nmos_slvt l=40n nfin=16}
C {devices/lab_pin.sym} 1620 2170 0 0 {name=l121 sig_type=std_logic lab=sn2}
C {devices/lab_pin.sym} 1580 2200 0 0 {name=l122 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1620 2230 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 2200 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1760 2200 0 0 {name=Nsn2_3 model=nmos_slvt l=40n nfin=16}
C {devices/lab_pin.sym} 1780 2170 0 0 {name=l125 sig_type=std_logic lab=sn2}
C {devices/lab_pin.sym} 1740 2200 0 0 {name=l126 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1780 2230 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 2200 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 2400 0 0 {name=Nip0 model=pmos_lvt l=20n nfin=160}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l129 sig_type=std_logic lab=ring1}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l130 sig_type=std_logic lab=ring0}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l131 sig_type=std_logic lab=sp0}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {160 fins: devices carry most of the top band load} 40 2340 0 0 0.2 0.2 {}
C {sym/pfet.sym} 160 2400 0 0 {name=Nip1 model=pmos_lvt l=20n nfin=160}
C {devices/lab_pin.sym} 180 2370 0 0 {name=l133 sig_type=std_logic lab=ring2}
C {devices/lab_pin.sym} 140 2400 0 0 {name=l134 sig_type=std_logic lab=ring1}
C {devices/lab_pin.sym} 180 2430 0 0 {name=l135 sig_type=std_logic lab=sp1}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 320 2400 0 0 {name=Nip2 model=pmos_lvt l=20n nfin=160}
C {devices/lab_pin.sym} 340 2370 0 0 {name=l137 sig_type=std_logic lab=ring0}
C {devices/lab_pin.sym} 300 2400 0 0 {name=l138 sig_type=std_logic lab=ring2}
C {devices/lab_pin.sym} 340 2430 0 0 {name=l139 sig_type=std_logic lab=sp2}
C {devices/lab_pin.sym} 340 2400 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 0 2600 0 0 {name=Nin0 model=nmos_lvt l=20n nfin=160}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l141 sig_type=std_logic lab=ring1}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l142 sig_type=std_logic lab=ring0}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l143 sig_type=std_logic lab=sn0}
C {devices/lab_pin.sym} 20 2600 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 160 2600 0 0 {name=Nin1 model=nmos_lvt l=20n nfin=160}
C {devices/lab_pin.sym} 180 2570 0 0 {name=l145 sig_type=std_logic lab=ring2}
C {devices/lab_pin.sym} 140 2600 0 0 {name=l146 sig_type=std_logic lab=ring1}
C {devices/lab_pin.sym} 180 2630 0 0 {name=l147 sig_type=std_logic lab=sn1}
C {devices/lab_pin.sym} 180 2600 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 320 2600 0 0 {name=Nin2 model=nmos_lvt l=20n nfin=160}
C {devices/lab_pin.sym} 340 2570 0 0 {name=l149 sig_type=std_logic lab=ring0}
C {devices/lab_pin.sym} 300 2600 0 0 {name=l150 sig_type=std_logic lab=ring2}
C {devices/lab_pin.sym} 340 2630 0 0 {name=l151 sig_type=std_logic lab=sn2}
C {devices/lab_pin.sym} 340 2600 0 0 {name=l152 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 2800 0 0 {name=Ccb0 value="\{34f*cspread\}" m=1}
C {devices/lab_pin.sym} 0 2770 0 0 {name=l153 sig_type=std_logic lab=ring0}
C {devices/lab_pin.sym} 0 2830 0 0 {name=l154 sig_type=std_logic lab=bk0}
T {1.108 a step. 1.5 fins per fF so Ron*C stays short of the fastest edges} 40 2740 0 0 0.2 0.2 {}
C {devices/capa.sym} 160 2800 0 0 {name=Ccb1 value="\{30.7f*cspread\}" m=1}
C {devices/lab_pin.sym} 160 2770 0 0 {name=l155 sig_type=std_logic lab=ring1}
C {devices/lab_pin.sym} 160 2830 0 0 {name=l156 sig_type=std_logic lab=bk1}
C {devices/capa.sym} 320 2800 0 0 {name=Ccb2 value="\{27.7f*cspread\}" m=1}
C {devices/lab_pin.sym} 320 2770 0 0 {name=l157 sig_type=std_logic lab=ring2}
C {devices/lab_pin.sym} 320 2830 0 0 {name=l158 sig_type=std_logic lab=bk2}
C {devices/capa.sym} 480 2800 0 0 {name=Ccb3 value="\{25f*cspread\}" m=1}
C {devices/lab_pin.sym} 480 2770 0 0 {name=l159 sig_type=std_logic lab=ring0}
C {devices/lab_pin.sym} 480 2830 0 0 {name=l160 sig_type=std_logic lab=bk3}
C {devices/capa.sym} 640 2800 0 0 {name=Ccb4 value="\{22.6f*cspread\}" m=1}
C {devices/lab_pin.sym} 640 2770 0 0 {name=l161 sig_type=std_logic lab=ring1}
C {devices/lab_pin.sym} 640 2830 0 0 {name=l162 sig_type=std_logic lab=bk4}
C {devices/capa.sym} 800 2800 0 0 {name=Ccb5 value="\{20.4f*cspread\}" m=1}
C {devices/lab_pin.sym} 800 2770 0 0 {name=l163 sig_type=std_logic lab=ring2}
C {devices/lab_pin.sym} 800 2830 0 0 {name=l164 sig_type=std_logic lab=bk5}
C {devices/capa.sym} 960 2800 0 0 {name=Ccb6 value="\{18.4f*cspread\}" m=1}
C {devices/lab_pin.sym} 960 2770 0 0 {name=l165 sig_type=std_logic lab=ring0}
C {devices/lab_pin.sym} 960 2830 0 0 {name=l166 sig_type=std_logic lab=bk6}
C {devices/capa.sym} 1120 2800 0 0 {name=Ccb7 value="\{16.6f*cspread\}" m=1}
C {devices/lab_pin.sym} 1120 2770 0 0 {name=l167 sig_type=std_logic lab=ring1}
C {devices/lab_pin.sym} 1120 2830 0 0 {name=l168 sig_type=std_logic lab=bk7}
C {devices/capa.sym} 1280 2800 0 0 {name=Ccb8 value="\{15f*cspread\}" m=1}
C {devices/lab_pin.sym} 1280 2770 0 0 {name=l169 sig_type=std_logic lab=ring2}
C {devices/lab_pin.sym} 1280 2830 0 0 {name=l170 sig_type=std_logic lab=bk8}
C {devices/capa.sym} 1440 2800 0 0 {name=Ccb9 value="\{13.5f*cspread\}" m=1}
C {devices/lab_pin.sym} 1440 2770 0 0 {name=l171 sig_type=std_logic lab=ring0}
C {devices/lab_pin.sym} 1440 2830 0 0 {name=l172 sig_type=std_logic lab=bk9}
C {devices/capa.sym} 1600 2800 0 0 {name=Ccb10 value="\{12.2f*cspread\}" m=1}
C {devices/lab_pin.sym} 1600 2770 0 0 {name=l173 sig_type=std_logic lab=ring1}
C {devices/lab_pin.sym} 1600 2830 0 0 {name=l174 sig_type=std_logic lab=bk10}
C {devices/capa.sym} 1760 2800 0 0 {name=Ccb11 value="\{11f*cspread\}" m=1}
C {devices/lab_pin.sym} 1760 2770 0 0 {name=l175 sig_type=std_logic lab=ring2}
C {devices/lab_pin.sym} 1760 2830 0 0 {name=l176 sig_type=std_logic lab=bk11}
C {devices/capa.sym} 1920 2800 0 0 {name=Ccb12 value="\{9.94f*cspread\}" m=1}
C {devices/lab_pin.sym} 1920 2770 0 0 {name=l177 sig_type=std_logic lab=ring0}
C {devices/lab_pin.sym} 1920 2830 0 0 {name=l178 sig_type=std_logic lab=bk12}
C {devices/capa.sym} 2080 2800 0 0 {name=Ccb13 value="\{8.97f*cspread\}" m=1}
C {devices/lab_pin.sym} 2080 2770 0 0 {name=l179 sig_type=std_logic lab=ring1}
C {devices/lab_pin.sym} 2080 2830 0 0 {name=l180 sig_type=std_logic lab=bk13}
C {devices/capa.sym} 2240 2800 0 0 {name=Ccb14 value="\{8.1f*cspread\}" m=1}
C {devices/lab_pin.sym} 2240 2770 0 0 {name=l181 sig_type=std_logic lab=ring2}
C {devices/lab_pin.sym} 2240 2830 0 0 {name=l182 sig_type=std_logic lab=bk14}
C {sym/nfet.sym} 0 3000 0 0 {name=Nsw0 model=nmos_lvt l=20n nfin=51}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l183 sig_type=std_logic lab=bk0}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l184 sig_type=std_logic lab=band[0]}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l185 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l186 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 160 3000 0 0 {name=Nsw1 model=nmos_lvt l=20n nfin=46}
C {devices/lab_pin.sym} 180 2970 0 0 {name=l187 sig_type=std_logic lab=bk1}
C {devices/lab_pin.sym} 140 3000 0 0 {name=l188 sig_type=std_logic lab=band[1]}
C {devices/lab_pin.sym} 180 3030 0 0 {name=l189 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 3000 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 320 3000 0 0 {name=Nsw2 model=nmos_lvt l=20n nfin=42}
C {devices/lab_pin.sym} 340 2970 0 0 {name=l191 sig_type=std_logic lab=bk2}
C {devices/lab_pin.sym} 300 3000 0 0 {name=l192 sig_type=std_logic lab=band[2]}
C {devices/lab_pin.sym} 340 3030 0 0 {name=l193 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 3000 0 0 {name=l194 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 480 3000 0 0 {name=Nsw3 model=nmos_lvt l=20n nfin=38}
C {devices/lab_pin.sym} 500 2970 0 0 {name=l195 sig_type=std_logic lab=bk3}
C {devices/lab_pin.sym} 460 3000 0 0 {name=l196 sig_type=std_logic lab=band[3]}
C {devices/lab_pin.sym} 500 3030 0 0 {name=l197 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 3000 0 0 {name=l198 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 640 3000 0 0 {name=Nsw4 model=nmos_lvt l=20n nfin=34}
C {devices/lab_pin.sym} 660 2970 0 0 {name=l199 sig_type=std_logic lab=bk4}
C {devices/lab_pin.sym} 620 3000 0 0 {name=l200 sig_type=std_logic lab=band[4]}
C {devices/lab_pin.sym} 660 3030 0 0 {name=l201 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 3000 0 0 {name=l202 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 800 3000 0 0 {name=Nsw5 model=nmos_lvt l=20n nfin=31}
C {devices/lab_pin.sym} 820 2970 0 0 {name=l203 sig_type=std_logic lab=bk5}
C {devices/lab_pin.sym} 780 3000 0 0 {name=l204 sig_type=std_logic lab=band[5]}
C {devices/lab_pin.sym} 820 3030 0 0 {name=l205 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 3000 0 0 {name=l206 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 960 3000 0 0 {name=Nsw6 model=nmos_lvt l=20n nfin=28}
C {devices/lab_pin.sym} 980 2970 0 0 {name=l207 sig_type=std_logic lab=bk6}
C {devices/lab_pin.sym} 940 3000 0 0 {name=l208 sig_type=std_logic lab=band[6]}
C {devices/lab_pin.sym} 980 3030 0 0 {name=l209 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 3000 0 0 {name=l210 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1120 3000 0 0 {name=Nsw7 model=nmos_lvt l=20n nfin=25}
C {devices/lab_pin.sym} 1140 2970 0 0 {name=l211 sig_type=std_logic lab=bk7}
C {devices/lab_pin.sym} 1100 3000 0 0 {name=l212 sig_type=std_logic lab=band[7]}
C {devices/lab_pin.sym} 1140 3030 0 0 {name=l213 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 3000 0 0 {name=l214 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1280 3000 0 0 {name=Nsw8 model=nmos_lvt l=20n nfin=22}
C {devices/lab_pin.sym} 1300 2970 0 0 {name=l215 sig_type=std_logic lab=bk8}
C {devices/lab_pin.sym} 1260 3000 0 0 {name=l216 sig_type=std_logic lab=band[8]}
C {devices/lab_pin.sym} 1300 3030 0 0 {name=l217 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 3000 0 0 {name=l218 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1440 3000 0 0 {name=Nsw9 model=nmos_lvt l=20n nfin=20}
C {devices/lab_pin.sym} 1460 2970 0 0 {name=l219 sig_type=std_logic lab=bk9}
C {devices/lab_pin.sym} 1420 3000 0 0 {name=l220 sig_type=std_logic lab=band[9]}
C {devices/lab_pin.sym} 1460 3030 0 0 {name=l221 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 3000 0 0 {name=l222 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1600 3000 0 0 {name=Nsw10 model=nmos_lvt l=20n nfin=18}
C {devices/lab_pin.sym} 1620 2970 0 0 {name=l223 sig_type=std_logic lab=bk10}
C {devices/lab_pin.sym} 1580 3000 0 0 {name=l224 sig_type=std_logic lab=band[10]}
C {devices/lab_pin.sym} 1620 3030 0 0 {name=l225 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 3000 0 0 {name=l226 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1760 3000 0 0 {name=Nsw11 model=nmos_lvt l=20n nfin=17}
C {devices/lab_pin.sym} 1780 2970 0 0 {name=l227 sig_type=std_logic lab=bk11}
C {devices/lab_pin.sym} 1740 3000 0 0 {name=l228 sig_type=std_logic lab=band[11]}
C {devices/lab_pin.sym} 1780 3030 0 0 {name=l229 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 3000 0 0 {name=l230 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1920 3000 0 0 {name=Nsw12 model=nmos_lvt l=20n nfin=15}
C {devices/lab_pin.sym} 1940 2970 0 0 {name=l231 sig_type=std_logic lab=bk12}
C {devices/lab_pin.sym} 1900 3000 0 0 {name=l232 sig_type=std_logic lab=band[12]}
C {devices/lab_pin.sym} 1940 3030 0 0 {name=l233 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 3000 0 0 {name=l234 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 2080 3000 0 0 {name=Nsw13 model=nmos_lvt l=20n nfin=13}
C {devices/lab_pin.sym} 2100 2970 0 0 {name=l235 sig_type=std_logic lab=bk13}
C {devices/lab_pin.sym} 2060 3000 0 0 {name=l236 sig_type=std_logic lab=band[13]}
C {devices/lab_pin.sym} 2100 3030 0 0 {name=l237 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2100 3000 0 0 {name=l238 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 2240 3000 0 0 {name=Nsw14 model=nmos_lvt l=20n nfin=12}
C {devices/lab_pin.sym} 2260 2970 0 0 {name=l239 sig_type=std_logic lab=bk14}
C {devices/lab_pin.sym} 2220 3000 0 0 {name=l240 sig_type=std_logic lab=band[14]}
C {devices/lab_pin.sym} 2260 3030 0 0 {name=l241 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 3000 0 0 {name=l242 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 3200 0 0 {name=Nb1p model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 3170 0 0 {name=l243 sig_type=std_logic lab=buf}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l244 sig_type=std_logic lab=ring2}
C {devices/lab_pin.sym} 20 3230 0 0 {name=l245 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3200 0 0 {name=l246 sig_type=std_logic lab=vdd}
T {4 fins: light load on the ring node} 40 3140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 3400 0 0 {name=Nb1n model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 3370 0 0 {name=l247 sig_type=std_logic lab=buf}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l248 sig_type=std_logic lab=ring2}
C {devices/lab_pin.sym} 20 3430 0 0 {name=l249 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 3400 0 0 {name=l250 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 3600 0 0 {name=Nb2p model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 20 3570 0 0 {name=l251 sig_type=std_logic lab=osc}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l252 sig_type=std_logic lab=buf}
C {devices/lab_pin.sym} 20 3630 0 0 {name=l253 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3600 0 0 {name=l254 sig_type=std_logic lab=vdd}
T {8 fins: drives the long osc net} 40 3540 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 3800 0 0 {name=Nb2n model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 20 3770 0 0 {name=l255 sig_type=std_logic lab=osc}
C {devices/lab_pin.sym} -20 3800 0 0 {name=l256 sig_type=std_logic lab=buf}
C {devices/lab_pin.sym} 20 3830 0 0 {name=l257 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 3800 0 0 {name=l258 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 4000 0 0 {name=Cw_bk0 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 3970 0 0 {name=l259 sig_type=std_logic lab=bk0}
C {devices/lab_pin.sym} 0 4030 0 0 {name=l260 sig_type=std_logic lab=vss}
C {devices/capa.sym} 160 4000 0 0 {name=Cw_bk1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 160 3970 0 0 {name=l261 sig_type=std_logic lab=bk1}
C {devices/lab_pin.sym} 160 4030 0 0 {name=l262 sig_type=std_logic lab=vss}
C {devices/capa.sym} 320 4000 0 0 {name=Cw_bk10 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 320 3970 0 0 {name=l263 sig_type=std_logic lab=bk10}
C {devices/lab_pin.sym} 320 4030 0 0 {name=l264 sig_type=std_logic lab=vss}
C {devices/capa.sym} 480 4000 0 0 {name=Cw_bk11 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 480 3970 0 0 {name=l265 sig_type=std_logic lab=bk11}
C {devices/lab_pin.sym} 480 4030 0 0 {name=l266 sig_type=std_logic lab=vss}
C {devices/capa.sym} 640 4000 0 0 {name=Cw_bk12 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 640 3970 0 0 {name=l267 sig_type=std_logic lab=bk12}
C {devices/lab_pin.sym} 640 4030 0 0 {name=l268 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 4000 0 0 {name=Cw_bk13 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 800 3970 0 0 {name=l269 sig_type=std_logic lab=bk13}
C {devices/lab_pin.sym} 800 4030 0 0 {name=l270 sig_type=std_logic lab=vss}
C {devices/capa.sym} 960 4000 0 0 {name=Cw_bk14 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 960 3970 0 0 {name=l271 sig_type=std_logic lab=bk14}
C {devices/lab_pin.sym} 960 4030 0 0 {name=l272 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1120 4000 0 0 {name=Cw_bk2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1120 3970 0 0 {name=l273 sig_type=std_logic lab=bk2}
C {devices/lab_pin.sym} 1120 4030 0 0 {name=l274 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1280 4000 0 0 {name=Cw_bk3 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1280 3970 0 0 {name=l275 sig_type=std_logic lab=bk3}
C {devices/lab_pin.sym} 1280 4030 0 0 {name=l276 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1440 4000 0 0 {name=Cw_bk4 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1440 3970 0 0 {name=l277 sig_type=std_logic lab=bk4}
C {devices/lab_pin.sym} 1440 4030 0 0 {name=l278 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 4000 0 0 {name=Cw_bk5 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1600 3970 0 0 {name=l279 sig_type=std_logic lab=bk5}
C {devices/lab_pin.sym} 1600 4030 0 0 {name=l280 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1760 4000 0 0 {name=Cw_bk6 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1760 3970 0 0 {name=l281 sig_type=std_logic lab=bk6}
C {devices/lab_pin.sym} 1760 4030 0 0 {name=l282 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1920 4000 0 0 {name=Cw_bk7 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1920 3970 0 0 {name=l283 sig_type=std_logic lab=bk7}
C {devices/lab_pin.sym} 1920 4030 0 0 {name=l284 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2080 4000 0 0 {name=Cw_bk8 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2080 3970 0 0 {name=l285 sig_type=std_logic lab=bk8}
C {devices/lab_pin.sym} 2080 4030 0 0 {name=l286 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2240 4000 0 0 {name=Cw_bk9 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2240 3970 0 0 {name=l287 sig_type=std_logic lab=bk9}
C {devices/lab_pin.sym} 2240 4030 0 0 {name=l288 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2400 4000 0 0 {name=Cw_buf value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2400 3970 0 0 {name=l289 sig_type=std_logic lab=buf}
C {devices/lab_pin.sym} 2400 4030 0 0 {name=l290 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2560 4000 0 0 {name=Cw_osc value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2560 3970 0 0 {name=l291 sig_type=std_logic lab=osc}
C {devices/lab_pin.sym} 2560 4030 0 0 {name=l292 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2720 4000 0 0 {name=Cw_ring0 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2720 3970 0 0 {name=l293 sig_type=std_logic lab=ring0}
C {devices/lab_pin.sym} 2720 4030 0 0 {name=l294 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2880 4000 0 0 {name=Cw_ring1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2880 3970 0 0 {name=l295 sig_type=std_logic lab=ring1}
C {devices/lab_pin.sym} 2880 4030 0 0 {name=l296 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3040 4000 0 0 {name=Cw_ring2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 3040 3970 0 0 {name=l297 sig_type=std_logic lab=ring2}
C {devices/lab_pin.sym} 3040 4030 0 0 {name=l298 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3200 4000 0 0 {name=Cw_sn0 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 3200 3970 0 0 {name=l299 sig_type=std_logic lab=sn0}
C {devices/lab_pin.sym} 3200 4030 0 0 {name=l300 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3360 4000 0 0 {name=Cw_sn1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 3360 3970 0 0 {name=l301 sig_type=std_logic lab=sn1}
C {devices/lab_pin.sym} 3360 4030 0 0 {name=l302 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3520 4000 0 0 {name=Cw_sn2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 3520 3970 0 0 {name=l303 sig_type=std_logic lab=sn2}
C {devices/lab_pin.sym} 3520 4030 0 0 {name=l304 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3680 4000 0 0 {name=Cw_sp0 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 3680 3970 0 0 {name=l305 sig_type=std_logic lab=sp0}
C {devices/lab_pin.sym} 3680 4030 0 0 {name=l306 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3840 4000 0 0 {name=Cw_sp1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 3840 3970 0 0 {name=l307 sig_type=std_logic lab=sp1}
C {devices/lab_pin.sym} 3840 4030 0 0 {name=l308 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4000 4000 0 0 {name=Cw_sp2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 4000 3970 0 0 {name=l309 sig_type=std_logic lab=sp2}
C {devices/lab_pin.sym} 4000 4030 0 0 {name=l310 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4160 4000 0 0 {name=Cw_sv value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 4160 3970 0 0 {name=l311 sig_type=std_logic lab=sv}
C {devices/lab_pin.sym} 4160 4030 0 0 {name=l312 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4320 4000 0 0 {name=Cw_vn value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 4320 3970 0 0 {name=l313 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 4320 4030 0 0 {name=l314 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4480 4000 0 0 {name=Cw_vp value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 4480 3970 0 0 {name=l315 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 4480 4030 0 0 {name=l316 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4640 4000 0 0 {name=Cw_vpv value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 4640 3970 0 0 {name=l317 sig_type=std_logic lab=vpv}
C {devices/lab_pin.sym} 4640 4030 0 0 {name=l318 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4800 4000 0 0 {name=Cw_vsd value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 4800 3970 0 0 {name=l371 sig_type=std_logic lab=vsd}
C {devices/lab_pin.sym} 4800 4030 0 0 {name=l372 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4960 4000 0 0 {name=Cw_vsm value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 4960 3970 0 0 {name=l373 sig_type=std_logic lab=vsm}
C {devices/lab_pin.sym} 4960 4030 0 0 {name=l374 sig_type=std_logic lab=vss}
