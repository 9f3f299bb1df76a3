* Body of the harvest benches (harvest, harvest30_*): the whole harvester on transistors with the
* bench piezo (started at its crest at tpz, parts/piezo_crest.sp) and inductor, storage held at vst,
* DUTY at dhi; the deck that includes it sets .param vst, dhi, ipk, rpz and tpz. It runs 117 us: a
* whole piezo period after 15 us (the window of scripts/post_harvest.tcl), and a switching cycle past
* its end, so that the cycle cut by the window's end can be counted whole. It writes harvest.raw.
.include cells/harvester.spice
.include benches/parts/piezo_crest.sp
.include benches/parts/inductor.sp

* Storage: 10 nF held at vst by a source through 1 Ohm, switched on at t = 0 with a 10 ns edge; the
* macro powers up into it from 0 V inner nodes. (A step, storage already at vst at t = 0, stalled
* ngspice at 2.5 ps at tt.)
Vhold vhold 0     PWL(0 0 10n {vst})
Rhold vhold vst_n 1
Cst   vst_n 0     10n
Vist  vst_n vstor 0                 ; ammeter: current from storage into the macro

* PD low and DUTY at dhi (0: low, 20 %; 1: high, 30 %, from a host that follows storage), each
* through 1 kOhm; PG loaded by 1 pF.
Vpd   pd_s  0     0
Rpd   pd_s  pd    1k
Vdu   du_s  0     PWL(0 0 10n {vst*dhi})
Rdu   du_s  duty  1k
Cpg   pg    0     1p

Xdut  pzp pzn lx1 lx2 vstor 0 pd duty pg harvester

.control
set num_threads=1
save v(pzp) v(pzn) i(vipz) v(vstor) i(vist) v(lx1) v(lx2) v(xdut.xcore.ghs) v(xdut.xcore.vrect) v(xdut.xcore.gls1) v(xdut.xcore.gls2)
* the ZCS's channel current and its source-well junction current (design review R9)
save @n.xdut.xcore.xps.xzcs.nsg13_hv_pmos[ids] @n.xdut.xcore.xps.xzcs.nsg13_hv_pmos[isb]
tran 2n 117u 0 10n uic
let ghs = v(xdut.xcore.ghs)
let vrect = v(xdut.xcore.vrect)
let gls1 = v(xdut.xcore.gls1)
let gls2 = v(xdut.xcore.gls2)
let zcs_ids = @n.xdut.xcore.xps.xzcs.nsg13_hv_pmos[ids]
let zcs_isb = @n.xdut.xcore.xps.xzcs.nsg13_hv_pmos[isb]
write harvest.raw v(pzp) v(pzn) i(vipz) v(vstor) i(vist) ghs vrect gls1 gls2 v(lx1) v(lx2) zcs_ids zcs_isb
.endc
