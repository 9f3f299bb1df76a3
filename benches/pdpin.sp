pdpin: bias block on transistors (schematic), the PD pin left open and the PD pull-down current
* Case 1 (open pin): storage held at the corner's level {vdd}; the PD pin is open, with 10 pF to VSS
* and 1 nA injected into it from storage (a leaky board). The keeper (an NMOS gated by the inverted pin)
* must hold the pin far below the input inverter's threshold where the off-state leaker alone cannot
* (slow_cold: its subthreshold current is far below a pA). Printed after 300 us: pd_open_v, pdh_open_v.
* Case 2 (pull-down current): a second bias block, storage at {vdd}, its PD pin driven to 3.0 V
* through 1 kOhm with a 10 ns edge; i_pdpull_na is the mean current into the pin over the last
* 100 us (leaker, keeper off, gate leakage). fast_hot (storage also at 3.0 V) is the binding corner.
.include cells/bias.spice
* ngspice stalled ('timestep too small', reported at the PNP of bias) on some comparator and latch
* edges with the default charge tolerance; a tighter one lets every run of this deck finish.
.options chgtol=1e-16

Vhold vhold 0     PWL(0 0 5u {vdd})
Rhold vhold vstor 1
Cst   vstor 0     10n

* case 1: open pin
Cpin  pd1   0     10p
Ileak vstor pd1   1n
Xb1   vstor 0 pd1 pdh1 ibo1 ibp1 vref1 rdy1 bias
Xro1  ibo1 ibo1 0 0 sg13_hv_nmos w=1u l=2u
Xrp1  ibp1 ibp1 0 0 sg13_hv_nmos w=1u l=2u

* case 2: pin driven to 3.0 V through 1 kOhm
Vpd2  pd2_s 0     PWL(0 0 10u 0 10.01u 3.0)
Vipd  pd2_s pd2_m 0
Rpd2  pd2_m pd2   1k
Xb2   vstor 0 pd2 pdh2 ibo2 ibp2 vref2 rdy2 bias
Xro2  ibo2 ibo2 0 0 sg13_hv_nmos w=1u l=2u
Xrp2  ibp2 ibp2 0 0 sg13_hv_nmos w=1u l=2u

.control
set num_threads=1
save v(pd1) v(pdh1) i(vipd)
tran 0.2u 300u 0 1u uic
meas tran pd_open_v find v(pd1) at=299u
meas tran pdh_open_v find v(pdh1) at=299u
meas tran pd_open_max_v max v(pd1) from=10u to=300u
meas tran ipull_a avg i(vipd) from=200u to=300u
let i_pdpull_na = ipull_a*1e9
echo "i_pdpull_na = $&i_pdpull_na"
.endc
.end
