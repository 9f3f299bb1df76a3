# osc: design notes (failures met, cause, fix)

Runs quoted here are exploratory ngspice runs of cells/osc.spice (corners as signoff defines them)
unless a bench is named. "Delay part" is T minus the ramp time (VH - VL over the measured CT slopes),
as a share of T.

1. **First comparator far too slow for the ramps (delay part 42 % of T).** A PMOS pair into a
   mirror-loaded high-impedance node, then a wide NMOS gain stage (4u/2u): CT overshot VH by 52 mV
   and undershot VL by 32 mV (td1 ~ 50 ns, td2 ~ 120 ns). Cause: the ramps are slow (1 mV/ns at
   VH, 0.25 mV/ns at VL); every high-impedance node sat at a rail for the whole phase and had to
   integrate back through large gate capacitance. Fix: small input and load devices, the first
   stage's output O1 limited to the tail voltage (never to storage), an NMOS gain stage that trips
   at a Vgs, and a clamp switched in during the discharge phase only, which holds O1 just above
   the trip point so that it does not travel back from the tail level.

2. **Switched Id kicked its own mirror: duty 22 % instead of 20 %.** Id was switched on and off
   each cycle at the NMOS mirror output; each turn-on lifted the ND gate line through the output
   devices' channel charge (20 um long devices in triode while off), and Id started 17 % high and
   decayed over the discharge. Fix: Id is always on while enabled, Ic is 10 units steered into CT
   or to VSS, so the capacitor charges with Ic - Id and discharges with Id; duty = Id / Ic =
   2/10 or 3/10 (20.18 % and 30.18 % at tt).

3. **A current-mirror OTA drew three times its tail.** With the pair steered to one side for most
   of the period, its mirror branch and output branch both carried the full tail: 4.8 uA for the
   block at tt, 2.0 V. Fix: a five-transistor stage (mirror load, one output node); 3.8 uA now.

4. **Window clamps on O1 cost the gain, and the low clamp had no headroom.** A follower low clamp
   needs its gate at two Vgs (about 1.35 V), which the bias branch above it cannot reach at 1.5 V
   slow_cold; and clamps close to the trip point on both sides turned O1 into a low-gain node, so
   the gain stage moved slowly. Fix: no low clamp; one high clamp, switched in only while
   discharging, about 0.15 V above the trip point.

5. **The delay part spread 10 to 17 % over corners with a fixed 100 nA bench IBO.** Cause: the
   comparator's gm against the timing R C moves with temperature and the rppd corner. With the real
   bias block (IBO = n Vt ln 8 / R from a weak-inversion beta multiplier) the comparator's gm goes
   as 1/R and the spread is 9.3 to 11.3 % (tt, slow_cold, fast_hot at 1.5, 2.0 and 3.0 V), i.e.
   T's delay part within +-0.9 %. The bench therefore feeds IBO from cells/bias.spice.

6. **Minimum-size mirror loads gave a -51 mV offset with CT near 0 V, and a runt first pulse.** On
   a wake (EN following the bias's RDY 0.6-1.4 us after PD release) the taps were still near 0 V;
   the 0.3 um loads ran at high current density, DA1 rose to a Vgs that left M1 in triode, and the
   comparator decided "CT > REF" with CT 30 mV below REF: a 13-18 ns first CLK low. Fix: 1 um
   loads (offset within 1 mV from 0.1 V up) and O1 held low while EN is low. Still open: with EN
   tied to RDY the first CLK low is 57-68 % of the steady one (the PB and ND lines and the string
   are still settling, and the bias's IBO overshoots on its start-up); later pulses are full.

7. **Idle unit 3 of Id rode up to storage; a DUTY edge at 3.0 V stalled the solver.** At 20 % the
   third Id unit was left open, its drain went to storage, and the DUTY transmission gate dumped
   that node onto the ND line: at fast_hot, 3.0 V the osc bench stopped with "timestep too small"
   (reported at the bias block's PNP). Fix: at 20 % the unit goes to VSS (100 nA) and its drain
   stays near 0 V.

8. **Bench: storage steps of 1.5 V in 1 us disturbed the bias lines.** f at 3.0 V read 2.6 % low
   2.5 us after such a step. Storage moves far slower in use; the bench now ramps it over 2-4 us
   and measures 3.5 us or more after the ramp. Also, `meas ... integ` cannot read a vector made
   with `let` in ngspice 45, so the duty is 1 - mean(CLK)/storage over whole periods (edges ~2 ns).

Not met: comparator delay <= 10 ns. td1 (CT crossing VH to the end of the charge current) is
16-17 ns at every corner and storage level; td2 (CT crossing VL) is 15-32 ns, longer at 3.0 V
(the gain stage's 400 nA pull-up has further to go). Their effect on T, which is what the
architecture books, stays within +-0.9 % (item 5). Halving them would take about three times the
comparator current (design review R10 estimates 8-10 uA for 5 ns), beyond the 4.5 uA budget.
