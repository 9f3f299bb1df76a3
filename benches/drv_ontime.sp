drv_ontime: drv with its pstage load, on-time at the switches at storage 1.5, 2.0 and 3.0 V (schematic)
* Three copies of the same circuit run side by side, storage held at 1.5, 2.0 and 3.0 V.
* Each copy: drv loaded by the real pstage, 100 uH with 31.4 Ohm between LX1 and LX2; storage
* from a source through 10 Ohm into 10 nF; VRECT from 1.7 V through 50 Ohm with 1 nF beside it
* (stand-in for the rectified piezo); CLK a 1 MHz pulse, 20 % low (200 ns at 50 %), 2 ns edges,
* swing VSS..storage, through 1 kOhm (stand-in for the osc's output stage); EN high through
* 1 kOhm.
* Levels: a switch is half on at 50 % of its own gate swing (GLS2 at storage/2, GHS at 1.7/2 below
* VRECT); the on-time is the overlap of the HS and LS2 windows so defined. For break-before-make
* a switch counts as conducting from 0.5 V of gate drive (GLS1 > 0.5 V, VRECT - GHS > 0.5 V);
* the dead time is the gap between those, at both edges.
* Fixed storage levels: storage is the variable under test, so {vdd} is not used.
* Timing is read on the period that starts at 3.5 us; currents and charges over the three whole
* periods 1.5-4.5 us (CLK starts at 0.5 us).

.include cells/pstage.spice
.include cells/drv.spice

.subckt drvbench VST VRN GHS GLS1 GLS2 CLKI LX1 LX2 vlev=2.0
* storage: source, 10 Ohm, 10 nF
Vst vsrc 0 {vlev}
Rst vsrc VST 10
Cst VST 0 10n
* drv's supply through an ammeter (the control current of drv alone)
Vidrv VST vdrv 0
* VRECT: 1.7 V through 50 Ohm, 1 nF beside it
Vr vrsrc 0 1.7
Rr vrsrc VRN 50
Cr VRN 0 1n
* CLK: 1 MHz, low 198 ns plus half of each 2 ns edge = 200 ns at 50 %
Vclk clks 0 PULSE({vlev} 0 0.5u 2n 2n 198n 1u)
Rclk clks CLKI 1k
* EN high through 1 kOhm
Ven ens 0 {vlev}
Ren ens en 1k
Xd CLKI en vdrv VRN vhi GHS GLS1 GLS2 0 drv
* ammeters on the three gates (gate charge)
Vg1 GLS1 gls1p 0
Vg2 GLS2 gls2p 0
Vgh GHS ghsp 0
Xp VRN LX1 LX2 VST ghsp gls1p gls2p 0 pstage
L1 LX1 lxm 100u
RL lxm LX2 31.4
.ends drvbench

Xa vsta vra ghsa gls1a gls2a clka lx1a lx2a drvbench vlev=1.5
Xb vstb vrb ghsb gls1b gls2b clkb lx1b lx2b drvbench vlev=2.0
Xc vstc vrc ghsc gls1c gls2c clkc lx1c lx2c drvbench vlev=3.0

.save v(vra) v(ghsa) v(gls1a) v(gls2a) v(clka)
.save v(vrb) v(ghsb) v(gls1b) v(gls2b) v(clkb)
.save v(vstc) v(vrc) v(ghsc) v(gls1c) v(gls2c) v(clkc) v(lx1c) v(lx2c) v(xc.xp.ls2m)
.save i(v.xb.vidrv) i(v.xb.vg1) i(v.xb.vg2) i(v.xb.vgh)

.control
set num_threads=1
tran 1n 4.5u

* ---- timing on the period from 3.5 us, at each storage level ----
let lvl = vector(3)
let lvl[0] = 1.5
let lvl[1] = 2.0
let lvl[2] = 3.0
let ton = vector(3)
let err = vector(3)
let dta = vector(3)
let dtb = vector(3)
let k = 0
foreach c a b c
  let h = lvl[k]/2
  let vhs = v(vr$c) - v(ghs$c)
  meas tran tclkf_s_$c when v(clk$c)=h fall=1 from=3.45u
  meas tran tclkr_s_$c when v(clk$c)=h rise=1 from=3.45u
  meas tran tl2on_s_$c when v(gls2$c)=h rise=1 from=3.45u
  meas tran tl2off_s_$c when v(gls2$c)=h fall=1 from=3.6u
  meas tran thson_s_$c when vhs=0.85 rise=1 from=3.45u
  meas tran thsoff_s_$c when vhs=0.85 fall=1 from=3.6u
  meas tran tl1off_s_$c when v(gls1$c)=0.5 fall=1 from=3.45u
  meas tran tl1on_s_$c when v(gls1$c)=0.5 rise=1 from=3.6u
  meas tran thsc_s_$c when vhs=0.5 rise=1 from=3.45u
  meas tran thsx_s_$c when vhs=0.5 fall=1 from=3.6u
  * overlap of the windows: min(off) - max(on), with min(a,b) = (a+b-|a-b|)/2
  let ton[k] = ( tl2off_s_$c + thsoff_s_$c - abs( tl2off_s_$c - thsoff_s_$c ) )/2 - ( tl2on_s_$c + thson_s_$c + abs( tl2on_s_$c - thson_s_$c ) )/2
  let err[k] = ton[k] - ( tclkr_s_$c - tclkf_s_$c )
  let dta[k] = thsc_s_$c - tl1off_s_$c
  let dtb[k] = tl1on_s_$c - thsx_s_$c
  * least GHS - VRECT while LS1 conducts (GLS1 > 0.5 V), over the period
  let mrg = v(ghs$c) - v(vr$c) + 10*(v(gls1$c) lt 0.5)
  meas tran mrg_v_$c min mrg from=3.5u to=4.5u
  let k = k + 1
end
let ontime_ns_1v5 = ton[0]*1e9
let ontime_ns_2v0 = ton[1]*1e9
let ontime_ns_3v0 = ton[2]*1e9
let ontime_shift_ns = (ton[2] - ton[0])*1e9
let ontime_shift_abs_ns = abs(ontime_shift_ns)
let ontime_err_ns_1v5 = err[0]*1e9
let ontime_err_ns_3v0 = err[2]*1e9
let deadtime_ns = vecmin(dta)*1e9
let dtbmin = vecmin(dtb)*1e9
if dtbmin lt deadtime_ns
  let deadtime_ns = dtbmin
end
let deadtime_on_ns_1v5 = dta[0]*1e9
let deadtime_off_ns_1v5 = dtb[0]*1e9
let deadtime_on_ns_3v0 = dta[2]*1e9
let deadtime_off_ns_3v0 = dtb[2]*1e9
let hs_off_margin_v = mrg_v_a
if mrg_v_b lt hs_off_margin_v
  let hs_off_margin_v = mrg_v_b
end
if mrg_v_c lt hs_off_margin_v
  let hs_off_margin_v = mrg_v_c
end
echo "ontime_ns_1v5 = $&ontime_ns_1v5"
echo "ontime_ns_2v0 = $&ontime_ns_2v0"
echo "ontime_ns_3v0 = $&ontime_ns_3v0"
echo "ontime_shift_ns = $&ontime_shift_ns"
echo "ontime_shift_abs_ns = $&ontime_shift_abs_ns"
echo "ontime_err_ns_1v5 = $&ontime_err_ns_1v5"
echo "ontime_err_ns_3v0 = $&ontime_err_ns_3v0"
echo "deadtime_ns = $&deadtime_ns"
echo "deadtime_on_ns_1v5 = $&deadtime_on_ns_1v5"
echo "deadtime_off_ns_1v5 = $&deadtime_off_ns_1v5"
echo "deadtime_on_ns_3v0 = $&deadtime_on_ns_3v0"
echo "deadtime_off_ns_3v0 = $&deadtime_off_ns_3v0"
echo "hs_off_margin_v = $&hs_off_margin_v"

* ---- storage 2.0 V: current and gate charge over three whole periods ----
meas tran idrv_a avg i(v.xb.vidrv) from=1.5u to=4.5u
let iq1 = (i(v.xb.vg1) + abs(i(v.xb.vg1)))/2
let iq2 = (i(v.xb.vg2) + abs(i(v.xb.vg2)))/2
let iqh = (i(v.xb.vgh) + abs(i(v.xb.vgh)))/2
meas tran q1_c integ iq1 from=1.5u to=4.5u
meas tran q2_c integ iq2 from=1.5u to=4.5u
meas tran qh_c integ iqh from=1.5u to=4.5u
let i_drv_ua = idrv_a*1e6
let qg_pc = (q1_c + q2_c)/3*1e12
let qg_ls1_pc = q1_c/3*1e12
let qg_ls2_pc = q2_c/3*1e12
let qg_hs_vrect_pc = qh_c/3*1e12
echo "i_drv_ua = $&i_drv_ua"
echo "qg_pc = $&qg_pc"
echo "qg_ls1_pc = $&qg_ls1_pc"
echo "qg_ls2_pc = $&qg_ls2_pc"
echo "qg_hs_vrect_pc = $&qg_hs_vrect_pc"

* ---- storage 3.0 V: peak voltages the power devices see, over three periods ----
let vd_ls2 = v(lx2c)
let vd_ls2u = v(lx2c) - v(xc.xp.ls2m)
let vg_ls2u = v(vstc) - v(lx2c)
let vd_ls2l = v(xc.xp.ls2m)
let vd_ls1 = v(lx1c)
let vd_hs = v(vrc) - v(lx1c)
let vd_zcs = v(vstc) - v(lx2c)
meas tran vds_max_ls2_v max vd_ls2 from=1.5u to=4.5u
meas tran vds_max_ls2u_v max vd_ls2u from=1.5u to=4.5u
meas tran vgd_max_ls2u_v max vg_ls2u from=1.5u to=4.5u
meas tran vds_max_ls2l_v max vd_ls2l from=1.5u to=4.5u
meas tran vds_max_ls1_v max vd_ls1 from=1.5u to=4.5u
meas tran vds_max_hs_v max vd_hs from=1.5u to=4.5u
meas tran vds_max_zcs_v max vd_zcs from=1.5u to=4.5u
meas tran lx2_min_v min vd_ls2 from=1.5u to=4.5u
quit
.endc
.end
