# oddtap::orfs -- the installed OpenROAD-flow-scripts ($FLOW_HOME, platform sky130hd) for the
# project's small digital blocks, and their gate netlists as SPICE on the kit's cell netlists.
# Shared by every block whose control logic is kit cells placed by the flow (the one kit-cell
# exception of the rules): the memory's refresh sequencer gcseq (blocks/gcarray/ctrl/flow.tcl),
# the clock generator's clkdig (blocks/clkgen/flow.tcl), the weight selector wsel
# (blocks/filter/wsel/wsel.tcl).
#
# A block writes its RTL and its flow inputs (::orfs::write_config), runs the flow once by hand
# (::orfs::run: minutes, not in CI) and commits the small results in its views/ folder: the routed
# DEF (NAME.def), the gate netlist (NAME_cells.v) and a stamp (NAME.flow: hashes of the RTL and of
# the flow inputs, the die).  CI checks that the committed views belong to today's RTL
# (::orfs::current) and signs them off (Magic reads the DEF; LVS is Magic extraction + netgen
# against the gate netlist on the kit's cell SPICE: the flow's own `make lvs` fails on sky130hd).
package provide oddtap::orfs 0.1
package require oddtap::util

namespace eval ::orfs {}

proc ::orfs::flow_home {} {
    if {![info exists ::env(FLOW_HOME)] || ![file exists [file join $::env(FLOW_HOME) Makefile]]} {
        util::fail "FLOW_HOME is not set to an OpenROAD-flow-scripts flow folder"
    }
    return $::env(FLOW_HOME)
}

# A small stable hash (FNV-1a 32 bit) of a text, for the currency check of committed views.
proc ::orfs::hash {text} {
    set h 2166136261
    foreach c [split $text ""] {
        set h [expr {(($h ^ [scan $c %c]) * 16777619) & 0xFFFFFFFF}]
    }
    return [format %08x $h]
}

# The power grid of the small blocks: met1 rails of the rows and met4 straps (the platform's grid
# without its met5 level, which a block of a few tens of um does not need and which would leave
# nothing for the block's parent).  EXTEND 0: the met4 straps stop at the core's edge (a block
# with met4 pins on its die edge); M4: the met4 stripes' placement.
proc ::orfs::pdn {{extend 1} {m4 "-width {1.6} -pitch {13.6} -offset {2.0}"}} {
    set t {add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met4}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} M4 -extend_to_boundary
add_pdn_connect -grid {grid} -layers {met1 met4}
}
    set t [string map [list M4 $m4] $t]
    if {!$extend} { set t [string map {" -extend_to_boundary" ""} $t] }
    return $t
}

