rin_span: whole harvester on transistors (schematic), storage held at 1.5, 2.0 and 3.0 V, DUTY low (20 %)
* Row rin_span: Rin over one whole piezo period at each storage level (scripts/post_span.tcl), and
* shift_pct = 100 (max - min) / min. Three runs of the harvest bench in one deck.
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
save v(pzp) v(pzn) i(vipz) v(vstor) i(vist) v(xdut.xcore.ghs) v(xdut.xcore.vrect) v(xdut.xcore.gls1)
alterparam vst=1.5
reset
tran 2n 150u 0 10n uic
let ghs = v(xdut.xcore.ghs)
let vrect = v(xdut.xcore.vrect)
let gls1 = v(xdut.xcore.gls1)
write rin_1v5.raw v(pzp) v(pzn) i(vipz) v(vstor) i(vist) ghs vrect gls1
destroy all
alterparam vst=2.0
reset
tran 2n 150u 0 10n uic
let ghs = v(xdut.xcore.ghs)
let vrect = v(xdut.xcore.vrect)
let gls1 = v(xdut.xcore.gls1)
write rin_2v0.raw v(pzp) v(pzn) i(vipz) v(vstor) i(vist) ghs vrect gls1
destroy all
alterparam vst=3.0
reset
tran 2n 150u 0 10n uic
let ghs = v(xdut.xcore.ghs)
let vrect = v(xdut.xcore.vrect)
let gls1 = v(xdut.xcore.gls1)
write rin_3v0.raw v(pzp) v(pzn) i(vipz) v(vstor) i(vist) ghs vrect gls1
destroy all
.endc
.end
