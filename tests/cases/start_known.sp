known-answer case for scripts/post_start.tcl (no kit devices; not the IP)
* Generator of start_known.raw, run by tests/test_measure.tcl in build/tests. Storage ramps 0 to
* 2.0 V over 200 us. PG glitches high from 50 to 80 us, then rises for good at 150 us (storage then
* 1.5 V); CUT rises for good at 160 us; the high side's gate (VRECT 1.5 V) first pulses at 170 us.
* t_start_us = 160, vstor_at_pg_v = 1.5. The copy start_never.raw has no high-side pulse: it must fail.
* The copies start_flat.raw and start_rise60.raw have storage that stops rising 30 mV and 60 mV above
* its level when PG and CUT are both high, 1.6 V at 160 us (design review R23: a start is proved by
* 50 mV): the first must fail, the second gives t_start_us = 160, vstor_at_pg_v = 1.5 and
* vstor_rise_v = 0.060.
Vst vstor 0 PWL(0 0 200u 2.0 300u 2.0)
Vpg pg 0 PWL(0 0 50u 0 50.01u 2 80u 2 80.01u 0 150u 0 150.01u 2 300u 2)
Vcut cut 0 PWL(0 0 160u 0 160.01u 2 300u 2)
Vrect vrect 0 1.5
Vghs ghs 0 PULSE(1.5 0 170u 2n 2n 200n 1u)
Vs30 s30 0 PWL(0 0 160u 1.6 163u 1.63 300u 1.63)
Vs60 s60 0 PWL(0 0 160u 1.6 166u 1.66 300u 1.66)
.control
tran 20n 300u 0 20n
write start_known.raw v(vstor) v(pg) v(cut) v(ghs) v(vrect)
let vkeep = v(vstor)
let vstor = v(s30)
write start_flat.raw vstor v(pg) v(cut) v(ghs) v(vrect)
let vstor = v(s60)
write start_rise60.raw vstor v(pg) v(cut) v(ghs) v(vrect)
let vstor = vkeep
let ghs = v(vrect)
write start_never.raw v(vstor) v(pg) v(cut) v(vrect) ghs
.endc
.end