# Well taps in columns (the flow's TAPCELL_TCL): the kit's tap cell in every row at the same x,
# every DIST um (whole sites) from each row's start, in place of the platform's checkerboard
# (`tapcell -distance 14`: a tap every other row at a given x, so a logic cell sits across the
# row's rail from each tap).  Why: Magic writes the implants of a kit cell's neighbourhood itself
# (sky130A.tech cifoutput: nsdm/psdm grown from the diffusions, bridged at 0.38 um, the tap's mask
# hints), not the kit's drawn implants, and a tap with a logic cell across the rail gave
# implant slivers KLayout flags (nsdm/psdm width and spacing: a cell abutting the tap on one side,
# an inv_1 across the rail over the tap; the same cells assembled from the kit's GDS are clean).
# With columns a tap only ever meets a tap across a rail.  The coverage is at least the
# checkerboard's: every row has a tap every DIST um.
proc ::orfs::tap_columns {{dist 14}} {
    return [string map [list @DIST@ $dist] {# well taps in columns (lib/orfs ::orfs::tap_columns): every row, a tap every @DIST@ um
set block [ord::get_db_block]
set master [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
if {$master eq "NULL"} { error "tap cell $::env(TAP_CELL_NAME) not found" }
set dbu [$block getDefUnits]
set r 0; set n 0
foreach row [$block getRows] {
    set sw [[$row getSite] getWidth]
    lassign [$row getOrigin] x0 y0
    set ns [$row getSiteCount]
    set tw [expr {[$master getWidth]/$sw}]
    set step [expr {int(floor(@DIST@*$dbu/double($sw) + 1e-6))}]
    for {set s $step} {$s + $tw <= $ns} {incr s $step} {
        set inst [odb::dbInst_create $block $master "TAP_COL_${r}_$s"]
        $inst setOrient [$row getOrient]
        $inst setLocation [expr {$x0 + $s*$sw}] $y0
        $inst setPlacementStatus FIRM
        incr n
    }
    incr r
}
puts "tap columns: $n taps in $r rows, every @DIST@ um"
}]
}

# The flow's inputs in DIR: config.mk (the design, the RTL, the SDC, then the block's EXPORTS:
# an ordered list of name value; "DIR" in a value stands for DIR), constraint.sdc, io.tcl and
# pdn.tcl (::orfs::pdn with the arguments PDN); with TAPS (a distance, um) also tapcell.tcl
# (::orfs::tap_columns) as the flow's TAPCELL_TCL.
proc ::orfs::write_config {dir design rtl exports sdc io {pdn {}} {taps ""}} {
    set cfg "export DESIGN_NAME = $design\nexport DESIGN_NICKNAME = $design\nexport PLATFORM = sky130hd\n"
    append cfg "export VERILOG_FILES = $rtl\nexport SDC_FILE = $dir/constraint.sdc\n"
    if {$taps ne ""} { lappend exports TAPCELL_TCL DIR/tapcell.tcl }
    foreach {k v} $exports { append cfg "export $k = [string map [list DIR $dir] $v]\n" }
    util::spit [file join $dir config.mk] $cfg
    util::spit [file join $dir constraint.sdc] $sdc
    util::spit [file join $dir io.tcl] $io
    util::spit [file join $dir pdn.tcl] [pdn {*}$pdn]
    if {$taps ne ""} { util::spit [file join $dir tapcell.tcl] [tap_columns $taps] }
}

# Die size of a DEF (um): {w h}
proc ::orfs::die {def} {
    set t [util::slurp $def]
    regexp {DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)} $t -> x0 y0 x1 y1
    regexp {UNITS DISTANCE MICRONS (\d+)} $t -> u
    return [list [expr {($x1-$x0)/double($u)}] [expr {($y1-$y0)/double($u)}]]
}

# Run the flow in DIR (its inputs written by write_config; the RTL text RTLTEXT is what the stamp
# hashes) and copy the results into VIEWS as DESIGN.def, DESIGN_cells.v, DESIGN.flow.
# Minutes; not in CI.  Returns dict def v w h log.
proc ::orfs::run {block design dir views rtltext} {
    set fh [flow_home]
    util::progress $block "flow" "ORFS sky130hd: $design: synthesis, floorplan, place, route (minutes)"
    set cmd [list make -f [file join $fh Makefile] DESIGN_CONFIG=[file join $dir config.mk] WORK_HOME=$dir]
    lassign [util::run $cmd $dir] code log
    util::spit [file join $dir flow.log] $log
    set res [file join $dir results sky130hd $design base]
    foreach f {6_final.def 6_final.v} {
        if {![file exists [file join $res $f]]} { util::fail "ORFS did not write $f for $design (exit $code): see [file join $dir flow.log]" }
    }
    file mkdir $views
    file copy -force [file join $res 6_final.def] [file join $views $design.def]
    file copy -force [file join $res 6_final.v] [file join $views ${design}_cells.v]
    lassign [die [file join $res 6_final.def]] w h
    set cfgtext ""
    foreach f {config.mk constraint.sdc pdn.tcl io.tcl tapcell.tcl} {
        if {$f eq "tapcell.tcl" && ![file exists [file join $dir $f]]} continue
        append cfgtext [string map [list $dir DIR] [util::slurp [file join $dir $f]]]
    }
    set stamp "rtl [hash $rtltext]\nconfig [hash $cfgtext]\n"
    append stamp "die [format %.2f $w] x [format %.2f $h] um\norfs $fh\n"
    util::spit [file join $views $design.flow] $stamp
    return [dict create def [file join $views $design.def] v [file join $views ${design}_cells.v] w $w h $h log [file join $dir flow.log]]
}

