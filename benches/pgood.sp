pgood: bias and pgood blocks on transistors (schematic), PG and OV thresholds on slow storage ramps
* Storage is driven through 10 Ohm into 10 nF: 0 V to 2.0 V in 200 us (10 mV/us), held at 2.0 V for
* 30 us, up to 3.4 V at 10 mV/us, then down to 1.0 V at 10 mV/us. PD is held low through 1 kOhm by a
* host at 0 V. The real bias block feeds IBP, VREF, RDY and PDH; IBO ends in a diode-connected
* NMOS as in osc and drv. Loads: PG the 1 pF pin, EN and CUT their wire loads plus an estimate of
* their receivers' gates (osc and drv; the dpath cut driver).
* Figures: pg_rise_v, pg_fall_v, pg_hyst_v, ov_stop_v, ov_resume_v (storage level at each edge);
* i_pgood_ua (pgood's own current from storage on the 2.0 V plateau); pg_early_v (the highest PG while
* RDY has not yet risen on the ramp from 0 V; review R3).
* A second pgood block, alone, with RDY and PDH held low (its storage-low detector on), storage falling
* 2.0 V to 0.5 V at 5 mV/us: clr_level_v, the storage level at which the detector clears the latches.
.include cells/bias.spice
.include cells/pgood.spice
* ngspice stalled ('timestep too small', reported at the PNP of bias) on some comparator and latch
* edges with the default charge tolerance; a tighter one lets every run of this deck finish.
.options chgtol=1e-16

Vramp vr    0     PWL(0 0 200u 2.0 230u 2.0 370u 3.4 610u 1.0)
Rramp vr    vstor 10
Cst   vstor 0     10n

Vpd   pd_s  0     0
Rpd   pd_s  pd    1k

Xbias vstor 0 pd pdh ibo ibp vref rdy bias
Vipg  vstor vs_pg 0
Xpg   vs_pg 0 ibp vref rdy pdh pg ov en cut pgood

Xro   ibo ibo 0 0 sg13_hv_nmos w=1u l=2u
Cpg   pg   0 1p
Cl_en en   0 60f
Cl_cu cut  0 130f
Cw_ibp  ibp  0 15f
Cw_vref vref 0 15f
Cw_rdy  rdy  0 15f
Cw_pdh  pdh  0 40f

* detector level: pgood alone, RDY and PDH low
Vs2   vs2   0     PWL(0 0 20u 2.0 300u 2.0 600u 0.5)
Rr2   rdy2  0     1k
Rp2   pdh2  0     1k
Rv2   vref2 0     1k
Xpg2  vs2 0 ibp2 vref2 rdy2 pdh2 pg2 ov2 en2 cut2 pgood

.control
set num_threads=1
save v(vstor) v(pg) v(ov) v(rdy) i(vipg) v(vs2) v(xpg2.clrb)
tran 0.2u 610u 0 50n uic
let hv = v(vstor)/2
meas tran t_rdy_s when v(rdy)=hv rise=1
meas tran pg_early_v max v(pg) from=0 to=t_rdy_s
meas tran pg_rise_v find v(vstor) when v(pg)=hv rise=1 td=t_rdy_s
meas tran pg_fall_v find v(vstor) when v(pg)=hv fall=1 td=t_rdy_s
meas tran ov_stop_v find v(vstor) when v(ov)=hv rise=1 td=t_rdy_s
meas tran ov_resume_v find v(vstor) when v(ov)=hv fall=1 td=370u
meas tran ipg_a avg i(vipg) from=205u to=228u
let h2 = v(vs2)/2
meas tran clr_level_v find v(vs2) when v(xpg2.clrb)=h2 fall=1 td=300u
let pg_hyst_v = pg_rise_v - pg_fall_v
let i_pgood_ua = ipg_a*1e6
echo "pg_hyst_v = $&pg_hyst_v"
echo "i_pgood_ua = $&i_pgood_ua"
.endc
.end
