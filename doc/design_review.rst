Design review
=============

The findings R1-R24 of the plan's two design reviews, each with the run that shows it, its figure
(tt / slow_cold / fast_hot where three are given) and its status. Every figure is schematic. A
finding that is not fully shown stands on signoff/pending as review-RN. The README's tables hold
the figures of the latest CI run; where a row here says "see the README", its figure is there.

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 25 20

   * - id
     - finding
     - run that shows it
     - figure
     - status
   * - R1
     - Unloaded storage charges past 3.3 V.
     - ovp at every corner (rows ovp, ovp_zcs_stress, ovp_hs_stress); pgood at every corner (ov_stop, ov_resume); pgood_mm, 8 mismatch samples at tt
     - OV stop 3.147 / 3.132 / 3.160 V, resume 3.055 / 3.043 / 3.071 V (signoff sim pgood, 2026-12-24); samples 3.122-3.230 V; ovp: see the README
     - OV stop met, also with mismatch; the ZCS's reverse stress up to the stop is open (ovp_zcs_stress on pending)
   * - R2
     - PG thresholds drift with temperature.
     - pgood at every corner (pg_rise, pg_fall, pg_hyst, pg_early); pgood_mm at tt
     - PG rise 1.364 / 1.357 / 1.370 V, fall 1.190 / 1.181 / 1.196 V (signoff sim pgood, 2026-12-24); samples rise 1.346-1.404 V, fall 1.172-1.220 V
     - fixed: PNP-based flat VREF
   * - R3
     - PG rises before the reference is up.
     - coldstart at every corner (t_start_us counts to PG held, DPATH cut, HS pulsed, storage 50 mV up); coldstart_pdopen at every corner; pgood row pg_early
     - see the README's table (cold_start, coldstart_pdopen, pg_early)
     - met
   * - R4
     - Series resistance and the dead zone raise Rin.
     - harvest at every corner (Rin beside 2L/(D^2 T)); rin_20 with its 8 samples a corner
     - Rin 5.099 / 4.494 / 6.004 kOhm against 2L/(D^2 T) = 4.519 / 3.858 / 5.330 kOhm (CI run of dad0d3b)
     - met with every sample; the 30 % mode is 33 % above its law (README)
   * - R5
     - HS off level from a floating VMAX.
     - harvest (hs_off_2v0), rin_span (hs_off_1v5, hs_off_3v0)
     - 2.0 V: -0.053 / -0.068 / -0.025 V; 1.5 V: -0.063 / -0.211 / -0.039 V; 3.0 V: -0.038 / -0.039 / -0.038 V (CI run of dad0d3b)
     - hs_off_1v5 misses at slow_cold (pending)
   * - R6
     - On-time follows storage.
     - drv_ontime at every corner (row drv_ontime)
     - shift 0.012 / 0.001 / 0.037 ns over storage 1.5-3.0 V (limit 4; CI run of dad0d3b)
     - met
   * - R7
     - Comparator delay is a period term, not a duty term.
     - osc at every corner (osc_duty\*, osc_f\*); osc_mm, 8 mismatch samples at tt
     - duty 19.90-20.25 % and 29.94-30.32 % (CI run of dad0d3b); samples at tt 19.86-20.40 % and 29.76-30.54 %
     - met; comparator delay over the 10 ns budget (osc-comparator-delay on pending)
   * - R8
     - DPATH drops about Vtp.
     - dpath at every corner (dpath_drop); coldstart at slow_cold
     - drop at 200 uA 0.595 / 0.739 / 0.448 V (limit 0.8; CI run of dad0d3b)
     - fixed
   * - R9
     - ZCS well current and the LX2 ring.
     - harvest (zcs_well_pct, lx2_min_v); drv_ontime (drv_lx2_min, stress_zcs)
     - ZCS junction share 0.00079 / 0.00006 / 0.00448 %; LX2 down to -0.363 / -0.501 / -0.267 V over a piezo period (CI run of dad0d3b)
     - weak cycles still ring (review-R21); the guard rings are a layout item (review-R9)
   * - R10
     - Control current over budget.
     - ctrl at tt
     - 8.08 uA (limit 12; CI run of dad0d3b)
     - fixed
   * - R11
     - Wake after PD must re-decide PG.
     - wakeup at every corner (row wake); wakeup at ff 85 C with storage 1.5 V among the crossings (make crossings)
     - corners: see the README's table (wake); 2.235 us at ff 85 C, 1.5 V (make crossings, 2026-12-24)
     - met, the crossing too
   * - R12
     - No bench runs DUTY = 1; open pins mid-rail.
     - harvest30_2v0 at every corner; harvest30_1v5 and _3v0 in make sweeps; pdpin at every corner
     - Rin at 30 %, 2.0 V: 2.822 / 3.078 / 3.038 kOhm (CI run of dad0d3b)
     - met at 2.0 V; 1.5 and 3.0 V not run on these cells (review-R12)
   * - R13
     - rin_20 alone overruns a 30 min CI.
     - .ci/run on a clean clone; run times in the README
     - see the README (CI time)
     - CI within its limit; 3 min a run not met (review-R13)
   * - R14
     - CI judged a thinned copy of the locked rows.
     - .ci/run on a clean clone: signoff run on each configuration whole
     - rin_20's 24 samples, rin_span and every locked row in CI (README, CI time)
     - fixed: signoff/harvester_ci.toml and its generator removed
   * - R15
     - LX2 rings below VSS: 3.4-3.6 V on the ZCS and the upper LS2.
     - drv_ontime (stress_zcs, stress_ls2u_gd, drv_lx2_min); ovp (ovp_zcs_stress); harvest (lx2_min_v)
     - ZCS 3.170 / 3.184 / 3.154 V in drv_ontime; up to the OV stop 3.338 / 3.329 / 3.329 V (CI run of dad0d3b); lx2_min_v: README
     - damper built (doc/design-notes.md, pstage 3-5 and drv); ovp_zcs_stress and weak cycles open (pending)
   * - R16
     - HS over 3.3 V at storage 1.5 V, VRECT 2.41 V, slow_cold.
     - drv_stress at every corner (rows stress_vr_hs, _ls1, _ls2, _zcs, _damper)
     - HS 2.80 / 2.86 / 2.83 V, LS1 3.04 / 3.03 / 3.04 V (signoff sim drv_stress, 2026-12-24); 3.40 V on an earlier driver
     - met
   * - R17
     - EN falling mid on-phase opens every switch at once.
     - drv_en at every corner (rows drv_en_lx1, drv_en_overlap, drv_en_stop)
     - LX1 below -0.3 V after EN's fall at most 0.90 / 0.99 / 1.06 ns against a dead time of 3.78 / 3.75 / 4.07 ns; no HS/LS1 overlap (signoff sim drv_en, 2026-12-24); 68 ns at 1.5 V, tt, before
     - met: an on-phase that EN cuts short ends through the delay line (doc/design-notes.md, drv 17)
   * - R18
     - The first gate pulse after PD release is short.
     - wakeup at every corner
     - first pulse 223 ns against 245 ns at slow_cold (CI run of dad0d3b)
     - open (review-R18); wake met counting the second pulse
   * - R19
     - The scripts refused a run ending a few ulps early, read lx2_min_v past the window, read 010 as octal.
     - tests/test_measure.tcl, known-answer cases tests/cases/exact_known.tcl (make test)
     - each case passes in make test
     - fixed
   * - R20
     - Re-closing LS2 made a switch loop round L and moved Rin 20-50 %.
     - rin_span; drv_ontime
     - rin_span 8.03 / 6.20 / 10.41 % (CI run of dad0d3b)
     - no loop round L (a damper of 0.2 kOhm and a switch); rin_span misses at fast_hot (pending)
   * - R21
     - Weak cycles are not damped.
     - harvest (lx2_min_v over a whole piezo period)
     - -0.363 / -0.501 / -0.267 V (CI run of dad0d3b)
     - open (review-R21)
   * - R22
     - The run length misses its budget.
     - harvest prints points_per_cycle (row harvest_points); rin_span as three processes
     - 1,033 / 1,116 / 996 points a cycle (CI run of dad0d3b)
     - missed after three attempts (pending); rin_span's levels run side by side
   * - R23
     - Shortened benches can pass a broken converter.
     - coldstart ends 50 mV past PG's storage level; harvest starts the piezo at its crest; both against their long versions
     - harvest 117 us against 150 us: Rin -0.09 % at tt (older cells), -0.02 % slow_cold, +0.08 % fast_hot; coldstart against 400 us: the same t_start at tt and fast_hot (doc/design-notes.md, whole circuit)
     - built; the 400 us coldstart at slow_cold stalls at 123.5 us (review-R23, newton-slow_cold)
   * - R24
     - Stress judged per device pair; OV stop at most 3.25 V.
     - drv_ontime and drv_stress stress rows; ovp at every corner (ovp_zcs_stress, ovp_hs_stress, ovp_ls1_stress, ovp_ls2_stress, ovp_damper_stress, ovp_junction); pgood ov_stop
     - up to the OV stop: ZCS and upper LS2 3.338 / 3.329 / 3.329 V, damper 3.316 / 3.310 / 3.317 V, LS1 3.185 / 3.162 / 3.193 V, HS 2.640 / 2.543 / 2.619 V, LX2 against the substrate at most 3.80 V (CI run of dad0d3b)
     - ov_stop met; the pairs at 1.5 V with VRECT 2.41 V and at 3.0 V met; up to the OV stop ZCS, LS2 and the damper miss by 10-40 mV (pending), LS1, HS and the junction met
   * - pd-drift
     - Milliseconds into power-down pgood's comparator nodes drifted; the macro drew up to 178 uA at fast_hot.
     - pdown: two sequences, 5 ms each
     - 28.1 nA (signoff sim pdown, 2026-12-24)
     - fixed: IBP and both comparators' O2 held in PD
   * - pg-brownout
     - After a fast storage brown-out with PD low, PG, EN and CUT read high far below 1.30 V.
     - none; no row binds below 1.5 V
     - -
     - fails (pg-brownout on pending)