# Do the committed views of DESIGN in VIEWS belong to RTLTEXT?  Returns {ok why}; RERUN names the
# command that reruns the flow (for the message).
proc ::orfs::current {views design rtltext {rerun "rerun the flow"}} {
    set f [file join $views $design.flow]
    if {![file exists $f]} { return [list 0 "no committed flow views of $design ($rerun)"] }
    set want [hash $rtltext]
    if {![regexp {rtl (\S+)} [util::slurp $f] -> have]} { return [list 0 "$design.flow has no rtl hash"] }
    if {$have ne $want} { return [list 0 "the committed $design layout was placed from another RTL ($have, today $want): $rerun"] }
    foreach v [list $design.def ${design}_cells.v] {
        if {![file exists [file join $views $v]]} { return [list 0 "missing view $v"] }
    }
    return [list 1 "views placed from today's RTL ($want)"]
}

# ---------------------------------------------------------------- the kit's cells
proc ::orfs::techlef {} {
    set f [file join [util::pdk_root] sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    if {![file exists $f]} { util::fail "kit tech LEF missing: $f" }
    return $f
}
proc ::orfs::kit_spice {} {
    set f [file join [util::pdk_root] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file exists $f]} { util::fail "kit cell SPICE missing: $f" }
    return $f
}
# Kit cell pin orders, from libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice: dict cell pins
proc ::orfs::kit_pins {} {
    variable kitpins
    if {[info exists kitpins]} { return $kitpins }
    set kitpins [dict create]
    foreach l [split [util::slurp [kit_spice]] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $l -> c pins]} { dict set kitpins $c [string trim $pins] }
    }
    return $kitpins
}
# The kit's cell definitions: dict cell text
proc ::orfs::kit_defs {} {
    variable kitdefs
    if {[info exists kitdefs]} { return $kitdefs }
    set kitdefs [dict create]
    set cur ""; set txt ""
    foreach l [split [util::slurp [kit_spice]] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> c]} { set cur $c; set txt "$l\n"; continue }
        if {$cur ne ""} {
            append txt "$l\n"
            if {[regexp -nocase {^\.ends} $l]} { dict set kitdefs $cur $txt; set cur "" }
        }
    }
    return $kitdefs
}

# Parse a flat gate-level Verilog module (ORFS 6_final.v): instances {cell name {PIN net ...}}.
proc ::orfs::parse_v {file} {
    set t [util::slurp $file]
    regsub -all {//[^\n]*} $t "" t
    regsub -all {/\*.*?\*/} $t "" t
    # escaped identifiers: \name<space> -> name
    regsub -all {\\(\S+)\s} $t {\1 } t
    set insts {}
    foreach s [split $t ";"] {
        set s [string trim [string map {\n " "} $s]]
        if {[regexp {^(sky130_\w+)\s+(\S+)\s*\((.*)\)$} $s -> cell name conns]} {
            set pins {}
            foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^)]*?)\s*\)} $conns] { lappend pins $pin $net }
            lappend insts [list $cell $name $pins]
        }
    }
    return $insts
}

# A Verilog net as a SPICE node (simulation form: w[3] -> w_3; constants to the supplies)
proc ::orfs::spice_net {n} {
    set n [string trim $n]
    if {$n eq "1'b0" || $n eq "1'h0"} { return vss }
    if {$n eq "1'b1" || $n eq "1'h1"} { return vdd }
    if {$n eq ""} { return "" }
    return [string map {\[ _ \] "" . _} $n]
}

