# Block interfaces

The ports, signal levels and budgets that join the leaf blocks in cells/. cells/harvester.spice
instantiates them in this order and adds the estimated wire loads. Where this page differs from the
first-cut table of the architecture, the reason is given here and in doc/design-notes.md.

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
- Budget: <= 4.5 uA from VSTOR at tt, 2.0 V; comparator delay <= 10 ns (not met, doc/design-notes.md,
  osc); leakage only when IBO is zero (power-down).

## Timing contract (drv)

- On-time at the switches, the time HS and LS2 both conduct, equals CLK low within +-4 ns over
  VSTOR 1.5 to 3.0 V (a fixed offset common to both levels is allowed and books as duty).
- ON0 = ((not CLK) and EN) or (ON1 and not ON4) runs down a line of four long-channel inverters;
  the taps alternate in polarity (t1 = not ON1, t2 = ON2, t3 = not ON3, t4 = ON4), each unit d long:
  - LS1 on = not (ON0 or ON4 or HS pull-down): off at once on CLK fall, on 4d after CLK rise;
  - HS pull-down = ON1 or ON3: HS on d after CLK fall, off 3d after CLK rise; the VRECT-side
    pull-up is released with ON0 and comes back as the pull-down lets go;
  - LS2 on = ON2: on 2d after CLK fall, off 2d after CLK rise.
  No output reads EN: EN acts on ON0 alone.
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
- EN only stops a new on-phase from starting (review R17). An on-phase that EN's fall cuts short
  (CLK rises with it, from osc) at whatever instant holds itself from ON1 until ON4 is up, so it
  lasts at least 4d (LS2 on about 25 ns at 1.5 V storage) and ends through the line in
  the usual order: LS2 off, HS off, LS1 on a unit later. LS1 then holds LX1 at VSS while the
  inductor empties through the ZCS, and stays on while EN is low; HS and LS2 stay off. EN falling
  within about one unit of CLK's fall cancels the on-phase before HS and LS2 turn on (bench
  drv_en, rows drv_en_lx1, drv_en_overlap, drv_en_stop). osc holds its capacitor at VL with CLK
  high while EN is low, so that the first on-phase after EN rises is whole.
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

