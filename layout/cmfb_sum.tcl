# Common-mode feedback of the summer: Cc 10 x 5 um, Cs 5 x 5 um
source [file join [pwd] layout cmfb_cell.tcl]
draw_cmfb cmfb_sum {10 5} {5 5}
quit -noprompt
