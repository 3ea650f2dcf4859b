# Common-mode feedback of the accumulator OTAs: Cc 5 x 5 um, Cs 3.5 x 3.5 um
source [file join [pwd] layout cmfb_cell.tcl]
draw_cmfb cmfb {5 5} {3.5 3.5}
quit -noprompt
