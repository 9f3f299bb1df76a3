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
.control
tran 20n 160u 0 20n
write k_1v5.raw v(pzp) v(pzn) i(vipz) v(vstor) i(vist)
destroy all
alterparam rl=5.0k
alterparam vst=2.0
reset
tran 20n 160u 0 20n
write k_2v0.raw v(pzp) v(pzn) i(vipz) v(vstor) i(vist)
destroy all
alterparam rl=4.4k
alterparam vst=3.0
reset
tran 20n 160u 0 20n
write k_3v0.raw v(pzp) v(pzn) i(vipz) v(vstor) i(vist)
.endc
.end
