# post_wake.tcl - wake-up time after power-down is released.
#
#   tclsh scripts/post_wake.tcl RAW
#
# t_wake_us runs from PD's falling 50 % point to the end of the first pulse of the charge switch's
# gate (GLS2, LS2 on while high) that both reaches 90 % of storage and lasts at least 90 % of the
# steady on-time, the median of the last five pulses of the run. Also prints ontime_first_ns,
# ontime_steady_ns and the number of pulses seen. Vectors: v(pd) v(gls2) v(vstor).

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

proc main {argv} {
    if {[llength $argv] != 1} { error "usage: tclsh post_wake.tcl RAW" }
    set raw [post::raw [lindex $argv 0]]
    set t [rawfile::vec $raw time]
    set vs [rawfile::vec $raw v(vstor)]
    set pd [rawfile::vec $raw v(pd)]
    set g [rawfile::vec $raw v(gls2)]
    set vdd [lindex $vs end]
    set rel [lindex [measure::crossings $t $pd [expr {0.5 * $vdd}] fall [lindex $t 0] [lindex $t end]] end]
    if {$rel eq ""} { error "PD never falls" }
    set ps [measure::pulses $t $g [expr {0.5 * $vdd}] $rel [lindex $t end]]
    if {[llength $ps] < 6} { error "only [llength $ps] gate pulses after PD release: too few to call one steady" }
    set widths {}
    foreach p [lrange $ps end-4 end] { lappend widths [expr {[lindex $p 1] - [lindex $p 0]}] }
    set steady [lindex [lsort -real $widths] 2]
    set done ""
    foreach p $ps {
        lassign $p a b
        set top -1e9
        foreach x $t y $g { if {$x >= $a && $x <= $b && $y > $top} { set top $y } }
        if {$top >= 0.9 * $vdd && ($b - $a) >= 0.9 * $steady} { set done $b; set first [expr {$b - $a}]; break }
    }
    if {$done eq ""} { error "no gate pulse of full swing and 90 % of the steady on-time" }
    post::say t_wake_us [expr {($done - $rel) * 1e6}] %.3f
    post::say ontime_first_ns [expr {$first * 1e9}] %.2f
    post::say ontime_steady_ns [expr {$steady * 1e9}] %.2f
    post::say pulses_n [llength $ps] %d
}

post::run post_wake { main $argv }
