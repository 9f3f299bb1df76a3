# rawfile.tcl - read an ngspice raw file (binary or ASCII, real data, one plot) into Tcl lists.
#
#   source scripts/rawfile.tcl
#   set raw [rawfile::read harvest.raw]
#   rawfile::vec $raw time         -> list of doubles
#   rawfile::names $raw            -> variable names, as ngspice wrote them (lower case)
#
# Every fault is an error: a missing file, a header line that is missing or can't be read, a
# variable count that disagrees with the list, complex data, several plots, and a data part shorter
# or longer than the header says (a truncated file). Nothing is guessed or padded.

namespace eval rawfile {}

proc rawfile::fail {path msg} {
    error "rawfile: $path: $msg"
}

proc rawfile::read {path} {
    if {![file isfile $path]} { rawfile::fail $path "no such file" }
    set f [open $path rb]
    set data [::read $f]
    close $f

    # The header is text up to the line "Binary:" or "Values:".
    set pos 0
    set hdr [dict create]
    set names {}
    set kind ""
    set invars 0
    while {1} {
        set nl [string first "\n" $data $pos]
        if {$nl < 0} { rawfile::fail $path "header ends before Binary: or Values:" }
        set line [string trimright [string range $data $pos [expr {$nl - 1}]] "\r"]
        set pos [expr {$nl + 1}]
        if {$line eq "Binary:" || $line eq "Values:"} {
            set kind [string trimright $line ":"]
            break
        }
        if {$invars} {
            # "\t<index>\t<name>\t<type>"
            set fields [regexp -inline -all {\S+} $line]
            if {[llength $fields] < 3 || ![regexp {^[0-9]+$} [lindex $fields 0]]} {
                rawfile::fail $path "unreadable variable line '$line'"
            }
            if {[scan [lindex $fields 0] %d] != [llength $names]} {
                rawfile::fail $path "variable index [lindex $fields 0] out of order"
            }
            lappend names [string tolower [lindex $fields 1]]
            continue
        }
        if {![regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key val]} {
            rawfile::fail $path "unreadable header line '$line'"
        }
        set key [string trim $key]
        if {$key eq "Variables"} { set invars 1; continue }
        dict set hdr $key [string trim $val]
    }
    foreach key {Flags {No. Variables} {No. Points}} {
        if {![dict exists $hdr $key]} { rawfile::fail $path "header has no '$key'" }
    }
    # Counts are decimal: Tcl would read "010" as octal eight.
    set nvar [dict get $hdr {No. Variables}]
    set npt [dict get $hdr {No. Points}]
    if {![regexp {^[0-9]+$} $nvar] || [scan $nvar %d nvar] != 1 || $nvar < 1} { rawfile::fail $path "bad variable count '$nvar'" }
    if {![regexp {^[0-9]+$} $npt] || [scan $npt %d npt] != 1 || $npt < 2} { rawfile::fail $path "bad point count '$npt'" }
    if {[llength $names] != $nvar} {
        rawfile::fail $path "header promises $nvar variables, lists [llength $names]"
    }
    if {[string first "complex" [dict get $hdr Flags]] >= 0} { rawfile::fail $path "complex data is not read here" }
    if {[string first "Plotname:" [string range $data $pos end]] >= 0 && $kind eq "Values"} {
        rawfile::fail $path "more than one plot in the file"
    }

    set cols [lrepeat $nvar {}]
    if {$kind eq "Binary"} {
        set need [expr {$nvar * $npt * 8}]
        set have [expr {[string length $data] - $pos}]
        if {$have < $need} { rawfile::fail $path "truncated: $have bytes of data, header needs $need" }
        if {$have > $need} { rawfile::fail $path "$have bytes of data, header needs $need (another plot follows?)" }
        binary scan $data @${pos}q[expr {$nvar * $npt}] vals
        set k 0
        for {set p 0} {$p < $npt} {incr p} {
            for {set v 0} {$v < $nvar} {incr v} {
                lset cols $v end+1 [lindex $vals $k]
                incr k
            }
        }
    } else {
        set tokens [regexp -inline -all {\S+} [string range $data $pos end]]
        # Each point: its index, then nvar values.
        set need [expr {($nvar + 1) * $npt}]
        if {[llength $tokens] < $need} { rawfile::fail $path "truncated: [llength $tokens] values, header needs $need" }
        if {[llength $tokens] > $need} { rawfile::fail $path "more values than the header says (another plot follows?)" }
        set k 0
        for {set p 0} {$p < $npt} {incr p} {
            set idx [lindex $tokens $k]
            if {![regexp {^[0-9]+$} $idx] || [scan $idx %d] != $p} { rawfile::fail $path "point index $idx where $p was due" }
            incr k
            for {set v 0} {$v < $nvar} {incr v} {
                # A value is read as a decimal number (scan): expr would take "010" for octal eight.
                set x [lindex $tokens $k]
                if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $x] || [scan $x %lf d] != 1} {
                    rawfile::fail $path "unreadable value '$x'"
                }
                lset cols $v end+1 $d
                incr k
            }
        }
    }
    foreach col $cols name $names {
        foreach x $col {
            if {[string match -nocase "*nan*" $x] || [string match -nocase "*inf*" $x]} {
                rawfile::fail $path "'$x' in $name"
            }
        }
    }
    set t [lindex $cols 0]
    for {set p 1} {$p < $npt} {incr p} {
        if {[lindex $t $p] < [lindex $t [expr {$p - 1}]]} {
            rawfile::fail $path "the first variable falls at point $p: not a transient scale"
        }
    }
    return [dict create path $path names $names cols $cols]
}

proc rawfile::names {raw} { return [dict get $raw names] }

# A node voltage may be written as "v(node)" or, from a `let`, as "node"; a `let` of a current is
# written as "i(name)": each form is looked up.
proc rawfile::vec {raw name} {
    set name [string tolower $name]
    set i [lsearch -exact [dict get $raw names] $name]
    if {$i < 0 && [regexp {^v\((.*)\)$} $name -> bare]} {
        set i [lsearch -exact [dict get $raw names] $bare]
    }
    if {$i < 0} {
        set i [lsearch -exact [dict get $raw names] "v($name)"]
    }
    if {$i < 0} {
        set i [lsearch -exact [dict get $raw names] "i($name)"]
    }
    if {$i < 0} { rawfile::fail [dict get $raw path] "no vector '$name' (has: [join [dict get $raw names] {, }])" }
    return [lindex [dict get $raw cols] $i]
}
