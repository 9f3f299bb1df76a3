ctrl: whole harvester on transistors (schematic), control current from storage held at 2.0 V, piezo idle
* Row ctrl_current (scripts/post_ctrl.tcl): the macro's core (harvester_core, the very connectivity of
* the macro) with each block's storage pin on an ammeter of its own (design review R10), storage held
* at 2.0 V, PD low, the piezo idle but on the pins, switching. i_ctrl_ua is the sum of the blocks'
* means over the last 20 whole switching periods of a 40 us run; each block's share is printed too.
.include cells/harvester.spice
.param ipk=0 tpz=0
.include benches/parts/piezo.sp
.include benches/parts/inductor.sp

Vhold vhold 0     PWL(0 0 5u 2.0)
Rhold vhold vstor 1
Cst   vstor 0     10n
Vi_ps   vstor s_ps   0
Vi_drv  vstor s_drv  0
Vi_osc  vstor s_osc  0
Vi_bias vstor s_bias 0
Vi_pg   vstor s_pg   0
Vi_dp   vstor s_dp   0

Vpd   pd_s  0     0
Rpd   pd_s  pd    1k
Vdu   du_s  0     0
Rdu   du_s  duty  1k
Cpg   pg    0     1p

Xdut  pzp pzn lx1 lx2 s_ps s_drv s_osc s_bias s_pg s_dp 0 pd duty pg harvester_core

.control
set num_threads=1
save v(vstor) v(xdut.gls2) i(vi_ps) i(vi_drv) i(vi_osc) i(vi_bias) i(vi_pg) i(vi_dp)
tran 2n 40u 0 5n uic
let gls2 = v(xdut.gls2)
write ctrl.raw v(vstor) gls2 i(vi_ps) i(vi_drv) i(vi_osc) i(vi_bias) i(vi_pg) i(vi_dp)
.endc
.end
