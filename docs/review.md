# Design review findings and the runs that show them

The findings R1-R13 of the plan's design review, each with the bench or run that shows it, its
figure and its status. A finding not fully shown stands on signoff/pending as review-RN. Every
figure here is schematic and comes from `signoff sim signoff/harvester.toml BENCH` runs of the
committed cells made on 2026-12-24 (all corners of a bench side by side), or from exploratory runs
of the committed harvest deck where it says so. The findings R14-R24 of the second round are on
signoff/pending where they are open; doc/design_review.rst keeps the second review's cases.

| id | finding | run that shows it | figure (tt / slow_cold / fast_hot) | status |
|---|---|---|---|---|
| R1 | unloaded storage charges past 3.3 V | ovp at tt (rows ovp, ovp_zcs_stress, ovp_hs_stress); pgood rows ov_stop, ov_resume at every corner | OV stop 3.159 / 3.144 / 3.174 V, resume 3.095 / 3.084 / 3.109 V (pgood); ovp: storage at most 3.169 V, storage minus LX2 3.380 V (miss), VRECT minus LX1 2.543 V | over-voltage stop met; the ZCS stress up to the stop is open (pending), 3.746 V before the damper |
| R2 | PG thresholds drift with temperature | pgood at every corner (rows pg_rise, pg_fall, pg_hyst, pg_early) | PG rise 1.360 / 1.352 / 1.366 V, fall 1.194 / 1.186 / 1.200 V, hysteresis 0.166 V at each | fixed: PNP-based flat VREF |
| R3 | PG rises before the reference is up | coldstart at every corner (t_start_us counts to PG held, DPATH cut, HS pulsed, storage 50 mV up); coldstart_pdopen at tt; pgood row pg_early | t_start 91.93 / 96.25 / 88.78 us; PD open 91.93 us (tt); PG during start-up 2.4 / 3.2 / 2.3 mV (pg_early) | met |
| R4 | series resistance and dead zone raise Rin | harvest at every corner (Rin beside 2L/(D^2 T)); rin_20 with its samples in CI | Rin 5.079 / 4.481 / 5.972 kOhm against 2L/(D^2 T) = 4.489 / 3.838 / 5.283 kOhm (exploratory harvest runs) | nominal met; the samples are judged in CI |
| R5 | HS off level from a floating VMAX | harvest (hs_off_2v0) and rin_span (hs_off_1v5, hs_off_3v0) | least GHS - VRECT while LS1 is on, 2.0 V: -0.057 / -0.068 / -0.027 V; 1.5 V: -0.063 / -0.212 / -0.039 V; 3.0 V: -0.038 / -0.039 / -0.038 V | hs_off_1v5 misses at slow_cold (pending) |
| R6 | on-time follows storage | drv_ontime at every corner (row drv_ontime) | on-time shift over storage 1.5-3.0 V: 0.021 / 0.035 / 0.104 ns (limit 4) | met: LS2 two equal inverter stages from the line's input, so both edges pass one rise and one fall |
| R7 | comparator delay is a period term, not a duty term | osc at every corner (osc_duty*, osc_f*) | duty 19.90-20.25 % and 29.94-30.32 % over storage and corners; f 1.001 / 0.826 / 1.220 MHz | duty and frequency rows met; comparator delay over the 10 ns budget (osc-comparator-delay on pending) |
| R8 | DPATH drops about Vtp | dpath at every corner (dpath_drop); coldstart at slow_cold | drop at 200 uA 0.595 / 0.739 / 0.448 V (limit 0.8); storage at PG 1.376 / 1.358 V (tt / slow_cold) | fixed |
| R9 | ZCS well current and LX2 ring | harvest (zcs_well_pct, lx2_min_v); drv_ontime (drv_lx2_min, stress_zcs) | ZCS junction share 0.00079 / 0.00006 / 0.00449 %; LX2 down to -0.365 / -0.491 / -0.274 V over a piezo period (exploratory harvest runs), -0.165 / -0.179 / -0.149 V in drv_ontime | the damper stops the ring of strong cycles; weak cycles still ring (review-R21) and the guard rings are a layout item (review-R9) |
| R10 | control current over budget | ctrl at tt (each block's share) | 7.97 uA: drv 3.01, osc 3.84, bias 0.77, pgood 0.34, dpath 0 (limit 12) | fixed |
| R11 | wake after PD must re-decide PG | wakeup at every corner (row wake) | 2.162 / 3.762 / 1.136 us (limit 5); 2.235 us at ff 85 C storage 1.5 V (make crossings, 2026-12-24) | met, the fast_hot 1.5 V crossing too |
| R12 | no bench runs DUTY = 1; open pins mid-rail | harvest30_2v0 at every corner (CI); harvest30_1v5 and _3v0 in make sweeps; pdpin at every corner | Rin at 30 %, 2.0 V: 2.818 / 3.077 / 3.029 kOhm; open PD pin 44 / 56 / 34 uV (pd_open) | met at 2.0 V; 1.5 and 3.0 V not run on these cells, 37 uW delivered at slow_cold (review-R12) |
| R13 | rin_20 alone overruns a 30 min CI | .ci/run on a clean clone, and the run times in the README | CI runs signoff/harvester.toml whole, rin_20's 24 samples included; harvest 13-17 min a run beside seven others | CI within its limit (README); 3 min a run not met (review-R13) |