# The kit's cell SPICE cut to the cells a netlist uses (and the cells those instance), each
# definition before its first use: the whole file forward-references a few cells, which netgen
# reports as undefined subcircuits.  Returns the path of the subset file.
proc ::orfs::kit_subset {cells out} {
    set kitdefs [kit_defs]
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

# The gate netlist VFILE as a SPICE subckt NAME with the ports PINS (then the two supplies),
# the kit cells by reference (include INC first when given).  FORM: lvs (the DEF's net names
# kept: w[3], supplies VDD VSS as the flow names them) or sim (w_3, vdd vss).  Physical-only cells
# (tap, fill, decap) are kept: they are in the layout too (decaps hold devices).
proc ::orfs::gate_spice {vfile name pins out {form lvs} {inc ""}} {
    set kp [kit_pins]
    set lvs [expr {$form eq "lvs"}]
    set pw [expr {$lvs ? "VDD" : "vdd"}]; set gn [expr {$lvs ? "VSS" : "vss"}]
    set nm {apply {{n lvs pw gn} {
        set n [string trim $n]
        if {$n eq "1'b0" || $n eq "1'h0"} { return $gn }
        if {$n eq "1'b1" || $n eq "1'h1"} { return $pw }
        if {$lvs} { return $n }
        return [::orfs::spice_net $n]
    }}}
    set insts [parse_v $vfile]
    set o "* $name: ORFS gate netlist (sky130_fd_sc_hd cells by reference), from [file tail $vfile]\n"
    if {$inc ne ""} { append o ".include $inc\n" }
    append o ".subckt $name [join [lmap p $pins {{*}$nm $p $lvs $pw $gn}] { }] $pw $gn\n"
    set k 0
    foreach i $insts {
        lassign $i cell iname conns
        if {![dict exists $kp $cell]} { util::fail "$name: cell $cell not in the kit SPICE" }
        set nets {}
        foreach pin [dict get $kp $cell] {
            switch -- $pin {
                VPWR - VPB { lappend nets $pw }
                VGND - VNB { lappend nets $gn }
                default {
                    set n ""
                    if {[dict exists $conns $pin]} { set n [{*}$nm [dict get $conns $pin] $lvs $pw $gn] }
                    if {$n eq ""} { set n "nc_${k}_$pin" }
                    lappend nets $n
                }
            }
        }
        append o "X$k [join $nets { }] $cell\n"
        incr k
    }
    append o ".ends $name\n"
    util::spit $out $o
    return $out
}

# The input pins of kit cell CELL (its Liberty's inputs) that reach a transistor's source or drain
# (not only gates): a dynamic node wired to such a pin would share its charge.  Returns the list
# (empty: gates only).
proc ::orfs::sd_pins {cell} {
    set defs [kit_defs]
    if {![dict exists $defs $cell]} { util::fail "kit cell $cell not in [kit_spice]" }
    set txt [dict get $defs $cell]
    set pins [dict get [kit_pins] $cell]
    set sd {}
    foreach l [split $txt \n] {
        if {![regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)} $l -> d g s b m]} continue
        foreach n [list $d $s] { if {$n in $pins && $n ni {VPWR VGND VPB VNB} && $n ni $sd} { lappend sd $n } }
    }
    set in [dict keys [pin_caps $cell]]
    return [lmap n $sd {expr {$n in $in ? $n : [continue]}}]
}

