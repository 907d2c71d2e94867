# blocks/clkgen/flow.tcl -- place and route of clkdig (blocks/clkgen/rtl.tcl) on sky130_fd_sc_hd
# cells with the installed OpenROAD-flow-scripts, as the refresh sequencer does
# (blocks/gcarray/ctrl/flow.tcl, whose gate-netlist helpers are used here: parse_v, kit_pins,
# kit_subset, hash).  CI does not run the flow: `oddtap layout clkgen --flow` (::clkgen::blk::flow_run)
# writes the routed DEF, the gate netlist and the RTL's hash into blocks/clkgen/views/, and the
# layout verb fails when the committed views do not belong to today's RTL.
package require oddtap::util
namespace eval ::gcarray::ctrl { variable here [file normalize [file join [file dirname [info script]] .. gcarray ctrl]] }
if {[info commands ::gcarray::ctrl::flow::parse_v] eq ""} {
    source [file join [file dirname [info script]] .. gcarray ctrl flow.tcl]
}
namespace eval ::clkgen::flow {}

proc ::clkgen::flow::views {args} { return [file join [util::root] blocks clkgen views {*}$args] }

# ORFS inputs.  Least area: ABC area mapping, 65 % utilization; no clock tree (the 24 flops
# sit within 40 um; the skew this leaves is in the transistor-level benches of the cells, which
# prove the 1.2 V timing: the kit has no Liberty at 1.2 V); routing on met1..met3 (met4 stays
# free for the block's power straps and the top's wiring).
proc ::clkgen::flow::config {dir rtl} {
    set cfg "export DESIGN_NAME = clkdig\nexport DESIGN_NICKNAME = clkdig\nexport PLATFORM = sky130hd\n"
    append cfg "export VERILOG_FILES = $rtl\nexport SDC_FILE = $dir/constraint.sdc\n"
    append cfg "export ABC_AREA = 1\nexport CORE_UTILIZATION = 65\nexport PLACE_DENSITY = 0.75\nexport CORE_ASPECT_RATIO = 1\n"
    append cfg "export CORE_MARGIN = 1.5\nexport PDN_TCL = $dir/pdn.tcl\nexport DONT_BUFFER_PORTS = 1\n"
    append cfg "export MAX_ROUTING_LAYER = met3\nexport MIN_CLK_ROUTING_LAYER = met2\n"
    append cfg "export HOLD_SLACK_MARGIN = -1000\nexport SETUP_SLACK_MARGIN = -1000\nexport SKIP_CTS_REPAIR_TIMING = 1\n"
    append cfg "export SKIP_INCREMENTAL_REPAIR = 1\nexport SKIP_LAST_GASP = 1\nexport TNS_END_PERCENT = 0\n"
    append cfg "export IO_CONSTRAINTS = $dir/io.tcl\n"
    util::spit [file join $dir config.mk] $cfg
    # a virtual clock (no tree): the STA's 1.8 V Liberty proves nothing at 1.2 V
    set sdc "current_design clkdig\ncreate_clock -name vclk -period 20\n"
    append sdc "set_input_delay 4 -clock vclk \[delete_from_list \[all_inputs\] \[get_ports clk\]\]\n"
    append sdc "set_output_delay 4 -clock vclk \[all_outputs\]\n"
    util::spit [file join $dir constraint.sdc] $sdc
    # the level shifters' inputs on the right edge (the column of clkls), clock and reset on the
    # left, the 1.2 V phases and the slot number on the top
    set r {}
    for {set k 0} {$k < 8} {incr k} { lappend r "s\[$k\]" "s_n\[$k\]" }
    lappend r sin sin_n
    set io "set_io_pin_constraint -pin_names {$r} -region right:*\n"
    append io "set_io_pin_constraint -pin_names {clk rst_n} -region left:*\n"
    append io "set_io_pin_constraint -pin_names {p1 p2 amp az rst wld slot\[0\] slot\[1\] slot\[2\]} -region top:*\n"
    util::spit [file join $dir io.tcl] $io
    set pdn {add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met4}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.6} -pitch {13.6} -offset {2.0} -extend_to_boundary
add_pdn_connect -grid {grid} -layers {met1 met4}
}
    util::spit [file join $dir pdn.tcl] $pdn
}

# Run ORFS on today's RTL; copy the results into blocks/clkgen/views/.  Minutes; not in CI.
proc ::clkgen::flow_run {} {
    if {![info exists ::env(FLOW_HOME)] || ![file exists [file join $::env(FLOW_HOME) Makefile]]} {
        util::fail "FLOW_HOME is not set to an OpenROAD-flow-scripts flow folder"
    }
    set d [util::build clkgen flow]
    file delete -force $d
    file mkdir $d
    set rtl [file join $d clkdig.v]
    set rtltext [rtl::verilog [phases [dict get [::clkgen::blk::sizes] T_tick]]]
    util::spit $rtl $rtltext
    flow::config $d $rtl
    util::progress clkgen "flow" "ORFS sky130hd: synthesis, floorplan, place, route (minutes)"
    set cmd [list make -f [file join $::env(FLOW_HOME) Makefile] DESIGN_CONFIG=[file join $d config.mk] WORK_HOME=$d]
    lassign [util::run $cmd $d] code log
    util::spit [file join $d flow.log] $log
    set res [file join $d results sky130hd clkdig base]
    foreach f {6_final.def 6_final.v} {
        if {![file exists [file join $res $f]]} { util::fail "ORFS did not write $f (exit $code): see [file join $d flow.log]" }
    }
    file mkdir [flow::views]
    file copy -force [file join $res 6_final.def] [flow::views clkdig.def]
    file copy -force [file join $res 6_final.v] [flow::views clkdig_cells.v]
    set def [util::slurp [file join $res 6_final.def]]
    regexp {DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)} $def -> x0 y0 x1 y1
    regexp {UNITS DISTANCE MICRONS (\d+)} $def -> u
    set w [expr {($x1-$x0)/double($u)}]; set h [expr {($y1-$y0)/double($u)}]
    set cfgtext ""
    foreach f {config.mk constraint.sdc pdn.tcl io.tcl} { append cfgtext [string map [list $d DIR] [util::slurp [file join $d $f]]] }
    set stamp "rtl [::gcarray::ctrl::flow::hash $rtltext]\nconfig [::gcarray::ctrl::flow::hash $cfgtext]\n"
    append stamp "die [format %.2f $w] x [format %.2f $h] um\n"
    util::spit [flow::views clkdig.flow] $stamp
    return [dict create w $w h $h]
}

# Do the committed views belong to today's RTL?  Returns {ok why}.
proc ::clkgen::flow_current {} {
    set f [flow::views clkdig.flow]
    if {![file exists $f]} { return [list 0 "no committed flow views (run oddtap layout clkgen --flow)"] }
    set want [::gcarray::ctrl::flow::hash [rtl::verilog [phases [dict get [::clkgen::blk::sizes] T_tick]]]]
    if {![regexp {rtl (\S+)} [util::slurp $f] -> have]} { return [list 0 "clkdig.flow has no rtl hash"] }
    if {$have ne $want} { return [list 0 "the committed clkdig layout was placed from another RTL ($have, today $want): rerun the flow"] }
    foreach v {clkdig.def clkdig_cells.v} {
        if {![file exists [flow::views $v]]} { return [list 0 "missing view $v"] }
    }
    return [list 1 "views placed from today's RTL ($want)"]
}
