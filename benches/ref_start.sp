ref_start: bias block on transistors (schematic), start-up of the self-biased reference on a 100 us storage ramp
* Row ref_start: storage ramps from 0 V to the corner's level {vdd} in 100 us (a source through 10 Ohm
* into 10 nF); PD is held low through 1 kOhm by a host at 0 V. Each bias current ends in a
* diode-connected NMOS as its receiver will; VREF, RDY and PDH carry the wire loads of the top level.
* i_start_ua: the current of the beta multiplier's M1 branch (two PMOS units, 200 nA at tt), 5 us after
* the ramp ends. Also: rdy_t_us (RDY's first rise), vref_v and the block's supply current i_bias_ua
* (receivers included) at the end, from the transient.
.include cells/bias.spice
* ngspice stalled ('timestep too small', reported at the PNP of bias) on some comparator and latch
* edges with the default charge tolerance; a tighter one lets every run of this deck finish.
.options chgtol=1e-16

Vramp vr    0     PWL(0 0 100u {vdd})
Rramp vr    vst_n 10
Cst   vst_n 0     10n
Vib   vst_n vstor 0

Vpd   pd_s  0     0
Rpd   pd_s  pd    1k

Xbias vstor 0 pd pdh ibo ibp vref rdy bias

* receivers: diode-connected NMOS as in osc, drv and pgood
Xro   ibo ibo 0 0 sg13_hv_nmos w=1u l=2u
Xrp   ibp ibp 0 0 sg13_hv_nmos w=1u l=2u
* wire loads of the top level (cells/harvester.spice)
Cw_ibo  ibo  0 25f
Cw_ibp  ibp  0 15f
Cw_vref vref 0 15f
Cw_rdy  rdy  0 15f
Cw_pdh  pdh  0 40f

.control
set num_threads=1
save v(vstor) v(rdy) v(vref) i(vib) @n.xbias.xm1a.nsg13_hv_nmos[ids] @n.xbias.xm1b.nsg13_hv_nmos[ids]
tran 0.1u 120u 0 50n uic
let i1 = @n.xbias.xm1a.nsg13_hv_nmos[ids] + @n.xbias.xm1b.nsg13_hv_nmos[ids]
meas tran i1_a find i1 at=105u
let hv = v(vstor)/2
meas tran t_rdy_s when v(rdy)=hv rise=1
meas tran vref_v find v(vref) at=119u
meas tran ib_a avg i(vib) from=110u to=120u
let i_start_ua = i1_a*1e6
let rdy_t_us = t_rdy_s*1e6
let i_bias_ua = ib_a*1e6
echo "i_start_ua = $&i_start_ua"
echo "rdy_t_us = $&rdy_t_us"
echo "vref_v = $&vref_v"
echo "i_bias_ua = $&i_bias_ua"
.endc
.end
