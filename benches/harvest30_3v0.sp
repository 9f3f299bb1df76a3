harvest30_3v0: whole harvester on transistors (schematic), storage held at 3.0 V, DUTY high (30 %)
* Design review R12 and the high side's well: the 30 % mode (2.2 kOhm design centre; window
* 1.54-3.08 kOhm) at storage 3.0 V, over one whole piezo period after 50 us of settling, read by
* scripts/post_harvest.tcl like the harvest bench. DUTY is driven high through 1 kOhm by a host
* that follows storage. Fixed storage level: storage is what the harvest30 rows vary.
.param vst=3.0 dhi=1 ipk=0.5m tpz=0
.include benches/parts/harvest_body.sp
.end
