coldstart: whole harvester on transistors (schematic), cold start from 0 V into unloaded 10 nF storage
* Row cold_start (scripts/post_start.tcl): t_start_us, the time after which PG stays high and the
* direct path stays cut to the end of the 400 us run, the high side having pulsed; vstor_at_pg_v.
* Every node starts at 0 V; the piezo starts at once. PD is held low through 1 kOhm by an unpowered
* host (a source at 0 V).
.include cells/harvester.spice
.param ipk=0.5m tpz=0
.include benches/parts/piezo.sp
.include benches/parts/inductor.sp

* Storage: 10 nF, unloaded; the ammeter Vist reads what the macro gives it.
Cst   vst_n 0     10n
Vist  vst_n vstor 0

Vpd   pd_s  0     0
Rpd   pd_s  pd    1k
Vdu   du_s  0     0
Rdu   du_s  duty  1k
Cpg   pg    0     1p

Xdut  pzp pzn lx1 lx2 vstor 0 pd duty pg harvester

.control
set num_threads=1
save v(vstor) v(pg) v(xdut.xcore.cut) v(xdut.xcore.ghs) v(xdut.xcore.vrect)
tran 5n 400u 0 20n uic
let cut = v(xdut.xcore.cut)
let ghs = v(xdut.xcore.ghs)
let vrect = v(xdut.xcore.vrect)
write coldstart.raw v(vstor) v(pg) cut ghs vrect
.endc
.end
