* awake-tile loop, above the leaf cells

* Long nets (ref, fb, vctrl, osc, and vhi and vlo to the logic) carry ten local wire loads. Codes, and the preset
* DAC's enable and code, arrive as static levels.

.subckt pll ref_in clk_out b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 i4 i3 i2 i1 i0 m3 m2 m1 m0 s
+ cp_en force_mid force_lo force_hi preset pcode3 pcode2 pcode1 pcode0 oe vdd vss

* reference and detector
xrefbuf ref_in ref vdd vss refbuf
cref ref vss {10*cwire}
xpfd ref fb up upb dn dnb vdd vss pfd

* pump, buffer, filter
xbias icp_ref vdd vss bias
xcp up upb dn dnb cp_en i4 i3 i2 i1 i0 icp_ref vctrl dump vdd vss cp
xugb vctrl dump vdd vss ugb
xlpf vctrl vss lpf
xvforce vctrl force_mid force_lo force_hi vdd vss vforce
cvctrl vctrl vss {10*cwire}
xvpreset vctrl preset pcode3 pcode2 pcode1 pcode0 vdd vss vpreset

* window monitor, its outputs running to the logic's flip-flops
xvwin vctrl ref vhi vlo vdd vss vwin
cvhi vhi vss {10*cwire}
cvlo vlo vss {10*cwire}

* oscillator
xvco vctrl b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 osc vdd vss vco
cosc osc vss {10*cwire}

* pulse-swallow divider
xprescaler osc mc pout vdd vss prescaler
xmcounter pout m3 m2 m1 m0 tc fb vdd vss mcounter
xscounter pout tc s mc vdd vss scounter
cfb fb vss {10*cwire}

* output
xoutbuf osc oe clk_out vdd vss outbuf
xstub clk_out vdd vss clock_stub
.ends pll

* The settling run: detector, pump, buffer, bias, filter, forcing switches, preset DAC and window monitor on
* transistors, with the fitted oscillator and divider in place of vco, prescaler, counters and output buffer.
.subckt pll_settle ref_in i4 i3 i2 i1 i0 cp_en force_mid force_lo force_hi preset pcode3 pcode2 pcode1 pcode0 vdd vss
+ f0=4e9 k1=3e9 k2=0 v0=0.35 vlow=0.15 vhigh=0.55 nfirst=16 nsecond=16 tstep=1 psi0=0

xrefbuf ref_in ref vdd vss refbuf
cref ref vss {10*cwire}
xpfd ref fb up upb dn dnb vdd vss pfd

xbias icp_ref vdd vss bias
xcp up upb dn dnb cp_en i4 i3 i2 i1 i0 icp_ref vctrl dump vdd vss cp
xugb vctrl dump vdd vss ugb
xlpf vctrl vss lpf
xvforce vctrl force_mid force_lo force_hi vdd vss vforce
cvctrl vctrl vss {10*cwire}
xvpreset vctrl preset pcode3 pcode2 pcode1 pcode0 vdd vss vpreset
xvwin vctrl ref vhi vlo vdd vss vwin
cvhi vhi vss {10*cwire}
cvlo vlo vss {10*cwire}

xosc vctrl fb vdd vss osc_div_fitted f0={f0} k1={k1} k2={k2} v0={v0} vlow={vlow} vhigh={vhigh}
+ nfirst={nfirst} nsecond={nsecond} tstep={tstep} psi0={psi0}
cfb fb vss {10*cwire}
.ends pll_settle
