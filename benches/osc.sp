osc: oscillator block with the bias block on transistors (schematic), storage held at 1.5, 2.0 and 3.0 V
* Bench of cells/osc.spice. IBO comes from the real bias block (cells/bias.spice, PD low through
* 1 kOhm; its other output IBP ends in a diode-connected NMOS as in their receivers). Storage is
* 10 nF fed through 1 Ohm: it rises to 2.0 V in 2 us, ramps to 1.5 V over 27-29 us and to 3.0 V over
* 48-52 us (storage moves far slower in use; the ramps leave the bias lines time to follow).
* EN (through 1 kOhm, 10 ns edge) rises at 10 us, after the bias has settled; DUTY (through 1 kOhm,
* 10 ns edges) is high from 18.5 us to 39 us and from 61.5 us. EN and DUTY swing with storage.
* CLK is loaded as drv loads it: two minimum inverters and 5 fF of wire (about 20 fF).
* Figures, each over four whole periods that start 2.5 us or more after the last change:
*   f_mhz_*, duty_pct_* (CLK-low share of the period, 1 - mean(CLK)/storage: edges are ~2 ns), the same with _d30 for DUTY high;
*   t_first_ns (EN 50 % to the first CLK falling edge), first_low_ns (the first CLK low) beside
*   low_ns_2v0 (a steady one); i_osc_ua at 2.0 V: mean current of the osc storage pin over the four
*   periods of the 2.0 V, 20 % window.
.include cells/osc.spice
.include cells/bias.spice

* storage
Vhold vhold 0     PWL(0 0 2u 2.0 27u 2.0 29u 1.5 48u 1.5 52u 3.0)
Rhold vhold vstor 1
Cst   vstor 0     10n
Viosc vstor vs_osc 0                 ; ammeter: storage current of osc alone

* bias, PD low through 1 kOhm
Vpd   pd_s  0     0
Rpd   pd_s  pd    1k
Xbias vstor 0 pd pdh ibo ibp vref rdy bias
Xibp  ibp ibp 0 0 sg13_hv_nmos w=1u l=2u

* EN and DUTY through 1 kOhm, 10 ns edges, full swing with storage
Ven   en_s  0     PWL(0 0 10u 0 10.01u 2.0 27u 2.0 29u 1.5 48u 1.5 52u 3.0)
Ren   en_s  en    1k
Vdu   du_s  0     PWL(0 0 18.5u 0 18.51u 2.0 27u 2.0 29u 1.5 39u 1.5 39.01u 0 61.5u 0 61.51u 3.0)
Rdu   du_s  duty  1k

Xosc  vs_osc 0 ibo en duty clk osc

* CLK load: two minimum drv inputs and wire
XL1p  clb1 clk vstor vstor sg13_hv_pmos w=1u l=0.4u
XL1n  clb1 clk 0     0     sg13_hv_nmos w=0.5u l=0.45u
XL2p  clb2 clk vstor vstor sg13_hv_pmos w=1u l=0.4u
XL2n  clb2 clk 0     0     sg13_hv_nmos w=0.5u l=0.45u
Cwclk clk  0   5f

