# pstage: design notes (first cut)

Failures met while sizing pstage, with cause and fix. Losses are schematic: drv driving pstage,
storage held at 2.0 V, VRECT held at 0.5-1.74 V, averaged over a 1.74 V sine (tt, 20 %).

1. **Switch losses 22.3 uW against 20 uW.** HS at 840 um lost 10.5 uW: its drive is VRECT, and over
   the sine most of the charge passes at 1.0-1.5 V of gate drive. Fix: HS 1200 um (35 Ohm at VRECT
   1.0 V slow_cold, 7.4 Ohm at 1.74 V tt). HS 5.8 uW + LS1 4.9 uW + LS2 6.3 uW = 17.0 uW. The extra gate
   charge comes from VRECT (3.7 pC a cycle at 1.7 V), not from storage.

2. **Power-down leakage 31 nA from pstage alone** (storage 3.0 V, ff, 85 C), against 40 nA for all
   switch and driver leakage. Cause: the 1600 um ZCS is off with Vgs = 0 and 3 V across it, 2.1 nA per
   100 um. Fix: ZCS 1000 um; pstage now 19 nA, drv 2 nA, dpath 1.3 nA. The ZCS drop loss rises by about
   2 uW (56 uW of the 70).

3. **Listed, not fixed: LX2 rings below VSS.** After the ZCS stops, LX2 falls from storage + 0.6 V and
   rings through VSS; LS2's drain junction and the pair's reverse conduction clamp it at -0.43 V
   (fast_hot) to -0.61 V (slow_cold). At 3.0 V storage that puts 3.43-3.61 V on the ZCS's gate-source
   and the upper LS2's gate-drain for tens of ns a cycle, above the 3.3 V rating (the kit's own SOA
   check, off by default, flags 3.0 V). The damping switch the architecture allows would stop the
   swing; it needs a detector for the end of the discharge, since a fixed delay misses short
   discharges. The ZCS's source-well junction is no problem: under 0.01 % of the ZCS current
   (R9 allows 2 %).
