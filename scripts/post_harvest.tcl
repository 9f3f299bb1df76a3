# post_harvest.tcl - figures of a harvest run, from its raw file, over one whole piezo period.
#
#   tclsh scripts/post_harvest.tcl RAW [T0 T1 L]
#
# RAW is read in $SIGNOFF_DIR when that is set (signoff's run folder), else as given. The window
# T0..T1 (default 15 us .. 115 us: the bench piezo starts at its crest near its steady state, then
# one 10 kHz piezo period) must hold whole periods of the piezo. L (default 100e-6 H) is the bench
# inductor, for the DCM formula 2L/(D^2 T). Arguments are read as decimal numbers.
#
# Vectors the deck must write (names as in benches/harvest.sp):
#   v(pzp) v(pzn) i(vipz)   transducer terminals and the current into the macro's PZP pin
#   v(vstor) i(vist)        storage pin and the current from storage into the macro (negative when
#                           the macro delivers)
#   v(ghs) v(vrect) v(gls1) v(gls2) v(lx2)   gates and nodes inside the macro, saved under these names
#
# Prints, one "name = number" a line:
#   rin_kohm          <v^2>/<v i> at PZP-PZN over the window
#   p_net_uw          mean power into storage, net of all the macro draws from it
#   p_in_uw           mean power out of the transducer into the macro
#   eff_pct           p_net / p_in
#   duty_pct fsw_mhz  the high-side gate (active low), over 20 us around the piezo's first peak
#   rin_formula_kohm  2 L / (D^2 T) from that measured duty and period: the DCM converter's design law
#   hs_off_margin_v   least (GHS - VRECT) while LS1 is on (HS must be off then)
#   lx2_min_v         lowest LX2 inside the window (ring after the ZCS stops)
#   zcs_well_pct      charge through the ZCS's source-well junction as a share of all the charge the
#                     ZCS passes (vectors zcs_ids and zcs_isb, the device's own currents)
#   points_per_cycle  the time points the raw file holds inside the window (the solver's accepted
#                     points) over the high side's switching cycles there: the run's cost, a count
#                     (design review R22)

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

proc main {argv} {
    if {[llength $argv] < 1 || [llength $argv] > 4} {
        error "usage: tclsh post_harvest.tcl RAW \[T0 T1 L\]"
    }
    lassign $argv path t0 t1 lind
    if {$t0 eq ""} { set t0 15e-6 }
    if {$t1 eq ""} { set t1 115e-6 }
    if {$lind eq ""} { set lind 100e-6 }
    set t0 [measure::decimal $t0]
    set t1 [measure::decimal $t1]
    set lind [measure::decimal $lind]
    set raw [post::raw $path]
    set t [rawfile::vec $raw time]
    set v [measure::difference [rawfile::vec $raw v(pzp)] [rawfile::vec $raw v(pzn)]]
    set vs [rawfile::vec $raw v(vstor)]
    set h [post::harvest $raw $t0 $t1]
    set rin [dict get $h rin]
    set pin [dict get $h pin]
    set pnet [dict get $h pnet]

    # Duty and period of the high-side gate near the piezo's first peak in the window, where VRECT
    # is high and every cycle is whole.
    set peak_t $t0
    set peak_v -1
    foreach x $t y $v {
        if {$x < $t0 || $x > $t0 + 0.5 * ($t1 - $t0)} continue
        if {abs($y) > $peak_v} { set peak_v [expr {abs($y)}]; set peak_t $x }
    }
    set w0 [expr {max($t0, $peak_t - 10e-6)}]
    set w1 [expr {min($t1, $w0 + 20e-6)}]
    set ghs [rawfile::vec $raw v(ghs)]
    set vrect [rawfile::vec $raw v(vrect)]
    # HS conducts while its gate is well below its source: threshold half way down from VRECT.
    set gs [measure::difference $ghs $vrect]
    set vr_mean [measure::mean $t $vrect $w0 $w1]
    set d [measure::duty_low $t $gs [expr {-0.5 * $vr_mean}] $w0 $w1]
    set duty [dict get $d duty_pct]
    set period [dict get $d period_s]
    set dd [expr {$duty / 100.0}]
    set rin_formula [expr {2.0 * $lind / ($dd * $dd * $period)}]

    set margin [post::hs_margin $raw $t0 $t1]
    set lx2min [measure::extreme min $t [rawfile::vec $raw v(lx2)] $t0 $t1]

    # The high side's cycles in the window: its gate's falls through half of VRECT (judged at each
    # instant, since VRECT follows the piezo), each at least half a period after the one before, so
    # that a gate that wavers near a zero crossing of the piezo is not counted twice.
    set hsrel [lmap g $ghs r $vrect {expr {$g - 0.5 * $r}}]
    set cycles 0
    set last ""
    foreach x [measure::crossings $t $hsrel 0.0 fall $t0 $t1] {
        if {$last eq "" || $x - $last >= 0.5 * $period} { incr cycles; set last $x }
    }
    if {$cycles < 1} { error "the high side never switches in $t0..$t1 s" }
    set ppc [expr {double([measure::points $t $t0 $t1]) / $cycles}]

    set zi [measure::integral $t [lmap x [rawfile::vec $raw zcs_ids] {expr {abs($x)}}] $t0 $t1]
    set zj [measure::integral $t [lmap x [rawfile::vec $raw zcs_isb] {expr {abs($x)}}] $t0 $t1]
    if {!($zi + $zj > 0)} { error "the ZCS passes no charge" }

    puts [format "rin_kohm = %.4f" [expr {$rin / 1e3}]]
    puts [format "p_net_uw = %.3f" [expr {$pnet * 1e6}]]
    puts [format "p_in_uw = %.3f" [expr {$pin * 1e6}]]
    puts [format "eff_pct = %.2f" [expr {100.0 * $pnet / $pin}]]
    puts [format "duty_pct = %.3f" $duty]
    puts [format "fsw_mhz = %.4f" [expr {1e-6 / $period}]]
    puts [format "rin_formula_kohm = %.4f" [expr {$rin_formula / 1e3}]]
    puts [format "hs_off_margin_v = %.4f" $margin]
    puts [format "lx2_min_v = %.4f" $lx2min]
    puts [format "zcs_well_pct = %.5f" [expr {100.0 * $zj / ($zi + $zj)}]]
    puts [format "points_per_cycle = %.1f" $ppc]
}

post::run post_harvest { main $argv }
