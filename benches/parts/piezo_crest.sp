* Bench piezo of the harvest benches, started near its steady state: a current source of ipk peak at
* 10 kHz beside 3.3 nF, floating, with 1 GOhm of leakage (as parts/piezo.sp), whose current starts
* at tpz at its crest, i = ipk cos(w (t - tpz)), with the capacitor at the steady-state voltage that a
* parallel R-C load of rpz has at that instant: v(0) = ipk rpz / (1 + (w rpz Cp)^2). At the crest
* that voltage hardly depends on the load (1.13-1.21 V over 3.5-7 kOhm), so the start fits whatever
* Rin the macro has (design review R23). The deck sets .param ipk, rpz and tpz.
*
* Before tpz the macro powers up from 0 V inner nodes and its converter starts switching (EN rises
* 0.9-2.5 us after power-up over the corners and storage levels, docs/design-notes.md), and a
* converter that runs drains the capacitor at v/(Rin Cp), 75 mV a us: so until tpz a source holds
* the capacitor at v(0) through a 1 Ohm switch, which opens at tpz in 10 ns. That source also takes
* what ngspice's SIN gives before its delay: its value at the delay's end (here the crest, 0.5 mA).
.param vpz0 = {ipk*rpz/(1 + (6.2831853e4*rpz*3.3n)**2)}
Ipz   pzn   pzp_s SIN(0 {ipk} 10k {tpz} 0 90)
Cp    pzp_s pzn   3.3n  ic={vpz0}
Rleak pzp_s pzn   1G
Vipz  pzp_s pzp   0                 ; ammeter: current into the macro's PZP

* start-up hold: v(0) through the switch Spz0, closed until tpz
Vpz0  pzh   pzn   {vpz0}
Spz0  pzp_s pzh   pzc   0     swpz0
Vpzc  pzc   0     PWL(0 1 {tpz} 1 {tpz+10n} 0)
.model swpz0 sw vt=0.5 vh=0 ron=1 roff=1e12
