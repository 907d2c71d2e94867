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

namespace eval ::gcarray::ctrl::flow {}

proc ::gcarray::ctrl::flow::views {args} { return [file join $::gcarray::ctrl::here views {*}$args] }

# The flow's inputs: config.mk and constraint.sdc for a clock period (ns).  The STA of the flow
# uses the platform's 1.8 V Liberty; at 1.2 V the timing is proved by transistor-level
# simulation of the cells (seq_cells_sim), not by this constraint.
proc ::gcarray::ctrl::flow::config {dir rtl tc_ns} {
    set cfg "export DESIGN_NAME = gcseq\nexport DESIGN_NICKNAME = gcseq\nexport PLATFORM = sky130hd\n"
    append cfg "export VERILOG_FILES = $rtl\nexport SDC_FILE = $dir/constraint.sdc\n"
    # least area: area-oriented mapping (ABC_AREA), high utilization, no port buffers, no hold or
    # post-CTS repair (the STA runs on the 1.8 V Liberty and proves nothing at 1.2 V; the 1.2 V
    # timing is the transistor-level run of the cells), one clock-tree cluster for ~11 flops
    append cfg "export ABC_AREA = 1\nexport CORE_UTILIZATION = 70\nexport PLACE_DENSITY = 0.80\nexport CORE_ASPECT_RATIO = 1\n"
    append cfg "export CORE_MARGIN = 1.5\nexport PDN_TCL = $dir/pdn.tcl\nexport DONT_BUFFER_PORTS = 1\n"
    append cfg "export HOLD_SLACK_MARGIN = -1000\nexport SETUP_SLACK_MARGIN = -1000\nexport SKIP_CTS_REPAIR_TIMING = 1\n"
    append cfg "export SKIP_INCREMENTAL_REPAIR = 1\nexport SKIP_LAST_GASP = 1\nexport TNS_END_PERCENT = 0\n"
    append cfg "export CTS_ARGS = -sink_clustering_enable -sink_clustering_size 40 -sink_clustering_max_diameter 200 -dont_use_dummy_load -no_insertion_delay -buf_list sky130_fd_sc_hd__clkbuf_2\n"
    append cfg "export IO_CONSTRAINTS = $dir/io.tcl\n"
    util::spit [file join $dir config.mk] $cfg
    # a virtual clock: no clock tree is built.  A tree on ext_clk would toggle all the time (its
    # buffers drew ~1.8 uA idle at 1.2 V in the transistor-level run) and a tree per gated clock of
    # 5..6 flops only adds clock energy; the 1.2 V timing is proved by simulation of the cells
    set sdc "current_design gcseq\ncreate_clock -name vclk -period $tc_ns\n"
    append sdc "set_input_delay [expr {0.2*$tc_ns}] -clock vclk \[delete_from_list \[all_inputs\] \[get_ports ext_clk\]\]\n"
    append sdc "set_output_delay [expr {0.2*$tc_ns}] -clock vclk \[all_outputs\]\n"
    util::spit [file join $dir constraint.sdc] $sdc
    # inputs on the left edge, outputs on the right (the array's control pins face the sequencer)
    set io "set_io_pin_constraint -direction input -region left:*\nset_io_pin_constraint -direction output -region right:*\n"
    util::spit [file join $dir io.tcl] $io
    # power: met1 rails of the rows and met4 straps (the platform's grid without the met5 level,
    # which a 20 um block does not need and which would leave nothing for the gcarray top)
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

proc ::gcarray::ctrl::flow::hash {text} {
    # a small stable hash (FNV-1a 32 bit) of a text, for the currency check of the committed views
    set h 2166136261
    foreach c [split $text ""] {
        set h [expr {(($h ^ [scan $c %c]) * 16777619) & 0xFFFFFFFF}]
    }
    return [format %08x $h]
}

# Run ORFS on the RTL of the current parameters; copy the results into views/.  Minutes; not in CI.
proc ::gcarray::ctrl::flow_run {{over {}}} {
    if {![info exists ::env(FLOW_HOME)] || ![file exists [file join $::env(FLOW_HOME) Makefile]]} {
        util::fail "FLOW_HOME is not set to an OpenROAD-flow-scripts flow folder"
    }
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
    util::progress gcarray "flow" "ORFS sky130hd: synthesis, floorplan, place, CTS, route (minutes)"
    set cmd [list make -f [file join $::env(FLOW_HOME) Makefile] DESIGN_CONFIG=[file join $d config.mk] WORK_HOME=$d]
    lassign [util::run $cmd $d] code log
    util::spit [file join $d flow.log] $log
    set res [file join $d results sky130hd gcseq base]
    foreach f {6_final.def 6_final.v} {
        if {![file exists [file join $res $f]]} { util::fail "ORFS did not write $f (exit $code): see [file join $d flow.log]" }
    }
    file mkdir [flow::views]
    file copy -force [file join $res 6_final.def] [flow::views gcseq.def]
    file copy -force [file join $res 6_final.v] [flow::views gcseq_cells.v]
    # area: the cells' area from the synthesized netlist (LEF sizes) and the die
    set def [util::slurp [file join $res 6_final.def]]
    regexp {DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)} $def -> x0 y0 x1 y1
    regexp {UNITS DISTANCE MICRONS (\d+)} $def -> u
    set w [expr {($x1-$x0)/double($u)}]; set h [expr {($y1-$y0)/double($u)}]
    set stamp "rtl [flow::hash $rtltext]\nconfig [flow::hash [util::slurp [file join $d config.mk]][util::slurp [file join $d constraint.sdc]][util::slurp [file join $d pdn.tcl]][util::slurp [file join $d io.tcl]]]\n"
    append stamp "die [format %.2f $w] x [format %.2f $h] um\n"
    append stamp "orfs $::env(FLOW_HOME)\n"
    util::spit [flow::views gcseq.flow] $stamp
    return [dict create def [flow::views gcseq.def] v [flow::views gcseq_cells.v] w $w h $h log [file join $d flow.log]]
}