# A placed DEF's pins (um, die coordinates, the shape rotated by the orientation): dict name ->
# {layer x1 y1 x2 y2}; the die {w h}; the x of the VSS and VDD met4 stripes.
proc ::orfs::def_pins {def} {
    set t [util::slurp $def]
    regexp {UNITS DISTANCE MICRONS (\d+)} $t -> u
    regexp {DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)} $t -> dx0 dy0 dx1 dy1
    set i [string first "\nPINS " $t]; set j [string first "END PINS" $t]
    set pins [dict create]
    foreach blk [split [string range $t $i $j] ";"] {
        if {![regexp {^\s*-\s+(\S+)} $blk -> name]} continue
        if {[regexp {\+ LAYER (\S+) \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)} $blk -> lay a b c d] &&
            [regexp {\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+)} $blk -> px py ori]} {
            switch -- $ori {
                N - FN { set r [list $a $b $c $d] }
                S - FS { set r [list [expr {-$c}] [expr {-$d}] [expr {-$a}] [expr {-$b}]] }
                E - FE { set r [list $b [expr {-$c}] $d [expr {-$a}]] }
                W - FW { set r [list [expr {-$d}] $a [expr {-$b}] $c] }
                default { set r [list $a $b $c $d] }
            }
            lassign $r a b c d
            set x1 [expr {($px + min($a,$c))/double($u)}]; set x2 [expr {($px + max($a,$c))/double($u)}]
            set y1 [expr {($py + min($b,$d))/double($u)}]; set y2 [expr {($py + max($b,$d))/double($u)}]
            dict set pins $name [list $lay $x1 $y1 $x2 $y2]
        }
    }
    set st [dict create VSS {} VDD {}]
    foreach net {VSS VDD} {
        set k [string first "- $net ( PIN $net )" $t]
        if {$k < 0} continue
        set e [string first "\n    - " $t [expr {$k + 5}]]
        if {$e < 0} { set e [string first "END SPECIALNETS" $t $k] }
        foreach {- x} [regexp -all -inline {met4 \d+ \+ SHAPE STRIPE \( (\d+) 0 \)} [string range $t $k $e]] { dict lappend st $net [expr {$x/double($u)}] }
    }
    return [dict create pins $pins w [expr {($dx1-$dx0)/double($u)}] h [expr {($dy1-$dy0)/double($u)}] \
        vss_x [lsort -unique -real [dict get $st VSS]] vdd_x [lsort -unique -real [dict get $st VDD]]]
}

