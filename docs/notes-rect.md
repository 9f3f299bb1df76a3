# rect: design notes (failures met, cause, fix)

1. **Bench load drew current from VRECT while the converter was meant to be off (Rin ~2.2 kOhm).**
   The bench converter's high-side NMOS switch had its gate at 0 V when off; while the freewheel
   diode pulled its source (LX1) to about -0.5 V the switch conducted from VRECT, so the piezo saw
   about 2.2 kOhm (229 uW, 1.1 V peak) instead of 5 kOhm. Cause: a bench artifact (the real high
   side is a PMOS held at VRECT). Fix: the bench switch gates swing -2 V to 5 V.

2. **Leakage out of VRECT is largest at low VRECT.** With the piezo idle at fast_hot, VRECT held at
   0.3 V draws 390 nA through the bridge (both halves in weak conduction in series), 30 nA at
   1.0 V, 54 nA at 3.0 V. It is a sink: VRECT settles where it balances what leaks into VRECT from
   storage (dpath cut, drv, pstage), so the rectifier adds no storage current of its own in
   power-down; the sources of that leakage set it. Not changed (longer channels would cost
   conduction at 1.0 V slow_cold).

Sizes: PMOS 2000 um, NMOS 800 um, minimum L: 17 + 13 Ohm at 1.0 V slow_cold, about 7 Ohm in the
path at 1.74 V tt. Loss by bench rect (20 %, 5 kOhm design): 15.0 uW tt, 17.7 uW slow_cold,
12.9 uW fast_hot. In a 30 % variant of the same bench (not kept), 21.4 uW tt and 23.6 uW slow_cold.
