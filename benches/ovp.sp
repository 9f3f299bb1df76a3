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
.endc
.end
