wakeup: whole harvester on transistors (schematic), power-down released with storage held at the corner's level
* Row wake (scripts/post_wake.tcl): t_wake_us, from PD's falling 50 % point to the end of the first
* charge-switch gate pulse of full swing and at least 90 % of the steady on-time. Storage rises to
* {vdd} in 5 us with PD high (the host follows storage); PD falls at 20 us with a 10 ns edge, through
* 1 kOhm. The piezo is idle (its 3.3 nF still on the pins).
* The run ends 8 us after the first gate pulse of full swing rises (6-9 more pulses at 0.83-1.2 MHz,
* whose last five give post_wake.tcl the steady on-time), else at 35 us: ngspice's `stop` halts the
* transient once PD is released to read storage, then at that pulse, then 8 us on. post_wake.tcl
* fails the run when no pulse reaches full swing and 90 % of the steady on-time, or too few follow.
.include cells/harvester.spice
.param ipk=0 tpz=0
.include benches/parts/piezo.sp
.include benches/parts/inductor.sp

Vhold vhold 0     PWL(0 0 5u {vdd})
Rhold vhold vst_n 1
Cst   vst_n 0     10n
Vist  vst_n vstor 0

Vpd   pd_s  0     PWL(0 0 5u {vdd} 20u {vdd} 20.01u 0)
Rpd   pd_s  pd    1k
Vdu   du_s  0     0
Rdu   du_s  duty  1k
Cpg   pg    0     1p

Xdut  pzp pzn lx1 lx2 vstor 0 pd duty pg harvester

.control
set num_threads=1
save v(vstor) v(pd) v(xdut.xcore.gls2)
stop when time > 20.5u
tran 2n 35u 0 5n uic
* PD released: full swing is 90 % of storage; stop at the first gate pulse that reaches it
let vfull = 0.9 * v(vstor)[length(time)-1]
delete all
stop when v(xdut.xcore.gls2) > $&vfull
resume
* then 8 us more (or to 35 us)
if time[length(time)-1] < 34.9e-6
  let tend = time[length(time)-1] + 8e-6
  delete all
  stop when time > $&tend
  resume
end
let gls2 = v(xdut.xcore.gls2)
write wakeup.raw v(vstor) v(pd) gls2
.endc
.end
