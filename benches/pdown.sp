pdown: whole harvester on transistors (schematic), power-down current from storage held at 3.0 V
* Row pd_current: storage held at 3.0 V, PD high (its host follows storage, through 1 kOhm), piezo
* idle. i_pd_na is the mean over the last 50 us of a 100 us run of all the macro draws: from storage
* and through the PD pin (whose pull-down the same supply feeds).
.include cells/harvester.spice
.param ipk=0 tpz=0
.include benches/parts/piezo.sp
.include benches/parts/inductor.sp

Vhold vhold 0     PWL(0 0 5u 3.0)
Rhold vhold vst_n 1
Cst   vst_n 0     10n
Vist  vst_n vstor 0

Vpd   pd_s  0     PWL(0 0 5u 3.0)
Rpd   pd_s  pd    1k
Vdu   du_s  0     0
Rdu   du_s  duty  1k
Cpg   pg    0     1p

Xdut  pzp pzn lx1 lx2 vstor 0 pd duty pg harvester

.control
set num_threads=1
save i(vist) i(vpd)
tran 10n 100u 0 100n uic
let idraw = i(vist) - i(vpd)
meas tran ipd avg idraw from=50u to=100u
let i_pd_na = ipd * 1e9
echo "i_pd_na = $&i_pd_na"
.endc
.end
