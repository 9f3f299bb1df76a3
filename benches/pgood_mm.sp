pgood_mm: PG and OV switching levels on short storage ramps, bias and pgood blocks (schematic), for mismatch samples
* The part of benches/pgood.sp that device matching moves: the four storage levels at which PG and OV
* switch. Storage is driven through 10 Ohm into 10 nF and crosses each level at 10 mV/us, as in
* benches/pgood.sp, but moves at 40-50 mV/us between them: 0 to 1.25 V in 31.25 us, up to 1.47 V at
* 10 mV/us (PG rise), up to 3.0 V at 50 mV/us, up to 3.32 V at 10 mV/us (OV stop), down to 2.94 V at
* 10 mV/us (OV resume), down to 1.28 V at 50 mV/us, down to 1.08 V at 10 mV/us (PG fall). Each slow
* part starts 80 mV or more before the level that it reads. PD is held low through 1 kOhm; loads as in
* benches/pgood.sp.
* Figures: pg_rise_v, pg_fall_v, pg_hyst_v, ov_stop_v, ov_resume_v (storage level at each edge).
.include cells/bias.spice
.include cells/pgood.spice
* ngspice stalled on some comparator and latch edges with the default charge tolerance (benches/pgood.sp)
.options chgtol=1e-16

Vramp vr    0     PWL(0 0 31.25u 1.25 53.25u 1.47 83.85u 3.0 115.85u 3.32 153.85u 2.94 187.05u 1.28 207.05u 1.08)
Rramp vr    vstor 10
Cst   vstor 0     10n

Vpd   pd_s  0     0
Rpd   pd_s  pd    1k

Xbias vstor 0 pd pdh ibo ibp vref rdy bias
Xpg   vstor 0 ibp vref rdy pdh pg ov en cut pgood

Xro   ibo ibo 0 0 sg13_hv_nmos w=1u l=2u
Cpg   pg   0 1p
Cl_en en   0 60f
Cl_cu cut  0 130f
Cw_ibp  ibp  0 15f
Cw_vref vref 0 15f
Cw_rdy  rdy  0 15f
Cw_pdh  pdh  0 40f

.control
set num_threads=1
save v(vstor) v(pg) v(ov) v(rdy)
tran 0.2u 207u 0 50n uic
let hv = v(vstor)/2
meas tran t_rdy_s when v(rdy)=hv rise=1
meas tran pg_rise_v find v(vstor) when v(pg)=hv rise=1 td=t_rdy_s
meas tran pg_fall_v find v(vstor) when v(pg)=hv fall=1 td=t_rdy_s
meas tran ov_stop_v find v(vstor) when v(ov)=hv rise=1 td=t_rdy_s
meas tran ov_resume_v find v(vstor) when v(ov)=hv fall=1 td=115u
let pg_hyst_v = pg_rise_v - pg_fall_v
echo "pg_hyst_v = $&pg_hyst_v"
.endc
.end
