* awake-tile behavioural blocks, same ports as the transistor cells

* Used to close the loop before the transistor cells, and kept for the settling run: osc_div_fitted is the
* fitted oscillator and divider chain that the specification's settling run asks for.
* The 1k outputs, 1meg loads and the 1 F phase integrator are parts of the models, not circuit elements, so they
* take no rspread or cspread. lpf_beh is the real filter network and does.

* reference buffer
.subckt refbuf_beh ref_in ref vdd vss
bsq ref_raw vss v = v(vdd,vss)*(0.5 + 0.5*tanh(40*(v(ref_in,vss)/v(vdd,vss) - 0.5)))
rout ref_raw ref 1k
cout ref vss {cwire}
.ends refbuf_beh

* tri-state phase detector, reset delay 60 ps
.subckt pfd_beh ref fb up upb dn dnb vdd vss
aref [ref fb] [dref dfb] pfd_beh_in
aone one pfd_beh_one
aupff one dref null reset dup dupb pfd_beh_ff
adnff one dfb null reset ddn ddnb pfd_beh_ff
areset [dup ddn] reset pfd_beh_and
aout [dup dupb ddn ddnb] [up upb dn dnb] pfd_beh_out
.model pfd_beh_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model pfd_beh_one d_pullup(load=1e-15)
.model pfd_beh_ff d_dff(clk_delay=5e-12 reset_delay=5e-12 set_delay=5e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model pfd_beh_and d_and(rise_delay=60e-12 fall_delay=1e-12)
.model pfd_beh_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10e-12 t_fall=10e-12)
.ends pfd_beh

* unit current, for cp_beh only: the transistor cp takes icp_ref as its sink gate voltage
.subckt bias_beh icp_ref vdd vss
iref vdd icp_ref 6u
rload icp_ref vss 50k
.ends bias_beh

* steering pump, code times 6 uA, icp_ref unused
.subckt cp_beh up upb dn dnb cp_en icp[4] icp[3] icp[2] icp[1] icp[0] icp_ref vctrl dump vdd vss
bcode code vss v = (16*(v(icp[4])>vdd/2) + 8*(v(icp[3])>vdd/2) + 4*(v(icp[2])>vdd/2)
+ + 2*(v(icp[1])>vdd/2) + (v(icp[0])>vdd/2)) * (v(cp_en)>vdd/2)
rcode code vss 1meg
bpump vss vctrl i = 6u*v(code)*(v(up,vss) - v(dn,vss))/v(vdd,vss)
.ends cp_beh

* dump follows vctrl
.subckt ugb_beh in out vdd vss
efollow out vss in vss 1
.ends ugb_beh

* forcing switches, open when every force line is low
.subckt vforce_beh vctrl force_mid force_lo force_hi vdd vss
bforce vctrl vss i = 1e-3*((v(force_mid)>vdd/2)*(v(vctrl)-0.5*vdd) + (v(force_lo)>vdd/2)*(v(vctrl)-0.4*vdd)
+ + (v(force_hi)>vdd/2)*(v(vctrl)-0.6*vdd))
.ends vforce_beh

* Fitted oscillator and divider, in phase, emitting only fb edges. The frequency is a quadratic fit of the
* vco bench around v0 at this corner. We integrate only the phase error against fref, psi' = f(v)/N - fref,
* so the integrator holds a fraction of a cycle and the simulator's relative tolerance stays meaningful.
* N steps from nfirst to nsecond at tstep. psi0 sets the starting phase error in fb cycles (positive: fb early).
* The clamp and the step are smooth on purpose, because a kink in a B-source stalls the time step.
.subckt osc_div_fitted vctrl fb vdd vss f0=4e9 k1=3e9 k2=0 v0=0.35 vlow=0.15 vhigh=0.55 fref=250e6
+ nfirst=16 nsecond=16 tstep=1 psi0=0
bclamp vc vss v = v(vctrl,vss) - 5m*ln(1 + exp((v(vctrl,vss) - vhigh)/5m)) + 5m*ln(1 + exp((vlow - v(vctrl,vss))/5m))
rclamp vc vss 1meg
bdivide nmod vss v = nfirst + 0.5*(nsecond - nfirst)*(1 + tanh((time - tstep)/5e-12))
rdivide nmod vss 1meg
bphase vss psi i = (f0 + k1*(v(vc)-v0) + k2*(v(vc)-v0)*(v(vc)-v0))/v(nmod) - fref
cphase psi vss 1 ic={psi0}
bedge fb_raw vss v = v(vdd,vss)*(0.5 + 0.5*tanh(30*sin(6.283185307179586*(fref*time + v(psi)))))
rout fb_raw fb 1k
cout fb vss {cwire}
* Step guard, which drives nothing. It holds the time step at 4 ps around each fb edge, each reference edge and
* the N step, and lets it grow in between. Without it a step of more than about 20 ps runs into the fb edge and
* the run stops on a time step too small. The model comes from loop.py, which compiles it with OpenVAF.
brate rate vss v = 1e-9*(f0 + k1*(v(vc)-v0) + k2*(v(vc)-v0)*(v(vc)-v0))/v(nmod)
rrate rate vss 1meg
Nguard psi rate step_guard_model
.model step_guard_model step_guard fref={fref} tstep={tstep}
.ends osc_div_fitted

* resistive stand-in for the output buffer, for the first behavioural closure only
.subckt outbuf_beh in oe out vdd vss
rout in out 1k
.ends outbuf_beh

* filter, the same network as the cell
.subckt lpf_beh vctrl vss
r1 vctrl mid {4k*rspread}
c1 mid vss {20p*cspread}
c2 vctrl vss {0.5p*cspread}
.ends lpf_beh
