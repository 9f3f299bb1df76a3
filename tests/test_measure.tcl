# test_measure.tcl - short tests of the Tcl measurement scripts (scripts/), run by `make test`.
#
#   tclsh tests/test_measure.tcl
#
# Known answers come from tests/cases/*.sp, ngspice decks with no kit devices that this file runs into
# build/tests/, and from tests/cases/exact_known.tcl, which writes raw files with exact times there
# (design review R19: a run ending a few ulps short of the window, LX2 outside the window,
# octal-looking numbers; and converter pulses cut by the window's ends). Each test is named; a test listed in tests/misses.txt (one name a line,
# with its reason) is still run and printed, and a miss there does not fail the run. The last line
# is "N passed, N failed" (listed misses counted apart).

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts rawfile.tcl]
source [file join $root scripts measure.tcl]

set passed 0
set failed 0
set missed 0
set listed {}
set mf [file join $root tests misses.txt]
if {[file exists $mf]} {
    set f [open $mf]
    foreach line [split [read $f] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend listed [lindex [split $line] 0]
    }
    close $f
}

proc result {name ok detail} {
    global passed failed missed listed
    if {[string length $detail] > 300} { set detail "[string range $detail 0 299]..." }
    if {$ok} {
        incr passed
        puts "PASS $name"
    } elseif {[lsearch -exact $listed $name] >= 0} {
        incr missed
        puts "MISS $name (listed in tests/misses.txt): $detail"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

# Passes when the figure is within rel (a fraction) of the answer.
proc near {name value answer rel} {
    set ok [expr {abs($value - $answer) <= $rel * abs($answer)}]
    result $name $ok "got $value, want $answer within [expr {$rel * 100}] %"
}

# Passes when the script raises an error whose text holds the word given.
proc fails_with {name word script} {
    set code [catch {uplevel 1 $script} msg]
    set ok [expr {$code == 1 && [string first $word $msg] >= 0}]
    result $name $ok [expr {$code == 1 ? "error was '$msg'" : "no error (returned '$msg')"}]
}

# As near, for a figure that a script computes here; an error in it is a failed test, not a crash.
proc near_of {name script answer rel} {
    if {[catch {uplevel 1 $script} value]} {
        result $name 0 "error: $value"
    } else {
        near $name $value $answer $rel
    }
}

proc run_script {script args} {
    global root
    set code [catch {exec tclsh [file join $root scripts $script] {*}$args 2>@1} out]
    return [list $code $out]
}
proc run_post {args} { return [run_script post_harvest.tcl {*}$args] }

proc expect_figures {prefix out answers} {
    set fig [figures $out]
    foreach {name answer rel} $answers {
        if {[dict exists $fig $name]} {
            near ${prefix}_$name [dict get $fig $name] $answer $rel
        } else {
            result ${prefix}_$name 0 "not printed in: $out"
        }
    }
}

proc figures {text} {
    set d [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { dict set d $k $v }
    }
    return $d
}

# ---- the known case -------------------------------------------------------------------------------
set work [file join $root build tests]
file mkdir $work
set raw [file join $work harvest_known.raw]
foreach case {harvest_known span_known start_known wake_known ctrl_known} {
    set deck [file join $root tests cases $case.sp]
    set code [catch {exec sh -c "cd '$work' && ngspice -b '$deck'" 2>@1} out]
    result generate_$case [expr {$code == 0}] "ngspice: $out"
}
set code [catch {exec tclsh [file join $root tests cases exact_known.tcl] $work 2>@1} out]
result generate_exact_known [expr {$code == 0}] "exact_known.tcl: $out"
if {![file exists $raw]} {
    puts "$passed passed, [incr failed] failed"
    exit 1
}

lassign [run_post $raw] code out
result post_harvest_runs [expr {$code == 0}] $out
set fig [figures $out]
foreach {name answer rel} {
    rin_kohm 4.700 0.005
    p_in_uw 301.3 0.01
    p_net_uw 100.0 0.005
    duty_pct 20.0 0.005
    fsw_mhz 1.000 0.005
    rin_formula_kohm 5.000 0.01
    zcs_well_pct 1.0 0.005
} {
    if {[dict exists $fig $name]} {
        near known_$name [dict get $fig $name] $answer $rel
    } else {
        result known_$name 0 "not printed"
    }
}
# The off level sits 0.1 V under VRECT: margin -0.100 V, to 2 mV.
if {[dict exists $fig hs_off_margin_v]} {
    set m [dict get $fig hs_off_margin_v]
    result known_hs_off_margin_v [expr {abs($m + 0.1) < 0.002}] "got $m, want -0.100"
} else {
    result known_hs_off_margin_v 0 "not printed"
}
if {[dict exists $fig lx2_min_v]} {
    near known_lx2_min_v [dict get $fig lx2_min_v] -0.5 0.005
} else {
    result known_lx2_min_v 0 "not printed"
}

# A factor of 2 or a swapped sign in the resistance would fall far outside 0.5 %; so would a duty read
# as its complement (80 %). Read the same data straight through measure.tcl, too.
set r [rawfile::read $raw]
set t [rawfile::vec $r time]
set v [measure::difference [rawfile::vec $r v(pzp)] [rawfile::vec $r v(pzn)]]
set i [rawfile::vec $r i(vipz)]
near rin_direct [measure::rin $t $v $i 50e-6 150e-6] 4700.0 0.005
set gs [measure::difference [rawfile::vec $r v(ghs)] [rawfile::vec $r v(vrect)]]
set d [measure::duty_low $t $gs -0.85 60e-6 80e-6]
near duty_not_complement [dict get $d duty_pct] 20.0 0.005
# The current reversed (a load that gives power) is an error, never a negative resistance.
set ineg {}
foreach x $i { lappend ineg [expr {-$x}] }
fails_with rin_reversed_current "no power" { measure::rin $t $v $ineg 50e-6 150e-6 }
fails_with window_outside_data "outside" { measure::mean $t $v 50e-6 200e-6 }
fails_with duty_no_cycles "whole cycles" { measure::duty_low $t $gs -5.0 60e-6 80e-6 }

# ---- worst-case picks, unequal values in both orders ----------------------------------------------
result worst_min_ab [expr {[measure::worst min {3.0 5.0}] == 3.0}] "min of 3, 5"
result worst_min_ba [expr {[measure::worst min {5.0 3.0}] == 3.0}] "min of 5, 3"
result worst_max_ab [expr {[measure::worst max {3.0 5.0}] == 5.0}] "max of 3, 5"
result worst_max_ba [expr {[measure::worst max {5.0 3.0}] == 5.0}] "max of 5, 3"
result worst_min_three [expr {[measure::worst min {4.0 2.5 6.0}] == 2.5}] "min in the middle"
near span_ab [measure::span_pct {4.0 5.0 4.4}] 25.0 1e-9
near span_ba [measure::span_pct {5.0 4.4 4.0}] 25.0 1e-9
fails_with worst_empty "no values" { measure::worst min {} }
fails_with worst_garbled "not a number" { measure::worst max {4.0 abc} }
fails_with worst_nan "not a number" { measure::worst max {4.0 NaN} }
fails_with span_nonpositive "not all positive" { measure::span_pct {0.0 5.0} }

# ---- raw files that must fail ---------------------------------------------------------------------
fails_with raw_missing "no such file" { rawfile::read [file join $work nothere.raw] }

set f [open $raw rb]; set bytes [read $f]; close $f
set cut [file join $work truncated.raw]
set f [open $cut wb]; puts -nonewline $f [string range $bytes 0 end-4000]; close $f
fails_with raw_truncated "truncated" { rawfile::read $cut }
lassign [run_post $cut] code out
result post_harvest_truncated_exits_nonzero [expr {$code != 0 && [string first "truncated" $out] >= 0}] $out

set hdrend [string first "Binary:" $bytes]
set head [string range $bytes 0 [expr {$hdrend - 1}]]
set body [string range $bytes $hdrend end]
set bad [file join $work garbled_points.raw]
regsub {No\. Points: *[0-9]+} $head {No. Points: 1x5} head2
set f [open $bad wb]; puts -nonewline $f "$head2$body"; close $f
fails_with raw_garbled_point_count "bad point count" { rawfile::read $bad }

set bad2 [file join $work garbled_line.raw]
regsub {Flags: [^\n]*\n} $head "Flags: real\n@@ not a header line\n" head3
set f [open $bad2 wb]; puts -nonewline $f "$head3$body"; close $f
fails_with raw_garbled_line "unreadable header line" { rawfile::read $bad2 }
lassign [run_post $bad2] code out
result post_harvest_garbled_exits_nonzero [expr {$code != 0}] $out

set bad3 [file join $work missing_vars.raw]
regexp {No\. Variables: *([0-9]+)} $head -> nv
regsub {No\. Variables: *[0-9]+} $head "No. Variables: [expr {$nv + 3}]" head4
set f [open $bad3 wb]; puts -nonewline $f "$head4$body"; close $f
fails_with raw_variable_count "promises" { rawfile::read $bad3 }

fails_with raw_missing_vector "no vector" { rawfile::vec $r v(nothere) }


# ---- the other post scripts, on their known cases ----------------------------------------------------
lassign [run_script post_span.tcl [file join $work k] 1v5 2v0 3v0] code out
result span_runs [expr {$code == 0}] $out
expect_figures span $out {rin_kohm_1v5 4.0 0.005 rin_kohm_2v0 5.0 0.005 rin_kohm_3v0 4.4 0.005
    p_net_uw_1v5 75.0 0.005 p_net_uw_2v0 100.0 0.005 p_net_uw_3v0 150.0 0.005 shift_pct 25.0 0.01}
# The 1.5 V run also holds the gates, as the IP's rin_span bench writes them (gls1 through a `let`):
# its HS off margin must be printed, the other levels' not.
if {[regexp {hs_off_margin_v_1v5 = (\S+)} $out -> m]} {
    result span_hs_off_margin [expr {abs($m + 0.1) < 0.002}] "got $m, want -0.100"
} else {
    result span_hs_off_margin 0 "hs_off_margin_v_1v5 not printed"
}
result span_hs_off_only_where_saved [expr {![string match *hs_off_margin_v_2v0* $out]}] "printed for a run without gates"
# The same three runs named in the other order: the span must not depend on it.
lassign [run_script post_span.tcl [file join $work k] 3v0 2v0 1v5] code out
expect_figures span_reversed $out {shift_pct 25.0 0.01}

lassign [run_script post_start.tcl [file join $work start_known.raw]] code out
result start_runs [expr {$code == 0}] $out
expect_figures start $out {t_start_us 160.0 0.001 vstor_at_pg_v 1.5 0.002}
lassign [run_script post_start.tcl [file join $work start_known.raw] 100e-6] code out
expect_figures start_from $out {t_start_us 60.0 0.002}
lassign [run_script post_start.tcl [file join $work start_never.raw]] code out
result start_never_pulsed_fails [expr {$code != 0 && [string first "never pulsed" $out] >= 0}] $out
# Design review R23: storage must end 50 mV above its level when PG and CUT are high. 30 mV is no
# start; 60 mV is.
lassign [run_script post_start.tcl [file join $work start_flat.raw]] code out
result start_flat_storage_fails [expr {$code != 0 && [string first "mV needed" $out] >= 0}] $out
lassign [run_script post_start.tcl [file join $work start_rise60.raw]] code out
result start_rise60_runs [expr {$code == 0}] $out
expect_figures start_rise60 $out {t_start_us 160.0 0.001 vstor_at_pg_v 1.5 0.002 vstor_rise_v 0.060 0.01}

lassign [run_script post_wake.tcl [file join $work wake_known.raw]] code out
result wake_runs [expr {$code == 0}] $out
expect_figures wake $out {t_wake_us 4.196 0.001 ontime_first_ns 200.0 0.01}

lassign [run_script post_ctrl.tcl [file join $work ctrl_known.raw]] code out
result ctrl_runs [expr {$code == 0}] $out
expect_figures ctrl $out {i_ctrl_ua 6.95 0.002 i_drv_ua 2.2 0.002 i_osc_ua 3.0 0.002 f_mhz 1.0 0.002}

# ---- design review R19 ------------------------------------------------------------------------------
# A run whose last point lands 3 ulps before the window's end is read, with the same figures; one a
# whole step short is refused. points_per_cycle: 20,001 points over 100 high-side cycles.
lassign [run_post [file join $work r19_end.raw]] code out
result r19_end_ulps_read [expr {$code == 0}] $out
expect_figures r19_end $out {rin_kohm 4.700 0.005 p_net_uw 100.0 0.005 p_in_uw 307.45 0.005
    duty_pct 20.03 0.005 points_per_cycle 200.0 0.005 lx2_min_v -0.5 0.005}
lassign [run_post [file join $work r19_short.raw]] code out
result r19_short_window_refused [expr {$code != 0 && [string first "outside" $out] >= 0}] $out
set re [rawfile::read [file join $work r19_end.raw]]
set te [rawfile::vec $re time]
near_of r19_at_window_end { measure::at $te [rawfile::vec $re v(vstor)] 115e-6 } 2.0 1e-12
fails_with r19_at_a_step_past_end "outside" { measure::at $te [rawfile::vec $re v(vstor)] 115.005e-6 }
# LX2 dips to -0.9 V at 5 us and 120 us, outside the window 15..115 us: lx2_min_v is -0.5 V.
lassign [run_post [file join $work r19_lx2.raw]] code out
result r19_lx2_runs [expr {$code == 0}] $out
expect_figures r19_lx2 $out {lx2_min_v -0.5 0.005 points_per_cycle 200.0 0.005}
set rl [rawfile::read [file join $work r19_lx2.raw]]
set tl [rawfile::vec $rl time]
set yl [rawfile::vec $rl v(lx2)]
near_of r19_extreme_inside { measure::extreme min $tl $yl 15e-6 115e-6 } -0.5 1e-9
near_of r19_extreme_whole_run { measure::extreme min $tl $yl 0 130e-6 } -0.9 1e-9
near_of r19_extreme_max_inside { expr {1.0 + [measure::extreme max $tl $yl 15e-6 115e-6]} } 1.0 1e-9
# Numbers are decimals: "010" is ten and "08" eight, in both orders; hexadecimal is no number.
if {[catch {rawfile::vec [rawfile::read [file join $work r19_octal.raw]] x} xo]} { set xo "error: $xo" }
result r19_octal_raw_read [expr {[llength $xo] == 3 && [lindex $xo 0] == 10.0 && [lindex $xo 1] == 9.5 && [lindex $xo 2] == 8.0}] "got $xo, want 10.0 9.5 8.0"
near_of r19_octal_worst_max { measure::worst max $xo } 10.0 1e-12
near_of r19_octal_worst_min { measure::worst min $xo } 8.0 1e-12
near_of r19_octal_min_ab { measure::worst min {010 9.5} } 9.5 1e-12
near_of r19_octal_min_ba { measure::worst min {9.5 010} } 9.5 1e-12
near_of r19_octal_max_ab { measure::worst max {010 9.5} } 10.0 1e-12
near_of r19_octal_max_ba { measure::worst max {9.5 010} } 10.0 1e-12
near_of r19_octal_08_min { measure::worst min {9 08} } 8.0 1e-12
near_of r19_octal_08_max { measure::worst max {08 7} } 8.0 1e-12
near_of r19_octal_span { measure::span_pct {010 8.0} } 25.0 1e-9
fails_with r19_hex_refused "not a number" { measure::worst max {0x10 9} }
fails_with r19_empty_refused "not a number" { measure::decimal "" }

# ---- converter pulses cut by the window's ends --------------------------------------------------------
# A 1.005 us cycle that the window 15..115 us cuts at both ends: counted at their cycle means, the
# figures are the cycles' own (Rin 4.700 kOhm, p_in 307.45 uW, p_net 153.72 uW); a plain integral of
# the same data is 0.65 % off, so the case tells the two apart.
lassign [run_post [file join $work edges.raw]] code out
result edges_runs [expr {$code == 0}] $out
expect_figures edges $out {rin_kohm 4.700 0.001 p_in_uw 307.45 0.001 p_net_uw 153.72 0.001 eff_pct 50.0 0.001}
set rg [rawfile::read [file join $work edges.raw]]
set tg [rawfile::vec $rg time]
set pg [measure::product [rawfile::vec $rg v(pzp)] [rawfile::vec $rg i(vipz)]]
near_of edges_plain_integral_is_off { expr {1e6 * [measure::mean $tg $pg 15e-6 115e-6]} } 309.45 0.001
set marks [measure::crossings $tg [measure::difference [rawfile::vec $rg gls1] [lrepeat [llength $tg] 1.0]] 0.0 rise 0 117e-6]
near_of edges_cycle_integral { expr {1e10 * [measure::cycle_integral $tg $pg $marks 15e-6 115e-6]} } 307.45 0.001
# A window that ends on a cycle's mark counts that cycle whole, and nothing past it.
near_of edges_window_on_marks { expr {[measure::cycle_integral $tg $pg $marks [lindex $marks 20] [lindex $marks 80]] / [measure::integral $tg $pg [lindex $marks 20] [lindex $marks 80]]} } 1.0 1e-12

puts ""
if {$missed > 0} { puts "$missed listed misses (tests/misses.txt)" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
