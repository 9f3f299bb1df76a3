# Block interfaces

The ports, signal levels and budgets that join the leaf blocks in cells/. cells/harvester.spice
instantiates them in this order and adds the estimated wire loads. Where this page differs from the
first-cut table of the architecture, the reason is given here and in docs/design-notes.md.

## Domains and conventions

- VSTOR is the only supply of the control (1.15 to 3.3 V in use, 0 V at cold start). Every logic
  signal below swings VSS..VSTOR unless it says otherwise. Logic is sg13_hv transistor gates.
- VRECT is the rectified piezo voltage, 0 to 2.41 V; it falls near 0 V at each zero crossing of the
  transducer.
- VHI = max(VRECT, VSTOR). It is made in drv and serves the wells and the cut level of dpath and the
  high-side pre-driver.
- Bias currents flow out of bias (PMOS mirror outputs on VSTOR) into a diode-connected NMOS of the
  receiving block, 100 nA each at tt. They are zero in power-down. Each block scales them itself.
- CLK low is the on-phase: HS and LS2 conduct and the inductor charges from VRECT. CLK high is the
  off-phase: LS1 conducts and the inductor empties through the ZCS into storage.

## Ports

| block | ports (in order) | notes |
|---|---|---|
| rect | PZP PZN VRECT VSS | gate cross-coupled, 2 PMOS (wells on VRECT) + 2 NMOS |
| pstage | VRECT LX1 LX2 VSTOR GHS GLS1 GLS2 VSS | HS well on VRECT, not VHI (a well on VHI starves HS of overdrive at 30 % and high storage); LS2 two NMOS in series, upper gate on VSTOR (LX2 reaches storage plus the ZCS drop) |
| drv | CLK EN VSTOR VRECT VHI GHS GLS1 GLS2 VSS | makes VHI; GHS low = HS on |
| osc | VSTOR VSS IBO EN DUTY CLK | DUTY is the raw pin: its pull-down and keeper are here; makes its own VH, VL from IBO through rppd, so that DUTY can switch the tap |
| bias | VSTOR VSS PD PDH IBO IBP VREF RDY | PD is the raw pin: its pull-down and keeper are here; PDH is PD buffered, active high |
| pgood | VSTOR VSS IBP VREF RDY PDH PG OV EN CUT | EN = RDY and PG and not OV and not PDH; CUT = PG or PDH |
| dpath | VRECT VSTOR VHI CUT VSS | conducts with no supply; CUT high cuts it |

## osc (cells/osc.spice)

- Ports: VSTOR (supply, 1.5-3.0 V in use, sane down to 1.15 V); VSS; IBO (bias current in, 100 nA at tt,
  out of VSTOR from bias, zero in power-down); EN (from pgood, full swing); DUTY (the raw macro pin:
  its off-state leaker and weak keeper are here, open = 20 %); CLK (out to drv, full swing, low = on-phase).
- Timing: CT (cap_cmim) swings between VL and VH, taps of an rppd string fed by two PB units
  (I_R = 200 nA). Id (2 units at 20 %, 3 at 30 %) always discharges CT while EN is high; Ic (10 units)
  goes into CT in the charge phase and to VSS otherwise, so CT charges with Ic - Id and discharges with
  Id. Charge balance makes the charge phase Id/Ic = 2/10 or 3/10 of the period; delays only lengthen T:
  T = C (VH - VL) (1/(Ic - Id) + 1/Id) = 1.25 C R_delta (20 %), k R C whatever the bias current; at 30 %
  the VH tap moves from 16 to 21.3 string units, so the period is the same in both modes.
- One comparator with a switched threshold (REF = VH while charging, VL while discharging), biased from
  IBO, so its delay scales with the timing R C. CLK = not CHG (the charge-phase signal): CLK falls a gate
  before the charge current starts and rises a gate after it stops.
- EN low: CT held at VL, Ic dumped, Id off, CLK high, REF = VH; when EN rises the comparator already sees
  CT < VH, so the first charge phase starts at once from VL and is whole.
- Budget: <= 4.5 uA from VSTOR at tt, 2.0 V; comparator delay <= 10 ns (not met, docs/design-notes.md,
  osc); leakage only when IBO is zero (power-down).

## Timing contract (drv)

- On-time at the switches, the time HS and LS2 both conduct, equals CLK low within +-4 ns over
  VSTOR 1.5 to 3.0 V (a fixed offset common to both levels is allowed and books as duty).
- HS and LS1 never conduct together (break-before-make); the dead time is one unit of a delay line
  of symmetric inverter pairs, so it follows storage as an inverter delay does (about 1.0-1.5 ns
  at 3.0 V, 3.2-5.0 ns at 1.5 V, bench drv_ontime at tt, slow_cold and fast_hot).
- HS is off with GHS within 0.1 V of VRECT or above, whenever LS1 is on and whenever EN is low.
- EN low: HS, LS1 and LS2 off; osc holds its capacitor at VL with CLK high, so that the first
  on-phase after EN rises is whole.

## Budgets at tt, storage 2.0 V

| block | current | other |
|---|---|---|
| bias | <= 1 uA | starts on a 100 us storage ramp, and in <= 2 us from PD release |
| osc | <= 4.5 uA | 1.00 MHz, 20 % or 30 %, comparator delay <= 10 ns |
| pgood | <= 0.5 uA | PG rise 1.30-1.42 V, fall >= 1.15 V, hysteresis >= 0.15 V; OV stop 3.05-3.30 V, resume >= 3.0 V |
| drv | <= 5 uA with gate charge | gate charge of the three switches <= 3 pC a cycle at 2.0 V |
| whole | <= 12 uA (row ctrl_current) | <= 100 nA in power-down at 3.0 V, 85 C, ff (row pd_current) |
