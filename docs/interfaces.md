# Block interfaces

The ports, signal levels and budgets that join the leaf blocks in cells/. cells/harvester.spice
instantiates them in this order and adds the estimated wire loads. Where this page differs from the
first-cut table of the architecture, the reason is given here and in docs/design-notes.md.

## Domains and conventions

- VSTOR is the only supply of the control (1.15 to 3.3 V in use, 0 V at cold start). Every logic
  signal below swings VSS..VSTOR unless it says otherwise. Logic is sg13_hv transistor gates.
- VRECT is the rectified piezo voltage, 0 to 2.41 V; it falls near 0 V at each zero crossing of the
  transducer.
- VHI = max(VRECT, VSTOR). It is made in drv and serves the wells and the cut level of dpath only.
- Bias currents flow out of bias (PMOS mirror outputs on VSTOR) into a diode-connected NMOS of the
  receiving block, 100 nA each at tt. They are zero in power-down. Each block scales them itself.
- CLK low is the on-phase: HS and LS2 conduct and the inductor charges from VRECT. CLK high is the
  off-phase: LS1 conducts and the inductor empties through the ZCS into storage.

## Ports

| block | ports (in order) | notes |
|---|---|---|
| rect | PZP PZN VRECT VSS | gate cross-coupled, 2 PMOS (wells on VRECT) + 2 NMOS |
| pstage | VRECT LX1 LX2 VSTOR GHS GLS1 GLS2 GDM VSS | HS well on VRECT, not VHI (a well on VHI starves HS of overdrive at 30 % and high storage); LS2 two NMOS in series, upper gate on VSTOR (LX2 reaches storage plus the ZCS drop); the damper across L (LX2 to LX1: cascoded NMOS switch, gate GDM, and rppd), high = closed |
| drv | CLK EN VSTOR VRECT VHI GHS GLS1 GLS2 LX2 GDM VSS | makes VHI; GHS low = HS on; LX2 is the end-of-discharge detector's input (a capacitor, no DC load), GDM the damper's gate |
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
- ON0 = (not CLK) and EN runs down a line of four long-channel inverters; the taps alternate in
  polarity (t1 = not ON1, t2 = ON2, t3 = not ON3, t4 = ON4), each unit d long:
  - LS1 on = EN and not (ON0 or ON4): off at once on CLK fall, on 4d after CLK rise;
  - HS pull-down = (ON1 or ON3) and EN: HS on d after CLK fall, off 3d after CLK rise; the
    VRECT-side pull-up is released with ON0 and comes back as the pull-down lets go;
  - LS2 on = ON2 and EN: on 2d after CLK fall, off 2d after CLK rise.
  LS2 is the timing master (HS on before it and off after it). LS2 is two identical inverters from
  ON0, so each of its edges passes one rise and one fall of the same two stages: the on-time does
  not depend on d or on storage, only on how well the two edges match.
- HS and LS1 never conduct together (break-before-make). The gaps follow storage as an inverter
  delay does (bench drv_ontime at tt, slow_cold and fast_hot): LS1 off to HS on 0.84-1.27 ns at
  3.0 V and 4.1-4.2 ns at 1.5 V; HS off to LS1 on (set by the fourth unit) 1.07-1.58 ns at 3.0 V
  and 2.5-3.2 ns at 1.5 V. At 3.0 V HS conducts from 1.8 ns or more before LS2 to 2.5 ns or more
  after it.
- HS is off with GHS within 0.1 V of VRECT or above, whenever LS1 is on and whenever EN is low
  (not yet met near VRECT 0.75 V at storage 1.5 V, slow_cold: design-notes, drv, note 11).
  HS's final stage sits on VRECT (pull-up pmos and its level shifter on VRECT, pull-down and a
  VRECT-side nmos driven from the storage domain), so GHS's off level is VRECT at every point of
  the piezo period; HS's gate charge comes from VRECT.
- Cold start (VSTOR below an nmos threshold, VRECT up): the level shifter is forced to "pull-up
  on", so GHS = VRECT; LS1 and LS2 have no drive and stay off.
- EN low: HS, LS1 and LS2 off; osc holds its capacitor at VL with CLK high, so that the first
  on-phase after EN rises is whole.
- Damper (GDM high = closed): an end-of-discharge detector in drv (LX2 coupled through 54 fF to a
  node held at VSTOR, a pmos that trips once that node falls a threshold below VSTOR, a set-reset
  latch) closes it on LX2's first fall after LS2 turns off, whatever LX2's peak down to about
  1.2 V; ON0 resets the latch and opens the damper directly (GDM = not (set or ON0)) at CLK fall,
  one unit before HS turns on, and holds it open through the on-phase. Bench drv_ontime (inductor
  with its 5 pF winding): closed 7.6-8.9 ns after LX2 falls through storage, open 1.4-1.6 ns
  before HS conducts (rows drv_lx2_min, drv_lx2_ring_weak, drv_damper_open). Cycles whose LX2 peaks
  below about 1 V still ring below -0.3 V, and LX1's fall at HS off kicks a weak cycle's LX2
  below VSS before the ring (design notes, drv 14, 15). The damper stays closed while EN is low
  (ON0 low).
- VHI = max(VRECT, VSTOR) from a passive cross-coupled selector with a hold capacitor: dpath's
  wells and static cut level are its only load.

## Budgets at tt, storage 2.0 V

| block | current | other |
|---|---|---|
| bias | <= 1 uA | starts on a 100 us storage ramp, and in <= 2 us from PD release |
| osc | <= 4.5 uA | 1.00 MHz, 20 % or 30 %, comparator delay <= 10 ns |
| pgood | <= 0.5 uA | PG rise 1.30-1.42 V, fall >= 1.15 V, hysteresis >= 0.15 V; OV stop 3.05-3.30 V, resume >= 3.0 V |
| drv | <= 5 uA with gate charge | gate charge of the three switches <= 3 pC a cycle at 2.0 V |
| whole | <= 12 uA (row ctrl_current) | <= 100 nA in power-down at 3.0 V, 85 C, ff (row pd_current) |
