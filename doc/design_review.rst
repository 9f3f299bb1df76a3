Second design review: cases that held for the plan
===================================================

Four cases were raised against the plan by reading it. Each was checked by the shortest simulation
that would show it; the ones below held for the plan as written. The design's answer and the row or
bench that now watches each are given with it. Figures name the run that made them; runs marked
"exploratory" were hand runs of the blocks and are not part of CI.

1. Storage that runs down in power-down leaves PG latched high
--------------------------------------------------------------

The plan kept PG's state through power-down in a CMOS latch on storage, and let the reference
re-decide it after power-down. If storage leaks down to about 0.6 V in power-down, the reference
cannot run there (it starts at 0.83 V tt, 1.12 V slow_cold, 0.68 V fast_hot on a storage ramp: bench
pgood), so nothing re-decides PG; the latch still holds "high", the direct path stays cut, and the
macro never charges storage again. The plan had no part that could clear the latch without the
reference, so the case holds by construction.

Answer: pgood has a storage-low detector that needs no bias (a PMOS diode, an NMOS diode and 1 MOhm
against a 2 MOhm pull-up), on while PD and RDY are low. Below about Vtp + Vtn it clears the PG and OV
latches: 1.09 V tt, 1.35 V slow_cold, 0.83 V fast_hot (bench pgood, figure clr_level_v), each above
the reference's own minimum supply and below 1.5 V. The whole-circuit bench restart (storage 2.0 V,
PG high, PD high, storage leaks to 0.6 V, PD released, piezo returns) carries the row restart,
t_start_us <= 300.

2. The high side's well on VHI starves it at 30 % duty and high storage
-----------------------------------------------------------------------

With DUTY high the piezo peaks near 1.0 V, so the high side's gate drive is at most 1.0 V. A well on
VHI = max(VRECT, VSTOR) = 3.0 V adds 2 V of reverse body bias. Exploratory run (the 1200 um high
side, VRECT 1.01 V, gate at VSS, 50 mV across it): at ss -40 C it conducts 27 Ohm with its well on
VRECT and is off (about 4e8 Ohm) with its well on 3.0 V; at tt with the well on 1.5 V it is 44 Ohm
against 19 Ohm. So Rin at 30 % would follow storage, as the case said.

Answer: the high side's well is on VRECT (cells/pstage.spice); LX1 does not rise above VRECT in DCM.
Its off level stays at or above VRECT (drv's final HS stage runs on VRECT). The benches
harvest30_1v5, harvest30_2v0 and harvest30_3v0 run the 30 % mode at storage 1.5, 2.0 and 3.0 V, with
rows harvest30_rin_1v5, _2v0, _3v0 (1.54-3.08 kOhm); CI runs harvest30_2v0 at every corner, and
`make sweeps` runs the 1.5 and 3.0 V levels at every corner (sweeps/sweeps.toml).

3. LX2 overstresses the low-side charge switch at the top of the storage range
------------------------------------------------------------------------------

Each cycle LS2 turns off and the inductor lifts LX2 to storage plus the ZCS drop. Bench drv_ontime
(storage 3.0 V) reads LX2 at 3.61 V tt, 3.69 V slow_cold, 3.53 V fast_hot (figure vds_max_ls2_v):
a single sg13_hv device there would sit beyond its 3.3 V rating every cycle.

Answer: LS2 is two NMOS in series, the upper gate on storage. The same bench reads at most 1.67 V
on the upper and 2.40 V on the lower device (rows stress_ls2u, stress_ls2l). The same bench found
what the case did not name: after the ZCS stops, LX2 rings below VSS (to -0.43 to -0.61 V) and the
ZCS's gate-source and the upper LS2's gate-drain then see 3.4-3.6 V at 3.0 V storage (rows stress_zcs,
stress_ls2u_gd); the bench ovp at tt reads storage minus LX2 at 3.746 V up to the OV stop (row
ovp_zcs_stress). The cure is a damper across the inductor (a cascoded nmos switch and 0.2 kOhm of
rppd) closed by an end-of-discharge detector in drv: bench drv_ontime now reads 3.17 V tt, 3.18 V
slow_cold, 3.15 V fast_hot on the ZCS and the upper LS2 (signoff sim runs of the damper's design;
doc/design-notes.md, pstage and drv). Cycles whose LX2 peaks below about 1 V still ring below
-0.3 V (review-R21 on signoff/pending).

4. The off-state pull-down does not hold an open PD pin low in the cold
-----------------------------------------------------------------------

Exploratory operating-point run of the PD pin with 1 nA injected and the off-state leaker alone
(50 um nmos, gate and source on VSS): the leaker never sinks 1 nA below the storage level at
ss -40 C nor at tt (the node runs away upward), and only at 3.7 V at ff 85 C. So an open pin with
board leakage drifts high and reads as power-down, as the case said. DUTY has the same structure.

Answer: each pin has a weak NMOS keeper gated by the inverted pin, on while the pin reads low. Bench
pdpin (PD open, 10 pF, 1 nA injected, 300 us from power-up) holds the pin at 44 uV tt, 56 uV
slow_cold, 34 uV fast_hot (row pd_open); the pull-down with the pin driven to 3.0 V stays at
0.72 nA at fast_hot (row pd_pulldown, limit 20 nA). The DUTY pin's keeper was run by hand only
(open, slow_cold, 1 nA: 56 uV; exploratory).
