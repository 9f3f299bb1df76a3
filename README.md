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
                       │                              └───[damper: 2 nmos + 0.2 kOhm, LX1-LX2]───┘             │  1.5-3.0 V)
                       ├──[dpath: cut pmos + diode pmos, wells on VHI]───────────────────────────────────────┤
                       └──[VHI = max(VRECT, VSTOR)]                                                        │
  VSTOR ─[bias: beta multiplier, rppd, PNP-based flat VREF, start-up, RDY; PD pin keeper]─ IBO IBP VREF RDY PDH
         [pgood: PG and OV comparators on one divider, PG latch, storage-low clear]─ PG, EN, CUT
         [osc: cmim relaxation oscillator, 1 MHz, duty 20/30 % by charge balance; DUTY pin keeper]─ CLK
         [drv: delay line of single inverters, LS2 the timing master, HS stage on VRECT,
               end-of-discharge detector on LX2]─ GHS GLS1 GLS2 GDM
```

Ports: PZP PZN (transducer), LX1 LX2 (inductor), VSTOR, VSS, PD (in, active high), DUTY (in: 0 = 20 %,
5 kOhm; 1 = 30 %, 2.2 kOhm), PG (out). The blocks and their contracts are in doc/interfaces.md.
cells/ holds one subcircuit a file, and cells/harvester.spice joins them.

## Results

Every figure below is **schematic**: of the core, rect and pstage are drawn (below, Layout), but the
whole circuit still simulates the schematic with its wire-load estimates, and the real-number model
is not built, so no figure is at the model level. The figures come from the CI run of 2026-12-24
(`.ci/run` on a clean clone of commit 38c9af4: `signoff run` on signoff/harvester.toml, rect.toml
and pstage.toml, whole); "-" marks a corner that the row does not take. Misses stand on
signoff/pending.

Rows of the specification (locked):

| row | limit | tt | slow_cold | fast_hot | bench | status |
|---|---|---|---|---|---|---|
| rin_20 | 3.5-7.0 kOhm, 8 mismatch samples a corner | 4.958-5.210 (nominal 5.099) | 4.364-4.605 (nominal 4.494) | 5.860-6.116 (nominal 6.004) | harvest | met, every sample |
| rin_span | <= 10 % over storage 1.5-3.0 V | 8.026 | 6.191 | 10.413 (miss) | rin_span | missed at fast_hot (pending) |
| p_store | >= 90 uW (level: extracted) | 173.37 | 160.44 | 173.84 | harvest | met on the schematic; the whole core is not drawn yet |
| cold_start | <= 300 us | 92.21 | 96.65 | 89.03 | coldstart | met |
| wake | <= 5 us | 2.18 | 3.819 | 1.14 | wakeup | met (t_wake as defined below the table) |
| pd_current | <= 100 nA at fast_hot, largest 100 us mean to 5 ms after PD | - | - | 28.107 | pdown | met |
| ctrl_current | <= 12 uA at tt | 8.081 | - | - | ctrl | met |
| model_match | <= 10 % at tt (level: model) | no value | - | - | model | the model is not built (pending) |
| function_tt | >= 90 uW at tt | 173.37 | - | - | harvest | met |
| function_corners | >= 90 uW | 173.37 | 160.44 | 173.84 | harvest | met |
| ref_start | >= 0.1 uA | 0.204 | 0.145 | 0.271 | ref_start | met |
| p_store_stretch | >= 150 uW at tt (stretch) | 173.37 | - | - | harvest | stretch, printed only |
| rin_stretch | 4.5-5.5 kOhm (stretch) | 5.099 | 4.494 | 6.004 | harvest | stretch, printed only |

t_wake runs from PD's fall to the end of the first gate pulse of full swing and at least 90 % of
the steady on-time. At slow_cold the first pulse after release is shorter than that and the second
counts; that counted pulse is itself short of the steady width (review-R18 on pending).

The technique, measured (nominal harvest runs of the same CI run): at tt the transducer sees Rin =
5.099 kOhm (<v^2>/<v i> over one piezo period) where the DCM law 2L/(D^2 T) with the measured
high-side duty and period gives 4.519 kOhm (duty 21.05 %, 1.001 MHz); slow_cold 4.494 against
3.858 kOhm (20.69 %, 0.826 MHz); fast_hot 6.004 against 5.330 kOhm (21.40 %, 1.221 MHz). The
measured Rin sits 13-16 % above the law: the law read on the high side's gate counts about 10 ns of
on-time too many, the damper holds part of the ring's current into the next on-phase, and the
rectifier and high side stop conducting near each zero crossing (design review R4, R20; below).
Power into storage held at 2.0 V, net of all the macro draws: 173.4 uW at tt (59.0 % of what
leaves the transducer), 160.4 uW at slow_cold (56.6 %), 173.8 uW at fast_hot (59.5 %).

The 30 % mode sits about 35 % above the law (2.818 against 2.088 kOhm at tt, cells before review
R17's driver): the law read on the high side's gate counts about 10 ns of on-time too many (7-10 %
in both modes), and at 30 %, where VRECT peaks near 1.1 V, HS (whose drive is VRECT) sits at its
threshold in a third of the period (+404 Ohm at tt). An nmos beside HS on LS2's gate would carry
those cycles (2.596 kOhm, 118.9 uW at tt; 84.6 uW at slow_cold against 37.1; exploratory copies of
the benches, 2026-12-24) but is not adopted yet (review-R12 on pending). doc/design-notes.md (whole
circuit, "What raises Rin at 30 %") has each cause with its share.

The project's own rows (design review findings and block budgets; unlocked; same CI run):

| row | figure | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|---|
| harvest_points | harvest.points_per_cycle | <= 900 | 1,033 | 1,116 | 996 | missed after three attempts (pending) |
| zcs_well | harvest.zcs_well_pct | <= 2 % | 0.00079 | 0.00006 | 0.00448 | met |
| hs_off_2v0 | harvest.hs_off_margin_v | >= -0.1 V | -0.0527 | -0.0684 | -0.0253 | met |
| hs_off_1v5 | rin_span.hs_off_margin_v_1v5 | >= -0.1 V | -0.0628 | -0.2105 (miss) | -0.0387 | missed at slow_cold (pending) |
| hs_off_3v0 | rin_span.hs_off_margin_v_3v0 | >= -0.1 V | -0.0382 | -0.0385 | -0.0376 | met |
| harvest30_rin_2v0 | harvest30_2v0.rin_kohm | 1.54-3.08 kOhm | 2.822 | 3.078 | 3.038 | met (2 Ohm inside at slow_cold; review-R12) |
| coldstart_pdopen | coldstart_pdopen.t_start_us | <= 300 us | 92.21 | 96.65 | 89.03 | met |
| restart | restart.t_start_us | <= 300 us | 37.16 | 47.95 | 40.75 | met |
| ovp | ovp.vstor_max_v | <= 3.3 V | 3.169 | 3.146 | 3.177 | met |
| ovp_zcs_stress, ovp_ls2_stress | ovp.vmax_zcs_rev_v, vpair_ls2_v | <= 3.3 V | 3.338, 3.338 (miss) | 3.329, 3.329 (miss) | 3.329, 3.329 (miss) | missed (pending) |
| ovp_damper_stress | ovp.vpair_damper_v | <= 3.3 V | 3.316 (miss) | 3.310 (miss) | 3.317 (miss) | missed (pending) |
| ovp_hs_stress, ovp_ls1_stress | ovp.vmax_hs_v, vpair_ls1_v | <= 3.3 V | 2.640, 3.185 | 2.543, 3.162 | 2.619, 3.193 | met |
| ovp_junction | ovp.vmax_lx2_v | <= 10 V | 3.735 | 3.796 | 3.655 | met |
| osc_duty20_1v5, _2v0, _3v0 | osc.duty_pct_* | 19.6-20.4 % | 20.16, 20.12, 20.08 | 20.02, 20.00, 19.90 | 20.25, 20.21, 20.16 | met |
| osc_duty30_1v5, _2v0, _3v0 | osc.duty_pct_*_d30 | 29.4-30.6 % | 30.22, 30.13, 30.12 | 30.08, 29.97, 29.94 | 30.32, 30.24, 30.22 | met |
| osc_duty20_mm, osc_duty30_mm | osc_mm, 8 mismatch samples at tt | 19.6-20.4 %, 29.4-30.6 % | 19.862-20.396, 29.762-30.538 | - | - | met (the 20 % samples 0.004 % inside) |
| osc_f20, osc_f30 | osc.f_mhz_2v0(_d30) | 0.8-1.25 MHz | 1.001, 1.012 | 0.826, 0.843 | 1.220, 1.233 | met |
| osc_current | osc.i_osc_ua | <= 4.5 uA at tt | 3.750 | - | - | met |
| drv_ontime | drv_ontime.ontime_shift_abs_ns | <= 4 ns | 0.012 | 0.001 | 0.037 | met |
| drv_en_lx1, drv_en_overlap, drv_en_stop | drv_en.en_lx1_neg_margin_ns, en_overlap_ns, en_gls2_max_v | >= 0 ns, <= 0 ns, <= 0.1 V | 1.417, 0, 0.00023 | 1.097, 0, 0.00021 | 1.710, 0, 0.00024 | met (review R17) |
| drv_hs_off | drv_ontime.hs_off_margin_v | >= -0.1 V | -0.059 | -0.070 | -0.049 | met |
| drv_current, drv_gate_charge | drv_ontime.i_drv_ua, qg_pc | <= 5 uA, <= 3 pC at tt | 3.585, 2.056 | - | - | met |
| stress_ls2u, _ls2l, _ls1, _hs | drv_ontime.vds_max_* | <= 3.3 V | 1.396, 2.282, 1.712, 1.808 | 1.581, 2.155, 1.717, 1.824 | 1.215, 2.402, 1.698, 1.790 | met |
| stress_zcs, stress_ls2u_gd, stress_dmu | drv_ontime.vds_max_zcs_v, vgd_max_ls2u_v | <= 3.3 V | 3.170 | 3.184 | 3.154 | met (the damper) |
| stress_vr_hs, _ls1, _ls2 (= _zcs), _damper | drv_stress.pair_max_* (VRECT 2.41 V, storage 1.5 and 3.0 V) | <= 3.3 V | 2.804, 3.038, 3.171, 3.150 | 2.855, 3.033, 3.186, 3.167 | 2.827, 3.042, 3.155, 3.135 | met (review R16, R24) |
| drv_lx2_min, drv_lx2_ring_weak | drv_ontime.lx2_min_v, *_weak | >= -0.3 V | -0.165, -0.102 | -0.179, -0.097 | -0.149, -0.099 | met |
| stress_dml, stress_xpd, drv_damper_open | drv_ontime | <= 3.3 V; >= 0 ns | 3.149, 0.94, 1.89 ns | 3.165, 1.07, 1.62 ns | 3.131, 0.79, 2.14 ns | met |
| dpath_drop, dpath_cut_leak | dpath | <= 0.8 V, <= 10 nA | 0.595, 0.106 | 0.739, 0.101 | 0.448, 1.388 | met |
| rect_loss | rect.loss_uw | <= 20 uW at tt | 14.78 | - | - | met |
| pg_rise, pg_fall, pg_hyst | pgood | 1.30-1.42 V, >= 1.15 V, >= 0.15 V | 1.364, 1.190, 0.175 | 1.357, 1.181, 0.176 | 1.370, 1.196, 0.174 | met |
| ov_stop, ov_resume | pgood | 3.05-3.25 V, >= 3.0 V | 3.147, 3.055 | 3.132, 3.043 | 3.160, 3.071 | met |
| pg_rise_mm, pg_fall_mm, pg_hyst_mm | pgood_mm, 8 mismatch samples at tt | as pg_rise, pg_fall, pg_hyst | 1.346-1.404, 1.172-1.220, 0.174-0.184 | - | - | met |
| ov_stop_mm, ov_resume_mm | pgood_mm, 8 mismatch samples at tt | as ov_stop, ov_resume | 3.122-3.230, 3.028-3.138 | - | - | met |
| pg_early, pgood_current | pgood | <= 0.2 V, <= 0.5 uA at tt | 0.0024, 0.351 | 0.0032, - | 0.0023, - | met |
| pd_open, pd_pulldown | pdpin | <= 0.2 V, <= 20 nA | 4.4e-05, 0.0035 | 5.6e-05, 1.2e-05 | 3.4e-05, 0.719 | met |
| bias_current | ref_start.i_bias_ua | <= 1 uA at tt | 0.772 | - | - | met |

Sweeps outside CI (`make sweeps`, sweeps/sweeps.toml: harvest30 at storage 1.5 and 3.0 V at every
corner) were not run on these cells.

Crossings outside CI (`make crossings`, sweeps/crossings.toml; run of 2026-12-24 on these cells, two
ngspice runs at a time beside other work). The locked corners put slow and cold at the bottom of the storage range and
fast and hot at the top, each with its own passives; the crossings are the other ends: ss_cold_3v0
(ss, -40 C, 3.0 V, rppd and cmim wcs), ff_hot_1v5 (ff, 85 C, 1.5 V, bcs), and passives against
transistors, ss_cold_bcs (slow_cold's ss, -40 C, 1.5 V with rppd and cmim bcs) and ff_hot_wcs
(fast_hot's ff, 85 C, 3.0 V with wcs); hbt goes with the MOS corner. Every block bench (osc, pgood,
rect, dpath, pdpin, ref_start, drv_ontime, drv_en, drv_stress) ran at the two passive crossings. At ss_cold_3v0 and
ff_hot_1v5 only the benches that take storage from {vdd} ran (dpath, pdpin, ref_start, and wakeup for
design review R11): osc, pgood, rect and drv_ontime hold or ramp storage themselves, so their decks
there are those of slow_cold and fast_hot, which the CI run above judges. Every row that binds at
these corners was met:

| row | limit | ss_cold_3v0 | ff_hot_1v5 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| wake | <= 5 us | 2.638 | 2.234 | - | - |
| ref_start | >= 0.1 uA | 0.149 | 0.265 | 0.181 | 0.218 |
| dpath_drop, dpath_cut_leak | <= 0.8 V, <= 10 nA | 0.733, 2.5e-05 | 0.461, 1.292 | 0.739, 2.4e-05 | 0.448, 1.292 |
| pd_open, pd_pulldown | <= 0.2 V, <= 20 nA | 2.3e-05, 0.00019 | 7.4e-05, 0.719 | 5.6e-05, -8e-06 | 3.4e-05, 0.719 |
| osc_duty20_1v5, _2v0, _3v0 | 19.6-20.4 % | - | - | 20.08, 20.04, 19.97 | 20.20, 20.19, 20.16 |
| osc_duty30_1v5, _2v0, _3v0 | 29.4-30.6 % | - | - | 30.14, 30.01, 29.98 | 30.31, 30.20, 30.23 |
| osc_f20, osc_f30 | 0.8-1.25 MHz | - | - | 1.214, 1.232 | 0.836, 0.842 |
| drv_ontime, drv_hs_off | <= 4 ns, >= -0.1 V | - | - | 0.003, -0.070 | 0.035, -0.049 |
| drv_en_lx1, drv_en_overlap | >= 0 ns, <= 0 ns | - | - | 1.095, 0 | 1.710, 0 |
| stress_vr_hs, _ls1, _ls2, _damper | <= 3.3 V | - | - | 2.852, 3.032, 3.166, 3.164 | 2.828, 3.042, 3.172, 3.150 |
| stress_ls2u, _ls2l, _ls1, _hs | <= 3.3 V | - | - | 1.581, 2.155, 1.718, 1.821 | 1.215, 2.402, 1.697, 1.794 |
| stress_zcs (= _ls2u_gd, _dmu), stress_dml, stress_xpd | <= 3.3 V | - | - | 3.164, 3.145, 1.069 | 3.171, 3.149, 0.793 |
| drv_lx2_min, drv_lx2_ring_weak, drv_damper_open | >= -0.3 V, >= -0.3 V, >= 0 ns | - | - | -0.160, -0.085, 1.62 ns | -0.166, -0.112, 2.14 ns |
| pg_rise, pg_fall, pg_hyst | 1.30-1.42 V, >= 1.15 V, >= 0.15 V | - | - | 1.373, 1.196, 0.177 | 1.350, 1.179, 0.171 |
| ov_stop, ov_resume | 3.05-3.25 V, >= 3.0 V | - | - | 3.167, 3.082 | 3.117, 3.025 |
| pg_early | <= 0.2 V | - | - | 0.0032 | 0.0023 |

The thinnest margins are at ff_hot_wcs: OV resume 3.025 V (25 mV above its limit) and PG fall
1.179 V, against 3.071 and 1.196 V at fast_hot and 3.043 and 1.181 V at slow_cold (the CI run). All
four pgood levels sit 1.4-1.5 % below fast_hot's, as VREF does (0.8168 against 0.8284 V, `signoff
sim` ref_start at fast_hot, same day): the wcs rppd lowers VREF. And osc_f30 at ss_cold_bcs reads
1.232 MHz against 1.25 (1.233 at fast_hot). At ff_hot_1v5 the first gate pulse after
PD release counts. `--corner` also puts the crossings on the block
budgets that the specification takes at tt alone; their figures there are printed, not binding:
bias_current 1.005 uA at ff_hot_1v5 (over its 1 uA; 1.027 uA at fast_hot, which the row does not
take either), osc_current 3.32 / 4.06 uA, drv_current 3.23 / 3.91 uA, drv_gate_charge 1.94 /
2.18 pC, pgood_current 0.333 / 0.352 uA, rect_loss 17.3 / 12.8 uW (ss_cold_bcs / ff_hot_wcs). Not
run at the crossings: the whole-circuit benches (harvest, rin_span, coldstart and the other event
benches) other than wakeup at ff_hot_1v5 and ss_cold_3v0, and mismatch samples.

Run length (design review R13, R22). A whole-circuit run costs time points: the harvest deck takes
1,033 a 1 us switching cycle at tt (996 fast_hot, 1,116 slow_cold), about 500 of them at each clock
edge, where some 20 logic transitions run in series at 10-30 ps steps (doc/design-notes.md, whole
circuit, has the three attempts that brought it down from 1,658). The harvest benches hold storage
from t = 0, start the bench piezo at its crest at 5 us near its steady state and measure one piezo
period, 15-115 us, in a 117 us run; against the 150 us bench they read Rin -0.09 % at tt (older
cells), -0.02 % at slow_cold and +0.08 % at fast_hot, and coldstart reads the same start time as its
400 us deck at tt and fast_hot; at slow_cold the 400 us deck stalls at 123.5 us (review-R23,
newton-slow_cold on pending; doc/design-notes.md, whole circuit). The event benches end shortly
after their event and fail when it never comes. Run times in the CI run below (run folders' file
times, eight or more runs side by side on eight cores): harvest's mismatch samples 18.8-21.1 min at
tt, 14.7-15.6 min slow_cold, 20.9-22.3 min fast_hot; the nominal harvest runs 31-37 min, rin_span
and harvest30_2v0 22-24 min a corner, since those ran beside each other with rin_span's three
processes a corner; pdown 9.9 min; ctrl 9.5 min; ovp about 7 min; restart 4.8-5.3 min; drv_en
3.8-4.8 min; wakeup 2.5-3.2 min; coldstart 2.3-2.9 min; osc about 2.7 min; coldstart_pdopen
1.7-2.2 min; drv_ontime 1.9-2.4 min; the other benches about 1 min or less. The harvest decks ran
30-50 % longer than in the CI run of dad0d3b the day before (harvest's samples 13.5-14.5 min at tt
there). With the machine otherwise idle, the three corners of harvest side by side (`make
harvest`'s deck, `signoff sim ... harvest --samples 0`, 2026-12-24, the cells before this release)
took 12.6 min slow_cold, 14.4 min tt and 17.1 min fast_hot, over the 12 min that the architecture
budgets for a harvest run alone and far from the 3 minutes of review R13 (review-R13 on pending).

CI time: 116 min 49 s for `.ci/run` on a clean clone of 38c9af4 (2026-12-24, empty HOME; 108 passed,
0 failed; signoff's spec check 6,638 s, harvester SIGNOFF OPEN with 72 of 79 rows met and the seven
misses on pending, rect and pstage SIGNOFF PASS; the planted fault caught): over the 100 min of
the run-length budget and 3 min inside CI's limit of 120 min; the 30 min aim is far off. The whole sign-off,
rin_20's 24 samples, rin_span and the event rows at every corner included, runs in CI; nothing is
left to a longer target but the sweeps and the crossings.

## Layout

Drawn from the kit's PCells by layout/core.py, each with its configuration of kind analog
(`signoff run` of each, 2026-12-24, SIGNOFF PASS: DRC zero, LVS match, extraction done):

| block | size (um) | area (um2) | wiring (fF) | row on the extracted netlist, tt |
|---|---|---|---|---|
| rect (doc/rect.png) | 85.6 x 79.9 | 6,838 | 1,154 | rect_loss 14.76 uW (at most 20; schematic 14.78) |
| pstage (doc/pstage.png) | 63.7 x 83.6 | 5,325 | 588 | ls1_ohm 17.42, ls2_ohm 18.24 Ohm (at most 20; schematic the same) |

drv is not drawn (signoff/pending, layout); the core's 0.05 mm2 budget has 37,800 um2 left for it.

## Commands

    make harvest    # the main bench (harvest) at the typical corner, on transistors (about 15 min)
    make test       # the scripts' tests, then `signoff run` on each configuration in signoff/ (117 min in the CI run of 2026-12-24)

`make layout` draws the drawn blocks (layout/core.py in KLayout, from the kit's PCells) into
build/gds/ and writes their extracted netlists into build/extracted/; `make signoff` and so
`make test` build it first. `make sim BENCH=name CORNER=slow_cold` runs any bench of signoff/harvester.toml at one corner, and
`make sweeps` runs the sweeps that are too long for CI, and `make crossings` the block benches at
the crossings of the specification's ranges (about 5 min).

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`), with
ngspice 45 and the IHP SG13G2 kit under PDK_ROOT. signoff's last line is its verdict: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on signoff/pending. CI
(.ci/run) installs what it uses, runs `make test`, prints signoff/pending and ends with
"N passed, N failed".

