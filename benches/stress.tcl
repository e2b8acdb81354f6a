# Largest |Vgs|, |Vgd| and |Vds| of every MOSFET, from the netlist and a table of node voltages.

namespace eval ::stress {
    variable device_pattern {^sky130_fd_pr__[np]fet_01v8$}
}

# Netlist

# Lines with continuations joined, comments dropped, in lower case
proc ::stress::logical_lines {text} {
    set lines {}
    foreach raw [split $text \n] {
        set line [string tolower [string trim [lindex [split $raw ";"] 0]]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "netlist starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Subcircuits as name -> {ports body}, and the top level's lines
proc ::stress::parse {text} {
    set ports [dict create]
    set bodies [dict create]
    set top {}
    set current ""
    foreach line [logical_lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        set keyword [lindex $fields 0]
        if {$keyword eq ".subckt"} {
            if {$current ne ""} {
                error "subcircuit [lindex $fields 1] opens inside $current"
            }
            set current [lindex $fields 1]
            set names {}
            foreach field [lrange $fields 2 end] {
                if {[string first = $field] >= 0} {
                    break
                }
                lappend names $field
            }
            dict set ports $current $names
            dict set bodies $current {}
            continue
        }
        if {$keyword eq ".ends"} {
            if {$current eq ""} {
                error ".ends without a subcircuit"
            }
            set current ""
            continue
        }
        if {$current eq ""} {
            lappend top $line
        } else {
            dict lappend bodies $current $line
        }
    }
    if {$current ne ""} {
        error "subcircuit $current has no .ends"
    }
    set subckts [dict create]
    dict for {name names} $ports {
        dict set subckts $name [list $names [dict get $bodies $name]]
    }
    return [list $subckts $top]
}

# Nodes of an instance line: the fields between its name and its first parameter, less the
# last, which names the subcircuit or model
proc ::stress::instance {fields} {
    set nodes {}
    foreach field [lrange $fields 1 end] {
        if {[string first = $field] >= 0} {
            break
        }
        lappend nodes $field
    }
    list [lrange $nodes 0 end-1] [lindex $nodes end]
}

# Every MOSFET of the flattened circuit under the instance path scope (xh.xcol.) as
# {name drain gate source}, named as ngspice names its instances and nodes
proc ::stress::devices {text scope} {
    lassign [parse $text] subckts top
    set found {}
    expand $subckts $top "" [dict create 0 0] found 0
    set found [lsearch -all -inline -glob -index 0 $found "$scope*"]
    if {[llength $found] == 0} {
        error "the netlist holds no nfet_01v8 or pfet_01v8 under '$scope'"
    }
    return $found
}

proc ::stress::expand {subckts lines prefix map foundName depth} {
    variable device_pattern
    upvar 1 $foundName found
    if {$depth > 20} {
        error "subcircuits nest more than 20 deep under $prefix"
    }
    set local [list apply {{prefix map node} {
        if {[dict exists $map $node]} {
            return [dict get $map $node]
        }
        return "$prefix$node"
    }} $prefix $map]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        switch -- [string index $name 0] {
            x {
                lassign [instance $fields] nodes model
                if {[regexp $device_pattern $model]} {
                    if {[llength $nodes] != 4} {
                        error "$prefix$name has [llength $nodes] nodes, a MOSFET has four"
                    }
                    lappend found [list $prefix$name {*}[lmap node [lrange $nodes 0 2] {{*}$local $node}]]
                } elseif {[dict exists $subckts $model]} {
                    lassign [dict get $subckts $model] ports body
                    if {[llength $ports] != [llength $nodes]} {
                        error "$prefix$name gives [llength $nodes] nodes to $model, which has [llength $ports]"
                    }
                    set inner [dict create 0 0]
                    foreach port $ports node $nodes {
                        dict set inner $port [{*}$local $node]
                    }
                    expand $subckts $body "$prefix$name." $inner found [expr {$depth + 1}]
                }
            }
            m {
                set nodes [lrange $fields 1 3]
                lappend found [list $prefix$name {*}[lmap node $nodes {{*}$local $node}]]
            }
        }
    }
}

# Node voltages

# Table from ngspice's wrdata with wr_vecnames and wr_singlescale: a header (time first), then rows
proc ::stress::read_waves {path} {
    if {![file readable $path]} {
        error "node table $path is missing"
    }
    set handle [open $path r]
    set header [string tolower [gets $handle]]
    if {[lindex $header 0] ne "time"} {
        close $handle
        error "node table $path: header does not start with time"
    }
    set columns [llength $header]
    set rows {}
    set number 1
    while {[gets $handle line] >= 0} {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != $columns} {
            close $handle
            error "node table $path line $number: [llength $line] fields, header has $columns"
        }
        lappend rows $line
    }
    close $handle
    if {[llength $rows] < 2} {
        error "node table $path has [llength $rows] rows, too few"
    }
    return [list $header $rows]
}

# Worst figures, largest first: {device kind volts time}, one a device and kind
proc ::stress::worst {devices header rows} {
    set index [dict create 0 -1]
    set position 0
    foreach name $header {
        dict set index $name $position
        incr position
    }
    set probes {}
    foreach device $devices {
        lassign $device name drain gate source
        set terminals {}
        foreach node [list $drain $gate $source] {
            if {![dict exists $index $node]} {
                error "device $name: node $node is not in the node table"
            }
            lappend terminals [dict get $index $node]
        }
        lappend probes [list $name {*}$terminals]
    }

    set peaks [dict create]
    foreach row $rows {
        set time [lindex $row 0]
        foreach probe $probes {
            lassign $probe name drain gate source
            foreach kind {vgs vgd vds} first [list $gate $gate $drain] second [list $source $drain $source] {
                set a [expr {$first < 0 ? 0.0 : [lindex $row $first]}]
                set b [expr {$second < 0 ? 0.0 : [lindex $row $second]}]
                if {![string is double -strict $a] || ![string is double -strict $b]} {
                    error "node table: '$a' or '$b' at $time s is not a number"
                }
                set volts [expr {abs($a - $b)}]
                if {$volts != $volts} {
                    error "node table: not a number at $time s"
                }
                set key [list $name $kind]
                if {![dict exists $peaks $key] || $volts > [lindex [dict get $peaks $key] 0]} {
                    dict set peaks $key [list $volts $time]
                }
            }
        }
    }
    set result {}
    dict for {key peak} $peaks {
        lappend result [list {*}$key {*}$peak]
    }
    lsort -real -decreasing -index 2 $result
}

proc ::stress::report {netlist_paths table_path scope} {
    set text ""
    foreach path $netlist_paths {
        if {![file readable $path]} {
            error "netlist $path is missing"
        }
        set handle [open $path r]
        append text [read $handle] \n
        close $handle
    }
    set devices [devices $text $scope]
    lassign [read_waves $table_path] header rows
    set ranked [worst $devices $header $rows]

    lassign [lindex $ranked 0] name kind volts time
    set lines [list [format "worst_v = %.4f" $volts]]
    foreach which {vgs vgd vds} {
        set top [lsearch -inline -index 1 $ranked $which]
        lappend lines [format "worst_%s_v = %.4f" $which [lindex $top 2]]
    }
    lappend lines [format "devices = %d" [llength $devices]]
    foreach entry [lrange $ranked 0 9] {
        lassign $entry name kind volts time
        lappend lines [format "# %-44s |%s| %.4f V at %.4f us" $name $kind $volts [expr {$time * 1e6}]]
    }
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq "stress.tcl"} {
    # post script of the stress bench: the deck and cells that the run used, and its node table;
    # only the column's own devices count, not the bench's pixels and loads
    if {[catch {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "SIGNOFF_DIR is not set"
        }
        set folder $::env(SIGNOFF_DIR)
        set lines [::stress::report [list [file join $folder cells.spice] [file join $folder run.sp]] \
            [file join $folder stress_nodes.txt] xh.xcol.]
    } message]} {
        puts stderr "stress: $message"
        exit 1
    }
    puts [join $lines "\n"]
}
