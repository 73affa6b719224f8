* buffer_duty: output buffer and clock-tree stub at 5.0 GHz, driven as the ring drives osc
.include $ROOT/spice/clock_stub.sp
.option method=trap chgtol=1e-16 noopiter rshunt=1e9

Vdd vdd 0 {vdd}

* clock through 1 kohm into two inverters sized as the vco cell's osc buffer
Vsource source 0 pulse(0 {vdd} 0 25p 25p 75p 200p)
Rsource source drive {1k*rspread}
Cdrive drive 0 {cwire}
Nbufp buf drive vdd vdd pmos_lvt l=20n nfin=4
Nbufn buf drive 0 0 nmos_lvt l=20n nfin=4
Cbuf buf 0 {cwire}
Noscp osc buf vdd vdd pmos_lvt l=20n nfin=8
Noscn osc buf 0 0 nmos_lvt l=20n nfin=8

* the loop's own osc load: the vco cell's own wire, the long net's ten, the prescaler with mc low
Cosc osc 0 {11*cwire}
Xprescaler osc 0 pout vdd 0 prescaler
Cpout pout 0 {cwire}

Xoutbuf osc vdd clk_out vdd 0 outbuf
Xstub clk_out vdd 0 clock_stub

* osc starts low, so node a is started low with it: the coupling capacitor then begins near its running charge.
* mb picks the master latch's state, which is bistable at DC.
.ic v(xoutbuf.a)=0 v(xoutbuf.mb)=0

.tran 2p 4n 0 2p

* Duty over cycles 9 to 18. osc rises at the start of each period, so clk_out is low at 1.6 ns and its first
* edge after that is a rise. The measurements run in the control section, since batch mode repeats netlist
* .meas lines after it.
.control
run
meas tran supply find v(vdd) at=0
let half = supply / 2
meas tran high1 trig v(clk_out) val=$&half td=1.6n rise=1 targ v(clk_out) val=$&half td=1.6n fall=1
meas tran high2 trig v(clk_out) val=$&half td=1.6n rise=2 targ v(clk_out) val=$&half td=1.6n fall=2
meas tran high3 trig v(clk_out) val=$&half td=1.6n rise=3 targ v(clk_out) val=$&half td=1.6n fall=3
meas tran high4 trig v(clk_out) val=$&half td=1.6n rise=4 targ v(clk_out) val=$&half td=1.6n fall=4
meas tran high5 trig v(clk_out) val=$&half td=1.6n rise=5 targ v(clk_out) val=$&half td=1.6n fall=5
meas tran high6 trig v(clk_out) val=$&half td=1.6n rise=6 targ v(clk_out) val=$&half td=1.6n fall=6
meas tran high7 trig v(clk_out) val=$&half td=1.6n rise=7 targ v(clk_out) val=$&half td=1.6n fall=7
meas tran high8 trig v(clk_out) val=$&half td=1.6n rise=8 targ v(clk_out) val=$&half td=1.6n fall=8
meas tran high9 trig v(clk_out) val=$&half td=1.6n rise=9 targ v(clk_out) val=$&half td=1.6n fall=9
meas tran high10 trig v(clk_out) val=$&half td=1.6n rise=10 targ v(clk_out) val=$&half td=1.6n fall=10
meas tran span trig v(clk_out) val=$&half td=1.6n rise=1 targ v(clk_out) val=$&half td=1.6n rise=11
let duty_pct = 100 * (high1 + high2 + high3 + high4 + high5 + high6 + high7 + high8 + high9 + high10) / span
print duty_pct
shell python3 $ROOT/benches/deck_cpu.py
.endc
.end
