# post_ctrl.tcl - control current from storage, with each block's share.
#
#   tclsh scripts/post_ctrl.tcl RAW [CYCLES]
#
# Means over the last CYCLES (default 20) whole periods of the charge switch's gate (GLS2, rising
# edge to rising edge). Vectors: v(vstor), v(gls2) and one ammeter a block, i(vi_ps) i(vi_drv)
# i(vi_osc) i(vi_bias) i(vi_pg) i(vi_dp), each the current from storage into that block's supply pin.
# Prints i_ctrl_ua (their sum) and i_BLOCK_ua for each.

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

proc main {argv} {
    if {[llength $argv] < 1 || [llength $argv] > 2} { error "usage: tclsh post_ctrl.tcl RAW \[CYCLES\]" }
    lassign $argv path n
    if {$n eq ""} { set n 20 }
    # A count, read as decimal ("010" is ten periods, not eight).
    if {![regexp {^[0-9]+$} $n] || [scan $n %d n] != 1 || $n < 1} { error "CYCLES '$n' is not a count" }
    set raw [post::raw $path]
    set t [rawfile::vec $raw time]
    set vs [rawfile::vec $raw v(vstor)]
    set g [rawfile::vec $raw v(gls2)]
    set thr [expr {0.5 * [lindex $vs end]}]
    set rises [measure::crossings $t $g $thr rise [lindex $t 0] [lindex $t end]]
    if {[llength $rises] < $n + 1} { error "[llength $rises] gate edges, [expr {$n + 1}] needed for $n periods" }
    set t1 [lindex $rises end]
    set t0 [lindex $rises end-$n]
    set total 0.0
    foreach b {ps drv osc bias pg dp} {
        set i [measure::mean $t [rawfile::vec $raw i(vi_$b)] $t0 $t1]
        post::say i_${b}_ua [expr {$i * 1e6}] %.4f
        set total [expr {$total + $i}]
    }
    post::say i_ctrl_ua [expr {$total * 1e6}] %.4f
    post::say f_mhz [expr {$n / ($t1 - $t0) * 1e-6}] %.4f
}

post::run post_ctrl { main $argv }
