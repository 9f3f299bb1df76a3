known-answer case for scripts/post_span.tcl (no kit devices; not the IP)
* Generator of k_1v5.raw, k_2v0.raw and k_3v0.raw, run by tests/test_measure.tcl in build/tests: the
* bench piezo across 4.0, 5.0 and 4.4 kOhm in turn, in place of the macro, with 50 uA delivered into
* storage held at 1.5, 2.0 and 3.0 V. Rin reads 4.0, 5.0, 4.4 kOhm; shift_pct = 100 (5.0-4.0)/4.0 = 25;
* p_net reads 75, 100 and 150 uW.
.param rl=4.0k vst=1.5
Ipz pzn pzp_s SIN(0 0.5m 10k)
Cp pzp_s pzn 3.3n
Vipz pzp_s pzp 0
Rload pzp pzn {rl}
Rgnd pzn 0 1
Vhold vhold 0 {vst}
Rhold vhold vstor_n 1
Vist vstor_n vstor 0
Idel 0 vstor 50u
* Gates as the IP's would be saved (through `let`, so written as v(ghs) and so on): HS's off level
* 0.1 V under VRECT while LS1 is on, so hs_off_margin_v_LEVEL = -0.100 at every level. Only the
* 1.5 V run holds ghs and vrect; every run holds gls1, whose rises mark the switching cycles.
Vrect vrect 0 1.7
Vghs ghs 0 PULSE(1.6 0 0 2n 2n 198n 1u)
Vgls1 gls1n 0 PULSE(0 2 210n 2n 2n 776n 1u)
.control
tran 20n 160u 0 20n
let gls1 = v(gls1n)
write k_1v5.raw v(pzp) v(pzn) i(vipz) v(vstor) i(vist) v(ghs) v(vrect) gls1
destroy all
alterparam rl=5.0k
alterparam vst=2.0
reset
tran 20n 160u 0 20n
let gls1 = v(gls1n)
write k_2v0.raw v(pzp) v(pzn) i(vipz) v(vstor) i(vist) gls1
destroy all
alterparam rl=4.4k
alterparam vst=3.0
reset
tran 20n 160u 0 20n
let gls1 = v(gls1n)
write k_3v0.raw v(pzp) v(pzn) i(vipz) v(vstor) i(vist) gls1
.endc
.end
