# Device stress from a netlist and a node table

source [file join $::root benches stress.tcl]
set ::stress_cases [file join $::root tests cases stress]

proc stress_read {name} {
    set handle [open [file join $::stress_cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

test stress-devices "MOSFETs are found through two levels, named and connected as ngspice names them" -body {
    ::stress::devices [stress_read netlist.sp] ""
} -result {{xtop.xfirst.xn xtop.mid in 0} {xtop.xfirst.xp xtop.mid in vdd} {xtop.xsecond.xn out xtop.mid 0} {xtop.xsecond.xp out xtop.mid vdd} {mbench out in 0}}

test stress-scope "only devices under the scope count" -body {
    lmap device [::stress::devices [stress_read netlist.sp] xtop.xsecond.] {lindex $device 0}
} -result {xtop.xsecond.xn xtop.xsecond.xp}

test stress-scope-empty "a scope with no devices under it is an error" -body {
    ::stress::devices [stress_read netlist.sp] xnone.
} -returnCodes error -result "the netlist holds no nfet_01v8 or pfet_01v8 under 'xnone.'"

# At 2 ns xtop.xsecond.xp has its gate at 0 V and its drain at -0.2 V with VDD at 2.1 V:
# |Vgs| 2.1, |Vgd| 0.2, |Vds| 2.3, the largest of the table.
test stress-known-answer "the worst figure, its device and its time" -body {
    lassign [::stress::read_waves [file join $::stress_cases nodes.txt]] header rows
    set ranked [::stress::worst [::stress::devices [stress_read netlist.sp] xtop.] $header $rows]
    lassign [lindex $ranked 0] name kind volts time
    list $name $kind [format %.3f $volts] $time
} -result {xtop.xsecond.xp vds 2.300 2e-9}

test stress-both-orders "the worst is the same whichever order the rows and devices come in" -body {
    lassign [::stress::read_waves [file join $::stress_cases nodes.txt]] header rows
    set devices [::stress::devices [stress_read netlist.sp] xtop.]
    set forward [lindex [::stress::worst $devices $header $rows] 0]
    set backward [lindex [::stress::worst [lreverse $devices] $header [lreverse $rows]] 0]
    if {$forward ne $backward} {
        return "differs: $forward / $backward"
    }
    lassign $forward name kind volts
    list $name $kind [format %.3f $volts]
} -result {xtop.xsecond.xp vds 2.300}

test stress-report "the report prints the worst first, then each kind's worst" -body {
    set handle [open [file join [::tcltest::temporaryDirectory] netlist.sp] w]
    puts $handle [stress_read netlist.sp]
    close $handle
    lrange [::stress::report [list [file join [::tcltest::temporaryDirectory] netlist.sp]] \
        [file join $::stress_cases nodes.txt] xtop.] 0 4
} -result {{worst_v = 2.3000} {worst_vgs_v = 2.1000} {worst_vgd_v = 1.8000} {worst_vds_v = 2.3000} {devices = 4}}

test stress-missing-table "a missing node table fails" -body {
    ::stress::read_waves [file join $::stress_cases no_such_nodes.txt]
} -returnCodes error -match glob -result "node table * is missing"

test stress-garbled-table "a row with a field that is not a number fails" -body {
    set path [::tcltest::makeFile "time in out vdd xtop.mid\n0.0 0.0 1.8 1.8 1.8\n1e-9 0.9 O.9 1.8 1.0\n" garbled_nodes.txt]
    lassign [::stress::read_waves $path] header rows
    ::stress::worst [::stress::devices [stress_read netlist.sp] xtop.] $header $rows
} -returnCodes error -match glob -result "node table: *is not a number"

test stress-short-row "a row with a field left out fails" -body {
    set path [::tcltest::makeFile "time in out vdd xtop.mid\n0.0 0.0 1.8 1.8 1.8\n1e-9 0.9 1.8 1.0\n" short_nodes.txt]
    ::stress::read_waves $path
} -returnCodes error -match glob -result "node table * line 3: 4 fields, header has 5"

test stress-missing-node "a device node that the table lacks fails" -body {
    set path [::tcltest::makeFile "time in out vdd\n0.0 0.0 1.8 1.8\n1e-9 0.9 0.9 1.8\n" partial_nodes.txt]
    lassign [::stress::read_waves $path] header rows
    ::stress::worst [::stress::devices [stress_read netlist.sp] xtop.] $header $rows
} -returnCodes error -result "device xtop.xfirst.xn: node xtop.mid is not in the node table"
