# Magic 'lef write' of every cell of one GDS library, in one Magic run.
# env: GDS (library GDS), OUT (folder for <cell>.lef), SITE, JOBS (a Tcl file that sets `jobs`:
#      a list of {cell lefclass {pin class use} ...}).
# Prints LEF_WRITTEN: <cell> per cell and LEF_OK at the end; LEF_FAIL: <why> and stops on a problem.
# SIZE comes from FIXED_BBOX, which 'gds read' sets from the cell's 81/4 (areaid.sc) box.
proc fail {why} { puts "LEF_FAIL: $why"; quit -noprompt }
set out [file normalize $::env(OUT)]
file mkdir $out
source $::env(JOBS)
if {[catch {gds read [file normalize $::env(GDS)]} err]} { fail "gds read: $err" }
set have [cellname list allcells]
foreach job $jobs {
    set top [lindex $job 0]
    if {[lsearch -exact $have $top] < 0} { fail "$top: no such cell in the GDS" }
    load $top
    select top cell   ;# 'port ... class' needs a box
    if {[catch {property FIXED_BBOX} bb] || $bb eq ""} { fail "$top: no FIXED_BBOX (areaid.sc 81/4 outline missing)" }
    puts "FIXED_BBOX: $top $bb"
    property LEFclass [lindex $job 1]
    property LEFsite $::env(SITE)
    property LEFsymmetry "X Y"
    foreach pin [lrange $job 2 end] {
        lassign $pin p c u
        if {[catch {port $p index}]} { fail "$top: no port $p in the layout" }
        port $p class $c
        port $p use $u
    }
    if {[catch {lef write $out/$top.lef} err]} { fail "$top: lef write: $err" }
    puts "LEF_WRITTEN: $top"
}
puts "LEF_OK"
quit -noprompt