## Files

- cells/: the blocks (rect, pstage, drv, osc, bias, pgood, dpath) and the top level harvester.spice.
- benches/: plain ngspice decks, one a bench, and benches/rin_span.sh, the command bench that runs
  rin_span's three storage levels as three ngspice processes; benches/parts/ holds the bench piezo,
  the inductor and the harvest body.
- scripts/: the Tcl measurement scripts (product code): raw-file reader, Rin and power over a whole
  piezo period, high-side duty and frequency, worst-case picks, start-up and wake-up times.
- tests/: the scripts' tests (`make test`), with their inputs and generators in tests/cases/, and
  the planted fault in tests/faults/.
- signoff/: the sign-off configurations (harvester.toml; rect.toml and pstage.toml, kind analog, for
  the drawn blocks), the harvester's benches and rows (parts/), the locked limits (an equal copy)
  and the pending list. sweeps/: the sweeps and the crossings outside CI.
- layout/: core.py, the KLayout script that places the kit's PCells of the drawn blocks (rect and
  pstage) with their guard rings and wires; whole.py, which joins Magic's per-finger devices of the
  extraction back into whole multi-finger devices for simulation.
- doc/: the blocks' interfaces (interfaces.md), the design notes (design-notes.md) and the design
  review (design_review.rst: the findings R1-R24 with the run, figure and status of each, and the
  second review's cases), and KLayout's pictures of the drawn blocks (rect.png, pstage.png, written
  by `make pictures`).