Second design review: cases that held for the plan
---------------------------------------------------

Four cases were raised against the plan by reading it. Each was checked by the shortest simulation
that would show it; the ones below held for the plan as written. The design's answer and the row or
bench that now watches each are given with it. Figures name the run that made them; runs marked
"exploratory" were hand runs of the blocks and are not part of CI.

1. Storage that runs down in power-down leaves PG latched high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Exploratory operating-point run of the PD pin with 1 nA injected and the off-state leaker alone
(50 um nmos, gate and source on VSS): the leaker never sinks 1 nA below the storage level at
ss -40 C nor at tt (the node runs away upward), and only at 3.7 V at ff 85 C. So an open pin with
board leakage drifts high and reads as power-down, as the case said. DUTY has the same structure.

Answer: each pin has a weak NMOS keeper gated by the inverted pin, on while the pin reads low. Bench
pdpin (PD open, 10 pF, 1 nA injected, 300 us from power-up) holds the pin at 44 uV tt, 56 uV
slow_cold, 34 uV fast_hot (row pd_open); the pull-down with the pin driven to 3.0 V stays at
0.72 nA at fast_hot (row pd_pulldown, limit 20 nA). The DUTY pin's keeper was run by hand only
(open, slow_cold, 1 nA: 56 uV; exploratory).
