# Magic extraction of one cell: LVS netlist and R+C netlist (flat, with ports) for ngspice.
# env: GDS, TOP, OUT.  Writes $OUT/$TOP.lvs.spice and $OUT/$TOP.rcx.spice; prints EXTRACT_OK at the end.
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
select top cell
step "extract lvs" {
    extract path $out
    extract all
    ext2spice lvs
    ext2spice -o $out/$top.lvs.spice
}
step "extract rcx" {
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o $out/$top.rcx.spice
}
puts "EXTRACT_OK"
quit -noprompt
