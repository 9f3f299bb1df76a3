known-answer case for scripts/post_harvest.tcl (no kit devices; not the IP)
* Generator of harvest_known.raw, run by tests/test_measure.tcl in build/tests.
* The bench piezo (0.5 mA peak, 10 kHz, beside 3.3 nF) drives a known 4.7 kOhm resistor in place of
* the macro: Rin must read 4.70 kOhm, and the piezo gives I0^2 R / (2 (1 + (R/Xc)^2)) = 301.3 uW
* (Xc = 1/(2 pi 10 kHz 3.3 nF) = 4823 Ohm). A 50 uA source stands in for the macro's delivery into
* storage held at 2.0 V: p_net = 100.0 uW. The high-side gate is on (low) for 200 ns of each 1 us,
* 20 %, whose complement would read 80 %; from D and T the DCM law 2L/(D^2 T) gives 5.000 kOhm with
* L = 100 uH. Its off level sits 0.1 V under VRECT, so hs_off_margin_v = -0.100. LX2 dips to -0.5 V.
* The ZCS's junction carries 30 uA beside its channel's 2.97 mA, in the same pulses: zcs_well_pct = 1.0.
* As in the IP's harvest benches, the piezo starts at its crest with its capacitor at the steady-state
* voltage, here that of 4.7 kOhm: 0.5 mA 4.7 kOhm / (1 + (w 4.7 kOhm 3.3 nF)^2) = 1.2052 V, so every
* whole period from t = 0 is steady and the scripts' default window (15-115 us) reads the same figures.
Ipz pzn pzp_s SIN(0 0.5m 10k 0 0 90)
Cp pzp_s pzn 3.3n ic=1.2052
Vipz pzp_s pzp 0
Rload pzp pzn 4.7k
Rgnd pzn 0 1
Vhold vhold 0 2.0
Rhold vhold vstor_n 1
Vist vstor_n vstor 0
Idel 0 vstor 50u
Vrect vrect 0 1.7
Vghs ghs 0 PULSE(1.6 0 0 2n 2n 198n 1u)
Vgls1 gls1 0 PULSE(0 2 210n 2n 2n 776n 1u)
Vlx2 lx2 0 PULSE(0 -0.5 300n 10n 10n 50n 1u)
* The ZCS currents come from ammeters, so that their vectors are currents as the IP's device
* currents are (ngspice writes them as i(zcs_ids), i(zcs_isb)).
Izi 0 zi PULSE(0 -2.97m 200n 10n 10n 100n 1u)
Vzi zi 0 0
Izj 0 zj PULSE(0 -30u 200n 10n 10n 100n 1u)
Vzj zj 0 0
.control
tran 1n 160u 0 1n uic
let zcs_ids = i(vzi)
let zcs_isb = i(vzj)
write harvest_known.raw v(pzp) v(pzn) i(vipz) v(vstor) i(vist) v(ghs) v(vrect) v(gls1) v(lx2) zcs_ids zcs_isb
.endc
.end
