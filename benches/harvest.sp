harvest: whole harvester on transistors (schematic), storage held at 2.0 V, DUTY low (20 %)
* Rows rin_20, function_tt, function_corners, p_store (and the stretch rows) read this bench through
* scripts/post_harvest.tcl: Rin = <v^2>/<v i> at PZP-PZN and the power into storage, net of all the
* macro draws from it, over one whole piezo period (50 us .. 150 us) after 50 us of settling. Beside
* the measured Rin it prints 2L/(D^2 T) from the measured high-side duty and period.
.param vst=2.0 dhi=0 ipk=0.5m tpz=0
.include benches/parts/harvest_body.sp
.end
