# Model column through the reader: its offset parameter

source [file join $::root tests model columns.tcl]

test reader-offset "OFFSET moves VOUT by its value, through the reader" -body {
    set columns [list $model_column [dict replace $model_column OFFSET 0.003]]
    set reads [::reader::simulate [model_folder offset] $columns {{{16 4 0 0.0 0.0}} {{16 4 0 0.0 0.0}}}]
    format %.2f [expr {[lindex $reads 1 0] - [lindex $reads 0 0]}]
} -result 3.00
