# Design notes: bias

Failures met while designing cells/bias.spice, each with its cause and fix. Figures are from
exploratory ngspice runs of the block (tt 27 C; ss -40 C; ff 85 C) unless a bench is named.

## RDY as a ratio of two copies could not tell "off" from "on"
- Failed: RDY compared a PMOS copy of the loop current with an NMOS copy of the same loop. On a
  100 us storage ramp (tt) RDY floated near VSTOR/2 while the loop was still off, the start-up
  pull-up (gated by RDY) stayed off, and the loop started only at 1.64 V.
- Cause: in weak inversion every copy scales with the same exponential, so at leakage level the
  comparison reads as it does in operation; the zero state is not a ratio.
- Fix: the loop-running test compares a PMOS copy (I2/4) with a replica of M1 that has its own rppd
  degeneration Rr (2.7 R): the replica wins at low current, the copy above about half the final
  current, an absolute threshold. The compare nodes get small cmim so they start in the not-ready
  state on a ramp.

## A hard start-up kick overshot VREF and the outputs
- Failed: an NMOS from PB to VSS gated at VSTOR level pulled PB to 0.1 V; VREF overshot to 1.8 V (tt)
  and 2.7 V (ff), IBO peaked at 10 uA, VREF took about 10 us to settle. A weaker kick (longer device)
  took 2.8 us at ss -40 C. A follower kick into NB, stopped by an NB-gated discharge, ended before the
  loop latched: 14 us at ss -40 C.
- Cause: a MOS kick current spreads by more than 20x over corners and supply; VREF, with its
  distributed rppd capacitance (about 1.6 pF), integrates whatever the copies deliver during the kick.
- Fix: the kick current comes from a clamp diode fed through 1 MOhm of rppd and is mirrored 2x onto
  PB (0.7-2.5 uA over corners); VREF is held at VSS while the kick runs, then 4 more PMOS units boost
  it until it is up; VREF then comes up 4-9 % high and settles within a few us. RDY (seen as EN with
  PG latched high) after PD release: 0.8 us tt, 1.5 us ss -40 C, 0.7 us ff 85 C.

## RDY rose at storage levels where VREF had collapsed
- Failed: on a falling storage level RDY stayed high down to 0.8 V (ss -40 C) with VREF at 0.44 V,
  below the divided storage level that pgood compares it with (review R3 in reverse).
- Cause: at low VSTOR the mirror into M1 runs in triode, which makes the replica test read "running".
- Fix: RDY also requires VREF to be up: a PMOS copy (I2/8) against an NMOS gated by VREF (trips at
  0.4-0.63 V over corners; VREF is 0.81 V).

## ngspice stalled at logic edges, reported at the PNP
- Failed: "timestep too small, trouble with ...pnpmpa" in pgood runs (tt at the OV resume edge,
  fast_hot at the PG fall edge, and elsewhere), always at a comparator or latch edge of pgood.
- Analysis: a plain junction diode in place of the PNP stalled too; ideal resistors in place of the
  rppd Ra did not; an ideal VREF at pgood's comparators did not; more NR iterations (itl4) did not
  help; a tighter charge tolerance (chgtol=1e-16) or rshunt=1e12 did. The root cause was not found.
- Fix (kept together): 97 fF cmim on the emitter, Ra's end 1 on the emitter, a quarter PMOS unit
  (25 nA) fed straight into the emitter, and in pgood a 0.1 MOhm / 55 fF filter between VREF and the
  comparators. The block benches also set `.options chgtol=1e-16`; with the final cells the
  fast_hot pgood run that had stalled also finishes without it.
