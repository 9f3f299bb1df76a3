# drv: design notes (first cut)

Failures met while designing drv, with cause and fix. Figures are schematic, from benches/drv_ontime.sp
unless another run is named.

1. **Unit delay 11 ns, dead times 8-15 ns.** The first delay line (starve 2.5u/1u, detector 2u/0.5u
   with a 2 um long nmos) gave d = 11 ns; the HS-off to LS1-on gap of 8.5 ns at 1.5 V storage carries
   the full inductor current through LS1's drain junction (0.7 V x 3.3 mA), about 19 uW at the piezo
   peak. Cause: 0.7 uA of starve current into about 8 fF. Fix: starve 6u/1u (about 1.6 uA), detector
   1u/0.5u with a 1 um nmos: d = 3.4 ns at 1.5 V, 2.8 ns at 3.0 V (tt). Tried and dropped: starve 8u/1u
   (the switch's source shares charge with the node and d falls from 2.5 to 1.5 ns over storage), and
   the starve device above the switch (rising and falling delays 10 ns against 4 ns).

2. **VHI sagged below both rails (review R5 reproduced).** With the HS pre-driver on VHI, VRECT 1.7 V
   and storage 1.5 V, VHI sat at 1.17-1.42 V: the cross-coupled selector floats there and even the
   pre-driver's 0.2 pC a cycle drags it down; the level shifter on the sagging rail also slowed HS by
   several ns. Fix: HS's whole path moved off VHI. The pull-up pmos and its level shifter are supplied
   by VRECT; the pull-down and a VRECT-side nmos are driven from the storage domain. VHI keeps only
   dpath's static loads and now stays within 2 mV of max(VRECT, VSTOR) in the bench.

3. **Dead time HS off to LS1 on only 0.6 ns at 3.0 V storage.** The HS-off path (level shifter, two
   VRECT-side buffers, a 30 um pull-up, then HS's Miller plateau while LX1 falls from VRECT to -0.7 V)
   took 2.5 ns after ON3, against d + LS1's driver. Fix: the latch drives the pull-up's gate directly
   (buffers removed), pull-up 80 um, pull-down 14 um: the least dead time is 1.76 ns (slow_cold),
   1.90 ns (tt), 1.99 ns (fast_hot).

4. **GHS 0.32 V below VRECT while LS1 was on, at VRECT 0.7-0.8 V.** Found with VRECT swept 0 -> 2.2 ->
   0 V under switching (storage 1.5 and 3.0 V). The pull-up's Vgs is -VRECT, so near 0.7 V it is weak
   during HS's Miller plateau, and the nmos from VRECT came on only with LS1 (ON4). Fix: that nmos
   (10 um) now switches with the pull-up command at ON3. Worst over the sweep: -0.05 V at 3.0 V storage,
   -0.03 V at 1.5 V (tt).

5. **Cold start: GHS lagged a rising VRECT by 0.12 V below 0.75 V.** The storage-missing detector and
   the VRECT-side latch are subthreshold there, the latch leaned to "pull-up released", and the pull-up's
   gate couples to VRECT. Fix: 75 fF from lsa to VRECT (lsa follows the ramp, XP2 stays off) and an
   nmos keeper on lsy gated by lsa. Worst now -0.084 V at VRECT 0.55 V (0.12 V/us ramp), where HS
   cannot conduct.

6. **LS2 and HS's pull-down on in power-down.** With IBD off, the starved stages cannot pull down and
   the line's taps keep whatever level they had; EN gated only ON0, so GLS2 sat at storage and GHS at
   VSS with EN low. Fix: EN gates every output (NAND for LS2, OAI21 for the two HS commands, the NOR3
   of LS1). Checked: EN low holds GLS1, GLS2 < 1 uV and VRECT - GHS < 1 uV with CLK running; the first
   on-phase after EN rises is whole (200.6 ns); EN falling mid on-phase ends it.

7. **GHS kicked 0.13 V below VRECT at LS1's turn-on, slow_cold, VRECT 0.5-0.7 V.** Found in the
   VRECT sweep at ss, -40 C. Where VRECT is too low for HS to have carried current, LX1 still sits at
   VRECT when LS1 turns on; a 10 um final pmos on GLS1 swung LX1 to VSS in 0.2 ns and HS's gate-drain
   capacitance pulled GHS down for 0.3 ns. Fix: LS1's final pmos 10 -> 5 um (turn-on about 2 ns at
   1.5 V) and the VRECT-side nmos 10 -> 20 um. Worst over the sweep now -0.076 V (ss), -0.056 V (tt),
   -0.046 V (ff).

Open: the dead time comes from IBD, which the bench holds at 100 nA at every corner; bias's real
spread moves d, and the dead times with it (the on-time does not depend on d).
