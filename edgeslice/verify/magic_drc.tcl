# Magic DRC, full rule style (the default drc(fast) has no latch-up or tap rules).
# env: GDS, TOP.  Prints DRCRULE lines, DRC_BOXES: n and the end marker DRC_DONE.
# Magic exits 0 whatever happens and a Tcl error stops a -dnull script silently: callers need DRC_DONE.
set top $::env(TOP)
if {[catch {gds read [file normalize $::env(GDS)]} err]} { puts "DRC_FAIL: gds read: $err"; quit -noprompt }
if {[catch {load $top} err]} { puts "DRC_FAIL: load: $err"; quit -noprompt }
if {[lsearch [cellname list allcells] $top] < 0} { puts "DRC_FAIL: no cell $top"; quit -noprompt }
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup
set boxes 0
foreach {why rects} [drc listall why] {
    puts "DRCRULE: [llength $rects] x $why"
    foreach r $rects { puts "DRCBOX: $why :: $r" }
    incr boxes [llength $rects]
}
puts "DRC_BOXES: $boxes"
puts "DRC_DONE"
quit -noprompt