# ---------------------------------------------------------------- the kit's figures for hand analysis
# Size of a kit cell from the kit's LEF (um): {w h}
proc ::orfs::cell_size {cell} {
    variable lefsizes
    if {![info exists lefsizes]} {
        set f [file join [util::pdk_root] sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
        if {![file exists $f]} { util::fail "kit cell LEF missing: $f" }
        set lefsizes [dict create]
        set cur ""
        foreach l [split [util::slurp $f] \n] {
            if {[regexp {^MACRO (\S+)} $l -> cur]} continue
            if {$cur ne "" && [regexp {^\s+SIZE ([0-9.]+) BY ([0-9.]+)} $l -> w h]} { dict set lefsizes $cur [list $w $h]; set cur "" }
        }
    }
    if {![dict exists $lefsizes $cell]} { util::fail "kit cell $cell not in the kit's LEF" }
    return [dict get $lefsizes $cell]
}
proc ::orfs::cell_area {cell} { lassign [cell_size $cell] w h; return [expr {$w*$h}] }

# Input pin capacitances (F) of a kit cell from the kit's typical Liberty (tt, 25 C, 1.8 V: the
# kit has no Liberty at 1.2 V; a gate's capacitance is mostly its oxide, nearly the same at
# 1.2 V).  Returns dict pin C.
proc ::orfs::pin_caps {cell} {
    variable libtxt
    if {![info exists libtxt]} {
        set f [file join [util::pdk_root] sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
        if {![file exists $f]} { util::fail "kit Liberty missing: $f" }
        set libtxt [util::slurp $f]
    }
    set i [string first "cell (\"$cell\")" $libtxt]
    if {$i < 0} { util::fail "kit cell $cell not in the kit's Liberty" }
    set j [string first "\n    cell (" $libtxt [expr {$i + 10}]]
    if {$j < 0} { set j [string length $libtxt] }
    set t [string range $libtxt $i $j]
    set caps [dict create]
    foreach {m name} [regexp -all -inline -indices {pin \("(\w+)"\)} $t] {
        lassign $m a b
        set pn [string range $t {*}$name]
        set rest [string range $t $b end]
        set k [string first "pin (" $rest]
        set body [expr {$k > 0 ? [string range $rest 0 $k] : $rest}]
        if {[regexp {direction : "input"} $body] && [regexp {\n\s+capacitance : ([0-9.eE+-]+)} $body -> c]} {
            dict set caps $pn [expr {$c*1e-12}]
        }
    }
    return $caps
}

# ---------------------------------------------------------------- kit cells as bench models
# Bench-only XSPICE models of the kit cells NAMES (a gate netlist on the kit's cell names then runs
# event-driven instead of at transistor level, for benches that must be short: blocks/filter's
# CI form of the weight path).  Each is a .subckt with the kit's pin order and names (the kit's
# SPICE), its function from d_* code models (clkinv_N: Y = !A; mux2_1: X = S ? A1 : A0; mux4_2:
# X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0); dfxtp_1: Q takes D at the rising edge of CLK), its
# inputs through adc_bridge at vdd/2 with the Liberty's input capacitance on each input pin (the
# load the cell puts on its driver), its output through dac_bridge (0 / vdd, edges tr) and 100 ohm
# (FLOW-NOTES: a dac_bridge straight on a MOS gate can abort).  The supply pins are left unused.
# Gate delays td (d_*: rise = fall).  Returns the path of the file written.
proc ::orfs::xspice_cells {cells out {vdd 1.2} {td 0.1e-9} {tr 0.2e-9}} {
    set kp [kit_pins]
    set o "* bench-only XSPICE models of sky130_fd_sc_hd cells (oddtap-sizer lib/orfs xspice_cells): function, input capacitance, no transistors\n"
    append o ".model kx_adc adc_bridge(in_low=[expr {$vdd/2}] in_high=[expr {$vdd/2}])\n"
    append o ".model kx_dac dac_bridge(out_low=0 out_high=$vdd t_rise=$tr t_fall=$tr)\n"
    append o ".model kx_inv d_inverter(rise_delay=$td fall_delay=$td)\n"
    append o ".model kx_and d_and(rise_delay=$td fall_delay=$td)\n.model kx_or d_or(rise_delay=$td fall_delay=$td)\n"
    append o ".model kx_dff d_dff(clk_delay=[expr {3*$td}] set_delay=$td reset_delay=$td ic=0)\n"
    # a 2:1 multiplexer of digital nets: X = S ? A1 : A0
    set mux2 {apply {{p a0 a1 s x} {
        return "a${p}n $s ${p}sn kx_inv\na${p}0 \[$a0 ${p}sn\] ${p}t0 kx_and\na${p}1 \[$a1 $s\] ${p}t1 kx_and\na${p}o \[${p}t0 ${p}t1\] $x kx_or\n"
    }}}
    foreach c [lsort -unique $cells] {
        if {![dict exists $kp $c]} { util::fail "xspice_cells: $c is not a kit cell" }
        set pins [dict get $kp $c]
        set caps [pin_caps $c]
        set short [regsub {^sky130_fd_sc_hd__} $c {}]
        switch -regexp -- $short {
            {^clkinv_\d+$} - {^inv_\d+$} { set ins {A}; set opin Y }
            {^mux2_\d+$}   { set ins {A0 A1 S}; set opin X }
            {^mux4_\d+$}   { set ins {A0 A1 A2 A3 S0 S1}; set opin X }
            {^dfxtp_\d+$}  { set ins {D CLK}; set opin Q }
            default { util::fail "xspice_cells: no bench model of $c" }
        }
        append o ".subckt $c [join $pins { }]\n"
        foreach p $ins {
            append o "ab_$p \[$p\] \[d_$p\] kx_adc\n"
            if {[dict exists $caps $p]} { append o "Cin_$p $p 0 [format %.4g [dict get $caps $p]]\n" }
        }
        switch -regexp -- $short {
            {inv} { append o "ag d_A d_o kx_inv\n" }
            {^mux2} { append o [{*}$mux2 m d_A0 d_A1 d_S d_o] }
            {^mux4} { append o [{*}$mux2 l d_A0 d_A1 d_S0 d_lo][{*}$mux2 h d_A2 d_A3 d_S0 d_hi][{*}$mux2 m d_lo d_hi d_S1 d_o] }
            {^dfxtp} { append o "ag d_D d_CLK NULL NULL d_o d_on kx_dff\n" }
        }
        append o "ao \[d_o\] \[a_o\] kx_dac\nRo a_o $opin 100\n.ends $c\n"
    }
    util::spit $out $o
    return $out
}
