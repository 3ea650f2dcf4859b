# Reader for the whitespace tables that benches write with ngspice's wrdata

namespace eval table {}

# Returns {header rows}: the header's column names and one list of numbers a row.
# With columns given, the header must name exactly those. Any doubt is an error.
proc table::read {path {columns {}}} {
    if {![file isfile $path]} {
        error "no record at $path"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set header {}
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {$header eq ""} {
            set header $fields
            if {$columns ne "" && $header ne $columns} {
                error "line $number: expected the columns '$columns', found '[string trim $line]'"
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "line $number: expected [llength $header] numbers, found '[string trim $line]'"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *n* $field]} {
                error "line $number: '$field' is not a finite number"
            }
        }
        lappend rows $fields
    }
    if {$header eq ""} {
        error "empty record $path"
    }
    if {[llength $rows] == 0} {
        error "record $path holds no samples"
    }
    return [list $header $rows]
}

# Fails unless column index of the rows increases strictly from row to row.
proc table::check_increasing {rows index name} {
    set previous {}
    foreach row $rows {
        set value [lindex $row $index]
        if {$previous ne "" && $value <= $previous} {
            error "$name does not increase ($previous, then $value)"
        }
        set previous $value
    }
}
