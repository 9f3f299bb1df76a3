ovp: whole harvester on transistors (schematic), unloaded storage from 2.9 V with the piezo running
* Design review R1 and the switches' ratings: storage (10 nF, unloaded) starts at 2.9 V and the macro
* powers up into it; the converter charges it until the over-voltage comparator stops switching.
* Prints vstor_max_v (<= 3.3 V) over 300 us, and the largest voltage across each power device's
* terminals (vmax_* in V) while storage climbs to the OV level: the kit rates sg13_hv at 3.3 V.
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
save v(vstor) v(lx1) v(lx2) v(pzp) v(pzn) v(xdut.xcore.vrect) v(xdut.xcore.ghs) v(xdut.xcore.gls1) v(xdut.xcore.gls2) v(xdut.xcore.vhi)
tran 5n 300u 0 10n uic
meas tran vstor_max_v max v(vstor)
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
