# post_span.tcl - Rin and delivered power at several storage levels, and Rin's span across them.
#
#   tclsh scripts/post_span.tcl PREFIX LEVEL... [-window T0 T1]
#
# Reads PREFIX_LEVEL.raw for each LEVEL (written as 1v5, 2v0, 3v0: storage held at 1.5, 2.0, 3.0 V)
# from the run folder, each with the vectors of a harvest run (see post_harvest.tcl), over the window
# T0..T1 (default 15 us .. 115 us, as post_harvest.tcl's). Prints
# rin_kohm_LEVEL and p_net_uw_LEVEL for each, then shift_pct = 100 (max - min) / min of the Rin.
# Each raw file holds gls1 (as "gls1" or "v(gls1)": a `let` of a voltage is written either way),
# whose rises mark the converter's cycles (post::harvest). Where one also holds ghs and vrect, it
# prints hs_off_margin_v_LEVEL: the least
# (GHS - VRECT) while LS1 is on (design review R5), over the same window.

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

proc main {argv} {
    set t0 15e-6
    set t1 115e-6
    set w [lsearch -exact $argv -window]
    if {$w >= 0} {
        lassign [lrange $argv [expr {$w + 1}] [expr {$w + 2}]] t0 t1
        set t0 [measure::decimal $t0]
        set t1 [measure::decimal $t1]
        set argv [lreplace $argv $w [expr {$w + 2}]]
    }
    if {[llength $argv] < 3} { error "usage: tclsh post_span.tcl PREFIX LEVEL LEVEL... \[-window T0 T1\]" }
    set prefix [lindex $argv 0]
    set rins {}
    foreach lvl [lrange $argv 1 end] {
        set raw [post::raw ${prefix}_$lvl.raw]
        set h [post::harvest $raw $t0 $t1]
        post::say rin_kohm_$lvl [expr {[dict get $h rin] / 1e3}]
        post::say p_net_uw_$lvl [expr {[dict get $h pnet] * 1e6}] %.3f
        if {![catch {rawfile::vec $raw ghs}]} {
            post::say hs_off_margin_v_$lvl [post::hs_margin $raw $t0 $t1]
        }
        lappend rins [dict get $h rin]
    }
    post::say shift_pct [measure::span_pct $rins] %.3f
}

post::run post_span { main $argv }
