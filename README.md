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

RESULTS_TABLE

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
