* Clock-tree stub: 100 um of route and four sink inverters

* The route is 100 um of ASAP7 M6 at 11.86 ohm/um and 0.176 fF/um, the per-layer figures of the
* OpenROAD flow's ASAP7 platform (RC table). Each of the three pi sections is 33.3 um.
* The route is a wire load, so its R and C also scale with the corner's wire factor (cwire over the 0.15 fF
* of a local net): doubled at ss_wire2.
.subckt clock_stub in vdd vss
.param wire = {cwire/0.15f}

* route
R1 in n1 {395.4*rspread*wire}
C1 in vss {2.936f*cspread*wire}
C2 n1 vss {2.936f*cspread*wire}
R2 n1 n2 {395.4*rspread*wire}
C3 n1 vss {2.936f*cspread*wire}
C4 n2 vss {2.936f*cspread*wire}
R3 n2 sink {395.4*rspread*wire}
C5 n2 vss {2.936f*cspread*wire}
C6 sink vss {2.936f*cspread*wire}

* sink inverters
Nsp1 y1 sink vdd vdd pmos_lvt l=20n nfin=2
Nsn1 y1 sink vss vss nmos_lvt l=20n nfin=2
Nsp2 y2 sink vdd vdd pmos_lvt l=20n nfin=2
Nsn2 y2 sink vss vss nmos_lvt l=20n nfin=2
Nsp3 y3 sink vdd vdd pmos_lvt l=20n nfin=2
Nsn3 y3 sink vss vss nmos_lvt l=20n nfin=2
Nsp4 y4 sink vdd vdd pmos_lvt l=20n nfin=2
Nsn4 y4 sink vss vss nmos_lvt l=20n nfin=2
Cy1 y1 vss {cwire}
Cy2 y2 vss {cwire}
Cy3 y3 vss {cwire}
Cy4 y4 vss {cwire}
.ends clock_stub
