# Design review findings and the runs that show them

The findings R1-R13 of the plan's design review, each with the bench or run that shows it, its
figure and its status. A finding not fully shown stands on signoff/pending as review-RN. Every
figure here is schematic and comes from `signoff sim signoff/harvester.toml BENCH --corner C
--samples 0` runs of the committed cells made on 2026-12-23, one bench and corner a run, eight
runs side by side on eight cores (logs: build/signoff/s/BENCH_C/, not committed). CI
(`signoff run`, whole) was not run on 2026-12-23; see the README.

| id | finding | run that shows it | figure (tt / slow_cold / fast_hot) | status |
|---|---|---|---|---|
| R1 | unloaded storage charges past 3.3 V | ovp at tt (rows ovp, ovp_zcs_stress, ovp_hs_stress); pgood rows ov_stop, ov_resume at every corner | OV stop 3.159 / 3.144 / 3.174 V, resume 3.095 / 3.084 / 3.109 V (pgood); ovp: storage at most 3.175 V (limit 3.3); storage minus LX2 3.746 V (ovp_zcs_stress, miss); VRECT minus LX1 2.639 V | over-voltage stop met; the ZCS stress up to the stop is open (pending) |
| R2 | PG thresholds drift with temperature | pgood at every corner (rows pg_rise, pg_fall, pg_hyst, pg_early) | PG rise 1.360 / 1.352 / 1.366 V, fall 1.194 / 1.186 / 1.200 V, hysteresis 0.166 V at each | fixed: PNP-based flat VREF |
| R3 | PG rises before the reference is up | coldstart at every corner (t_start_us counts to PG held, DPATH cut, HS pulsed); coldstart_pdopen at tt; pgood row pg_early | t_start 91.93 / 96.25 / not measured us; PD open 91.93 us (tt); PG during start-up 2.4 / 3.2 / 2.3 mV (pg_early) | met at tt and slow_cold; fast_hot not measured on 2026-12-23 |
| R4 | series resistance and dead zone raise Rin | harvest at every corner (Rin beside 2L/(D^2 T)); rin_20 with mismatch runs in CI only | Rin 4.733 / 4.272 / 5.496 kOhm against 2L/(D^2 T) = 4.542 / 3.884 / 5.377 kOhm | rows met at the corners run; rin_20's mismatch samples not run here |
| R5 | HS off level from a floating VMAX | harvest (hs_off_2v0) and rin_span (hs_off_1v5, hs_off_3v0) | least GHS - VRECT while LS1 is on, 2.0 V: -0.072 / -0.084 / -0.044 V; 1.5 / 3.0 V: -0.212 / -0.025 V at slow_cold (1.5 V misses) | HS well on VRECT and off level from VRECT; hs_off_1v5 misses at slow_cold (pending); tt and fast_hot of rin_span not measured |
| R6 | on-time follows storage | drv_ontime at every corner (row drv_ontime) | on-time shift over storage 1.5-3.0 V: 0.106 / 0.245 / 0.020 ns (limit 4) | fixed by symmetric inverter pairs; the dead time is not from an IB-starved delay (it follows storage: 1.0-1.5 ns at 3.0 V, 3.2-5.0 ns at 1.5 V) |
| R7 | comparator delay is a period term, not a duty term | osc at every corner (osc_duty*, osc_f*) | duty 20.03-20.32 % and 30.04-30.42 % over storage and corners; f 0.995 / 0.826 / 1.214 MHz | duty and frequency rows met; comparator delay 16-32 ns against 10 ns (osc-comparator-delay on pending) |
| R8 | DPATH drops about Vtp | dpath at every corner (dpath_drop); coldstart at slow_cold | drop at 200 uA 0.595 / 0.739 / 0.448 V (limit 0.8); storage at PG 1.376 / 1.358 V (tt / slow_cold) | fixed |
| R9 | ZCS well current and LX2 ring | harvest (zcs_well_pct, lx2_min_v) | ZCS junction share 0.00081 / 0.00006 / 0.00456 %; LX2 down to -0.546 / -0.635 / -0.455 V | junction current met; rings are a layout item (review-R9 on pending); the ring's stress on ZCS and LS2 is open (stress_zcs, stress_ls2u_gd) |
| R10 | control current over budget | ctrl at tt (each block's share) | 7.97 uA: drv 3.01, osc 3.84, bias 0.77, pgood 0.34, dpath 0 (limit 12) | fixed |
| R11 | wake after PD must re-decide PG | wakeup at every corner (row wake) | 2.161 / 5.019 / 1.143 us (limit 5) | slow_cold misses by 19 ns (row wake on pending); the fast_hot 1.5 V crossing is not run (review-R11) |
| R12 | no bench runs DUTY = 1; open pins mid-rail | harvest30_1v5/_2v0/_3v0 at tt; pdpin at every corner; coldstart_pdopen | Rin at 30 %: 2.778 / 2.791 / 2.772 kOhm at 1.5 / 2.0 / 3.0 V (tt); open PD pin 44 / 56 / 34 uV (pd_open) | tt only (review-R12 on pending) |
| R13 | rin_20 alone overruns a 30 min CI | .ci/run on a clean clone, and the run times in the README | CI 67 min 44 s (signoff/harvester_ci.toml: one run a bench and corner; rin_20's samples, rin_span and the long project rows only in make signoff); harvest 28-36 min, coldstart 52-66 min on one thread in that run | open (review-R13, ci-scope on pending) |