.control
set num_threads=1
save v(clk) v(vstor) v(en) i(viosc)
tran 0.5n 72u 0 1n
* EN rising and the first CLK low (storage 2.0 V)
meas tran ten_s when v(en)=1.0 rise=1
meas tran tfa_s when v(clk)=1.0 fall=1 td=9u
meas tran tra_s when v(clk)=1.0 rise=1 td=9u
let t_first_ns = (tfa_s-ten_s)*1e9
let first_low_ns = (tra_s-tfa_s)*1e9
echo "t_first_ns = $&t_first_ns"
echo "first_low_ns = $&first_low_ns"
* windows: 2.0 V 20 %, 2.0 V 30 %, 1.5 V 30 %, 1.5 V 20 %, 3.0 V 20 %, 3.0 V 30 %
meas tran t1a_s when v(clk)=1.0 fall=1 td=13u
meas tran t1b_s when v(clk)=1.0 fall=5 td=13u
meas tran t1r_s when v(clk)=1.0 rise=1 from=t1a_s
meas tran ck1_v avg v(clk) from=t1a_s to=t1b_s
meas tran vs1_v avg v(vstor) from=t1a_s to=t1b_s
meas tran i1_a avg i(viosc) from=t1a_s to=t1b_s
let f_mhz_2v0 = 4e-6/(t1b_s-t1a_s)
let duty_pct_2v0 = 100*(1-ck1_v/vs1_v)
let low_ns_2v0 = (t1r_s-t1a_s)*1e9
let i_osc_ua = i1_a*1e6
echo "low_ns_2v0 = $&low_ns_2v0"
echo "f_mhz_2v0 = $&f_mhz_2v0"
echo "duty_pct_2v0 = $&duty_pct_2v0"
echo "i_osc_ua = $&i_osc_ua"
meas tran t2a_s when v(clk)=1.0 fall=1 td=21u
meas tran t2b_s when v(clk)=1.0 fall=5 td=21u
meas tran ck2_v avg v(clk) from=t2a_s to=t2b_s
meas tran vs2_v avg v(vstor) from=t2a_s to=t2b_s
let f_mhz_2v0_d30 = 4e-6/(t2b_s-t2a_s)
let duty_pct_2v0_d30 = 100*(1-ck2_v/vs2_v)
echo "f_mhz_2v0_d30 = $&f_mhz_2v0_d30"
echo "duty_pct_2v0_d30 = $&duty_pct_2v0_d30"
meas tran t3a_s when v(clk)=0.75 fall=1 td=32u
meas tran t3b_s when v(clk)=0.75 fall=5 td=32u
meas tran ck3_v avg v(clk) from=t3a_s to=t3b_s
meas tran vs3_v avg v(vstor) from=t3a_s to=t3b_s
let f_mhz_1v5_d30 = 4e-6/(t3b_s-t3a_s)
let duty_pct_1v5_d30 = 100*(1-ck3_v/vs3_v)
echo "f_mhz_1v5_d30 = $&f_mhz_1v5_d30"
echo "duty_pct_1v5_d30 = $&duty_pct_1v5_d30"
meas tran t4a_s when v(clk)=0.75 fall=1 td=42u
meas tran t4b_s when v(clk)=0.75 fall=5 td=42u
meas tran ck4_v avg v(clk) from=t4a_s to=t4b_s
meas tran vs4_v avg v(vstor) from=t4a_s to=t4b_s
let f_mhz_1v5 = 4e-6/(t4b_s-t4a_s)
let duty_pct_1v5 = 100*(1-ck4_v/vs4_v)
echo "f_mhz_1v5 = $&f_mhz_1v5"
echo "duty_pct_1v5 = $&duty_pct_1v5"
meas tran t5a_s when v(clk)=1.5 fall=1 td=55.5u
meas tran t5b_s when v(clk)=1.5 fall=5 td=55.5u
meas tran ck5_v avg v(clk) from=t5a_s to=t5b_s
meas tran vs5_v avg v(vstor) from=t5a_s to=t5b_s
let f_mhz_3v0 = 4e-6/(t5b_s-t5a_s)
let duty_pct_3v0 = 100*(1-ck5_v/vs5_v)
echo "f_mhz_3v0 = $&f_mhz_3v0"
echo "duty_pct_3v0 = $&duty_pct_3v0"
meas tran t6a_s when v(clk)=1.5 fall=1 td=64.5u
meas tran t6b_s when v(clk)=1.5 fall=5 td=64.5u
meas tran ck6_v avg v(clk) from=t6a_s to=t6b_s
meas tran vs6_v avg v(vstor) from=t6a_s to=t6b_s
let f_mhz_3v0_d30 = 4e-6/(t6b_s-t6a_s)
let duty_pct_3v0_d30 = 100*(1-ck6_v/vs6_v)
echo "f_mhz_3v0_d30 = $&f_mhz_3v0_d30"
echo "duty_pct_3v0_d30 = $&duty_pct_3v0_d30"
.endc
.end
