# Magic hierarchical extraction for LVS of a block: every subcell becomes a .subckt, the top
# cell's ports come from its labelled pins.  env: GDS, TOP, OUT.  Writes $OUT/$TOP.lvs.spice;
# prints EXTRACT_OK at the end (a Tcl error in a -dnull script stops it silently).
proc step {what script} {
    if {[catch {uplevel 1 $script} err]} { puts "EXTRACT_FAIL: $what: $err"; quit -noprompt }
}
set top $::env(TOP)
set out [file normalize $::env(OUT)]
set gds [file normalize $::env(GDS)]
file mkdir $out
cd $out   ;# ext2spice reads .ext files from the current directory
step "gds read" { gds read $gds }
step "load"     { load $top }
if {[lsearch [cellname list allcells] $top] < 0} { puts "EXTRACT_FAIL: no cell $top"; quit -noprompt }
select top cell
step "extract" {
    extract path $out
    extract no all
    extract all
}
step "ext2spice" {
    ext2spice lvs
    ext2spice -o $out/$top.lvs.spice
}
puts "EXTRACT_OK"
quit -noprompt
