#!/usr/bin/env tclsh
# Datasheet plots from the run folders of `make plots`, drawn by gnuplot

namespace eval plots {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {tt ss_cold ff_hot}
    variable labels {
        tt      "tt (1.8 V, 27 C)"
        ss_cold "ss_cold (1.62 V, -40 C)"
        ff_hot  "ff_hot (1.98 V, 125 C)"
    }

    # bench, its log, figure, sign, tone frequency in Hz
    variable tones {
        passband post.log    gain_db  1 100e3
        edge     command.log gain_db  1 200e3
        stop     command.log atten_db -1 600e3
    }
    variable colours {tt "#1f4e9c" ss_cold "#2a8a3a" ff_hot "#c0392b"}
    variable calibration_figures {offset_before_signed_mv offset_after_signed_mv cycles}
}

proc plots::read_text {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# One run of one bench inside a `signoff sim --out` folder.
proc plots::run_folder {folder bench run} {
    set path [file join $folder spec $bench $run]
    if {![file isdirectory $path]} {
        error "no run folder $path"
    }
    return $path
}

# The "name = number" lines of a log for the names wanted, as a dict. A wanted name must
# appear once with a finite number, so a garbled value fails rather than being skipped.
proc plots::figures {path wanted} {
    set result [dict create]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line -> name value]} continue
        if {$name ni $wanted} continue
        if {[dict exists $result $name]} {
            error "$path:$number: $name is printed twice"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$path:$number: $name is '$value', not a number"
        }
        dict set result $name $value
    }
    foreach name $wanted {
        if {![dict exists $result $name]} {
            error "$path: no figure $name"
        }
    }
    return $result
}

# The model's curve (frequency in Hz, gain in dB), checked to rise from DC to 2 MHz.
proc plots::curve {path} {
    set points {}
    set number 0
    set last -1.0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        if {[llength $line] != 2} {
            error "$path:$number: '$line' is not a frequency and a gain"
        }
        lassign $line frequency gain
        foreach value [list $frequency $gain] {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$path:$number: '$line' is not a frequency and a gain"
            }
        }
        if {$frequency <= $last} {
            error "$path:$number: frequency $frequency does not rise"
        }
        set last $frequency
        lappend points $frequency $gain
    }
    if {[llength $points] < 2 || [lindex $points 0] != 0 || $last < 2e6} {
        error "$path: the curve does not run from DC to 2 MHz"
    }
    return $points
}

# Gain in dB at each tone of the transistor benches at one corner: frequency, gain pairs.
proc plots::tone_points {folder corner} {
    variable tones
    set points {}
    foreach {bench log figure sign frequency} $tones {
        set path [file join [run_folder $folder $bench $corner] $log]
        set value [dict get [figures $path [list $figure]] $figure]
        lappend points $frequency [expr {$sign * $value}]
    }
    return $points
}

# The draws of one corner, a dict of figures each, in sample order. Exactly count draws
# must be there, numbered from 1.
proc plots::calibration {folder corner count} {
    variable calibration_figures
    set bench [file join $folder spec calibration]
    if {![file isdirectory $bench]} {
        error "no run folder $bench"
    }
    set found [llength [glob -nocomplain -types d -directory $bench ${corner}_sample_*]]
    if {$found != $count} {
        error "$bench holds $found draws at $corner, not $count"
    }
    set draws {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        set path [file join [run_folder $folder calibration ${corner}_sample_$sample] command.log]
        lappend draws [figures $path $calibration_figures]
    }
    return $draws
}

# Date of the newest file among paths, for the plot's run label.
proc plots::run_date {paths} {
    set newest 0
    foreach path $paths {
        set newest [expr {max($newest, [file mtime $path])}]
    }
    clock format $newest -format %Y-%m-%d
}

proc plots::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# gnuplot's start: pngcairo where it is built in, else the plain png terminal
proc plots::terminal {output} {
    return [string map [list OUTPUT $output] {if (strstrt(GPVAL_TERMINALS, " pngcairo ") > 0) {
    set terminal pngcairo size 800,500 font "sans,9" linewidth 1.0 noenhanced
} else {
    set terminal png size 800,500 font "sans,9" noenhanced
}
set output "OUTPUT"
set grid lc rgb "#d8d8d8"
set key box opaque
}]
}

