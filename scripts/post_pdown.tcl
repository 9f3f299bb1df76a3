# post_pdown.tcl - power-down current of the macro, two sequences (benches/pdown.sp).
#
#   tclsh scripts/post_pdown.tcl UP.raw RUN.raw
#
# Each raw file holds i(vist) (storage into the macro), i(vpd) (the PD pin's source), one ammeter a
# block (i(vi_ps) ... i(vi_dp), storage into that block's supply pin), v(pd), v(vstor), v(en) and v(clk).
# PD's rise is where v(pd) crosses half of storage's final level. The draw is i(vist) - i(vpd): all
# the macro takes from storage and through the PD pin. Windows of 100 us step by 50 us from 50 us to
# 5.05 ms after PD's rise; each sequence's largest window mean is printed with each block's share in
# that window and the last window's mean. For RUN the macro must have run up first: EN high without
# a break from at least 10 us before PD's rise, and at least 5 clock edges in those 10 us.
# Prints i_pd_na, the worse of the two sequences.

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

# Running trapezoid integral of y over t, a value a sample: each window's mean is then a difference
# of two interpolated values, where measure::mean would integrate the whole vector again for each of
# the 99 windows (36,000 points in the run sequence).
proc cumulative {t y} {
    set out [list 0.0]
    set sum 0.0
    set n [llength $t]
    for {set k 1} {$k < $n} {incr k} {
        set sum [expr {$sum + 0.5 * ([lindex $y $k] + [lindex $y [expr {$k - 1}]]) * ([lindex $t $k] - [lindex $t [expr {$k - 1}]])}]
        lappend out $sum
    }
    return $out
}

proc window_mean {t c t0 t1} {
    lassign [measure::check_window $t $t0 $t1] a b
    return [expr {([measure::at $t $c $b] - [measure::at $t $c $a]) / ($b - $a)}]
}

proc sequence {name path} {
    set raw [post::raw $path]
    set t [rawfile::vec $raw time]
    set vs [rawfile::vec $raw v(vstor)]
    set half [expr {0.5 * [lindex $vs end]}]
    set rises [measure::crossings $t [rawfile::vec $raw v(pd)] $half rise [lindex $t 0] [lindex $t end]]
    if {[llength $rises] != 1} { error "$name: PD crosses $half V upward [llength $rises] times, not once" }
    set tpd [lindex $rises 0]
    post::say t_pd_${name}_us [expr {$tpd * 1e6}] %.3f
    if {$name eq "run"} {
        set en [rawfile::vec $raw v(en)]
        set from [expr {$tpd - 10e-6}]
        set enr [measure::crossings $t $en $half rise [lindex $t 0] $tpd]
        set enf [measure::crossings $t $en $half fall [lindex $t 0] $tpd]
        if {[llength $enr] == 0} { error "run: EN never rose before PD" }
        set ten [lindex $enr end]
        if {[llength $enf] > 0 && [lindex $enf end] > $ten} { error "run: EN fell at [lindex $enf end] s, before PD" }
        if {$ten > $from} { error "run: EN rose at $ten s, less than 10 us before PD ($tpd s)" }
        set edges [llength [measure::crossings $t [rawfile::vec $raw v(clk)] $half rise $from $tpd]]
        if {$edges < 5} { error "run: $edges clock edges in the 10 us before PD, 5 needed" }
        post::say t_en_run_us [expr {$ten * 1e6}] %.3f
        post::say clk_edges_run $edges %d
    }
    set draw [measure::difference [rawfile::vec $raw i(vist)] [rawfile::vec $raw i(vpd)]]
    set c [cumulative $t $draw]
    set worst -1e9
    set at 0
    set last 0
    for {set k 0} {$k < 100} {incr k} {
        set t0 [expr {$tpd + 50e-6 + $k * 50e-6}]
        set t1 [expr {$t0 + 100e-6}]
        if {$t1 > $tpd + 5.05e-3 + 1e-9} break
        set m [window_mean $t $c $t0 $t1]
        if {$m > $worst} { set worst $m; set at $t0 }
        set last $m
    }
    if {$k != 99} { error "$name: $k windows, 99 expected" }
    post::say i_pd_${name}_na [expr {$worst * 1e9}] %.3f
    post::say t_worst_${name}_ms [expr {($at - $tpd) * 1e3}] %.3f
    post::say i_last_${name}_na [expr {$last * 1e9}] %.3f
    set t1 [expr {$at + 100e-6}]
    foreach b {ps drv osc bias pg dp} {
        set m [window_mean $t [cumulative $t [rawfile::vec $raw i(vi_$b)]] $at $t1]
        post::say i_${name}_${b}_na [expr {$m * 1e9}] %.3f
    }
    set m [window_mean $t [cumulative $t [rawfile::vec $raw i(vpd)]] $at $t1]
    post::say i_${name}_pdpin_na [expr {-$m * 1e9}] %.3f
    post::say points_${name} [llength $t] %d
    return $worst
}

proc main {argv} {
    if {[llength $argv] != 2} { error "usage: tclsh post_pdown.tcl UP.raw RUN.raw" }
    lassign $argv up run
    set a [sequence up $up]
    set b [sequence run $run]
    post::say i_pd_na [expr {max($a, $b) * 1e9}] %.3f
}

post::run post_pdown { main $argv }
