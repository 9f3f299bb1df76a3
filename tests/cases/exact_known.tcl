# exact_known.tcl - known-answer raw files with exact times, for design review R19's script fixes and the cycle-weighted window ends (no kit devices; not the IP)
#
#   tclsh tests/cases/exact_known.tcl DIR
#
# Writes raw files into DIR, as ngspice writes them (binary, or ASCII where said), with exact times
# that no ngspice run can be made to give. The harvest files hold the vectors of a harvest run on a
# 5 ns grid; each 1 us switching cycle is 200 points:
#   v(pzp) = 1.7 V sin(2 pi 10 kHz t), v(pzn) = 0, i(vipz) = v / 4.7 kOhm    rin 4.700 kOhm, p_in 307.4 uW
#   v(vstor) = 2.0 V, i(vist) = -50 uA                                       p_net 100.0 uW
#   ghs 0 V (HS on) for points 0-39 of each cycle, else 1.6 V; vrect 1.7 V   duty 20.03 %, 1.000 MHz,
#                                                                            hs_off_margin_v -0.100
#   gls1 2.0 V for points 42-196, gls2 2.0 V for points 0-39
#   lx2 -0.5 V for points 60-70                                              lx2_min_v -0.500
#   zcs_ids -2.97 mA and zcs_isb -30 uA for points 40-59                     zcs_well_pct 1.0
# In the window 15..115 us: 20,001 points and 100 high-side cycles, points_per_cycle 200.0.
#
#   r19_end.raw    0 .. 115 us, the last point 3 ulps before 115 us (a run whose end lands a few ulps
#                  short of the window's): the default window must be read
#   r19_short.raw  0 .. 114.995 us (a whole step short): the window must be refused
#   r19_lx2.raw    0 .. 130 us, LX2 also dips to -0.9 V at 5 us and at 120 us, outside the window:
#                  lx2_min_v must read -0.500
#   r19_octal.raw  ASCII: three points of a vector x written as 010, 9.5 and 08; read as decimals,
#                  10, 9.5 and 8
#
#   edges.raw      0 .. 117 us, a converter's pulses whose 1.005 us cycle (201 points) is not a
#                  divisor of the piezo's period, so the window 15..115 us cuts a cycle at each end:
#                  the macro's input current flows only during points 0-39 of each cycle, i(vipz) =
#                  v / 4.7 kOhm x 201/40, and half of that power reaches storage (2.0 V) 40 points
#                  later, during points 40-79; gls1 rises at point 100. Cycle means: Rin 4.700 kOhm,
#                  p_in 307.4 uW, p_net 153.7 uW. A plain integral over the window takes 100 input
#                  pulses where 99.5 fit, at a phase of the piezo (sin^2 = 0.65 at 115 us) where a
#                  pulse carries 1.3 % of a period's energy: p_in 0.5-0.7 % high.

# Write a binary ngspice raw file of the vectors given, point by point in vals.
proc write_raw {path title names types npts vals} {
    set f [open $path wb]
    puts -nonewline $f "Title: $title\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
    puts -nonewline $f "No. Variables: [llength $names]\nNo. Points: $npts\nVariables:\n"
    foreach n $names ty $types i [lsearch -all $names *] { puts -nonewline $f "\t$i\t$n\t$ty\n" }
    puts -nonewline $f "Binary:\n"
    puts -nonewline $f [binary format q* $vals]
    close $f
}

proc harvest_raw {path npts {tlast ""} {dips {}}} {
    set names {time v(pzp) v(pzn) i(vipz) v(vstor) i(vist) ghs vrect gls1 gls2 v(lx2) zcs_ids zcs_isb}
    set types {time voltage voltage current voltage current voltage voltage voltage voltage voltage current current}
    set w [expr {2.0 * acos(-1.0) * 1e4}]
    set vals {}
    for {set k 0} {$k < $npts} {incr k} {
        set t [expr {$k * 5e-9}]
        if {$k == $npts - 1 && $tlast ne ""} { set t $tlast }
        set m [expr {$k % 200}]
        set v [expr {1.7 * sin($w * $t)}]
        set lx2 [expr {$m >= 60 && $m <= 70 ? -0.5 : 0.0}]
        foreach d $dips { if {abs($t - $d) < 30e-9} { set lx2 -0.9 } }
        set zon [expr {$m >= 40 && $m < 60}]
        lappend vals $t $v 0.0 [expr {$v / 4700.0}] 2.0 -50e-6 \
            [expr {$m < 40 ? 0.0 : 1.6}] 1.7 [expr {$m >= 42 && $m <= 196 ? 2.0 : 0.0}] \
            [expr {$m < 40 ? 2.0 : 0.0}] $lx2 [expr {$zon ? -2.97e-3 : 0.0}] [expr {$zon ? -30e-6 : 0.0}]
    }
    write_raw $path "r19 known case" $names $types $npts $vals
}

# x less n units in the last place (x > 0).
proc ulps_below {x n} {
    binary scan [binary format q $x] w bits
    binary scan [binary format w [expr {$bits - $n}]] q y
    return $y
}

# The pulsed case: input pulses at points 0-39 of each 201-point cycle, storage pulses 40 points later.
proc edges_raw {path npts} {
    set names {time v(pzp) v(pzn) i(vipz) v(vstor) i(vist) ghs vrect gls1 gls2 v(lx2) zcs_ids zcs_isb}
    set types {time voltage voltage current voltage current voltage voltage voltage voltage voltage current current}
    set w [expr {2.0 * acos(-1.0) * 1e4}]
    set g [expr {201.0 / 40.0 / 4700.0}]
    set vals {}
    for {set k 0} {$k < $npts} {incr k} {
        set t [expr {$k * 5e-9}]
        set m [expr {$k % 201}]
        set v [expr {1.7 * sin($w * $t)}]
        set vd [expr {1.7 * sin($w * ($t - 200e-9))}]
        set iin [expr {$m < 40 ? $v * $g : 0.0}]
        set ist [expr {$m >= 40 && $m < 80 ? -0.5 * $vd * $vd * $g / 2.0 : 0.0}]
        set zon [expr {$m >= 40 && $m < 80}]
        lappend vals $t $v 0.0 $iin 2.0 $ist \
            [expr {$m < 40 ? 0.0 : 1.6}] 1.7 [expr {$m >= 100 && $m < 190 ? 2.0 : 0.0}] \
            [expr {$m < 40 ? 2.0 : 0.0}] [expr {$m >= 120 && $m < 130 ? -0.5 : 0.0}] \
            [expr {$zon ? -2.97e-3 : 0.0}] [expr {$zon ? -30e-6 : 0.0}]
    }
    write_raw $path "pulsed known case" $names $types $npts $vals
}

set dir [lindex $argv 0]
if {$dir eq "" || ![file isdirectory $dir]} { puts stderr "usage: tclsh exact_known.tcl DIR"; exit 1 }
puts "exact_known: writing the exact cases into $dir"
edges_raw [file join $dir edges.raw] 23401
harvest_raw [file join $dir r19_end.raw] 23001 [ulps_below 115e-6 3]
harvest_raw [file join $dir r19_short.raw] 23000
harvest_raw [file join $dir r19_lx2.raw] 26001 "" {5e-6 120e-6}

set f [open [file join $dir r19_octal.raw] w]
puts -nonewline $f "Title: r19 octal case\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
puts -nonewline $f "No. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tx\tvoltage\nValues:\n"
puts -nonewline $f " 0\t0.0\n\t010\n 1\t1.0\n\t9.5\n 2\t2.0\n\t08\n"
close $f