# Data files and gnuplot script of the response; returns the script's path.
proc plots::response_script {runs data output} {
    variable corners
    variable labels
    variable colours
    set logs {}
    foreach corner $corners {
        set run [run_folder [file join $runs model $corner] model $corner]
        set text "# model bench at $corner, from $run/response.txt\n# frequency_khz gain_db\n"
        foreach {frequency gain} [curve [file join $run response.txt]] {
            append text "[expr {$frequency / 1e3}] $gain\n"
        }
        write_file [file join $data model_$corner.txt] $text
        lappend logs [file join $run response.txt]

        set folder [file join $runs tone $corner]
        set text "# passband, edge and stop benches at $corner, from $folder\n# frequency_khz gain_db\n"
        foreach {frequency gain} [tone_points $folder $corner] {
            append text "[expr {$frequency / 1e3}] $gain\n"
        }
        write_file [file join $data tone_$corner.txt] $text
        lappend logs [file join [run_folder $folder stop $corner] command.log]
    }

    set lines {}
    set points {}
    set type 4
    foreach corner $corners {
        set colour [dict get $colours $corner]
        lappend lines "\"$data/model_$corner.txt\" using 1:2 with lines lc rgb \"$colour\" title \"model, [dict get $labels $corner]\""
        lappend points "\"$data/tone_$corner.txt\" using 1:2 with points pt $type ps 1.5 lw 1.5 lc rgb \"$colour\" title \"transistors, $corner\""
        incr type 2
    }
    set limits {}
    lappend limits "\"$data/limits.txt\" index 0 using 1:2 with lines dt 2 lc rgb \"black\" title \"limits\""
    lappend limits "\"$data/limits.txt\" index 1 using 1:2 with lines dt 2 lc rgb \"black\" notitle"
    lappend limits "\"$data/limits.txt\" index 2 using 1:2 with lines dt 2 lc rgb \"black\" notitle"
    write_file [file join $data limits.txt] "0 0.5\n200 0.5\n\n\n0 -0.5\n200 -0.5\n\n\n600 -37\n2000 -37\n"

    set date [run_date $logs]
    set script [terminal $output]
    append script [string map [list DATE $date] {set label 1 "Lines: model bench (real-number model, extracted capacitor ratios, schematic OTAs). Points: passband, edge and\nstop benches (transistors with the extracted array). signoff sim runs of DATE, drawn by tools/plots.tcl." at screen 0.5, screen 0.055 center font "sans,8"
set multiplot layout 1,2 title "Litaf magnitude response at three corners" font "sans,11" margins 0.08,0.98,0.2,0.88 spacing 0.08
}]
    append script {set xlabel "frequency (kHz)"
set ylabel "gain (dB)"
set xrange [0:2000]
set yrange [-100:5]
set title "DC to 2 MHz"
set xtics 500
set mxtics 2
set key top right font "sans,8" spacing 0.9
}
    append script "plot [join [concat $lines $points $limits] ", \\\n    "]\n"
    append script {unset label 1
set xrange [0:250]
set yrange [-0.8:0.6]
set xtics 50
set ytics 0.2
set key off
set title "DC to 250 kHz"
}
    append script "plot [join [concat $lines $points $limits] ", \\\n    "]\n"
    append script "unset multiplot\n"
    set path [file join $data response.gp]
    write_file $path $script
    return $path
}

