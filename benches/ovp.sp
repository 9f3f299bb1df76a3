ovp: whole harvester on transistors (schematic), unloaded storage from 2.9 V with the piezo running
* Design review R1 and the switches' ratings: storage (10 nF, unloaded) starts at 2.9 V and the macro
* powers up into it; the converter charges it until the over-voltage comparator stops switching.
* Prints vstor_max_v (<= 3.3 V), and the largest voltage across each power device's terminals
* (vmax_* in V) while storage climbs to the OV level and for 55 us after the stop, while the piezo
* floats up to its 2.41 V peak (design review R16): the kit rates sg13_hv at 3.3 V.
* The run ends 55 us after OV rises (ngspice's `stop`: OV past 1.5 V with storage past 3.0 V), more
* than half a piezo period, in which nothing switches. The deck fails the run (an ngspice
* error line) when OV never rises within 300 us, or when storage's highest point lies in the last
* 2 us (still rising).
.include cells/harvester.spice
.param ipk=0.5m tpz=0
.include benches/parts/piezo.sp
.include benches/parts/inductor.sp

Cst   vst_n 0     10n
Vist  vst_n vstor 0
.ic v(vst_n)=2.9 v(vstor)=2.9

Vpd   pd_s  0     0
Rpd   pd_s  pd    1k
Vdu   du_s  0     0
Rdu   du_s  duty  1k
Cpg   pg    0     1p

Xdut  pzp pzn lx1 lx2 vstor 0 pd duty pg harvester

.control
set num_threads=1
save v(vstor) v(xdut.xcore.ov) v(lx1) v(lx2) v(pzp) v(pzn) v(xdut.xcore.vrect) v(xdut.xcore.ghs) v(xdut.xcore.gls1) v(xdut.xcore.gls2) v(xdut.xcore.vhi)
save v(xdut.xcore.gdm) v(xdut.xcore.xps.ls2m) v(xdut.xcore.xps.dmb) v(xdut.xcore.xps.dmr)
stop when v(xdut.xcore.ov) > 1.5 when v(vstor) > 3.0
tran 5n 300u 0 10n uic
if time[length(time)-1] < 299.9e-6
  let tend = time[length(time)-1] + 55e-6
  delete all
  stop when time > $&tend
  resume
else
  echo "Error: ovp: the over-voltage comparator never stopped the converter in 300 us"
end
meas tran vstor_max_v max v(vstor)
meas tran t_vstor_max_s max_at v(vstor)
let t_last = time[length(time)-1]
if t_vstor_max_s > t_last - 2e-6
  echo "Error: ovp: storage still rises at the end of the run (its highest point is in the last 2 us)"
end
let vrect = v(xdut.xcore.vrect)
meas tran vmax_lx2_v max v(lx2)
let d_zcs = v(vstor) - v(lx2)
meas tran vmax_zcs_rev_v max d_zcs
let d_hs = vrect - v(lx1)
meas tran vmax_hs_v max d_hs
meas tran vmax_lx1_v max v(lx1)
let d_ghs = v(xdut.xcore.vhi) - v(xdut.xcore.ghs)
meas tran vmax_hs_gate_v max d_ghs
meas tran vmax_vrect_v max vrect
* Per pair of terminals (gate-source, gate-drain, drain-source; design review R24), largest over the
* run: LS1 (drain LX1, gate GLS1, source VSS), LS2 (upper: drain LX2, gate storage, source LS2M;
* lower: gate GLS2, source VSS), the damper (cascode: drain LX2, gate storage, source DMB; switch:
* gate GDM, source DMR)
let gls1 = v(xdut.xcore.gls1)
let gls2 = v(xdut.xcore.gls2)
let gdm = v(xdut.xcore.gdm)
let ls2m = v(xdut.xcore.xps.ls2m)
let dmb = v(xdut.xcore.xps.dmb)
let dmr = v(xdut.xcore.xps.dmr)
let p_ls1 = abs(gls1)
let q_ls1 = abs(v(lx1) - gls1)
let r_ls1 = abs(v(lx1))
meas tran m_ls1a max p_ls1
meas tran m_ls1b max q_ls1
meas tran m_ls1c max r_ls1
let pl = vector(3)
let pl[0] = m_ls1a
let pl[1] = m_ls1b
let pl[2] = m_ls1c
let vpair_ls1_v = vecmax(pl)
let p_ls2 = abs(v(vstor) - ls2m)
let q_ls2 = abs(v(lx2) - v(vstor))
let r_ls2 = abs(v(lx2) - ls2m)
let s_ls2 = abs(gls2)
let t_ls2 = abs(ls2m - gls2)
let u_ls2 = abs(ls2m)
meas tran m_ls2a max p_ls2
meas tran m_ls2b max q_ls2
meas tran m_ls2c max r_ls2
meas tran m_ls2d max s_ls2
meas tran m_ls2e max t_ls2
meas tran m_ls2f max u_ls2
let pm = vector(6)
let pm[0] = m_ls2a
let pm[1] = m_ls2b
let pm[2] = m_ls2c
let pm[3] = m_ls2d
let pm[4] = m_ls2e
let pm[5] = m_ls2f
let vpair_ls2_v = vecmax(pm)
let p_dm = abs(v(vstor) - dmb)
let q_dm = abs(v(lx2) - dmb)
let r_dm = abs(gdm - dmr)
let s_dm = abs(gdm - dmb)
let t_dm = abs(dmb - dmr)
meas tran m_dma max p_dm
meas tran m_dmb max q_dm
meas tran m_dmc max r_dm
meas tran m_dmd max s_dm
meas tran m_dme max t_dm
let pd = vector(5)
let pd[0] = m_dma
let pd[1] = m_dmb
let pd[2] = m_dmc
let pd[3] = m_dmd
let pd[4] = m_dme
let vpair_damper_v = vecmax(pd)
echo "vpair_ls1_v = $&vpair_ls1_v"
echo "vpair_ls2_v = $&vpair_ls2_v"
echo "vpair_damper_v = $&vpair_damper_v"
.endc
.end
