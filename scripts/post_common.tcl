# post_common.tcl - what the post scripts of the benches share: finding a run's raw file, the
# harvest figures over a whole piezo period, and printing "name = number".

set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]
source [file join $here measure.tcl]

namespace eval post {}

# A raw file named relative to signoff's run folder ($SIGNOFF_DIR) when that is set.
proc post::raw {path} {
    if {[info exists ::env(SIGNOFF_DIR)] && [file pathtype $path] eq "relative"} {
        set path [file join $::env(SIGNOFF_DIR) $path]
    }
    return [rawfile::read $path]
}

proc post::say {name value {fmt %.4f}} {
    puts "$name = [format $fmt $value]"
}

# Rin, power into storage and power out of the transducer over t0..t1 (whole piezo periods). The
# converter's cycles that the window's ends cut count at their cycle mean (measure::cycle_integral):
# cycles begin where LS1's gate (gls1, on storage, full swing in every cycle) rises through half of
# storage.
proc post::harvest {raw t0 t1} {
    set t [rawfile::vec $raw time]
    set v [measure::difference [rawfile::vec $raw v(pzp)] [rawfile::vec $raw v(pzn)]]
    set i [rawfile::vec $raw i(vipz)]
    set vs [rawfile::vec $raw v(vstor)]
    set is [rawfile::vec $raw i(vist)]
    set g [measure::difference [rawfile::vec $raw v(gls1)] [lmap x $vs {expr {0.5 * $x}}]]
    set marks [measure::crossings $t $g 0.0 rise [lindex $t 0] [lindex $t end]]
    set span [expr {$t1 - $t0}]
    set vi [measure::cycle_integral $t [measure::product $v $i] $marks $t0 $t1]
    set v2 [measure::cycle_integral $t [measure::product $v $v] $marks $t0 $t1]
    if {!($vi > 0)} { error "measure: the load takes no power in $t0..$t1 s (integral of v i = $vi)" }
    # i(vist) flows from storage into the macro: the power delivered is its negative.
    set pnet [expr {-[measure::cycle_integral $t [measure::product $vs $is] $marks $t0 $t1] / $span}]
    return [dict create rin [expr {$v2 / $vi}] pin [expr {$vi / $span}] pnet $pnet]
}

proc post::run {name body} {
    if {[catch {uplevel 1 $body} msg]} {
        puts stderr "$name: $msg"
        exit 1
    }
}

# Least (GHS - VRECT) while LS1 is on (its gate above half of storage): HS must be off then.
proc post::hs_margin {raw t0 t1} {
    set t [rawfile::vec $raw time]
    set gs [measure::difference [rawfile::vec $raw v(ghs)] [rawfile::vec $raw v(vrect)]]
    set thr [expr {0.5 * [measure::mean $t [rawfile::vec $raw v(vstor)] $t0 $t1]}]
    return [measure::min_where $t $gs [rawfile::vec $raw v(gls1)] $thr $t0 $t1]
}
