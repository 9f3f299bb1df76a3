pdown: whole harvester on transistors (schematic), power-down current from storage held at 3.0 V
* Row pd_current (scripts/post_pdown.tcl): the macro's core (harvester_core, the very connectivity
* of the macro) with each block's storage pin on an ammeter of its own, storage held at 3.0 V
* through 1 Ohm beside 10 nF, the piezo idle (its 3.3 nF on the pins), DUTY low through 1 kOhm, PG
* loaded with 1 pF. PD is driven from a storage-domain source through 1 kOhm, in two sequences,
* one transient each:
*   up   PD high from power-up (its host follows storage up in 5 us);
*   run  PD low from power-up, raised at 25 us with a 10 ns edge, after the macro has run up (EN
*        high by 15 us at the latest, the oscillator switching: post_pdown.tcl fails the run if not).
* i_pd_na is the worse of the two sequences' largest 100 us mean of all the macro draws (storage plus
* the PD pin, whose pull-down the same supply feeds), over windows that step by 50 us from 50 us to
* 5.05 ms after PD's rise. Each sequence's worst window and each block's share in it are printed.
* A node that only a bias current defines while running and floats in power-down drifts over
* milliseconds and can take a gate through its threshold: hence the 5 ms.
.include cells/harvester.spice
.param ipk=0 tpz=0
.include benches/parts/piezo.sp
.include benches/parts/inductor.sp

* PD's source: 0 V to pa at ta, to 3.0 V at tb (up: following storage; run: 0 V to 25 us, then a 10 ns edge)
.param ta=2.5u pa=1.5 tb=5u

Vhold vhold 0     PWL(0 0 5u 3.0)
Rhold vhold vst_n 1
Cst   vst_n 0     10n
Vist  vst_n vstor 0
Vi_ps   vstor s_ps   0
Vi_drv  vstor s_drv  0
Vi_osc  vstor s_osc  0
Vi_bias vstor s_bias 0
Vi_pg   vstor s_pg   0
Vi_dp   vstor s_dp   0

Vpd   pd_s  0     PWL(0 0 {ta} {pa} {tb} 3.0)
Rpd   pd_s  pd    1k
Vdu   du_s  0     0
Rdu   du_s  duty  1k
Cpg   pg    0     1p

Xdut  pzp pzn lx1 lx2 s_ps s_drv s_osc s_bias s_pg s_dp 0 pd duty pg harvester_core

.control
set num_threads=1
* sequence up
save i(vist) i(vpd) i(vi_ps) i(vi_drv) i(vi_osc) i(vi_bias) i(vi_pg) i(vi_dp) v(pd) v(vstor) v(xdut.en) v(xdut.clk)
tran 10n 5.06m 0 1u uic
let en = v(xdut.en)
let clk = v(xdut.clk)
write pdown_up.raw i(vist) i(vpd) i(vi_ps) i(vi_drv) i(vi_osc) i(vi_bias) i(vi_pg) i(vi_dp) v(pd) v(vstor) en clk
* sequence run
alterparam ta=25u
alterparam pa=0
alterparam tb=25.01u
reset
save i(vist) i(vpd) i(vi_ps) i(vi_drv) i(vi_osc) i(vi_bias) i(vi_pg) i(vi_dp) v(pd) v(vstor) v(xdut.en) v(xdut.clk)
tran 10n 5.08m 0 1u uic
let en = v(xdut.en)
let clk = v(xdut.clk)
write pdown_run.raw i(vist) i(vpd) i(vi_ps) i(vi_drv) i(vi_osc) i(vi_bias) i(vi_pg) i(vi_dp) v(pd) v(vstor) en clk
.endc
.end
