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
not run. `signoff run` (CI) judges the same rows and adds rin_20's mismatch samples; it was not run
whole in that session (see Run times). Misses stand on signoff/pending.

Rows of the specification (locked):

| row | limit | tt | slow_cold | fast_hot | bench | status |
|---|---|---|---|---|---|---|
| rin_20 | 3.5-7.0 kOhm, 8 mismatch samples a corner | H_RIN_TT (nominal) | 4.272 (nominal) | H_RIN_FH (nominal) | harvest | nominal runs in the window; the mismatch samples run in CI only |
| rin_span | <= 10 % over storage 1.5-3.0 V | RS_TT | RS_SC | RS_FH | rin_span | RS_STATUS |
| p_store | >= 90 uW (level: extracted) | H_P_TT | 156.4 | H_P_FH | harvest | met on the schematic; the extracted core is not built |
| cold_start | <= 300 us | 91.93 | 96.25 | CS_FH | coldstart | CS_STATUS |
| wake | <= 5 us | 2.161 | 5.019 | 1.143 | wakeup | missed at slow_cold by 19 ns (pending) |
| pd_current | <= 100 nA at fast_hot | - | - | 24.46 | pdown | met |
| ctrl_current | <= 12 uA at tt | 7.967 | - | - | ctrl | met |
| model_match | <= 10 % at tt (level: model) | no value | - | - | model | the model is not built (pending) |
| function_tt | >= 90 uW at tt | H_P_TT | - | - | harvest | FT_STATUS |
| function_corners | >= 90 uW | H_P_TT | 156.4 | H_P_FH | harvest | FC_STATUS |
| ref_start | >= 0.1 uA | 0.204 | 0.145 | 0.271 | ref_start | met |
| p_store_stretch | >= 150 uW at tt (stretch) | H_P_TT | - | - | harvest | stretch, printed only |
| rin_stretch | 4.5-5.5 kOhm (stretch) | H_RIN_TT | 4.272 | H_RIN_FH | harvest | stretch, printed only |

The technique, measured: at tt the transducer sees Rin = H_RIN_TT kOhm (<v^2>/<v i> over one
piezo period) where the DCM law 2L/(D^2 T) with the measured high-side duty and period gives
H_FORM_TT kOhm; slow_cold 4.272 against 3.884 kOhm (duty 20.62 %, 0.826 MHz); fast_hot H_RIN_FH
against H_FORM_FH kOhm. Power into storage held at 2.0 V, net of all the macro draws: H_P_TT uW at
tt (efficiency H_EFF_TT % of what leaves the transducer), 156.4 uW at slow_cold (56.3 %), H_P_FH uW
at fast_hot.

The project's own rows (design review findings and block budgets; unlocked):

PROJECT_TABLE

Run times (wall clock of one ngspice thread, eight runs side by side on eight cores, from the same
runs): RUN_TIMES

CI time: CI_TIME


## Commands

    make harvest    # the main bench (harvest) at the typical corner, on transistors
    make test       # the measurement scripts' tests, then `signoff run` on each configuration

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
- signoff/: the configuration, the locked limits (an equal copy) and the pending list.
- docs/: interfaces, the design review table (review.md) and the design notes; doc/design_review.rst
  holds the second review's cases.
