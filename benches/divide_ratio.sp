* divide_ratio: prescaler, mcounter and scounter at N = 17 from a 4.25 GHz clock
* 100 Mohm on every node gives the dynamic TSPC nodes a DC path. At 1 Gohm the operating point at ss passes
* a singular thermal node of mcounter and fails gmin stepping. 100 Mohm moves a held node by under 10 mV over
* the longest clock phase here (two input cycles).
.option method=trap chgtol=1e-16 noopiter rshunt=1e8

Vdd vdd 0 {vdd}

* clock through 50 ohm into two inverters sized as the vco cell's osc buffer
Vsource source 0 pulse(0 {vdd} {0.25/4.25g} 15p 15p {0.5/4.25g-15p} {1/4.25g})
Rsource source drive {50*rspread}
Cdrive drive 0 {cwire}
Nbufp buf drive vdd vdd pmos_lvt l=20n nfin=4
Nbufn buf drive 0 0 nmos_lvt l=20n nfin=4
Cbuf buf 0 {cwire}
Noscp osc buf vdd vdd pmos_lvt l=20n nfin=8
Noscn osc buf 0 0 nmos_lvt l=20n nfin=8

* osc net: the vco cell's own wire and the long net's ten
Cosc osc 0 {11*cwire}

* N = 2M + S with M = 8 (1000) and S = 1
Xprescaler osc mc pout vdd 0 prescaler
Xmcounter pout vdd 0 0 0 tc fb vdd 0 mcounter
Xscounter pout tc vdd mc vdd 0 scounter

* fb net and the detector's fb input inverter
Cfb fb 0 {10*cwire}
Nfbp fb_inv fb vdd vdd pmos_lvt l=20n nfin=2
Nfbn fb_inv fb 0 0 nmos_lvt l=20n nfin=2
Cfb_inv fb_inv 0 {cwire}

* ff stops on a time step too small at 4 ps, and at 3 ps without the tighter charge tolerance
.tran 0.5p 9n 0 3p

* The first fb edge comes within two input cycles of the start, but its delay from the clock is still off by up
* to 2.3 ps there, so the ratio is taken over the second fb period.
* The measurements run in the control section, since batch mode repeats netlist .meas lines after it.
.control
run
meas tran supply find v(vdd) at=0
let half = supply / 2
meas tran fb_second when v(fb)=$&half rise=2
meas tran fb_third when v(fb)=$&half rise=3
let ratio_17 = (fb_third - fb_second) * 4.25e9
print ratio_17
shell python3 $ROOT/benches/deck_cpu.py
.endc
.end
