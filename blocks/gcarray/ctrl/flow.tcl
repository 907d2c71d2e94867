# blocks/gcarray/ctrl/flow.tcl -- place and route of the sequencer RTL on sky130_fd_sc_hd cells
# with the installed OpenROAD-flow-scripts ($FLOW_HOME, platform sky130hd).
#
# Why ORFS and standard cells: the sequencer is ~11 flops and ~40 gates of control logic, the one
# place the rules allow kit cells (sky130_fd_sc_hd, instanced by reference); ORFS is installed,
# runs a design this small in a few minutes and writes a DEF and a gate netlist that Magic and
# netgen read directly (librelane is not on PATH here).  Its own `make lvs` fails on sky130hd, so
# LVS is Magic extraction + netgen against the synthesized netlist with the kit's cell SPICE
# (blocks/gcarray/ctrl/signoff.tcl).
#
# CI does not run the flow: `::gcarray::ctrl::flow_run` writes its small results into
# blocks/gcarray/ctrl/views/ (gcseq.def routed, gcseq.v gate netlist, gcseq.flow: hash of the RTL
# and of the config, area, the ORFS version), and CI checks that the committed views belong to
# the RTL the generator writes today (flow_current), then signs them off.
package require oddtap::util
package require oddtap::orfs

namespace eval ::gcarray::ctrl::flow {}

proc ::gcarray::ctrl::flow::views {args} { return [file join $::gcarray::ctrl::here views {*}$args] }

# The flow's inputs: config.mk and constraint.sdc for a clock period (ns).  The STA of the flow
# uses the platform's 1.8 V Liberty; at 1.2 V the timing is proved by transistor-level
# simulation of the cells (seq_cells_sim), not by this constraint.
proc ::gcarray::ctrl::flow::config {dir rtl tc_ns} {
    # least area: area-oriented mapping (ABC_AREA), high utilization, no port buffers, no hold or
    # post-CTS repair (the STA runs on the 1.8 V Liberty and proves nothing at 1.2 V; the 1.2 V
    # timing is the transistor-level run of the cells), one clock-tree cluster for ~11 flops.
    # Utilization 68 % (die 35.70 um square; 70 % gave 35.23 um): the filter top places the memory
    # flattened (gcarray_flat), and Magic writes a flattened kit cell's hvtp/nsdm/psdm from its
    # devices, not the kit's drawn shapes; at 70 % (tap columns) two dfrtp_1 sat across a VPWR rail
    # where that hvtp left a 0.375 um gap (KLayout hvtp.2).  The 68 % placement is KLayout-clean
    # in both the hierarchical and the flattened view (gcarray's DRC checks both).
    set ex {ABC_AREA 1 CORE_UTILIZATION 68 PLACE_DENSITY 0.80 CORE_ASPECT_RATIO 1
        CORE_MARGIN 1.5 PDN_TCL DIR/pdn.tcl DONT_BUFFER_PORTS 1
        HOLD_SLACK_MARGIN -1000 SETUP_SLACK_MARGIN -1000 SKIP_CTS_REPAIR_TIMING 1
        SKIP_INCREMENTAL_REPAIR 1 SKIP_LAST_GASP 1 TNS_END_PERCENT 0}
    lappend ex CTS_ARGS "-sink_clustering_enable -sink_clustering_size 40 -sink_clustering_max_diameter 200 -dont_use_dummy_load -no_insertion_delay -buf_list sky130_fd_sc_hd__clkbuf_2"
    lappend ex IO_CONSTRAINTS DIR/io.tcl
    # a virtual clock: no clock tree is built.  A tree on ext_clk would toggle all the time (its
    # buffers drew ~1.8 uA idle at 1.2 V in the transistor-level run) and a tree per gated clock of
    # 5..6 flops only adds clock energy; the 1.2 V timing is proved by simulation of the cells
    set sdc "current_design gcseq\ncreate_clock -name vclk -period $tc_ns\n"
    append sdc "set_input_delay [expr {0.2*$tc_ns}] -clock vclk \[delete_from_list \[all_inputs\] \[get_ports ext_clk\]\]\n"
    append sdc "set_output_delay [expr {0.2*$tc_ns}] -clock vclk \[all_outputs\]\n"
    # inputs on the left edge, outputs on the right (the array's control pins face the sequencer)
    set io "set_io_pin_constraint -direction input -region left:*\nset_io_pin_constraint -direction output -region right:*\n"
    # power: met1 rails of the rows and met4 straps (lib/orfs: the platform's grid without met5);
    # well taps in columns every 14 um, the platform's distance (lib/orfs ::orfs::tap_columns: the
    # checkerboard put an inv_1 across the rail from two taps, and Magic's implants there were
    # slivers KLayout flags, nsdm.2 and psdm.2 in the filter top's gcarray_flat)
    orfs::write_config $dir gcseq $rtl $ex $sdc $io {} 14
}

