* Bench piezo of the harvest benches, started near its steady state: a current source of ipk peak at
* 10 kHz beside 3.3 nF, floating, with 1 GOhm of leakage (as parts/piezo.sp), whose current starts
* at tpz at its crest, i = ipk cos(w (t - tpz)), with the capacitor at the steady-state voltage that a
* parallel R-C load of rpz has at that instant: v(0) = ipk rpz / (1 + (w rpz Cp)^2). At the crest
* that voltage hardly depends on the load (1.13-1.21 V over 3.5-7 kOhm), so the start fits whatever
* Rin the macro has (design review R23). The deck sets .param ipk, rpz and tpz.
*
* Before tpz the macro powers up from 0 V inner nodes and its converter starts switching (EN rises
* 0.9-2.5 us after power-up over the corners and storage levels, doc/design-notes.md), and a
* converter that runs drains the capacitor at v/(Rin Cp), 75 mV a us. So Bpz0 ties the capacitor to
* the steady-state waveform of rpz, v(0) (cos w(t - tpz) + w rpz Cp sin w(t - tpz)), with 1 S until
* tpz, and lets go from there with a 0.2 us time constant: its pull falls below the 3.3 mS
* (Cp over a switching period) at which the converter's 80 mV ripple forms about 1.2 us after tpz,
* so the ripple forms round the right mean. (A switch that let go at once left the mean up to half
* the ripple off, as the switching phase fell: 30 mV in a run at tt.) Bpz0 also takes
* what ngspice's SIN gives before its delay: its value at the delay's end (here the crest, 0.5 mA).
.param vpz0 = {ipk*rpz/(1 + (6.2831853e4*rpz*3.3n)**2)}
.param apz = {6.2831853e4*rpz*3.3n}
Ipz   pzn   pzp_s SIN(0 {ipk} 10k {tpz} 0 90)
Cp    pzp_s pzn   3.3n  ic={vpz0}
Rleak pzp_s pzn   1G
Vipz  pzp_s pzp   0                 ; ammeter: current into the macro's PZP

* start-up hold: 1 S toward the steady-state waveform until tpz, then e^(-(t - tpz)/0.2 us)
Bpz0  pzp_s pzn   I = exp(min(0, (tpz - time)/0.2u)) * (v(pzp_s,pzn) - vpz0*(cos(6.2831853e4*(time-tpz)) + apz*sin(6.2831853e4*(time-tpz))))
