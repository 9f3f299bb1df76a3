# measure.tcl - the harvester's measurements over sampled transient waveforms.
#
# Waveforms are two lists of equal length: t (seconds, non-decreasing, unevenly spaced, as ngspice
# writes them) and y. Integrals are trapezoidal, with y interpolated linearly at the window's ends.
#
#   measure::mean t y t0 t1              (1/(t1-t0)) * integral of y
#   measure::rin t v i t0 t1             <v^2> / <v i>: the resistance a load presents to its source
#   measure::duty_low t g thr t0 t1      a gate that is active low: dict duty_pct f_hz on_s period_s cycles
#   measure::worst which values          the least ("min") or greatest ("max") of several values
#   measure::span_pct values             100 (max - min) / min
#   measure::min_where t y c thr t0 t1   the least y where c is above thr
#   measure::extreme which t y t0 t1     the least ("min") or greatest ("max") y inside t0..t1
#   measure::points t t0 t1              how many time points lie inside t0..t1
#   measure::decimal x                   x read as a decimal number ("010" is ten, never octal eight)
#   measure::cycle_integral t y marks t0 t1   integral of y over t0..t1 with the switching cycles cut
#                                        by the window's ends counted at their cycle mean
#
# A window outside the data, a waveform with no cycle, a load that takes no power, or an empty or
# non-numeric list is an error, never a zero. A window may pass the data's ends by up to half the
# smallest time step of the data: a run whose last point lands a few ulps before the window's end
# (ngspice adds its step to the time until it reaches the stop) still holds the whole window.

namespace eval measure {}

