harvest30_3v0: whole harvester on transistors (schematic), storage held at 3.0 V, DUTY high (30 %)
* Design review R12 and the high side's well: the 30 % mode (2.2 kOhm design centre; window
* 1.54-3.08 kOhm) at storage 3.0 V, over one whole piezo period (15 us .. 115 us), read by
* scripts/post_harvest.tcl like the harvest bench. DUTY is driven high through 1 kOhm by a host
* that follows storage. Fixed storage level: storage is what the harvest30 rows vary. The bench
* piezo starts at its crest at 5 us with its capacitor at the steady state of 2.8 kOhm (rpz: the
* 30 % mode measured 2.77-2.79 kOhm at tt; 1.05 V, against 0.91 V at 2.2 kOhm).
.param vst=3.0 dhi=1 ipk=0.5m rpz=2.8k tpz=5u
.include benches/parts/harvest_body.sp
.end
