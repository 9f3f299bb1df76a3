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

# Rin, power into storage and power out of the transducer over t0..t1 (whole piezo periods).
proc post::harvest {raw t0 t1} {
    set t [rawfile::vec $raw time]
    set v [measure::difference [rawfile::vec $raw v(pzp)] [rawfile::vec $raw v(pzn)]]
    set i [rawfile::vec $raw i(vipz)]
    set vs [rawfile::vec $raw v(vstor)]
    set is [rawfile::vec $raw i(vist)]
    set rin [measure::rin $t $v $i $t0 $t1]
    set pin [measure::mean $t [measure::product $v $i] $t0 $t1]
    # i(vist) flows from storage into the macro: the power delivered is its negative.
    set pnet [expr {-[measure::mean $t [measure::product $vs $is] $t0 $t1]}]
    return [dict create rin $rin pin $pin pnet $pnet]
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
