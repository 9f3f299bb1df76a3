known-answer case for scripts/post_wake.tcl (no kit devices; not the IP)
* Generator of wake_known.raw, run by tests/test_measure.tcl in build/tests. Storage 2.0 V; PD falls
* from 2.0 V at 20 us (10 ns edge, 50 % at 20.005 us). The charge switch's gate then pulses: at 22 us
* to 1.5 V only (not full swing), at 23 us full but 100 ns long (short), at 24 us full and 200 ns
* long (the first that counts), then 200 ns every 1 us. t_wake_us = 24.2 - 20.005 = 4.195.
Vst vstor 0 2.0
Vpd pd 0 PWL(0 2 20u 2 20.01u 0)
Vg1 g1 0 PWL(0 0 22u 0 22.002u 1.5 22.2u 1.5 22.202u 0 23u 0 23.002u 2 23.1u 2 23.102u 0)
Vg2 g2 0 PULSE(0 2 24u 2n 2n 198n 1u)
.control
tran 2n 35u 0 2n
let gls2 = v(g1) + v(g2)
write wake_known.raw v(vstor) v(pd) gls2
.endc
.end