# Data files and gnuplot script of the calibration; returns the script's path.
proc plots::calibration_script {runs data output count} {
    variable corners
    variable labels
    variable colours
    set logs {}
    set summary {}
    foreach corner $corners {
        set folder [file join $runs calibration $corner]
        set draws [calibration $folder $corner $count]
        set before {}
        set after {}
        set worst 0.0
        set longest 0
        foreach draw $draws {
            lappend before [dict get $draw offset_before_signed_mv]
            lappend after [dict get $draw offset_after_signed_mv]
            set worst [expr {max($worst, abs([dict get $draw offset_after_signed_mv]))}]
            set longest [expr {max($longest, [dict get $draw cycles])}]
        }
        dict set summary $corner [format "%s, worst %.2f mV, at most %.0f cycles" $corner $worst $longest]
        set before [lsort -real $before]
        set after [lsort -real $after]
        set text "# calibration bench at $corner, $count draws from $folder, each column sorted\n"
        append text "# rank offset_before_signed_mv offset_after_signed_mv\n"
        for {set index 0} {$index < $count} {incr index} {
            append text "[expr {$index + 1}] [lindex $before $index] [lindex $after $index]\n"
        }
        write_file [file join $data calibration_$corner.txt] $text
        lappend logs [file join $folder spec calibration ${corner}_sample_$count command.log]
    }

    set before {}
    set after {}
    set type 5
    foreach corner $corners {
        set colour [dict get $colours $corner]
        set title [dict get $labels $corner]
        lappend before "\"$data/calibration_$corner.txt\" using 1:2 with linespoints pt $type ps 0.6 lc rgb \"$colour\" title \"$title\""
        lappend after "\"$data/calibration_$corner.txt\" using 1:3 with linespoints pt $type ps 0.6 lc rgb \"$colour\" title \"[dict get $summary $corner]\""
        incr type 2
    }
    lappend before "47 with lines dt 2 lc rgb \"black\" title \"trim range, +-47 mV\"" \
        "-47 with lines dt 2 lc rgb \"black\" notitle"
    lappend after "3 with lines dt 2 lc rgb \"black\" title \"limit, 3 mV\"" \
        "-3 with lines dt 2 lc rgb \"black\" notitle"

    set date [run_date $logs]
    set script [terminal $output]
    append script [string map [list DATE $date COUNT $count] {set label 1 "Calibration bench: real-number model with the sequencer RTL, extracted capacitor ratios, and each draw's\noffsets, gains and trim steps from schematic block runs. signoff sim runs of DATE, drawn by tools/plots.tcl." at screen 0.5, screen 0.055 center font "sans,8"
set multiplot layout 1,2 title "Litaf output offset before and after calibration, COUNT mismatch draws a corner, sorted" font "sans,11" margins 0.08,0.98,0.2,0.88 spacing 0.08
}]
    append script [string map [list COUNT $count] {set xlabel "draw, sorted by offset"
set ylabel "offset (mV)"
set xrange [0:COUNT + 1]
set key top right font "sans,8"
set title "before calibration"
set yrange [-60:75]
}]
    if {$count <= 10} {
        append script "set xtics 1\n"
    }
    append script "plot [join $before ", \\\n    "]\n"
    append script {unset label 1
set title "after calibration"
set yrange [-4:6]
set ytics 1
}
    append script "plot [join $after ", \\\n    "]\n"
    append script "unset multiplot\n"
    set path [file join $data calibration.gp]
    write_file $path $script
    return $path
}

# gnuplot draws into the data folder, and only a finished picture is copied to doc.
proc plots::draw {script picture output} {
    file delete $picture
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "gnuplot failed on $script: $message"
    }
    if {![file isfile $picture] || [file size $picture] == 0} {
        error "gnuplot wrote no $picture"
    }
    file mkdir [file dirname $output]
    file copy -force $picture $output
}

proc plots::main {arguments} {
    variable root
    set runs [file join $root build plots]
    set data [file join $root build plots data]
    set doc [file join $root doc]
    set count 200
    set wanted {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --runs    {set arguments [lassign $arguments runs]}
            --data    {set arguments [lassign $arguments data]}
            --doc     {set arguments [lassign $arguments doc]}
            --samples {set arguments [lassign $arguments count]}
            response - calibration {lappend wanted $option}
            default {error "unknown option '$option'"}
        }
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "--samples wants a count of draws, not '$count'"
    }
    if {![llength $wanted]} {
        set wanted {response calibration}
    }
    if {![file isdirectory $runs]} {
        error "no run folder $runs"
    }
    set runs [file normalize $runs]
    set data [file normalize $data]
    set doc [file normalize $doc]

    foreach plot $wanted {
        set output [file join $doc $plot.png]
        set picture [file join $data $plot.png]
        if {$plot eq "response"} {
            set script [response_script $runs $data $picture]
        } else {
            set script [calibration_script $runs $data $picture $count]
        }
        draw $script $picture $output
        puts "$plot: $output from $script"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $::argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