proc ::gcarray::ctrl::flow::hash {text} { return [orfs::hash $text] }

# Run ORFS on the RTL of the current parameters; copy the results into views/.  Minutes; not in CI.
proc ::gcarray::ctrl::flow_run {{over {}}} {
    orfs::flow_home
    set p [seq::params $over]
    set d [dir flow]
    file delete -force $d
    file mkdir $d
    set rtl [file join $d gcseq.v]
    set rtltext [seq::verilog $p]
    util::spit $rtl $rtltext
    # the flow's STA clock: 4 T_c, loose enough that no repair step adds cells (see config)
    set tc_ns [format %.3f [expr {4*[dict get $p t_c]*1e9}]]
    flow::config $d $rtl $tc_ns
    return [orfs::run gcarray gcseq $d [flow::views] $rtltext]
}

# Do the committed views belong to the RTL of the current parameters?  Returns {ok why}.
proc ::gcarray::ctrl::flow_current {{over {}}} {
    return [orfs::current [flow::views] gcseq [seq::verilog [seq::params $over]] "rerun ::gcarray::ctrl::flow_run"]
}

# ---------------------------------------------------------------- the gate netlist as SPICE
# The gate-netlist helpers live in lib/orfs (shared with clkgen and the filter's weight selector).
proc ::gcarray::ctrl::flow::kit_spice {} { return [orfs::kit_spice] }
proc ::gcarray::ctrl::flow::kit_pins {} { return [orfs::kit_pins] }
proc ::gcarray::ctrl::flow::parse_v {file} { return [orfs::parse_v $file] }
proc ::gcarray::ctrl::flow::spice_net {n} { return [orfs::spice_net $n] }

# SPICE subckt gcseq (pins as the XSPICE subckt: seq::ports then vdd vss) of the gate netlist,
# with the kit's cell SPICE included.  Physical-only cells (tap, fill, decap) are kept: they are
# in the layout too (decaps hold devices).  Returns the file path.
proc ::gcarray::ctrl::flow::cells_spice {vfile out p {include 1}} {
    set kp [kit_pins]
    set pins [lmap x [::gcarray::ctrl::seq::ports $p] {::gcarray::ctrl::seq::pn [lindex $x 0]}]
    set o "* gcseq: ORFS gate netlist (sky130_fd_sc_hd) as SPICE, from [file tail $vfile]\n"
    if {$include} { append o ".include [kit_spice]\n" }
    append o ".subckt gcseq [join $pins { }] vdd vss\n"
    set k 0
    foreach i [parse_v $vfile] {
        lassign $i cell name conns
        if {![dict exists $kp $cell]} { util::fail "cells_spice: cell $cell not in the kit SPICE" }
        set nets {}
        foreach pin [dict get $kp $cell] {
            switch -- $pin {
                VPWR - VPB { lappend nets vdd }
                VGND - VNB { lappend nets vss }
                default {
                    if {[dict exists $conns $pin]} {
                        set n [spice_net [dict get $conns $pin]]
                        if {$n eq ""} { set n nc_${k}_$pin }
                    } else { set n nc_${k}_$pin }
                    lappend nets $n
                }
            }
        }
        append o "X[spice_net $name] [join $nets { }] $cell\n"
        incr k
    }
    append o ".ends gcseq\n"
    util::spit $out $o
    return $out
}

# The kit's cell SPICE cut to the cells a netlist uses, each definition before its first use.
proc ::gcarray::ctrl::flow::kit_subset {cells out} { return [orfs::kit_subset $cells $out] }