# Do the committed views belong to the RTL of the current parameters?  Returns {ok why}.
proc ::gcarray::ctrl::flow_current {{over {}}} {
    set f [flow::views gcseq.flow]
    if {![file exists $f]} { return [list 0 "no committed flow views (run ::gcarray::ctrl::flow_run)"] }
    set rtl [seq::verilog [seq::params $over]]
    set want [flow::hash $rtl]
    if {![regexp {rtl (\S+)} [util::slurp $f] -> have]} { return [list 0 "gcseq.flow has no rtl hash"] }
    if {$have ne $want} { return [list 0 "the committed layout was placed from another RTL ($have, today $want): rerun ::gcarray::ctrl::flow_run"] }
    foreach v {gcseq.def gcseq_cells.v} {
        if {![file exists [flow::views $v]]} { return [list 0 "missing view $v"] }
    }
    return [list 1 "views placed from today's RTL ($want)"]
}

# ---------------------------------------------------------------- the gate netlist as SPICE
# Kit cell pin orders, from libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice.
proc ::gcarray::ctrl::flow::kit_spice {} {
    set f [file join [util::pdk_root] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file exists $f]} { util::fail "kit cell SPICE missing: $f" }
    return $f
}
proc ::gcarray::ctrl::flow::kit_pins {} {
    variable kitpins
    if {[info exists kitpins]} { return $kitpins }
    set kitpins [dict create]
    foreach l [split [util::slurp [kit_spice]] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $l -> c pins]} { dict set kitpins $c [string trim $pins] }
    }
    return $kitpins
}

# Parse a flat gate-level Verilog module (ORFS 6_final.v): ports, and instances {cell name {PIN net ...}}.
proc ::gcarray::ctrl::flow::parse_v {file} {
    set t [util::slurp $file]
    regsub -all {//[^\n]*} $t "" t
    regsub -all {/\*.*?\*/} $t "" t
    # escaped identifiers: \name<space> -> name
    regsub -all {\\(\S+)\s} $t {\1 } t
    set insts {}
    set stmts [split $t ";"]
    foreach s $stmts {
        set s [string trim [string map {\n " "} $s]]
        if {[regexp {^(sky130_\w+)\s+(\S+)\s*\((.*)\)$} $s -> cell name conns]} {
            set pins {}
            foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^)]*?)\s*\)} $conns] { lappend pins $pin $net }
            lappend insts [list $cell $name $pins]
        }
    }
    return $insts
}

proc ::gcarray::ctrl::flow::spice_net {n} {
    set n [string trim $n]
    if {$n eq "1'b0" || $n eq "1'h0"} { return vss }
    if {$n eq "1'b1" || $n eq "1'h1"} { return vdd }
    if {$n eq ""} { return "" }
    return [string map {\[ _ \] "" . _} $n]
}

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

# The kit's cell SPICE cut to the cells a netlist uses (and the cells those instance), each
# definition before its first use: the whole file forward-references a few cells, which netgen
# reports as undefined subcircuits.  Returns the path of the subset file.
proc ::gcarray::ctrl::flow::kit_subset {cells out} {
    variable kitdefs
    if {![info exists kitdefs]} {
        set kitdefs [dict create]
        set cur ""; set txt ""
        foreach l [split [util::slurp [kit_spice]] \n] {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> c]} { set cur $c; set txt "$l\n"; continue }
            if {$cur ne ""} {
                append txt "$l\n"
                if {[regexp -nocase {^\.ends} $l]} { dict set kitdefs $cur $txt; set cur "" }
            }
        }
    }
    set done {}; set o "* sky130_fd_sc_hd cells used here, from [kit_spice]\n"
    set visit {apply {{c kitdefs doneVar oVar self} {
        upvar $doneVar done $oVar o
        if {$c in $done || ![dict exists $kitdefs $c]} return
        lappend done $c
        foreach l [split [dict get $kitdefs $c] \n] {
            if {[regexp -nocase {^x\S*\s.*\s(sky130_fd_sc_hd__\S+)\s*$} $l -> sub]} { {*}$self $sub $kitdefs done o $self }
        }
        append o [dict get $kitdefs $c]
    }}}
    foreach c [lsort -unique $cells] { {*}$visit $c $kitdefs done o $visit }
    util::spit $out $o
    return $out
}