Power-down, bench pdown at fast_hot, storage 3.0 V (`signoff sim signoff/harvester.toml pdown
--corner fast_hot`, 2026-12-24): the largest 100 us mean from 50 us to 5.05 ms after PD is 28.1 nA
(PD raised after a run; 24.9 nA with PD high from power-up), in that window pstage 19.6 nA (the
switches' off leakage), osc 4.0 (its bias lines relaxing; 0.9 nA in the power-up sequence), drv 1.7,
dpath 0.9, pgood 0.8, bias 0.35, and 0.7 nA through the PD pin's pull-down.

## Block notes

The design notes that head each block, moved here from the cell files so that each file begins
with its title alone; the reasons for each size stay beside the devices in cells/.

### harvester (top level)

```
A gate cross-coupled rectifier (rect) feeds a three-switch buck-boost (pstage, driven by drv) run in
DCM by a 1 MHz relaxation oscillator (osc), so the transducer sees Rin = 2L/(D^2 Tsw) whatever
storage does. bias gives currents and a flat VREF; pgood cuts the direct charging path (dpath) and
starts the oscillator once storage is up. The inductor (100 uH, Q = 20 at 1 MHz) and the storage
capacitor are off-chip. Block ports and contracts: doc/interfaces.md.

Macro ports: PZP PZN (transducer), LX1 LX2 (inductor), VSTOR (storage, the only supply), VSS,
PD (in, active high), DUTY (in, 0 = 20 %, 1 = 30 %), PG (out, power good).

harvester_core gives each block's storage pin a port of its own, so that a bench can book each
block's share of the control current (design review R10); harvester ties them together. The
connectivity exists once, here.
```

### rect

```
Two PMOS from PZP and PZN to VRECT with their gates crossed and their wells on VRECT, two NMOS
from PZP and PZN to VSS with their gates crossed. While PZP - PZN = v > 0, MP1 (gate PZN) and
MN2 (gate PZP) conduct, and the gate drive of both is the piezo voltage itself: |v|, not storage.
At cold start (no supply anywhere) the same devices work as a diode bridge: the drain-well
junctions of the PMOS (into VRECT) and the drain-substrate junctions of the NMOS (out of VSS),
helped by subthreshold conduction.
The current is the converter's high-side pulses: triangles to about 3.5 mA for 0.2 us every
1 us at the 1.74 V peak (20 %), 3 mA for 0.3 us at the 1.0 V peak (30 %).

Sizing (data at Vds 0.05 V, per 100 um): pmos l=0.4u 340 Ohm at Vsg 1.0 V ss -40 C, 240 Ohm at
1.0 V tt, 84 Ohm at 1.74 V tt; nmos l=0.45u 104 Ohm at Vgs 1.0 V ss -40 C, 25 Ohm at 1.74 V tt.
Sized at 1.0 V across it, slow_cold: 17 + 13 Ohm in the path, 0.09 V at the 3 mA peak of the 30 %
mode; at tt and 1.74 V, 4.2 + 3.1 Ohm. Bench rect (20 %): loss 15.0 uW tt, 17.7 uW slow_cold,
12.9 uW fast_hot. Gate loads on the piezo (about 8 pF a side) are small beside its 3.3 nF.
Minimum L: conduction counts far more than the off-state leakage, which matters only with VRECT
high and the piezo idle (VRECT then sits low).

Ports: PZP, PZN (piezo terminals), VRECT (rectified output, 0 to 2.41 V), VSS.
Budget: loss <= 20 uW at tt with the 20 % design (5 kOhm, 1.74 V peak). In power-down it only
        sinks what leaks into VRECT (54 nA at VRECT = 3.0 V, fast_hot; VRECT then sits low).
```

### pstage

```
Ports: VRECT  rectified piezo voltage, source of the high side (0 to 2.41 V)
       LX1    inductor node 1 (HS drain, LS1 drain)
       LX2    inductor node 2 (LS2 drain, ZCS source)
       VSTOR  storage, 1.5 to 3.0 V in use (ZCS drain, gate and well; LS2 cascode gate)
       GHS    HS gate, from drv; low = on, off level VRECT (drv's final HS stage sits on VRECT)
       GLS1   LS1 gate, from drv; high = on (VSS..VSTOR)
       GLS2   LS2 gate, from drv; high = on (VSS..VSTOR)
       GDM    damper gate, from drv; high = on (VSS..VSTOR): closed from the end of the discharge
              to the next CLK fall
       VSS    ground

CLK low (on-phase, 200 ns): HS and LS2 charge the 100 uH inductor from VRECT to
Ipk = V D T / L (3.5 mA at a 1.74 V piezo peak). CLK high: LS1 holds LX1 at VSS and the
inductor empties through the ZCS into storage (about 0.13 us). LX2 would then ring (about 2 pF
on LX2 against the 100 uH, 80-105 ns a period) down to -0.4 to -0.6 V, LS2's drain junction,
which put 3.4-3.6 V on the ZCS's gate-source and the upper LS2's gate-drain at 3.0 V storage
(review R15). The damper across L (switch and rppd, LX2 to LX1; LX1 sits at VSS through LS1)
is closed by drv's end-of-discharge detector on LX2's first fall and opened at CLK fall, so LX2
settles near VSS instead (design notes, pstage 4).

Measured at tt, 20 %, storage held at 2.0 V, VRECT held at levels from 0.5 to 1.74 V and the
losses averaged over a 1.74 V sine (drv driving, CLK 1 MHz): HS 5.8 uW, LS1 4.9 uW (with
its dead-time junction conduction), LS2 6.3 uW: 17.0 uW of the 20; ZCS 56 uW of the 70;
inductor 18.6 uW.

Budget at tt (20 %, storage 2.0 V): switch conduction 20 uW, ZCS drop 70 uW, LX2 ring 20 uW;
LS1 and LS2 <= 20 Ohm at 1.5 V gate drive; gate charge drawn from storage <= 3 pC a cycle.
Sizing data (10 um devices, Vds 0.1 V): nmos l=0.45u 3260 Ohm.um at Vgs 1.5 V (tt 27 C),
2150 Ohm.um at 2.0 V; pmos l=0.4u 27600 Ohm.um at Vgs 1.0 V (tt), 41700 Ohm.um at 1.0 V
(ss -40 C), 8900 Ohm.um at 1.7 V (tt). Gate charge at a 2.0 V swing: nmos 3.65 fC/um,
pmos 3.2 fC/um.

Conduction against gate loss (tt, 20 %, averaged over the piezo sine, I^2 R over a ramp):
HS loses about 6700 uW.um / W in conduction and 2.1 nW/um in gate charge drawn from VRECT
(not from storage), so its optimum is wide (about 1800 um); 1200 um keeps it at 35 Ohm at
VRECT = 1.0 V slow_cold (+3.5 % on Rin at 30 % duty) and 7.4 Ohm at 1.74 V tt. LS1 and
LS2's switched half sit at their 20 Ohm bound (their optimum against storage-side gate
charge is 235 um and 410 um).
```

### dpath

```
Ports: VRECT  rectified piezo voltage (0 to 2.41 V)
       VSTOR  storage (0 V at cold start, 1.15 to 3.3 V in use)
       VHI    max(VRECT, VSTOR), made in drv: wells and the cut level
       CUT    from pgood, VSS..VSTOR; high = path cut (CUT = PG or PD)
       VSS    ground

Path: a pmos cut switch from VRECT, then a diode-connected pmos (gate and drain on VSTOR)
that blocks reverse flow; both wells on VHI. The switch sits on the VRECT side so that its
gate drive is the whole of VRECT (not VRECT less a diode drop) during cold start.
The cut switch's gate CG is the output of a level shifter supplied by VHI, so that "cut"
means CG = max(VRECT, VSTOR) even when VRECT is above storage (2.41 V when the converter
stops). With storage near 0 V the storage-domain input is unpowered; a detector on VHI then
holds CG low, so the path conducts with no supply at all (power-up state "not cut").

Budget: drop <= 0.8 V at slow_cold at 50-200 uA (review R8); cut leakage <= 10 nA at
storage 3.0 V, fast_hot; no static current from storage in either state (leakage only).
```

### bias

```
What it does
  - Beta multiplier in weak inversion (M1, M2, rppd R): I2 = n Vt ln(2K) / R with K = 4 (M2/M1 size)
    and a 2:1 PMOS mirror (M3 = 2 units into M1, M4 = 1 unit diode), so ln(2K) = ln 8. I2 = 100 nA
    at tt (PTAT), I1 = 200 nA (the branch that ref_start reads).
  - IBO, IBP: one PMOS unit each (copy of M4), 100 nA at tt out of VSTOR into a diode-connected
    NMOS of the receiving block; no cascodes (at VSTOR = 1.15 V a cascode leaves no headroom).
  - VREF (about 0.81 V, flat in temperature, review R2): fractional bandgap without an amplifier.
    A PTAT current Ip = 2 I2 is injected at VREF; Rb ties VREF to VSS, Ra ties VREF to the emitter
    of a vertical PNP (pnpMPA, base and collector on VSS), so
        VREF = (Rb Vbe + Ra Rb Ip) / (Ra + Rb),
    Ra Ip cancels the falling slope of Vbe, Rb / (Ra + Rb) scales the sum to 0.81 V so that the
    comparators of pgood (NMOS pairs) still work at VSTOR = 1.15 V. The emitter is fed through Ra
    (VREF > Vbe at every temperature) and by a quarter unit of its own. At the end of bench
    ref_start: 0.810 V slow_cold, 0.818 V tt, 0.828 V fast_hot; at VSTOR = 2.0 V it moves by less
    than 0.2 % over -40..85 C at each of tt, ss, ff (0.812-0.823 V in all), and by about 1 %/V with VSTOR.
    The pnpMPA is the macro's one active device that is not sg13_hv: a Vbe spreads about +-3 mV
    over process, where a Vth-based falling term of an sg13_hv NMOS spreads about +-0.11 V, more
    than the PG window (+-4.4 %) allows. Its collector is the substrate (VSS).
  - Start-up: while the loop is not running (node C low), a clamp-mirrored, rppd-limited kick pulls
    PB down; the kick stops when the loop runs, and draws nothing afterwards. VREF is held at VSS
    during the kick (it overshot to 1.8 V without), then boosted by 4 more units until VREF is up;
    it comes up 4-9 % high and settles within a few us (high errs safe in pgood).
  - RDY: a current comparison, not a timer. (a) Loop running: a PMOS copy (I2/4) against a
    replica of M1 with its own degeneration Rr; at low current the replica wins, once I2 passes
    about half its final value the copy wins (absolute, since Rr is a resistor). (b) VREF up: a
    PMOS copy (I2/8) against an NMOS gated by VREF. RDY = (a) and (b). RDY is low in power-down.
  - PD pin: off-state leaker (needs no bias) plus a weak keeper gated by the inverted pin, two
    inverters to PDH (active high, full swing). PDH high cuts every branch: PB to VSTOR, NB to VSS,
    kick disabled, VREF to VSS, RDY low.

Ports: VSTOR VSS PD (raw pin, in) PDH (PD buffered, out) IBO IBP (bias currents, out)
       VREF (reference, out, high impedance: gates only) RDY (out, full swing)
Budget: <= 1 uA at tt, 2.0 V, with the two 100 nA outputs (0.77 uA at tt by bench ref_start);
        start-up on a 100 us storage ramp and <= 2 us from PD release; power-down leakage only.
Resistors are rppd w=0.5u (about 26 kOhm per 100 squares); values below are at tt.
```

### pgood

```
What it does
  - One rppd divider on VSTOR (10.3 MOhm, 400 segments of 25.7 kOhm, cut at the top in PD) with
    two taps compared against VREF (0.81 V from bias) by two NMOS-input comparators biased from IBP.
    PG hysteresis: a PMOS shorts the top 40 segments while PG is high (fall/rise = 0.9 by ratio).
    OV hysteresis: an NMOS shorts 2 segments while OV is high. Thresholds on 10 mV/us ramps
    (bench pgood), tt / slow_cold / fast_hot: PG rise 1.36 / 1.35 / 1.37 V, fall 1.19 / 1.19 / 1.20 V;
    OV stop 3.16 / 3.14 / 3.17 V, resume 3.09 / 3.08 / 3.11 V (windows: 1.30-1.42, >= 1.15,
    3.05-3.30, >= 3.0). cmim from the divider top to each tap cancels the divider's own RC
    (about 2 us of lag otherwise), so the thresholds hardly depend on the ramp rate, and the taps
    come back with VSTOR at once on PD release. These levels hold on storage ramps from 0 V and
    through power-down. If storage falls fast below the reference's minimum supply with PD low,
    RDY stays high, and PG, EN and CUT can read high far below 1.30 V. That case fails
    (pg-brownout on signoff/pending).
  - PG and OV are SR latches on VSTOR. They follow the comparators only while ARM is high:
    ARM = RDY delayed by an IBP-starved discharge (0.2-0.4 us), so that the comparators, biased
    from the same start, have settled. So PG is held low from storage power-up until RDY has risen
    (review R3), and PG's state is kept through PD (the comparators and divider are off there).
    After PD release VREF comes up 4-9 % high and settles in a few us; a high VREF only delays a
    PG rise or an OV trip, so the early decisions err on the safe side (no false PG, no false OV).
  - Storage-low detector, bias-free, active while PD is low and RDY is low: a PMOS diode, an NMOS
    diode and 1 MOhm in series, mirrored against a 2 MOhm pull-up. Below about Vtp + Vtn (clear
    level 1.09 V tt, 1.35 V slow_cold, 0.83 V fast_hot; BIAS starts at 0.83, 1.12 and 0.68 V on a
    ramp, so the level lies between BIAS's minimum supply and 1.5 V at each) it clears both latches. Case: PG high, PD high, storage leaks to 0.6 V (BIAS cannot run there):
    on PD release the detector clears PG, CUT falls and the direct path charges storage again.
    In PD it draws nothing (CUT is high through PDH anyway); in run (RDY high) it draws nothing.
  - Power-down holds: in PD an NMOS holds IBP at VSS and a PMOS on PDHB holds each comparator's
    second-stage node O2 at VSTOR (its output low). Bias stops IBP in PD, and O2, between a PMOS
    that is off and a sink on the decaying IBP, would otherwise drift through the output inverter's
    threshold within milliseconds, which then conducts from VSTOR to VSS.
  - EN = RDY and PG and not OV and not PDH (to osc and drv); CUT = PG or PDH (to dpath).
    Full swing on VSTOR. Small cmim on the output nodes make everything read low while VSTOR is
    too low for the logic to switch.

Ports: VSTOR VSS IBP (100 nA in, into a diode here) VREF (in) RDY (in) PDH (in, active high)
       PG OV EN CUT (out, full swing)
Budget: <= 0.5 uA at tt, 2.0 V (0.34 uA by bench pgood: divider 0.19, comparators 0.15);
        divider and comparators off in PD (0.8 nA at 3.0 V, fast_hot, bench pdown).
```
