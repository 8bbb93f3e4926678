# Draws one leaf cell alone (CELL in the environment) and writes CELL.gds in the working folder.
set here [file dirname [file normalize [info script]]]
set cell $env(CELL)
source [file join $here $cell.tcl]
draw_$cell
gds write $cell.gds
quit -noprompt
