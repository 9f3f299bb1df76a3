# unaided-press: piezoelectric energy-harvester hard macro (IHP SG13G2)

unaided-press harvests a piezoelectric generator into a storage capacitor for battery-less industrial
nodes (wireless limit switches, pushbutton nodes). A gate cross-coupled rectifier feeds a
three-switch buck-boost converter run in discontinuous conduction mode, which emulates a fixed input
resistance Rin = 2L/(D^2 Tsw): the transducer sees its optimum load whatever storage does. Storage
(1.5 to 3.0 V) is the macro's only supply; it starts from 0 V through a direct charging path, has a
power-down pin and a defined wake-up. Every block is hand-written SPICE on the kit's sg13_hv devices,
rppd resistors and cap_cmim capacitors (and one vertical PNP in the reference); the 100 uH inductor
and the storage capacitor are off-chip.

## Block diagram

```
 PZP ─┐              VRECT                       LX1   ext. 100 uH, Q = 20     LX2
      ├─[rect 2P+2N]───┬────[HS pmos, well on VRECT]──┬─────/\/\/\/───────────────┬──[ZCS pmos, well on VSTOR]──┬─ VSTOR
 PZN ─┘                │                          [LS1 nmos]                  [LS2 2 nmos]                     │ (storage,
                       ├──[dpath: cut pmos + diode pmos, wells on VHI]───────────────────────────────────────┤  1.5-3.0 V)
                       └──[VHI = max(VRECT, VSTOR)]                                                        │
  VSTOR ─[bias: beta multiplier, rppd, PNP-based flat VREF, start-up, RDY; PD pin keeper]─ IBO IBP VREF RDY PDH
         [pgood: PG and OV comparators on one divider, PG latch, storage-low clear]─ PG, EN, CUT
         [osc: cmim relaxation oscillator, 1 MHz, duty 20/30 % by charge balance; DUTY pin keeper]─ CLK
         [drv: delay line of symmetric inverter pairs, LS2 the timing master, HS stage on VRECT]─ GHS GLS1 GLS2
```

Ports: PZP PZN (transducer), LX1 LX2 (inductor), VSTOR, VSS, PD (in, active high), DUTY (in: 0 = 20 %,
5 kOhm; 1 = 30 %, 2.2 kOhm), PG (out). The blocks and their contracts: docs/interfaces.md; cells/ holds
one subcircuit a file, and cells/harvester.spice joins them.

## Results

Every figure below is **schematic** (no block is drawn or extracted yet; the real-number model is
not built, so no figure is at the model level). Each comes from `signoff sim signoff/harvester.toml
BENCH --corner C --samples 0`, one bench and corner a run, run on 2026-12-23 with the committed
cells, eight runs side by side on eight cores; "-" marks a corner the row does not take or that was
not run. CI (`make test`) runs signoff/harvester_ci.toml: every locked row at every corner, one run
a bench and corner; the whole sign-off signoff/harvester.toml (`make signoff`) adds rin_20's mismatch
samples, rin_span and the long project rows, and takes several hours (see Run times). The CI run of
2026-12-23 on a clean clone gave the same figures where they were compared (harvest at each corner,
coldstart at tt and slow_cold, wakeup, pdown, ctrl, ref_start, stress_zcs), and cold_start at
fast_hot, which no earlier run had finished. Misses stand on signoff/pending.

Rows of the specification (locked):