# x as a decimal number (a double): digits with an optional fraction and exponent. Tcl's expr reads
# "010" as octal eight and refuses "08"; hexadecimal, nan and inf are no numbers here.
proc measure::decimal {x} {
    if {![regexp {^\s*[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?\s*$} $x]} {
        error "measure: '$x' is not a number"
    }
    scan $x %lf d
    return $d
}

# The smallest step between two time points that differ (the solver's least step); 0 when all are equal.
proc measure::least_step {t} {
    set least 0.0
    set prev [lindex $t 0]
    foreach x [lrange $t 1 end] {
        set dt [expr {$x - $prev}]
        if {$dt > 0 && ($least == 0.0 || $dt < $least)} { set least $dt }
        set prev $x
    }
    return $least
}

# The window, each end drawn in to the data where it passes it by no more than half the least step;
# an error where it passes by more.
proc measure::check_window {t t0 t1} {
    if {[llength $t] < 2} { error "measure: fewer than two samples" }
    if {!($t1 > $t0)} { error "measure: empty window $t0..$t1" }
    set first [lindex $t 0]
    set last [lindex $t end]
    if {$t0 < $first || $t1 > $last} {
        set slack [expr {0.5 * [measure::least_step $t]}]
        if {$t0 < $first - $slack || $t1 > $last + $slack} {
            error "measure: window $t0..$t1 s is outside the data $first..$last s"
        }
        set t0 [expr {max($t0, $first)}]
        set t1 [expr {min($t1, $last)}]
    }
    return [list $t0 $t1]
}

# Value of y at time x, by linear interpolation; k is an index with t(k) <= x <= t(k+1).
proc measure::interp {t y k x} {
    set ta [lindex $t $k]; set tb [lindex $t [expr {$k + 1}]]
    set ya [lindex $y $k]; set yb [lindex $y [expr {$k + 1}]]
    if {$tb == $ta} { return $yb }
    return [expr {$ya + ($yb - $ya) * ($x - $ta) / ($tb - $ta)}]
}

proc measure::integral {t y t0 t1} {
    lassign [measure::check_window $t $t0 $t1] t0 t1
    if {[llength $t] != [llength $y]} { error "measure: [llength $t] times but [llength $y] values" }
    set n [llength $t]
    set sum 0.0
    for {set k 0} {$k < $n - 1} {incr k} {
        set ta [lindex $t $k]; set tb [lindex $t [expr {$k + 1}]]
        if {$tb <= $t0 || $ta >= $t1} continue
        set a [expr {max($ta, $t0)}]; set b [expr {min($tb, $t1)}]
        if {$b <= $a} continue
        set ya [measure::interp $t $y $k $a]
        set yb [measure::interp $t $y $k $b]
        set sum [expr {$sum + 0.5 * ($ya + $yb) * ($b - $a)}]
    }
    return $sum
}

# Integral of a pulsed waveform y over t0..t1, where marks are the times at which switching cycles
# begin (one a cycle, rising). A cycle that a window's end cuts is counted by its share of the cycle's
# time at its own mean, not by whatever part of its pulse falls inside: at a high-power phase of the
# piezo one converter pulse is about 2 % of a period's energy, so a plain integral moves by up to half
# of that with the switching phase at the window's ends. An end with no whole cycle round it in the
# data (a run that ends at the window's end) is integrated as it is, and a note says so on stderr.
proc measure::cycle_integral {t y marks t0 t1} {
    lassign [measure::check_window $t $t0 $t1] t0 t1
    # the start: a cycle before <= t0 < after, whole inside the data
    set a $t0
    set head 0.0
    lassign [measure::round_marks $marks $t0 0] before after
    if {$before ne "" && $after ne "" && $after <= $t1} {
        set head [expr {[measure::integral $t $y $before $after] * ($after - $t0) / ($after - $before)}]
        set a $after
    } else {
        measure::note "no whole switching cycle round the window's start, [expr {$t0 * 1e6}] us: integrated as simulated"
    }
    # the end: a cycle before < t1 <= after
    set b $t1
    set tail 0.0
    lassign [measure::round_marks $marks $t1 1] before after
    if {$before ne "" && $after ne "" && $before >= $a} {
        set tail [expr {[measure::integral $t $y $before $after] * ($t1 - $before) / ($after - $before)}]
        set b $before
    } else {
        measure::note "no whole switching cycle round the window's end, [expr {$t1 * 1e6}] us: integrated as simulated"
    }
    set mid [expr {$b > $a ? [measure::integral $t $y $a $b] : 0.0}]
    return [expr {$head + $mid + $tail}]
}

# A note on stderr, once for each text.
proc measure::note {text} {
    variable noted
    if {![info exists noted($text)]} {
        set noted($text) 1
        puts stderr "note: $text"
    }
}

# The marks on either side of x: the last at or before x and the first after it (for an end, open
# below: the last before x and the first at or after it). "" where there is none.
proc measure::round_marks {marks x end} {
    set before ""
    set after ""
    foreach m $marks {
        if {$end ? $m < $x : $m <= $x} { set before $m } elseif {$after eq ""} { set after $m }
    }
    return [list $before $after]
}

proc measure::product {a b} {
    if {[llength $a] != [llength $b]} { error "measure: vectors of [llength $a] and [llength $b] samples" }
    set out {}
    foreach x $a z $b { lappend out [expr {$x * $z}] }
    return $out
}

proc measure::difference {a b} {
    if {[llength $a] != [llength $b]} { error "measure: vectors of [llength $a] and [llength $b] samples" }
    set out {}
    foreach x $a z $b { lappend out [expr {$x - $z}] }
    return $out
}

proc measure::mean {t y t0 t1} {
    lassign [measure::check_window $t $t0 $t1] t0 t1
    return [expr {[measure::integral $t $y $t0 $t1] / ($t1 - $t0)}]
}

# Input resistance over a window that holds whole periods of the source: <v^2>/<v i>, with i the
# current flowing into the load at its + terminal. A reactive part of i adds nothing to <v i> over
# whole periods, and a load that only stores energy has no resistance: that is an error.
proc measure::rin {t v i t0 t1} {
    set p [measure::integral $t [measure::product $v $i] $t0 $t1]
    set v2 [measure::integral $t [measure::product $v $v] $t0 $t1]
    if {!($p > 0)} { error "measure: the load takes no power in $t0..$t1 s (integral of v i = $p)" }
    return [expr {$v2 / $p}]
}

# Times at which y crosses thr in one direction ("rise" or "fall"), linearly interpolated. A sample
# exactly at thr counts as above it, on both edges.
proc measure::crossings {t y thr dir t0 t1} {
    set out {}
    set n [llength $t]
    for {set k 0} {$k < $n - 1} {incr k} {
        set ta [lindex $t $k]; set tb [lindex $t [expr {$k + 1}]]
        if {$tb < $t0 || $ta > $t1} continue
        set ya [lindex $y $k]; set yb [lindex $y [expr {$k + 1}]]
        if {$dir eq "rise"} {
            set hit [expr {$ya < $thr && $yb >= $thr}]
        } elseif {$dir eq "fall"} {
            set hit [expr {$ya >= $thr && $yb < $thr}]
        } else {
            error "measure: direction '$dir' is neither rise nor fall"
        }
        if {!$hit} continue
        set x [expr {$ta + ($thr - $ya) * ($tb - $ta) / ($yb - $ya)}]
        if {$x >= $t0 && $x <= $t1} { lappend out $x }
    }
    return $out
}

# A gate that is on while LOW (the high side's PMOS): the on-time runs from a falling crossing to the
# next rising one. Whole cycles only, falling edge to falling edge, inside the window.
proc measure::duty_low {t g thr t0 t1} {
    lassign [measure::check_window $t $t0 $t1] t0 t1
    set falls [measure::crossings $t $g $thr fall $t0 $t1]
    set rises [measure::crossings $t $g $thr rise $t0 $t1]
    set on 0.0
    set cycles 0
    for {set k 0} {$k < [llength $falls] - 1} {incr k} {
        set f0 [lindex $falls $k]; set f1 [lindex $falls [expr {$k + 1}]]
        set r ""
        foreach x $rises { if {$x > $f0 && $x < $f1} { set r $x; break } }
        if {$r eq ""} { error "measure: no rising edge between falls at $f0 and $f1 s" }
        set on [expr {$on + ($r - $f0)}]
        incr cycles
    }
    if {$cycles < 2} { error "measure: fewer than two whole cycles of the gate in $t0..$t1 s" }
    set span [expr {[lindex $falls $cycles] - [lindex $falls 0]}]
    set period [expr {$span / $cycles}]
    set on [expr {$on / $cycles}]
    return [dict create duty_pct [expr {100.0 * $on / $period}] f_hz [expr {1.0 / $period}] \
        on_s $on period_s $period cycles $cycles]
}

# The values as decimal numbers; an error for an empty list or anything that is not a number.
proc measure::numbers {values} {
    if {[llength $values] == 0} { error "measure: no values" }
    return [lmap x $values { measure::decimal $x }]
}

proc measure::worst {which values} {
    set values [measure::numbers $values]
    set w [lindex $values 0]
    foreach x $values {
        switch -- $which {
            min { if {$x < $w} { set w $x } }
            max { if {$x > $w} { set w $x } }
            default { error "measure: worst of '$which'? (min or max)" }
        }
    }
    return $w
}

proc measure::span_pct {values} {
    set lo [measure::worst min $values]
    set hi [measure::worst max $values]
    if {!($lo > 0)} { error "measure: span of values that are not all positive: $values" }
    return [expr {100.0 * ($hi - $lo) / $lo}]
}

proc measure::min_where {t y c thr t0 t1} {
    lassign [measure::check_window $t $t0 $t1] t0 t1
    set best ""
    foreach x $t a $y b $c {
        if {$x < $t0 || $x > $t1 || $b <= $thr} continue
        if {$best eq "" || $a < $best} { set best $a }
    }
    if {$best eq ""} { error "measure: the condition never holds in $t0..$t1 s" }
    return $best
}

# The time after which y stays above thr to the end of the data: the last rising crossing, or the
# first sample when y never falls below thr. An error when y ends below thr.
proc measure::settled_high {t y thr} {
    if {[lindex $y end] <= $thr} { error "measure: the signal ends at [lindex $y end], not above $thr" }
    set rises [measure::crossings $t $y $thr rise [lindex $t 0] [lindex $t end]]
    if {[llength $rises] == 0} { return [lindex $t 0] }
    return [lindex $rises end]
}

# Pulses of y above thr (active high) that start and end inside t0..t1: a list of {start end} pairs.
proc measure::pulses {t y thr t0 t1} {
    set rises [measure::crossings $t $y $thr rise $t0 $t1]
    set falls [measure::crossings $t $y $thr fall $t0 $t1]
    set out {}
    foreach r $rises {
        foreach f $falls {
            if {$f > $r} { lappend out [list $r $f]; break }
        }
    }
    return $out
}

# The least ("min") or greatest ("max") y inside t0..t1: the samples there and y at both ends of the
# window (interpolated), nothing before t0 or after t1.
proc measure::extreme {which t y t0 t1} {
    lassign [measure::check_window $t $t0 $t1] t0 t1
    if {[llength $t] != [llength $y]} { error "measure: [llength $t] times but [llength $y] values" }
    set vals [list [measure::at $t $y $t0] [measure::at $t $y $t1]]
    foreach x $t a $y {
        if {$x >= $t0 && $x <= $t1} { lappend vals $a }
    }
    return [measure::worst $which $vals]
}

# How many time points lie inside t0..t1 (the solver's accepted points, as the raw file holds them).
proc measure::points {t t0 t1} {
    lassign [measure::check_window $t $t0 $t1] t0 t1
    set n 0
    foreach x $t { if {$x >= $t0 && $x <= $t1} { incr n } }
    return $n
}

# Value of y at time x (linear interpolation); x may pass the data's ends by half the least step.
proc measure::at {t y x} {
    set first [lindex $t 0]
    set last [lindex $t end]
    if {$x < $first || $x > $last} {
        set slack [expr {0.5 * [measure::least_step $t]}]
        if {$x < $first - $slack || $x > $last + $slack} { error "measure: time $x is outside the data" }
        set x [expr {min(max($x, $first), $last)}]
    }
    set k [lsearch -bisect -real $t $x]
    if {$k < 0} { set k 0 }
    if {$k >= [llength $t] - 1} { return [lindex $y end] }
    return [measure::interp $t $y $k $x]
}
