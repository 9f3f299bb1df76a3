harvest: whole harvester on transistors (schematic), storage held at 2.0 V, DUTY low (20 %)
* Rows rin_20, function_tt, function_corners, p_store (and the stretch rows) read this bench through
* scripts/post_harvest.tcl: Rin = <v^2>/<v i> at PZP-PZN and the power into storage, net of all the
* macro draws from it, over one whole piezo period (50 us .. 150 us) after 50 us of settling. Beside
* the measured Rin it prints 2L/(D^2 T) from the measured high-side duty and period.
.include cells/harvester.spice
.param vst=2.0 ipk=0.5m tpz=0
.include benches/parts/piezo.sp
.include benches/parts/inductor.sp

* Storage: 10 nF held at vst by a source through 1 Ohm; it rises from 0 V in 5 us at power-up.
Vhold vhold 0     PWL(0 0 5u {vst})
Rhold vhold vst_n 1
Cst   vst_n 0     10n
Vist  vst_n vstor 0                 ; ammeter: current from storage into the macro

* PD and DUTY low, each through 1 kOhm from the host; PG loaded by 1 pF.
Vpd   pd_s  0     0
Rpd   pd_s  pd    1k
Vdu   du_s  0     0
Rdu   du_s  duty  1k
Cpg   pg    0     1p

Xdut  pzp pzn lx1 lx2 vstor 0 pd duty pg harvester

.control
set num_threads=1
save v(pzp) v(pzn) i(vipz) v(vstor) i(vist) v(lx1) v(lx2) v(xdut.xcore.ghs) v(xdut.xcore.vrect) v(xdut.xcore.gls1) v(xdut.xcore.gls2)
* the ZCS's channel current and its source-well junction current (design review R9)
save @n.xdut.xcore.xps.xzcs.nsg13_hv_pmos[ids] @n.xdut.xcore.xps.xzcs.nsg13_hv_pmos[isb]
tran 2n 150u 0 10n uic
let ghs = v(xdut.xcore.ghs)
let vrect = v(xdut.xcore.vrect)
let gls1 = v(xdut.xcore.gls1)
let gls2 = v(xdut.xcore.gls2)
let zcs_ids = @n.xdut.xcore.xps.xzcs.nsg13_hv_pmos[ids]
let zcs_isb = @n.xdut.xcore.xps.xzcs.nsg13_hv_pmos[isb]
write harvest.raw v(pzp) v(pzn) i(vipz) v(vstor) i(vist) ghs vrect gls1 gls2 v(lx1) v(lx2) zcs_ids zcs_isb
.endc
.end
