known-answer case for scripts/post_ctrl.tcl (no kit devices; not the IP)
* Generator of ctrl_known.raw, run by tests/test_measure.tcl in build/tests. Each block's supply pin
* draws a known current from storage held at 2.0 V: pstage 1.0, drv 2.0 (plus 1 uA during each 200 ns
* gate pulse: 2.2 mean), osc 3.0, bias 0.5, pgood 0.25, dpath 0 uA; i_ctrl_ua = 6.95. The gate runs
* at 1 MHz.
Vst vstor 0 2.0
Vi_ps vstor s_ps 0
Vi_drv vstor s_drv 0
Vi_osc vstor s_osc 0
Vi_bias vstor s_bias 0
Vi_pg vstor s_pg 0
Vi_dp vstor s_dp 0
Ips s_ps 0 1u
Idrv s_drv 0 PULSE(2u 3u 1u 1n 1n 199n 1u)
Iosc s_osc 0 3u
Ibias s_bias 0 0.5u
Ipg s_pg 0 0.25u
Rdp s_dp 0 1T
Vg gls2 0 PULSE(0 2 1u 1n 1n 199n 1u)
.control
tran 2n 40u 0 2n
write ctrl_known.raw v(vstor) v(gls2) i(vi_ps) i(vi_drv) i(vi_osc) i(vi_bias) i(vi_pg) i(vi_dp)
.endc
.end
