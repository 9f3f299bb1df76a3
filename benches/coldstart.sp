coldstart: whole harvester on transistors (schematic), cold start from 0 V into unloaded 10 nF storage
* Row cold_start (scripts/post_start.tcl): t_start_us, the time after which PG stays high and the
* direct path stays cut to the end of the run, the high side having pulsed; vstor_at_pg_v.
* The run ends once storage has risen 55 mV past its level when PG and CUT rose (50 mV proves that the
* converter charges it, design review R23; 5 mV more covers where PG is judged), else at 320 us.
* One transient, one `stop`: a bench sample-and-hold (parts/pg_hold.sp; behavioural, outside the
* macro, reading its nodes and drawing nothing from them) holds storage's level from the instant PG
* and CUT are high with storage past 1.2 V (so no power-up glitch counts), and dd is storage above
* that level. (Halting at PG with `stop` and going on with `resume` failed in coldstart_pdopen at
* slow_cold: "timestep too small" at the bias block's PNP after the resume, as in restart.) The
* step is at most 10 ns: with 20 ns this deck failed Newton at tt just before PG rose (92.15 us,
* reported at the PNP). post_start.tcl fails the run, so no figure, when PG never rises
* or storage ends less than 50 mV above that level.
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

* Bench sample-and-hold of storage at PG's rise (benches/parts/pg_hold.sp): dd is storage above its
* level when PG and CUT rose.
.include benches/parts/pg_hold.sp
Xpgh  pg    xdut.xcore.cut vstor dd pg_hold

.control
set num_threads=1
save v(vstor) v(pg) v(xdut.xcore.cut) v(xdut.xcore.ghs) v(xdut.xcore.vrect) v(dd)
stop when v(dd) > 0.055
tran 5n 320u 0 10n uic
let cut = v(xdut.xcore.cut)
let ghs = v(xdut.xcore.ghs)
let vrect = v(xdut.xcore.vrect)
write coldstart.raw v(vstor) v(pg) cut ghs vrect
.endc
.end
