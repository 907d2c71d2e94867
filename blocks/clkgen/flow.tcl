# blocks/clkgen/flow.tcl -- place and route of clkdig (blocks/clkgen/rtl.tcl) on sky130_fd_sc_hd
# cells with the installed OpenROAD-flow-scripts, as the refresh sequencer does (the shared steps
# and the gate-netlist helpers are lib/orfs).  CI does not run the flow: `oddtap layout clkgen
# --flow` (::clkgen::blk::flow_run) writes the routed DEF, the gate netlist and the RTL's hash into
# blocks/clkgen/views/, and the layout verb fails when the committed views do not belong to today's RTL.
package require oddtap::util
package require oddtap::orfs
namespace eval ::clkgen::flow {}

proc ::clkgen::flow::views {args} { return [file join [util::root] blocks clkgen views {*}$args] }

# ORFS inputs.  Least area: ABC area mapping, 65 % utilization; no clock tree (the 24 flops
# sit within 40 um; the skew this leaves is in the transistor-level benches of the cells, which
# prove the 1.2 V timing: the kit has no Liberty at 1.2 V); routing on met1..met3 (met4 stays
# free for the block's power straps and the top's wiring).
proc ::clkgen::flow::config {dir rtl} {
    set ex {ABC_AREA 1 CORE_UTILIZATION 65 PLACE_DENSITY 0.75 CORE_ASPECT_RATIO 1
        CORE_MARGIN 1.5 PDN_TCL DIR/pdn.tcl DONT_BUFFER_PORTS 1
        MAX_ROUTING_LAYER met3 MIN_CLK_ROUTING_LAYER met2
        HOLD_SLACK_MARGIN -1000 SETUP_SLACK_MARGIN -1000 SKIP_CTS_REPAIR_TIMING 1
        SKIP_INCREMENTAL_REPAIR 1 SKIP_LAST_GASP 1 TNS_END_PERCENT 0 IO_CONSTRAINTS DIR/io.tcl}
    # a virtual clock (no tree): the STA's 1.8 V Liberty proves nothing at 1.2 V
    set sdc "current_design clkdig\ncreate_clock -name vclk -period 20\n"
    append sdc "set_input_delay 4 -clock vclk \[delete_from_list \[all_inputs\] \[get_ports clk\]\]\n"
    append sdc "set_output_delay 4 -clock vclk \[all_outputs\]\n"
    # the level shifters' inputs on the right edge (the column of clkls), clock and reset on the
    # left, the 1.2 V phases and the slot number on the top
    set r {}
    for {set k 0} {$k < 8} {incr k} { lappend r "s\[$k\]" "s_n\[$k\]" }
    lappend r sin sin_n
    set io "set_io_pin_constraint -pin_names {$r} -region right:*\n"
    append io "set_io_pin_constraint -pin_names {clk rst_n} -region left:*\n"
    append io "set_io_pin_constraint -pin_names {p1 p2 amp az rst wld slot\[0\] slot\[1\] slot\[2\]} -region top:*\n"
    # well taps in columns every 14 um, the platform's distance (lib/orfs ::orfs::tap_columns: the
    # checkerboard put an inv_1 across the rail from a tap, and Magic's psdm there left a 0.165 um
    # gap KLayout flags, psdm.1)
    orfs::write_config $dir clkdig $rtl $ex $sdc $io {} 14
}

# Run ORFS on today's RTL; copy the results into blocks/clkgen/views/.  Minutes; not in CI.
proc ::clkgen::flow_run {} {
    orfs::flow_home
    set d [util::build clkgen flow]
    file delete -force $d
    file mkdir $d
    set rtl [file join $d clkdig.v]
    set rtltext [rtl::verilog [phases [dict get [::clkgen::blk::sizes] T_tick]]]
    util::spit $rtl $rtltext
    flow::config $d $rtl
    return [orfs::run clkgen clkdig $d [flow::views] $rtltext]
}

# Do the committed views belong to today's RTL?  Returns {ok why}.
proc ::clkgen::flow_current {} {
    return [orfs::current [flow::views] clkdig [rtl::verilog [phases [dict get [::clkgen::blk::sizes] T_tick]]] "rerun oddtap layout clkgen --flow"]
}
