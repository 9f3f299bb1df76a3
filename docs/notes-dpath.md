# dpath: design notes (first cut)

Failures met while designing dpath, with cause and fix. Figures are schematic, benches/dpath.sp.

1. **Drop 0.90 V at 200 uA, slow_cold** (0.82 V at 100 uA) with a 200 um diode, over the 0.8 V of
   review R8. Cause: the diode's well is on VHI, so it gets no forward body bias and drops about |Vtp|
   plus its overdrive (the ZCS, well on storage below its source, drops 0.2 V less at equal current).
   Fix: width, for weak inversion: 800 um gave 0.80 V, 1600 um 0.77 V; 2400 um gives 0.74 V at 200 uA
   and 0.70 V at 100 uA (slow_cold). Cut leakage stays 1.3 nA at 3.0 V, fast_hot, since the 60 um cut
   switch is in series.

2. **Bench: cold start did not start from 0 V.** Storage set by .ic started at 0.26 V once drv and
   pstage shared the deck (the operating point did not hold the node). Fix: the 2.4 V source switches
   on over 1 us at t = 0, so storage starts at 0 V with no initial condition.

3. **Bench: "timestep too small" at slow_cold** in the cold-start copy near 23 us (storage 0.57 V, where
   the storage-domain gates of drv come alive), with a 100 ns print step (100 ns largest step).
   Fix: 50 ns.
