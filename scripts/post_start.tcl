# post_start.tcl - start-up time from a cold-start or restart run.
#
#   tclsh scripts/post_start.tcl RAW [T_FROM [RISE]]
#
# t_start_us is the time (from T_FROM, default 0) after which PG stays high and the direct path stays
# cut (CUT high) to the end of the run, provided the high side has pulsed after it (its gate at least
# 0.5 V under VRECT) and storage ends at least RISE (default 0.05 V) above its level at that time,
# when PG and CUT are both high: the converter, not the direct path, must have charged it (design
# review R23: 20 us after PG a converter that delivers nothing lets storage fall only 16 mV, so PG
# alone proves nothing). The run fails when any of these is missing, so a start that never comes is
# no figure. Also prints vstor_at_pg_v (storage when that last PG rise came), vstor_end_v and
# vstor_rise_v (the end less the level when PG and CUT were both high).
# Vectors: v(pg) v(cut) v(ghs) v(vrect) v(vstor), with PG and CUT judged at half of storage.
# The benches end the run once storage is 5 mV more than RISE above its level when PG and CUT first
# rose together (ngspice `stop`).

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

proc main {argv} {
    if {[llength $argv] < 1 || [llength $argv] > 3} { error "usage: tclsh post_start.tcl RAW \[T_FROM \[RISE\]\]" }
    lassign $argv path tfrom need
    if {$tfrom eq ""} { set tfrom 0.0 }
    if {$need eq ""} { set need 0.05 }
    set tfrom [measure::decimal $tfrom]
    set need [measure::decimal $need]
    set raw [post::raw $path]
    set t [rawfile::vec $raw time]
    set vs [rawfile::vec $raw v(vstor)]
    # Logic levels are judged against half of storage at each instant.
    set pg [measure::difference [rawfile::vec $raw v(pg)] [lmap x $vs {expr {0.5 * $x}}]]
    set cut [measure::difference [rawfile::vec $raw v(cut)] [lmap x $vs {expr {0.5 * $x}}]]
    if {[catch {measure::settled_high $t $pg 0.0} tpg]} { error "PG is not high at the end: no start" }
    if {[catch {measure::settled_high $t $cut 0.0} tcut]} { error "the direct path is not cut at the end: no start" }
    set ts [expr {max($tpg, $tcut)}]
    if {$ts < $tfrom} { error "PG and CUT were already high before [expr {$tfrom * 1e6}] us" }
    set gs [measure::difference [rawfile::vec $raw v(ghs)] [rawfile::vec $raw v(vrect)]]
    set pulsed 0
    foreach x $t g $gs { if {$x > $ts && $g < -0.5} { set pulsed 1; break } }
    if {!$pulsed} { error "the high side never pulsed after PG and CUT settled at [expr {$ts * 1e6}] us" }
    set vpg [measure::at $t $vs $tpg]
    set vts [measure::at $t $vs $ts]
    set rise [expr {[lindex $vs end] - $vts}]
    if {$rise < $need} {
        error "storage ends [format %.1f [expr {$rise * 1e3}]] mV above its level when PG and CUT rose ([format %.4f $vts] V), [format %.0f [expr {$need * 1e3}]] mV needed: the converter has not been seen to charge it"
    }
    post::say t_start_us [expr {($ts - $tfrom) * 1e6}] %.2f
    post::say vstor_at_pg_v $vpg %.4f
    post::say vstor_end_v [lindex $vs end] %.4f
    post::say vstor_rise_v $rise %.4f
}

post::run post_start { main $argv }
