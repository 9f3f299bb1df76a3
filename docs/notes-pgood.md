# Design notes: pgood

Failures met while designing cells/pgood.spice, each with its cause and fix. Figures are from
exploratory ngspice runs with the real bias block unless a bench is named.

## The divider's own RC and a slow comparator pushed OV resume below 3.0 V
- Failed: on the 10 mV/us ramps of bench pgood, OV resume read 2.967 V (limit >= 3.0 V) at tt, and
  every threshold moved with the ramp direction.
- Cause: the 10 MOhm rppd divider carries about 1.8 pF of its own, so its taps lagged storage by
  1.9 us (PG tap) and 2.8 us (OV tap); the first comparator (4u/2u pair, 25 nA tail) lagged another
  5 us at the OV tap. VREF also moves 0.37 % with a 10 mV/us storage ramp (accepted).
- Fix: cmim from the divider top to each tap (1.1 pF, 0.2 pF) cancels the divider's delay (and puts
  the taps back at once on PD release); the comparator pair is 2u/1u with a 50 nA tail, its loads
  1u/1u. Segments re-centred afterwards (bench pgood, tt: rise 1.36, fall 1.19, stop 3.16,
  resume 3.09 V).

## Outputs sat at half of storage at power-up
- Failed: while storage rose through 0.3-0.5 V, PG, EN and CUT sat near VSTOR/2 (PG 0.25 V at
  0.48 V storage).
- Cause: below about 0.5 V the hv logic carries fA-pA and cannot keep up with a 10 mV/us ramp; its
  nodes follow their junction capacitances to VSTOR and VSS.
- Fix: 24 fF cmim from each low-going output to VSS and from its complement to VSTOR. pg_early_v is
  now 2-3 mV (bench pgood, all three corners).

## A leakage-referenced storage detector tripped too low at fast_hot
- Failed: with a long PMOS as the pull-up of the detector node, the clear level was 1.16 V (tt) but
  0.53 V at ff 85 C, below BIAS's minimum supply.
- Cause: a comparison of two leakage-level currents cancels the thresholds; what is left is a PTAT
  term, the wrong way round for a level that must follow Vtp + Vtn.
- Fix: a 2 MOhm rppd pull-up against the mirrored stack current: clear level 1.09 V tt, 1.35 V
  slow_cold, 0.83 V fast_hot (bench pgood), above the storage level at which BIAS starts on a ramp
  (0.83, 1.12, 0.68 V) and below 1.5 V.

## A long ARM delay made PG rise 12-20 us after PD release
- Failed: ARM (the latch enable) waited 10-18 us after RDY for VREF to settle. Where PG was never
  high before PD (storage brought up with PD high, as in the wakeup bench), PG and EN would rise
  only 12-20 us after PD release, against the 5 us of the wake row.
- Cause: the wait was sized for VREF to settle from below.
- Fix: after PD release VREF comes up 4-9 % high (bias holds it at VSS during its kick, then boosts
  it), and a high VREF only delays a PG rise or an OV trip, so ARM now follows RDY by 0.2-0.4 us.
  EN after PD release, PG low before: 1.0 us tt, 1.8 us ss -40 C, 0.9 us ff 85 C; PG high before:
  0.8, 1.5, 0.7 us, with PG staying high.

## Comparator kick-back on VREF stalled the solver
- See docs/notes-bias.md ("ngspice stalled at logic edges"): pgood now takes VREF through 0.1 MOhm
  and 55 fF.

## Listed, not fixed: the storage-low clear is slow at 0.6 V, ss -40 C
- Storage at 2.0 V with PG high, PD high, storage falling to 0.6 V, then PD released: PG clears and
  CUT falls within 10 us (tt, fast_hot) but 146 us (ss, -40 C) after PD release, since at 0.6 V and
  -40 C the logic runs far in subthreshold. It does clear; other levels were not run.
