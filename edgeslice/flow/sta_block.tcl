# OpenSTA timing of the routed block with the extracted parasitics, at each corner.
# sta -exit -no_init -no_splash sta_block.tcl; env: CORNERS ("name lib name lib ..."), VERILOG, TOP,
# SPEF, CLOCK_PORT (empty: combinational only), PERIOD (ns), IO_DELAY (fraction of the period for
# the input and output delays, as ORFS / OpenLane set them), IN_SLEW (ns), OUT_LOAD (pF).
# Prints PATH / SLACK lines per corner and STA_OK at the end.
proc fail {what err} { puts "STA_FAIL: $what: $err"; exit 1 }
set corners {}
foreach {name lib} $::env(CORNERS) { lappend corners $name }
if {[catch {
    define_corners {*}$corners
    foreach {name lib} $::env(CORNERS) { read_liberty -corner $name $lib }
    read_verilog $::env(VERILOG)
    link_design $::env(TOP)
    read_spef $::env(SPEF)
} err]} { fail "read" $err }
set clk $::env(CLOCK_PORT)
if {$clk ne ""} {
    create_clock -name clk -period $::env(PERIOD) [get_ports $clk]
    set_propagated_clock [all_clocks]
}
set_input_transition $::env(IN_SLEW) [all_inputs]
set_load $::env(OUT_LOAD) [all_outputs]
report_parasitic_annotation -report_unannotated
foreach c $corners {
    if {$clk ne ""} {
        set io [expr {$::env(IO_DELAY) * $::env(PERIOD)}]
        set_input_delay $io -clock clk [all_inputs -no_clocks]
        set_output_delay $io -clock clk [all_outputs]
        foreach kind {max min} {
            set pes [find_timing_paths -corner $c -path_delay $kind -group_path_count 1000 -endpoint_path_count 1]
            foreach pe $pes {
                puts "SLACK $c $kind [get_full_name [[$pe path] pin]] [sta::time_sta_ui [$pe slack]]"
            }
        }
        report_checks -corner $c -path_delay max -fields {slew cap} -digits 3
        report_checks -corner $c -path_delay min -fields {slew cap} -digits 3
    }
    foreach o [get_ports -quiet *] {
        if {[get_property $o direction] ne "output"} continue
        foreach kind {max min} {
            set pes [find_timing_paths -unconstrained -corner $c -path_delay $kind -to $o]
            foreach pe $pes {
                set p [$pe path]
                puts "PATH $c $kind [get_full_name $o] [sta::time_sta_ui [$p arrival]]"
            }
        }
    }
    report_checks -unconstrained -corner $c -path_delay max -fields {slew cap} -digits 3
}
puts "STA_OK"