| row | limit | tt | slow_cold | fast_hot | bench | status |
|---|---|---|---|---|---|---|
| rin_20 | 3.5-7.0 kOhm, 8 mismatch samples a corner | 4.733 (nominal) | 4.272 (nominal) | 5.496 (nominal) | harvest | nominal runs in the window (CI's row rin_20_nominal); the 24 mismatch samples run only in `make signoff`, not yet run |
| rin_span | <= 10 % over storage 1.5-3.0 V | not measured (150 min time-out) | 1.71 | not measured (150 min time-out) | rin_span | met at slow_cold; tt and fast_hot passed their 150 min time-out on 2026-12-23; judged by `make signoff` only |
| p_store | >= 90 uW (level: extracted) | 172.9 | 156.4 | 178.4 | harvest | met on the schematic; the extracted core is not built |
| cold_start | <= 300 us | 91.93 | 96.25 | 88.78 | coldstart | met; fast_hot from the CI run of 2026-12-23 (storage 1.389 V at PG) |
| wake | <= 5 us | 2.161 | 5.019 | 1.143 | wakeup | missed at slow_cold by 19 ns (pending) |
| pd_current | <= 100 nA at fast_hot | - | - | 24.46 | pdown | met |
| ctrl_current | <= 12 uA at tt | 7.967 | - | - | ctrl | met |
| model_match | <= 10 % at tt (level: model) | no value | - | - | model | the model is not built (pending) |
| function_tt | >= 90 uW at tt | 172.9 | - | - | harvest | met |
| function_corners | >= 90 uW | 172.9 | 156.4 | 178.4 | harvest | met |
| ref_start | >= 0.1 uA | 0.204 | 0.145 | 0.271 | ref_start | met |
| p_store_stretch | >= 150 uW at tt (stretch) | 172.9 | - | - | harvest | stretch, printed only |
| rin_stretch | 4.5-5.5 kOhm (stretch) | 4.733 | 4.272 | 5.496 | harvest | stretch, printed only |

The technique, measured: at tt the transducer sees Rin = 4.733 kOhm (<v^2>/<v i> over one
piezo period) where the DCM law 2L/(D^2 T) with the measured high-side duty and period gives
4.542 kOhm (duty 20.93 %, 0.995 MHz); slow_cold 4.272 against 3.884 kOhm (duty 20.62 %,
0.826 MHz); fast_hot 5.496 against 5.377 kOhm (duty 21.26 %, 1.215 MHz). Power into storage held
at 2.0 V, net of all the macro draws: 172.9 uW at tt (efficiency 58.7 % of what leaves the
transducer), 156.4 uW at slow_cold (56.3 %), 178.4 uW at fast_hot (60.3 %).

The project's own rows (design review findings and block budgets; unlocked):

| row | figure | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|---|
| zcs_well | harvest.zcs_well_pct | <= 2 % | 0.00081 | 6e-05 | 0.00456 | met where run |
| hs_off_2v0 | harvest.hs_off_margin_v | >= -0.1 V | -0.0717 | -0.0836 | -0.0441 | met where run |
| hs_off_1v5 | rin_span.hs_off_margin_v_1v5 | >= -0.1 V | not measured | -0.2115 (miss) | not measured | miss (pending); `make signoff` only |
| hs_off_3v0 | rin_span.hs_off_margin_v_3v0 | >= -0.1 V | not measured | -0.0254 | not measured | met where run; `make signoff` only |
| harvest30_rin_1v5 | harvest30_1v5.rin_kohm | >= 1.54 and <= 3.08 kOhm | 2.778 | - | - | met where run; `make signoff` only |
| harvest30_rin_2v0 | harvest30_2v0.rin_kohm | >= 1.54 and <= 3.08 kOhm | 2.791 | - | - | met where run; `make signoff` only |
| harvest30_rin_3v0 | harvest30_3v0.rin_kohm | >= 1.54 and <= 3.08 kOhm | 2.772 | - | - | met where run; `make signoff` only |
| coldstart_pdopen | coldstart_pdopen.t_start_us | <= 300 us | 91.93 | - | - | met where run; `make signoff` only |
| restart | restart.t_start_us | <= 300 us | not measured | - | - | not measured on 2026-12-23; `make signoff` only |
| ovp | ovp.vstor_max_v | <= 3.3 V | 3.175 | - | - | met where run; `make signoff` only |
| ovp_zcs_stress | ovp.vmax_zcs_rev_v | <= 3.3 V | 3.746 (miss) | - | - | miss (pending); `make signoff` only |
| ovp_hs_stress | ovp.vmax_hs_v | <= 3.3 V | 2.639 | - | - | met where run; `make signoff` only |
| osc_duty20_1v5 | osc.duty_pct_1v5 | >= 19.6 and <= 20.4 % | 20.22 | 20.09 | 20.32 | met where run |
| osc_duty30_1v5 | osc.duty_pct_1v5_d30 | >= 29.4 and <= 30.6 % | 30.35 | 30.11 | 30.42 | met where run |
| osc_duty20_2v0 | osc.duty_pct_2v0 | >= 19.6 and <= 20.4 % | 20.19 | 20.08 | 20.29 | met where run |
| osc_duty30_2v0 | osc.duty_pct_2v0_d30 | >= 29.4 and <= 30.6 % | 30.19 | 30.04 | 30.31 | met where run |
| osc_duty20_3v0 | osc.duty_pct_3v0 | >= 19.6 and <= 20.4 % | 20.15 | 20.03 | 20.25 | met where run |
| osc_duty30_3v0 | osc.duty_pct_3v0_d30 | >= 29.4 and <= 30.6 % | 30.19 | 30.05 | 30.29 | met where run |
| osc_f20 | osc.f_mhz_2v0 | >= 0.8 and <= 1.25 MHz | 0.995 | 0.826 | 1.214 | met where run |
| osc_f30 | osc.f_mhz_2v0_d30 | >= 0.8 and <= 1.25 MHz | 0.998 | 0.829 | 1.217 | met where run |
| osc_current | osc.i_osc_ua | <= 4.5 uA | 3.813 | 2.716 (not a corner of the row) | 5.079 (not a corner of the row) | met where run |
| drv_ontime | drv_ontime.ontime_shift_abs_ns | <= 4 ns | 0.106 | 0.245 | 0.02 | met where run |
| drv_hs_off | drv_ontime.hs_off_margin_v | >= -0.1 V | -0.00759 | -0.0147 | -0.00607 | met where run |
| drv_current | drv_ontime.i_drv_ua | <= 5 uA | 2.853 | 2.630 (not a corner of the row) | 3.089 (not a corner of the row) | met where run |
| drv_gate_charge | drv_ontime.qg_pc | <= 3 pC | 2.416 | 2.437 (not a corner of the row) | 2.400 (not a corner of the row) | met where run |
| stress_ls2u | drv_ontime.vds_max_ls2u_v | <= 3.3 V | 1.499 | 1.674 | 1.329 | met where run |
| stress_ls2l | drv_ontime.vds_max_ls2l_v | <= 3.3 V | 2.280 | 2.154 | 2.401 | met where run |
| stress_ls1 | drv_ontime.vds_max_ls1_v | <= 3.3 V | 1.696 | 1.696 | 1.696 | met where run |
| stress_hs | drv_ontime.vds_max_hs_v | <= 3.3 V | 2.458 | 2.481 | 2.439 | met where run |
| stress_zcs | drv_ontime.vds_max_zcs_v | <= 3.3 V | 3.523 (miss) | 3.613 (miss) | 3.431 (miss) | miss (pending) |
| stress_ls2u_gd | drv_ontime.vgd_max_ls2u_v | <= 3.3 V | 3.523 (miss) | 3.613 (miss) | 3.431 (miss) | miss (pending) |
| dpath_drop | dpath.vdrop_v_200ua | <= 0.8 V | 0.595 | 0.739 | 0.448 | met where run |
| dpath_cut_leak | dpath.i_cut_na | <= 10 nA | 0.0095 | 2.51e-05 | 1.292 | met where run |
| rect_loss | rect.loss_uw | <= 20 uW | 14.61 | 17.02 (not a corner of the row) | 12.65 (not a corner of the row) | met where run |
| pg_rise | pgood.pg_rise_v | >= 1.3 and <= 1.42 V | 1.360 | 1.352 | 1.366 | met where run |
| pg_fall | pgood.pg_fall_v | >= 1.15 V | 1.194 | 1.186 | 1.200 | met where run |
| pg_hyst | pgood.pg_hyst_v | >= 0.15 V | 0.166 | 0.166 | 0.166 | met where run |
| ov_stop | pgood.ov_stop_v | >= 3.05 and <= 3.3 V | 3.159 | 3.144 | 3.174 | met where run |
| ov_resume | pgood.ov_resume_v | >= 3 V | 3.095 | 3.084 | 3.109 | met where run |
| pg_early | pgood.pg_early_v | <= 0.2 V | 0.00235 | 0.00316 | 0.00228 | met where run |
| pgood_current | pgood.i_pgood_ua | <= 0.5 uA | 0.344 | 0.27 (not a corner of the row) | 0.431 (not a corner of the row) | met where run |
| pd_open | pdpin.pd_open_v | <= 0.2 V | 4.37e-05 | 5.61e-05 | 3.4e-05 | met where run |
| pd_pulldown | pdpin.i_pdpull_na | <= 20 nA | 0.00347 | 1.23e-05 | 0.719 | met where run |
| bias_current | ref_start.i_bias_ua | <= 1 uA | 0.772 | 0.551 (not a corner of the row) | 1.027 (not a corner of the row) | met where run |

Rows marked "(not a corner of the row)" are taken at tt only; signoff sim printed the other corners.
hs_off_1v5 and hs_off_3v0 at slow_cold were read by scripts/post_span.tcl from that run's raw files,
after its fix (the run's own post step had printed no margin).

Run times (wall clock of one ngspice thread). In the CI run of 2026-12-23 (`.ci/run` on a clean
clone of the commit that made CI run signoff/harvester_ci.toml; five to eight runs side by side on
eight cores): harvest (150 us) 28 min slow_cold, 31 min tt, 36 min fast_hot; coldstart (400 us)
52 min slow_cold, 58 min tt, 66 min fast_hot; every other bench of CI under 7 minutes. In the
`signoff sim` runs of 2026-12-23 (eight heavy runs side by side): harvest 48 min at slow_cold;
harvest30_1v5 58 min at tt; rin_span (three harvest runs in one) 150 min at slow_cold, and more
than 150 min at tt and fast_hot (time-out); coldstart 82 min tt, 74 min slow_cold; coldstart_pdopen
81 min tt; wakeup 4.4-6.6 min; osc 4.6-5.5 min; drv_ontime 2.2-3.6 min; pgood 1.4-1.5 min; dpath,
rect under 1 min; ref_start and pdpin 5 s. Design review R13 asks for at most 3 minutes a long run:
not met (review-R13 on signoff/pending). The cost is time points: about 1,580 in one switching
cycle at tt (the harvest tt run, 100-110 us), 1,350 of them in the two 15 ns windows round the
clock edges, at the small steps the solver needs at logic edges, each Newton iteration evaluating
the 329 PSP devices of cells/ (counted from the netlists); looser tolerances stall
(docs/design-notes.md, whole circuit).

Shorter benches (design review R22, R23; `signoff sim signoff/harvester.toml BENCH --corner tt`
of 2026-12-23 on the committed cells, two to five heavy runs side by side): the harvest benches
hold storage from t = 0, start the bench piezo at its crest at 5 us near its steady state and
measure one period, 15-115 us, in a 117 us run; the event benches end shortly after their event.
harvest 23.5 min (1,409 s) where the 150 us deck took 31.6 min (1,897 s) beside it: Rin 4.7283
against 4.7326 kOhm (-0.09 %), p_net 173.13 against 172.92 uW (+0.12 %); a 215 us run of the same
deck reads 4.7287-4.7289 kOhm and 173.7-173.8 uW over every later period. points_per_cycle 1,607.8
(the raw file's time points over the high side's cycles, 15-115 us). coldstart 72-79 s (t_start_us
91.93, as the 400 us deck; it ends two converter cycles after PG, storage 55.7 mV up);
coldstart_pdopen 77 s (91.93); restart 379 s (36.99 us); wakeup 114 s (2.161 us, as before); ovp
508 s (vstor_max_v 3.175 and vmax_zcs_rev_v 3.746 as before; the run now ends 5 us after OV at
42 us, before the piezo floats up, so vmax_hs_v reads 2.160 V where the 300 us run read 2.639 V
and vmax_vrect_v 1.925 V).
rin_span runs its three levels as three ngspice processes (benches/rin_span.sh); only its plumbing
was run (13 us a level), not the full window. docs/design-notes.md says what failed on the way.

CI time: 67 min 44 s for `.ci/run` on a clean clone (2026-12-23; 65 passed, 0 failed; signoff's
spec check 4,016 s, SIGNOFF OPEN), against the 30-minute aim. The whole sign-off (`make signoff`)
adds rin_20's 24 mismatch samples at the harvest bench's time, rin_span and the long project rows:
about five hours on eight cores by the run times above (an estimate, not a measurement; it has not
been run whole).


## Commands

    make harvest    # the main bench (harvest) at the typical corner, on transistors (24 min at tt beside other runs)
    make test       # the scripts' tests, then `signoff run signoff/harvester_ci.toml` (about 1.5 h)

`make signoff` runs the whole sign-off, signoff/harvester.toml: CI's rows plus rin_20's 24 mismatch
samples, rin_span and the project's 150-450 us whole-circuit rows (signoff/parts/rows_long.toml),
several hours on eight cores. CI's copy of the locked rows, signoff/parts/ci_rows.toml, is generated
from the locked limits by scripts/ci_rows.py, and `make test` checks that it is unchanged.

`make sim BENCH=name CORNER=slow_cold` runs any bench of signoff/harvester.toml at one corner.

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`), with
ngspice 45 and the IHP SG13G2 kit under PDK_ROOT. signoff's last line is its verdict: only
SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure stands on signoff/pending. CI (.ci/run)
installs what it uses, runs `make test`, prints signoff/pending and ends with "N passed, N failed".

## Files

- cells/: the blocks (rect, pstage, drv, osc, bias, pgood, dpath) and the top level harvester.spice.
- benches/: plain ngspice decks, one a bench; benches/parts/ holds the bench piezo and inductor.
- scripts/: the Tcl measurement scripts (product code): raw-file reader, Rin over a whole piezo period,
  power into storage, high-side duty and frequency, worst-case picks, start-up and wake-up times.
- tests/: the scripts' tests (`make test`), with their generating decks in tests/cases/.
- signoff/: the whole configuration (harvester.toml), CI's part of it (harvester_ci.toml), their
  shared benches and rows (parts/), the locked limits (an equal copy) and the pending list.
- docs/: interfaces, the design review table (review.md) and the design notes; doc/design_review.rst
  holds the second review's cases.
