gds readonly true
gds read gm_cell.gds

# an unknown cell would load empty and count no error
if {[lsearch -exact [cellname list allcells] gm_cell] < 0} {
    puts "drc-magic: the GDS holds no cell gm_cell"
    quit -noprompt
}
load gm_cell
select top cell
lassign [box values] left bottom right top
if {$right <= $left || $top <= $bottom} {
    puts "drc-magic: gm_cell is empty"
    quit -noprompt
}

drc style drc(full)
drc check
drc catchup
puts "drc total: [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "drc error: $why ([llength $boxes] places, first at [lindex $boxes 0])"
}
quit -noprompt
