restart: whole harvester on transistors (schematic), restart after storage ran down in power-down
* Storage starts at 2.0 V with PD low, so PG rises; PD goes high at 30 us and PG's state is latched;
* a 280 uA leak takes storage to 0.6 V by 80 us, below where the reference can run. PD is released
* at 90 us and the piezo starts at 100 us. The macro must start again from there as from a cold
* start: scripts/post_start.tcl prints t_start_us counted from 100 us; the deck prints vstor_min_v
* and pg_at_min_v (PG at 99 us, with storage at its lowest: the storage-low detector clears it).
* The run ends once storage has risen 55 mV past its level when PG and CUT rose after 100 us (50 mV
* proves that the converter charges it, design review R23; 5 mV more covers where PG is judged),
* else at 420 us (the cold start's 320 us from the piezo's start). One transient, one `stop`: a
* bench sample-and-hold (parts/pg_hold.sp; behavioural, outside the macro, reading its nodes and
* drawing nothing from them) holds storage's level from the instant PG and CUT are high after
* 100 us with storage past 1.2 V, and dd is storage above that level. (Halting at PG with `stop`
* and going on with `resume` failed at slow_cold: "timestep too small" 70 ns after the resume, at
* the first gate pulse; the same deck run straight through to 165 us held.) post_start.tcl fails
* the run when PG never rises again or storage ends less than 50 mV above that level.
.include cells/harvester.spice
.param ipk=0.5m tpz=100u
.include benches/parts/piezo.sp
.include benches/parts/inductor.sp

Cst   vst_n 0     10n
Vist  vst_n vstor 0
.ic v(vst_n)=2.0 v(vstor)=2.0
* The leak: 10 nF x 1.4 V / 50 us, from 30 us to 80 us, then nothing.
Ileak vst_n 0     PWL(0 0 30u 0 30.1u 280u 80u 280u 80.1u 0)

Vpd   pd_s  0     PWL(0 0 30u 0 30.01u 2.0 90u 2.0 90.01u 0)
Rpd   pd_s  pd    1k
Vdu   du_s  0     0
Rdu   du_s  duty  1k
Cpg   pg    0     1p

Xdut  pzp pzn lx1 lx2 vstor 0 pd duty pg harvester

* Bench sample-and-hold of storage at PG's rise (benches/parts/pg_hold.sp): dd is storage above its
* level when PG and CUT rose after 100 us.
.include benches/parts/pg_hold.sp
Xpgh  pg    xdut.xcore.cut vstor dd pg_hold tgo=100u

.control
set num_threads=1
save v(vstor) v(pg) v(xdut.xcore.cut) v(xdut.xcore.ghs) v(xdut.xcore.vrect) v(dd)
stop when v(dd) > 0.055
tran 5n 420u 0 20n uic
meas tran vstor_min_v min v(vstor) from=30u to=100u
let pgv = v(pg)
meas tran pg_at_min_v find pgv at=99u
let cut = v(xdut.xcore.cut)
let ghs = v(xdut.xcore.ghs)
let vrect = v(xdut.xcore.vrect)
write restart.raw v(vstor) v(pg) cut ghs vrect
.endc
.end
