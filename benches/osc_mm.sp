osc_mm: oscillator duty at storage 2.0 V, 20 % then 30 %, with the bias block (schematic), for mismatch samples
* The part of benches/osc.sp that device matching moves: the duty is set by the ratio of the Id and
* Ic unit mirrors, so one storage level serves. Storage is 10 nF fed through 1 Ohm and rises to 2.0 V
* in 2 us. EN (through 1 kOhm, 10 ns edge) rises at 5 us, once the bias has settled; DUTY (through
* 1 kOhm, 10 ns edge) rises at 14 us. CLK is loaded as drv loads it (about 20 fF).
* Figures, each over four whole periods that start 2.5 us after the last change: duty_pct_2v0 and
* f_mhz_2v0 (DUTY low), duty_pct_2v0_d30 and f_mhz_2v0_d30 (DUTY high); the duty is the CLK-low
* share of the period, 1 - mean(CLK)/storage, as in benches/osc.sp.
.include cells/osc.spice
.include cells/bias.spice

* storage
Vhold vhold 0     PWL(0 0 2u 2.0)
Rhold vhold vstor 1
Cst   vstor 0     10n

* bias, PD low through 1 kOhm
Vpd   pd_s  0     0
Rpd   pd_s  pd    1k
Xbias vstor 0 pd pdh ibo ibp vref rdy bias
Xibp  ibp ibp 0 0 sg13_hv_nmos w=1u l=2u

* EN and DUTY through 1 kOhm, 10 ns edges
Ven   en_s  0     PWL(0 0 5u 0 5.01u 2.0)
Ren   en_s  en    1k
Vdu   du_s  0     PWL(0 0 14u 0 14.01u 2.0)
Rdu   du_s  duty  1k

Xosc  vstor 0 ibo en duty clk osc

* CLK load: two minimum drv inputs and wire
XL1p  clb1 clk vstor vstor sg13_hv_pmos w=1u l=0.4u
XL1n  clb1 clk 0     0     sg13_hv_nmos w=0.5u l=0.45u
XL2p  clb2 clk vstor vstor sg13_hv_pmos w=1u l=0.4u
XL2n  clb2 clk 0     0     sg13_hv_nmos w=0.5u l=0.45u
Cwclk clk  0   5f

.control
set num_threads=1
save v(clk) v(vstor)
tran 0.5n 23u 0 1n

* window at 20 %
meas tran t1a_s when v(clk)=1.0 fall=1 td=7.5u
meas tran t1b_s when v(clk)=1.0 fall=5 td=7.5u
meas tran ck1_v avg v(clk) from=t1a_s to=t1b_s
meas tran vs1_v avg v(vstor) from=t1a_s to=t1b_s
let f_mhz_2v0 = 4e-6/(t1b_s-t1a_s)
let duty_pct_2v0 = 100*(1-ck1_v/vs1_v)
echo "f_mhz_2v0 = $&f_mhz_2v0"
echo "duty_pct_2v0 = $&duty_pct_2v0"

* window at 30 %
meas tran t2a_s when v(clk)=1.0 fall=1 td=16.5u
meas tran t2b_s when v(clk)=1.0 fall=5 td=16.5u
meas tran ck2_v avg v(clk) from=t2a_s to=t2b_s
meas tran vs2_v avg v(vstor) from=t2a_s to=t2b_s
let f_mhz_2v0_d30 = 4e-6/(t2b_s-t2a_s)
let duty_pct_2v0_d30 = 100*(1-ck2_v/vs2_v)
echo "f_mhz_2v0_d30 = $&f_mhz_2v0_d30"
echo "duty_pct_2v0_d30 = $&duty_pct_2v0_d30"
.endc
.end
