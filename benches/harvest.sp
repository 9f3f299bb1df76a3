harvest: whole harvester on transistors (schematic), storage held at 2.0 V, DUTY low (20 %)
* Rows rin_20, function_tt, function_corners, p_store (and the stretch rows) read this bench through
* scripts/post_harvest.tcl: Rin = <v^2>/<v i> at PZP-PZN and the power into storage, net of all the
* macro draws from it, over one whole piezo period (15 us .. 115 us). Beside the measured Rin it
* prints 2L/(D^2 T) from the measured high-side duty and period, and the run's cost in time points a
* switching cycle. The bench piezo starts at its crest at 5 us, after the converter's first cycle at
* every corner and storage level (EN rises 0.9-2.5 us after power-up), with its capacitor at the
* steady state of 4.8 kOhm (rpz, the 20 % design centre), 10 us before the window.
.param vst=2.0 dhi=0 ipk=0.5m rpz=4.8k tpz=5u
.include benches/parts/harvest_body.sp
.end
