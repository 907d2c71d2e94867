# Filter: the eight-tap transversal filter measured as a filter (issue 10).  A bench block: its
# netlist is composed from the blocks' own netlists (the delay line, eight MDACs, the CDS charge
# amplifier: schematic, or each block's extracted netlist for --source pex); the weights and the
# clocks come from ideal sources in the bench (blocks/filter/bench.tcl).  Verbs: size, schematic
# (the composed netlist), sim, pex (the blocks' extractions, then sim on them), faults, datasheet
# (blocks/filter/sheet.tcl), check.  The benches' extracted figures use each block's own
# extraction: the inter-block wiring (the summing bus, the tap lines) is not in them yet.
#
# The filter top (issue 11; blocks/filter/top.tcl, its Magic side toplayout.tcl) is reached
# through the same verbs:
#   layout   the top placed and routed from the blocks' cells, then the kit's fill: the tile
#            (::filter::top::layout, ::filter::top::fill; area breakdown in build/filter/top/area.txt)
#   drc      full DRC of the tile (::filter::top::drc), density beside it
#   lvs      hierarchical LVS of the top (::filter::top::lvs)
#   pex      the blocks' extractions and benches as above, plus the top's C extraction
#            (::filter::top::pex) when the top is drawn
#   views    the top's behavioural Verilog (blocks/filter/views.tcl), its ports against the
#            top's (ARCH11.md), the LEF's when the top is drawn, and its own Icarus vectors
#   faults   the half-MSB bench fault, plus the planted layout faults of the top
#            (::filter::top::faults, build/filter/top/faults.tsv) when the top is drawn
# (pex and faults take the top's part only when `oddtap layout filter` has drawn it: the CI's
# filter bench test, tests/t_76, runs before the top's own test, tests/t_79_top.)
package require oddtap::util
package require oddtap::spec
package require oddtap::spice
package require oddtap::sizing
package require oddtap::signoff
source [file join [util::root] blocks filter size.tcl]
source [file join [util::root] blocks filter bench.tcl]
foreach _b {mdac delayline chargeamp} {
    if {[info commands ::${_b}::blk::netlist] eq ""} { source [file join [util::root] blocks $_b block.tcl] }
}
unset _b

namespace eval ::filter::blk {}

proc ::filter::blk::dir {args} { return [util::build filter {*}$args] }

# ---------------------------------------------------------------- size
proc ::filter::blk::size {opts} {
    set r [filter::size]
    set rep [sizing::report filter $r]
    file mkdir [dir]
    util::spit [dir size.txt] $rep
    puts -nonewline $rep
    return $r
}

# ---------------------------------------------------------------- the filter netlist
# Ports of the composed filter (the bench connects them by name).
proc ::filter::blk::ports {} {
    set p {vin sin}
    for {set k 0} {$k < 8} {incr k} { lappend p s$k }
    lappend p p1 p2 rst az amp vrefd vcm vrefo ibias out vdd vss
    for {set k 0} {$k < 8} {incr k} {
        lappend p w${k}s
        for {set i 0} {$i < 8} {incr i} { lappend p w${k}b$i }
    }
    return $p
}

# An instance line by port name (the order is read from the block's .subckt line: lib/spice).
proc ::filter::blk::inst {name file cell nets} { return [spice::inst $name $file $cell $nets] }

# The block netlists of a source: dict mdac delayline chargeamp -> {file cell}.
proc ::filter::blk::parts {source} {
    switch $source {
        schematic - pex {}
        default { util::fail "filter: benches run on 'schematic' or 'pex' netlists, not '$source'" }
    }
    return [dict create \
        mdac [list [mdac::blk::netlist $source] mdac] \
        delayline [list [delayline::blk::netlist $source] [delayline::blk::dut_name $source]] \
        chargeamp [list [chargeamp::blk::netlist $source] chargeamp]]
}

# Write the composed netlist: build/filter/netlist_SOURCE[TAG]/filter.spice.  fault: "" or
# half_msb (MDAC 0 is the MDAC block's fault copy: its MSB's unit capacitors at half capacitance).
proc ::filter::blk::netlist {source {fault ""}} {
    set pp [parts $source]
    set d [dir netlist_$source[expr {$fault eq "" ? "" : "_$fault"}]]
    file mkdir $d
    lassign [dict get $pp mdac] mf mc
    lassign [dict get $pp delayline] df dc
    lassign [dict get $pp chargeamp] cf cc
    set o "* filter: delay line, 8 MDACs, CDS charge amplifier ($source netlists of the blocks)\n"
    append o ".include $mf\n.include $df\n.include $cf\n"
    set m0 $mc; set m0f $mf
    if {$fault ne ""} {
        if {$source ne "schematic"} { util::fail "filter: faults are planted in the schematic" }
        # the MDAC block's own fault hook (mdac::blk::devices over), renamed so both cells coexist
        set nl [mdac::blk::schematic [mdac::blk::sizes] _filter_$fault [dict create $fault 1]]
        set txt [util::slurp [dict get $nl sim]]
        if {![regsub -nocase -line {^\.subckt mdac } $txt ".subckt mdac_$fault " txt]} { util::fail "filter: no .subckt mdac in the fault copy" }
        set m0f [file join $d mdac_$fault.spice]
        util::spit $m0f $txt
        append o ".include $m0f\n"
        set m0 mdac_$fault
    }
    append o ".subckt filter [join [ports] { }]\n"
    set dn [dict create vin vin sin sin ibias ibias vdd vdd vss vss]
    for {set k 0} {$k < 8} {incr k} { dict set dn s$k s$k; dict set dn tap$k tap$k }
    append o "[inst Xdl $df $dc $dn]\n"
    for {set k 0} {$k < 8} {incr k} {
        set n [dict create vin tap$k vref vrefd sum sum sign w${k}s p1 p1 p2 p2 vdd vdd vss vss]
        for {set i 0} {$i < 8} {incr i} { dict set n b$i w${k}b$i }
        if {$k == 0} { append o "[inst Xm$k $m0f $m0 $n]\n" } else { append o "[inst Xm$k $mf $mc $n]\n" }
    }
    append o "[inst Xca $cf $cc [dict create sum sum out out vcm vcm vref vrefo rst rst az az amp amp vdd vdd vss vss]]\n"
    append o ".ends filter\n"
    set f [file join $d filter.spice]
    util::spit $f $o
    return $f
}

proc ::filter::blk::schematic {} {
    util::progress filter schematic "composing the filter from the blocks' netlists"
    netlist_mem schematic
    return [netlist schematic]
}

# ---------------------------------------------------------------- the filter through the memory
# The filter with its weight path at transistor level (issue 11, ARCH11 "The weight path"): the
# delay line and the amplifier as above; eight tap slices (blocks/tapslice: the slice's own subckt,
# its MDAC and its nine kit dfxtp_1 flops; slice k on tap k, its flops' D from slice k-1's Q, slice
# 0's from wsel's q, every clock on rclk, the Q outputs on the MDAC's bits as the slice wires
# them); the weight selector wsel (its ORFS gate netlist on the kit's cell SPICE: q = memory
# column slot, rclk = az through its two clock inverters); the gain-cell memory's 9 x 8 core
# (blocks/gcarray: schematic, or its C-only extraction for --source pex), its weight outputs
# w<9t+b> on wsel's inputs.  The core's control nets (row0..row8 pre_n rd sae wr wbsel), din0..7
# and dout0..7 are ports: the bench drives them through ::gcarray::blk::ctrl_netlist, the one
# place that drives the core (form seq: the transistor-level refresh timer and the XSPICE
# sequencer, the bench's requester on ext_*; form bench: PWL sources).  Ports: mem_ports.
proc ::filter::blk::mem_ports {} {
    set p {vin sin}
    for {set k 0} {$k < 8} {incr k} { lappend p s$k }
    lappend p p1 p2 rst az amp slot0 slot1 slot2 vrefd vcm vrefo ibias out vdd vss vneg
    for {set r 0} {$r < 9} {incr r} { lappend p row$r }
    lappend p pre_n rd sae wr wbsel
    for {set c 0} {$c < 8} {incr c} { lappend p din$c }
    for {set c 0} {$c < 8} {incr c} { lappend p dout$c }
    return $p
}

proc ::filter::blk::need_mem_blocks {} {
    if {[info commands ::gcarray::blk::ctrl_netlist] eq ""} { source [file join [util::root] blocks gcarray block.tcl] }
    if {[info commands ::tapslice::blk::subckt] eq ""} { source [file join [util::root] blocks tapslice block.tcl] }
    if {[info commands ::wsel::sim_netlist] eq ""} { source [file join [util::root] blocks filter wsel wsel.tcl] }
}

# Write build/filter/netlist_mem_SOURCE[_xspice][_FAULT]/filter_mem.spice (subckt filter_mem).
# fault half_msb: slice 0's MDAC is the MDAC block's fault copy (as netlist's).  digital: cells
# (wsel's and the flops' kit cells at transistor level, the kit's SPICE) or xspice (the same gate
# netlist and slice subckt on bench-only XSPICE models of those kit cells, lib/orfs xspice_cells:
# their function and input capacitance, no transistors; the CI form, sim: mem_short).
proc ::filter::blk::netlist_mem {source {fault ""} {digital cells}} {
    need_mem_blocks
    if {$digital ni {cells xspice}} { util::fail "filter: the weight path's digital cells are 'cells' or 'xspice', not '$digital'" }
    set pp [parts $source]
    set d [dir netlist_mem_$source[expr {$digital eq "xspice" ? "_xspice" : ""}][expr {$fault eq "" ? "" : "_$fault"}]]
    file mkdir $d
    lassign [dict get $pp mdac] mf mc
    lassign [dict get $pp delayline] df dc
    lassign [dict get $pp chargeamp] cf cc
    set nb [dict get [mdac::blk::sizes] p bits]
    set rows $::gcarray::blk::rows; set cols $::gcarray::blk::cols
    if {$rows != $nb + 1 || $cols != 8} { util::fail "filter: the memory is ${rows}x$cols, the filter needs [expr {$nb + 1}]x8 (bits + sign, taps)" }
    # the memory core (schematic, or its C-only extraction), wsel (gate netlist; its file includes
    # its kit cells), the flops' kit cell (the cells wsel's subset does not already define)
    set gf [gcarray::blk::netlist $source $cols]
    set flop $::tapslice::blk::flop
    if {$digital eq "cells"} {
        set wf [wsel::sim_netlist [file join $d wsel.spice]]
        set have {}
        foreach f [list $wf [file join $d wsel_kit.spice]] {
            foreach {- c} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} [util::slurp $f]] { lappend have $c }
        }
        set ff [file join $d flop_kit.spice]
        if {$flop in $have} { util::spit $ff "* $flop: defined in wsel's kit subset\n" } else { orfs::kit_subset [list $flop] $ff }
    } else {
        # wsel's gate netlist (the committed ORFS view, as sim_netlist) on the bench models
        lassign [wsel::flow_current] ok why
        if {!$ok} { util::fail "wsel: $why" }
        set cells [concat [lmap i [orfs::parse_v [wsel::views wsel_cells.v]] {lindex $i 0}] [list $flop]]
        set ff [orfs::xspice_cells $cells [file join $d kit_xspice.spice]]
        set wf [orfs::gate_spice [wsel::views wsel_cells.v] wsel [lmap p [wsel::ports] {lindex $p 0}] [file join $d wsel.spice] sim]
    }
    set o "* filter through the memory: delay line, 8 tap slices (MDAC + 9 flops), wsel, gain-cell core, CDS amplifier ($source netlists)\n"
    append o ".include $mf\n.include $df\n.include $cf\n.include $gf\n.include $wf\n.include $ff\n"
    set m0 $mc; set m0f $mf
    if {$fault ne ""} {
        if {$source ne "schematic"} { util::fail "filter: faults are planted in the schematic" }
        set m0f [file join [file dirname [netlist schematic $fault]] mdac_$fault.spice]
        append o ".include $m0f\n"
        set m0 mdac_$fault
    }
    # the slices: the tap slice's own subckt, its MDAC by the ports its netlist file gives
    append o [tapslice::blk::subckt $nb tapslice_sim $mc [dict create mdacpins [spice::subckt_pins $mf $mc] taps 0]]
    if {$fault ne ""} {
        append o [tapslice::blk::subckt $nb tapslice_$fault $m0 [dict create mdacpins [spice::subckt_pins $m0f $m0] taps 0]]
    }
    append o ".subckt filter_mem [join [mem_ports] { }]\n"
    set dn [dict create vin vin sin sin ibias ibias vdd vdd vss vss]
    for {set k 0} {$k < 8} {incr k} { dict set dn s$k s$k; dict set dn tap$k tap$k }
    append o "[inst Xdl $df $dc $dn]\n"
    set sl [tapslice::blk::ports $nb]
    set bnames {}
    for {set i 0} {$i < $nb} {incr i} { lappend bnames $i }
    lappend bnames sg
    for {set k 0} {$k < 8} {incr k} {
        # slice k on tap k: the tap bus's track i carries tap k + i (the tracks past tap 7 on vss)
        set c [dict create clk rclk p1 p1 p2 p2 vref vrefd sum sum vdd vdd vss vss]
        for {set i 0} {$i < 8} {incr i} { dict set c ti$i [expr {$k + $i < 8 ? "tap[expr {$k + $i}]" : "vss"}] }
        # the pipeline: memory row b (b = nb: the sign) = wsel's q<b> -> slice 0 -> slice 1 ...
        set b 0
        foreach bn $bnames {
            dict set c wi$bn [expr {$k == 0 ? "q_$b" : "w[expr {$k - 1}]_$bn"}]
            dict set c wo$bn w${k}_$bn
            incr b
        }
        set cell [expr {$k == 0 && $fault ne "" ? "tapslice_$fault" : "tapslice_sim"}]
        append o "Xs$k [join [lmap pn $sl {dict get $c $pn}] { }] $cell\n"
    }
    append o "[inst Xca $cf $cc [dict create sum sum out out vcm vcm vref vrefo rst rst az az amp amp vdd vdd vss vss]]\n"
    # the memory core: its control and data nets on the ports, w<9t+b> to wsel
    set c [dict create pre_n pre_n rd rd sae sae wr wr wbsel wbsel vneg vneg vdd vdd vss vss]
    for {set r 0} {$r < $rows} {incr r} { dict set c "row<$r>" row$r }
    for {set i 0} {$i < $cols} {incr i} { dict set c "din<$i>" din$i; dict set c "dout<$i>" dout$i }
    for {set i 0} {$i < $rows*$cols} {incr i} { dict set c "w<$i>" wt_$i }
    append o "[inst Xmem $gf gcarray_core $c]\n"
    set c [dict create az az rclk rclk vdd vdd vss vss]
    for {set i 0} {$i < $rows*$cols} {incr i} { dict set c w_$i wt_$i }
    for {set i 0} {$i < 3} {incr i} { dict set c slot_$i slot$i }
    for {set i 0} {$i < $rows} {incr i} { dict set c q_$i q_$i }
    append o "[inst Xwsel $wf wsel $c]\n"
    append o ".ends filter_mem\n"
    set f [file join $d filter_mem.spice]
    util::spit $f $o
    return $f
}

# ---------------------------------------------------------------- bench parameters
proc ::filter::blk::bench_params {} {
    set ds [delayline::blk::sizes]
    set cs [chargeamp::blk::sizes]; set cp [chargeamp::blk::sizes p]
    set ms [mdac::blk::sizes]
    set lo [dict get $ds vin_lo]; set hi [dict get $ds vin_hi]
    return [dict create T [expr {1.0/([spec::limit amp.rate]*1e6)}] vdd 1.2 vb [dict get $ds v_boost] \
        vrefd [dict get $ds v_ref] vcm [dict get $cp vcm] vrefo [dict get $cp vref] ib [dict get $ds ib] \
        bits [dict get $ms p bits] r_bit 500 lo $lo hi $hi mid [expr {($lo + $hi)/2.0}] \
        cue [dict get $ms cue] cf [dict get $cs cf] ports [ports] tstep 1n tmax 20n]
}

# ngspice options.  A weight LSB is 0.14 mV at the output for the impulse (0.3 V at the input),
# so the output must be right to about 10 uV: measured on the tt deck of one Hadamard row,
# reltol 1e-3 gave weight errors of 2 LSB (numerical), reltol 1e-4 with the default abstol and
# chgtol 1.2 LSB, reltol 1e-4 with abstol 1e-13 and chgtol 1e-16 0.05 LSB (0.04 LSB with 1e-14
# and 1e-17, 24 % slower).  klu: the 2900-equation matrix factors faster.
proc ::filter::blk::sim_options {} {
    variable opt_override
    if {[info exists opt_override]} { return $opt_override }
    return ".option gmin=1e-15 abstol=1e-13 chgtol=1e-16 reltol=1e-4 method=gear klu"
}

# ---------------------------------------------------------------- weight vectors
# Row r of the Sylvester Hadamard matrix of order 8, at full scale: w_j = 255 (-1)^popcount(r&j).
proc ::filter::blk::hadamard {r {fs 255}} {
    set w {}
    for {set j 0} {$j < 8} {incr j} {
        set x [expr {$r & $j}]; set p 0
        while {$x} { incr p [expr {$x & 1}]; set x [expr {$x >> 1}] }
        lappend w [expr {($p % 2) ? -$fs : $fs}]
    }
    return $w
}

# Fixed-seed arbitrary signed 8-bit vectors (a linear congruential generator of our own, so the
# vectors do not depend on Tcl's rand()).
proc ::filter::blk::arbitrary {n {seed 11}} {
    set x $seed; set out {}
    for {set v 0} {$v < $n} {incr v} {
        set w {}
        for {set j 0} {$j < 8} {incr j} {
            set x [expr {(1103515245*$x + 12345) % 2147483648}]
            set m [expr {($x >> 8) % 256}]
            set x [expr {(1103515245*$x + 12345) % 2147483648}]
            lappend w [expr {(($x >> 12) & 1) ? -$m : $m}]
        }
        lappend out $w
    }
    return $out
}

# The weight vectors of a form: list of {name weights}.  Hadamard: row 5 (short form; mixed
# signs), all eight rows (full form).  Arbitrary: one vector (short), four (full).
proc ::filter::blk::vectors {short kind} {
    set out {}
    if {$kind eq "hadamard"} {
        set rows [expr {$short ? {5} : {0 1 2 3 4 5 6 7}}]
        foreach r $rows { lappend out [list H$r [hadamard $r]] }
    } else {
        set i 0
        foreach w [arbitrary [expr {$short ? 1 : 4}]] { lappend out [list A$i $w]; incr i }
    }
    return $out
}

# ---------------------------------------------------------------- points
proc ::filter::blk::points {id opts source} {
    set pts {}
    foreach pt [spec::points [spec::row $id]] {
        lassign $pt c t s
        if {$s ne $source} continue
        if {[dict exists $opts corner] && [dict get $opts corner] ne $c} continue
        if {[dict exists $opts temp] && [dict get $opts temp] != $t} continue
        lappend pts [list $c $t]
    }
    if {![llength $pts] && ([dict exists $opts corner] || [dict exists $opts temp])} {
        lappend pts [list [expr {[dict exists $opts corner] ? [dict get $opts corner] : "tt"}] [expr {[dict exists $opts temp] ? [dict get $opts temp] : 27}]]
    }
    return $pts
}

# ---------------------------------------------------------------- jobs
# The equal tap code of the null part: mid-scale (the code F2/F3 take).
proc ::filter::blk::null_code {} { return [expr {1 << ([dict get [bench_params] bits] - 1)}] }

# One deck: the weight part for vecs (list of {name weights}), then the null part when eq > 0.
proc ::filter::blk::bench_job {cellfile c t vecs eq label dirname kind {mc 0} {seed 1} {imp 2}} {
    set b [bench_params]
    set plan [filbench::plan [lmap v $vecs {lindex $v 1}] $eq [dict get $b lo] [dict get $b mid] [dict get $b hi] $imp]
    dict set b cellfile $cellfile
    foreach k {levels wper meas tstart} { dict set b $k [dict get $plan $k] }
    dict set b probes {}
    set d [spice::deck [dir $dirname] bench $c $t [filbench::body $b] options [sim_options] mc $mc seed $seed]
    return [dict create deck $d block filter label $label kind $kind corner $c temp $t vecs $vecs plan $plan mc $mc seed $seed]
}

# One deck with the weights through the memory (netlist_mem).  form: the memory's control
# (gcarray::blk::ctrl_netlist): seq = the refresh timer (transistor level, TIMER: schematic or
# pex) and the XSPICE sequencer in the loop, the loads written as external requests by the
# bench's requester (spaced by the sequencer's worst wait, R1: a load takes 4 periods), refresh
# by the timer; bench = the same writes as PWL write cycles (a load takes one period) and the
# refresh as PWL refresh cycles of the rows in turn, one row every T_ref/9 with T_ref the 20 us
# the timer must meet (mem.refresh_period: the longest hold the memory is allowed), the first
# placed so that its cycle straddles a shift (az's rising edge) and the rest at phases that walk
# through the period.  The clocks (delay line, MDAC, amplifier phases, slot<2:0>) stay bench
# sources (clkgen is verified by its own benches, blocks/clkgen).
proc ::filter::blk::mem_job {cellfile c t vecs eq label dirname form {imp 2} {timer schematic} {cell filter_mem}} {
    need_mem_blocks
    set b [bench_params]
    set T [dict get $b T]; set vdd [dict get $b vdd]
    set gs [gcarray::blk::sizes]
    set rows $::gcarray::blk::rows; set cols $::gcarray::blk::cols
    set nb [dict get $b bits]
    set ph [gcarray::bench::phases $gs]
    if {$form eq "bench"} {
        set pitch [expr {[dict get $ph w_len] + 2e-9}]
        set tc 0
    } elseif {$form in {seq top}} {
        set sp [gcarray::ctrl::seq::params]
        set tc [dict get $sp t_c]
        set gap [expr {(2*[dict get [gcarray::ctrl::seq::table $sp] S] + 6)*$tc}]   ;# (R1)
        set pitch $gap
    } else { util::fail "filter: memory control form '$form' (seq, bench, top)" }
    lassign [filbench::load_window 0 1 $T] tw0
    set load [expr {int(ceil(($tw0 + ($nb + 1)*$pitch + $tc)/$T - 1e-9))}]
    set plan [filbench::plan [lmap v $vecs {lindex $v 1}] $eq [dict get $b lo] [dict get $b mid] [dict get $b hi] $imp $load]
    # the clock generator inside the netlist (the extracted filter top with clkgen): its inputs
    # only, the plan's instants on its timing table, its period n = the deck's n + 1
    set clkin [expr {$form eq "top" && "clk" in [top_bench_nets $cellfile $cell]}]
    if {$clkin} {
        if {[info commands ::clkgen::blk::sizes] eq ""} { source [file join [util::root] blocks clkgen block.tcl] }
        set tmg [filbench::timing_clkgen [::clkgen::blk::sizes ph]]
        if {abs([dict get $tmg T] - $T) > 1e-12} { util::fail "filter top: clkgen's period [dict get $tmg T] s, the bench's $T s" }
        dict set b timing $tmg
        dict set b clkgen 1
    }
    filbench::pipeline_check $plan [expr {$clkin ? 1 : 0}]
    set np [dict get $plan np]
    set tend [expr {$np*$T}]
    if {$form eq "bench"} {
        set tref [expr {[spec::limit mem.refresh_period]*1e-6}]
        set rlen [dict get $ph len]
        set ops [filbench::mem_ops $plan $nb $T $pitch [expr {$tref/$rows}] [expr {($load + 1)*$T - 8e-9}] $tend $rlen]
    } else {
        # the sequencer's form of a write: {write ROW WORD TAG T0} (gcarray::bench::seq_schedule)
        set ops [lmap op [filbench::mem_ops $plan $nb $T $pitch] {
            if {[lindex $op 0] eq "write"} { list write [lindex $op 1] [lindex $op 2] "" [lindex $op 3] } else { set op }
        }]
    }
    if {$form eq "top"} {
        set cn [dict create text [gcarray::bench::seq_drive [dict get [gcarray::bench::seq_schedule $ops $sp] reqs] $sp $cols] \
            reqs [dict get [gcarray::bench::seq_schedule $ops $sp] reqs]]
    } else {
        set cn [gcarray::blk::ctrl_netlist $ops $gs $rows $cols $form $timer]
    }
    set reqs [expr {[dict exists $cn reqs] ? [dict get $cn reqs] : {}}]
    # (the memory bench's reset source shares its name with the amplifier's rst phase source)
    set mtxt [dict get $cn text]
    regsub -all -line {^Vrst ext_rst_n } $mtxt {Vext_rst ext_rst_n } mtxt
    # every load's requests acknowledged before its window ends (the sequencer form)
    foreach l [dict get $plan loads] {
        lassign [filbench::load_window [lindex $l 0] $load $T] t0 t1
        foreach q $reqs {
            lassign $q kind r w tq
            if {$tq >= $t0 && $tq < $t1 && $tq + $pitch > $t1} { util::fail "filter bench: a write request at [format %.4g [expr {$tq*1e6}]] us may be served after its load window" }
        }
    }
    dict set b cellfile $cellfile
    foreach k {levels wper meas tstart} { dict set b $k [dict get $plan $k] }
    dict set b probes {}
    dict set b mem $mtxt
    dict set b cell $cell
    dict set b vneg [dict get $gs vneg]
    dict set b ports [expr {$form eq "top" ? [top_bench_nets $cellfile $cell] : [mem_ports]}]
    set pf xf.
    # saved: the output, the supply, the memory's weight outputs (for the hold figure; not probed
    # inside the extracted top)
    set sv [list v(out) i(vdd)]
    if {$form ne "top"} {
        for {set i 0} {$i < $rows*$cols} {incr i} { lappend sv "v(${pf}wt_$i)" }
        for {set k 0} {$k < 8} {incr k} { foreach bn [concat [lsearch -all [lrepeat $nb x] x] sg] { lappend sv "v(${pf}w${k}_$bn)" } }
    }
    if {$form ne "bench"} { lappend sv v(ext_ack) v(ext_req) }
    dict set b saves $sv
    # the weight outputs held (INTERFACE.md: full CMOS levels, droop within 0.2 V per refresh
    # period): each output's worst departure from the rail of its bit between the end of one load
    # and the start of the next
    set ex ""
    set loads [dict get $plan loads]
    for {set j 0} {$form ne "top" && $j < [llength $loads]} {incr j} {
        lassign [lindex $loads $j] a w
        set f0 [expr {($a + $load)*$T + 10e-9}]
        set f1 [expr {$j + 1 < [llength $loads] ? [lindex [filbench::load_window [lindex $loads $j+1 0] $load $T] 0] : $tend - 1e-9}]
        set words [filbench::mem_words $w $nb]
        for {set i 0} {$i < $rows*$cols} {incr i} {
            set tt [expr {$i / $rows}]; set bb [expr {$i % $rows}]
            set bit [expr {([lindex $words $bb] >> $tt) & 1}]
            set fn [expr {$bit ? "min" : "max"}]
            append ex "meas tran wh${j}_$i $fn v(${pf}wt_$i) from=[format %.6e $f0] to=[format %.6e $f1]\n"
            append ex [expr {$bit ? "let wd${j}_$i = $vdd - wh${j}_$i\n" : "let wd${j}_$i = wh${j}_$i\n"}]
            append ex "echo \"@@ wd${j}_$i \$&wd${j}_$i\"\n"
        }
    }
    # the bits the slices deliver: every MDAC's bits (its slice's flop outputs) at every measured
    # period's sample instant against the plan's weight w_((m - k) mod 8) of that period
    if {$form ne "top"} {
        set ts [expr {[dict get [filbench::timing $T] p2f] - 1e-9}]
        set h [expr {$vdd/2}]
        foreach m [dict get $plan meas] {
            set tm [format %.6e [expr {$m*$T + $ts}]]
            set wv [lindex [dict get $plan wper] $m]
            append ex "let bm = 0\n"
            for {set k 0} {$k < 8} {incr k} {
                set code [lindex $wv [expr {($m - $k) % 8}]]
                foreach bn [concat [lsearch -all [lrepeat $nb x] x] sg] {
                    set want [expr {$bn eq "sg" ? ($code < 0) : ((abs($code) >> $bn) & 1)}]
                    append ex "meas tran bq find v(${pf}w${k}_$bn) at=$tm\nlet bm = bm + (bq [expr {$want ? "lt" : "gt"}] $h)\n"
                }
            }
            append ex "echo \"@@ bits$m \$&bm\"\n"
            # when slice 0's sign bit settles after the shift (az rises at the period start; the
            # MDAC asks its bits stable 20 ns before p1 rises, sec. 3.1), where it changes
            set prev [lindex [dict get $plan wper] [expr {$m - 1}] [expr {($m - 1) % 8}]]
            set code [lindex $wv [expr {$m % 8}]]
            if {$m > 0 && (($prev < 0) != ($code < 0))} {
                append ex "meas tran tsg when v(${pf}w0_sg)=$h cross=1 from=[format %.6e [expr {$m*$T}]] to=[format %.6e [expr {$m*$T + 100e-9}]]\n"
                append ex "let dsg = tsg - [format %.6e [expr {$m*$T}]]\necho \"@@ tbit$m \$&dsg\"\n"
            }
        }
    }
    if {$form ne "bench"} {
        set h [expr {$vdd/2}]
        append ex "let x_ = v(ext_ack) gt $h\nlet x_n = length(x_)\nlet x_e = x_\[1,x_n-1\] - x_\[0,x_n-2\]\nlet nack = mean(x_e gt 0.5)*(x_n-1)\necho \"@@ nack \$&nack\"\n"
        append ex "let kk = 1\nwhile kk < nack + 0.5\n meas tran ta when v(ext_ack)=$h rise=\$&kk\n echo \"@@A \$&kk \$&ta\"\n let kk = kk + 1\nend\n"
    }
    dict set b extra $ex
    set d [spice::deck [dir $dirname] bench $c $t [filbench::body $b] options [sim_options]]
    return [dict create deck $d block filter label $label kind bench corner $c temp $t vecs $vecs plan $plan mc 0 seed 1 \
        path mem form $form reqs $reqs nloads [llength $loads]]
}

# ---------------------------------------------------------------- the extracted filter top
# The extracted top (blocks/filter/top.tcl pex: C-only, hierarchical) instanced by its ports: the
# bench drives its signal pins, the references, the phases and slot<2:0> (as every bench here),
# the memory's port (ext_clk, ext_rst_n, the requester on ext_req / ext_we / ext_addr, din: form
# top of mem_job) and the supplies; the weight path (the memory with its timer and sequencer,
# wsel, the flops) is inside.  A top whose ports are not those of the memory-path top (ARCH11
# "Top ports"; the ring's load pins wl<b>, ld of the earlier top) fails here by name.
proc ::filter::blk::top_pex_netlist {} {
    if {[info commands ::filter::top::pex] eq ""} { source [file join [util::root] blocks filter top.tcl] }
    set f [::filter::top::dir pex filter_top_pex.spice]
    if {![file exists $f]} { ::filter::top::pex }
    return $f
}
# 1 when the top drawn today is the memory-path top (its port list carries the memory's port)
proc ::filter::blk::top_ready {} {
    if {[info commands ::filter::top::ports] eq ""} { source [file join [util::root] blocks filter top.tcl] }
    return [expr {"ext_clk" in [::filter::top::ports]}]
}
# The deck's net on each port of the extracted top, in the subckt's order.
proc ::filter::blk::top_bench_nets {file cell} {
    set pins [spice::subckt_pins $file $cell]
    if {![llength $pins]} { util::fail "filter top: no .subckt $cell in $file" }
    set nets {}
    foreach p $pins {
        set q [string tolower $p]
        regsub {[<\[](\d+)[>\]]$} $q {\1} q
        switch -regexp -- $q {
            {^vref$} { lappend nets vrefd }
            {^avref$} { lappend nets vrefo }
            {^(vin|ibias|vcm|out|sin|s[0-7]|p1|p2|rst|az|amp|slot[0-2]|ext_clk|ext_rst_n|ext_req|ext_we|ext_addr[0-3]|ext_ack|ext_busy|din[0-7]|dout[0-7]|vdd|vss|vneg)$} { lappend nets $q }
            {^(clk|rst_n|vboost)$} { lappend nets $q }
            default { util::fail "filter top: port $p has no bench net: the extracted top is not the memory-path top (ARCH11 \"Top ports\")" }
        }
    }
    return $nets
}

# The memory path's own figures of a finished deck: the weight outputs' worst departure from
# their rails while held (V), and (sequencer forms) every write request acknowledged in its slot
# (before the next request).  Returns dict ok droop acks why.
proc ::filter::blk::mem_figures {j} {
    set f [dict create ok 0 droop NA acks - why ""]
    if {[dict get $j rc] != 0} { dict set f why "no run"; return $f }
    set fg [dict get $j figures]
    set d ""
    dict for {k v} $fg {
        if {![string match wd* $k]} continue
        if {![string is double -strict $v]} { set d NA; break }
        if {$d eq "" || $v > $d} { set d $v }
    }
    dict set f droop [expr {$d eq "" ? "NA" : $d}]
    # bits delivered wrong (summed over the measured periods)
    set nbad 0; set nper 0
    dict for {k v} $fg {
        if {![string match bits* $k]} continue
        incr nper
        if {![string is double -strict $v]} { set nbad NA; break }
        incr nbad [expr {int(round($v))}]
    }
    dict set f bits [expr {$nper ? $nbad : "-"}]
    # the latest settling of slice 0's sign bit after the shift (s)
    set tb ""
    dict for {k v} $fg { if {[string match tbit* $k] && [string is double -strict $v] && ($tb eq "" || $v > $tb)} { set tb $v } }
    dict set f tbit [expr {$tb eq "" ? "-" : $tb}]
    dict set f nper $nper
    # (the extracted top's weight outputs are not probed: its hold figure is not measured)
    set ok [expr {[dict get $j form] eq "top" || ($d ne "" && $d ne "NA" && $nbad eq "0" && $nper > 0)}]
    if {[dict get $j form] eq "top"} { dict set f droop - }
    if {$nbad ne "0" && $nper > 0} { dict set f why "$nbad bits delivered wrong to the MDACs over $nper measured periods" }
    if {[dict get $j form] ne "bench"} {
        set acks {}
        foreach line [split [dict get $j log] \n] {
            if {[regexp {^@@A (\S+) (\S+)} $line -> k t] && [string is double -strict $t]} { lappend acks $t }
        }
        set reqs [dict get $j reqs]
        set aok [expr {[llength $acks] == [llength $reqs]}]
        set i 0
        foreach q $reqs {
            set tq [lindex $q 3]
            set tn [expr {$i + 1 < [llength $reqs] ? [lindex $reqs $i+1 3] : 1e9}]
            set a [lindex $acks $i]
            if {$a eq "" || $a <= $tq || $a >= $tn} { set aok 0; dict set f why "write request $i (row [lindex $q 1]) not acknowledged in its slot"; break }
            incr i
        }
        if {[llength $acks] != [llength $reqs]} { dict set f why "[llength $acks] acknowledgements for [llength $reqs] write requests" }
        dict set f acks "[llength $acks]/[llength $reqs]"
        set ok [expr {$ok && $aok}]
    }
    dict set f ok $ok
    return $f
}

# Figures of a finished deck: dict ok w (filbench::weights) n (filbench::nulls, or {}).  A deck
# of the null part alone (no weight vectors) takes the common gain G of the job dict's gref (the
# weight deck at the same point and netlist in the same run); w is then {ok 1 G G rows {}}.
proc ::filter::blk::figures {j} {
    set b [bench_params]
    set vecs [lmap v [dict get $j vecs] {lindex $v 1}]
    if {[dict get $j rc] != 0} { return [dict create ok 0] }
    if {![llength $vecs]} {
        if {![dict exists $j gref] || ![string is double -strict [dict get $j gref]]} { return [dict create ok 0] }
        set w [dict create ok 1 G [dict get $j gref] rows {} maxerr 0]
    } else {
        set w [filbench::weights [dict get $j figures] [dict get $j plan] $vecs]
    }
    if {![dict get $w ok]} { return [dict create ok 0] }
    set n {}
    if {[llength [dict get $j plan null]]} {
        set n [filbench::nulls [dict get $j figures] [dict get $j plan] [dict get $w G] [expr {[dict get $b hi] - [dict get $b mid]}]]
        if {![dict get $n ok]} { return [dict create ok 0] }
    }
    return [dict create ok 1 w $w n $n]
}

# ---------------------------------------------------------------- sim
# The decks of a point: list of {vectors eq imp}.  Every point: Hadamard row 5 and the null part
# (two impulses per vector, through two MDACs).  At tt, 27 C on the
# schematic also the arbitrary vectors (short: one; full: four) and, in the full form, the
# other seven Hadamard rows.
proc ::filter::blk::deck_sets {short source c t} {
    set eq [null_code]
    # CI time: the short form's Hadamard row has one impulse (its 8 responses: 39 periods against
    # 48), the full form's two (the common gain then not set by one slot's sample)
    set imp [expr {$short ? 1 : 2}]
    set h5 [lsearch -inline -index 0 [vectors 0 hadamard] H5]
    set sets [list [list [list $h5] $eq $imp]]
    if {$source ne "schematic" || $c ne "tt" || $t != 27} { return $sets }
    # CI time (each deck is 4-15 min of one core): the short form's decks are Hadamard row 5 with
    # the nulls only; the arbitrary vectors, the Monte Carlo and the extracted ss/ff points are
    # the full form's (`make run`)
    if {$short} { return $sets }
    set a [vectors $short arbitrary]
    # the first arbitrary vector alone, one impulse (the short form's deck), then the rest two per deck
    lappend sets [list [lrange $a 0 0] 0 1]
    if {$short} { return $sets }
    # the other seven rows and three vectors in three decks (the decks run in parallel)
    set rest [concat [lsearch -all -inline -not -index 0 [vectors 0 hadamard] H5] [lrange $a 1 end]]
    foreach {i0 i1} {0 3 4 7 8 9} { lappend sets [list [lrange $rest $i0 $i1] 0 2] }
    return $sets
}

# The points the decks run at on a netlist: the table's points of tap.null_depth (narrowed by
# --corner/--temp); the short form's extracted decks at tt only.
proc ::filter::blk::sim_points {opts source short} {
    set pts [points tap.null_depth $opts $source]
    set whole [expr {![dict exists $opts corner] && ![dict exists $opts temp]}]
    if {$short && $source eq "pex" && $whole} { set pts [lsearch -all -inline -index 0 $pts tt] }
    return $pts
}

# The points the short form measures by design (lib/datasheet: a short-form table marks the
# others `full only`), from the procs the decks are chosen by: every deck records the Hadamard
# row and the nulls at its point; tap.weight_rand where a short-form deck holds an arbitrary
# vector; tap.mc_null_depth when the short form has Monte Carlo seeds; "all" for the rest (the
# fault, the top's layout rows).
proc ::filter::blk::short_plan {id source} {
    switch -- $id {
        tap.nulls - tap.null_depth - tap.weight_err { return [sim_points {} $source 1] }
        tap.weight_compare {
            return [expr {$source eq "schematic" && {tt 27} in [sim_points {} $source 1] ? {{tt 27}} : {}}]
        }
        tap.weight_rand {
            if {$source ne "schematic"} { return {} }
            set out {}
            foreach pt [sim_points {} $source 1] {
                foreach set [deck_sets 1 $source {*}$pt] {
                    if {[lsearch -not -glob [lmap v [lindex $set 0] {lindex $v 0}] H*] >= 0} { lappend out $pt; break }
                }
            }
            return $out
        }
        tap.mc_null_depth {
            set r [spec::row tap.mc_null_depth]
            return [expr {$source eq "schematic" && [llength [mc_seeds 1]] ? [list [list [dict get $r corners] [dict get $r temps]]] : {}}]
        }
    }
    return all
}

# The memory-path decks of a point (mem_job): list of {vectors eq imp form digital}.  Full form:
# on the schematic at tt, ss and ff, Hadamard row 5 with the null part, the memory's refresh timer
# and XSPICE sequencer in the loop (form seq), wsel and the flops at transistor level (digital
# cells): about 9 hours of one loaded core each (hand analysis sec. 5.1), so the arbitrary vectors
# and the other Hadamard rows stay on ideal weight sources.  Extracted: the filter top, when it
# holds the memory path.  Short form (CI): mem_short.
proc ::filter::blk::mem_sets {short source c t} {
    set eq [null_code]
    set h5 [lsearch -inline -index 0 [vectors 0 hadamard] H5]
    if {$source eq "pex"} {
        # the extracted filter top with the memory inside (full form, when the top is drawn so).
        # Measured: its operating point took 35 min and its first 61 ns 12 min of a loaded core,
        # so a 56-period deck would run for days (hand analysis sec. 5.1): it runs only when asked
        # (ODDTAP_FILTER_TOP=1 bin/oddtap sim filter --source pex), not in make run
        if {$short} { return {} }
        if {![info exists ::env(ODDTAP_FILTER_TOP)] || $::env(ODDTAP_FILTER_TOP) ne "1"} {
            util::progress filter "sim" "no extracted-top deck at $c ${t}C (days per corner; ODDTAP_FILTER_TOP=1 runs it)"
            return {}
        }
        if {![top_ready]} { util::fail "filter: the filter top drawn today does not hold the memory path (no extracted-top deck)" }
        return [list [list [list $h5] $eq 2 top -]]
    }
    if {$short} { return [mem_short $c $t] }
    # the kit cells at transistor level with the timer and the sequencer in the loop: about 10 h
    # of one core per deck (hand analysis sec. 5.1), so only when asked
    if {[kitcells_form]} { return [list [list [list $h5] $eq 2 seq cells]] }
    # make run's form: bench control (the writes through the write port, refresh cycles of the
    # 20 us period), wsel and the flops on the kit cells' XSPICE models; H5 (one impulse) + the
    # null part, about 1.5 h of one core per deck
    return [list [list [list $h5] $eq 1 bench xspice]]
}

# ODDTAP_FILTER_KITCELLS=1: the memory-path decks of the full form (and its fault) with wsel's and
# the flops' kit cells at transistor level and the memory's timer and XSPICE sequencer in the loop
proc ::filter::blk::kitcells_form {} {
    return [expr {[info exists ::env(ODDTAP_FILTER_KITCELLS)] && $::env(ODDTAP_FILTER_KITCELLS) eq "1"}]
}

# The CI form's memory-path deck: one deck, added at tt 27 C on the schematic beside that point's
# ideal-weight deck.  What a deck costs (measured on the tt deck, the machine shared, 2 us pieces;
# hand analysis sec. 5): the filter alone 12 s per period; with the 9 x 8 memory core about 30 s;
# with the core, wsel and the 72 flops at transistor level about 100 s (18 500 equations: the kit
# cells' 3 100 transistors, 19 ms per Newton iteration against 1.4 ms); each write or refresh
# cycle of the memory (100 ps edges on femtoamp nodes at the filter's tolerances) about as much
# again.  So the CI form keeps the memory core at transistor level with its control as bench
# sources (the writes through the write port, refresh cycles of a 20 us period), runs wsel's gate
# netlist and the slices' flops on bench models of their kit cells (lib/orfs xspice_cells: the
# same netlist and slice subckt, the cells' function and input capacitance), and measures the
# null part alone (the equal code written into the memory, 17 periods): its H(0) takes the
# common gain of the ideal-weight deck at the same point, and the bits every MDAC receives are
# checked period by period.  The full form (mem_sets) measures the weights and the nulls through
# the memory with the kit cells at transistor level and the timer and sequencer in the loop.
proc ::filter::blk::mem_short {c t} {
    if {$c ne "tt" || $t != 27} { return {} }
    return [list [list {} [null_code] 1 bench xspice]]
}

proc ::filter::blk::sim {opts} {
    set source [dict get $opts source]
    set whole [expr {![dict exists $opts corner] && ![dict exists $opts temp]}]
    set jobs [sim_jobs $opts]
    # the benches' rows only: the top's layout figures (lay.*, top.*: blocks/filter/top.tcl) stay
    if {$whole} { spec::clear filter $source tap.* }
    set t0 [clock seconds]
    set res [run_cached $jobs [dict get $opts jobs]]
    util::progress filter "sim" "[llength $jobs] decks in [expr {[clock seconds] - $t0}] s"
    record $res $source
}

# The CI's early start (tests/prefetch_filter.tcl, started in the background by tests/run.tcl,
# niced): the short form's schematic decks (the memory path's first, then the ideal-weight decks
# and the fault's) run into run_cached's store while the earlier stages leave a core idle; t_76's
# own steps then reuse every deck whose text and netlists are still the same, and run the rest.
# Records nothing.
# opts: jobs; short (default 1); mem_only (default 0: the memory path's decks and, in the full
# form, the fault's through the memory, whose folders no short-form deck shares).
proc ::filter::blk::prefetch {opts} {
    dict set opts source schematic
    if {![dict exists $opts short]} { dict set opts short 1 }
    set short [dict get $opts short]
    # (a deck's text is written when its job is made: mem_only makes no other job, so that no
    # deck of the other form is rewritten under a run that reads it)
    set mo [expr {[dict exists $opts mem_only] && [dict get $opts mem_only]}]
    set jobs [sim_jobs $opts $mo]
    if {!$mo || !$short} { lappend jobs [fault_job $short] }
    set t0 [clock seconds]
    set res [run_cached $jobs [dict get $opts jobs]]
    set bad [llength [lsearch -all -not -exact [lmap j $res {dict get $j rc}] 0]]
    util::progress filter "prefetch" "[llength $jobs] decks in [expr {[clock seconds] - $t0}] s, $bad failed"
    return $bad
}

# The decks of a sim run (the memory path's first: the longest, the runner starts them first).
proc ::filter::blk::sim_jobs {opts {mem_only 0}} {
    set source [dict get $opts source]
    set short [dict get $opts short]
    set whole [expr {![dict exists $opts corner] && ![dict exists $opts temp]}]
    set cell [netlist $source]
    set jobs {}
    set pts [sim_points $opts $source $short]
    # the memory path's decks first (the longest: the runner starts them first)
    foreach pt $pts {
        lassign $pt c t
        set i 0
        foreach set [mem_sets $short $source $c $t] {
            lassign $set vecs eq imp form digital
            set what [expr {[llength $vecs] ? "[join [lmap v $vecs {lindex $v 0}] ,][expr {$eq ? " + nulls" : ""}]" : "nulls"}]
            if {$form eq "top"} {
                lappend jobs [mem_job [top_pex_netlist] $c $t $vecs $eq "extracted filter top $c ${t}C (memory, timer and sequencer inside): $what" \
                    sim_top_pex/${c}_${t}_$i top $imp schematic filter_top]
            } else {
                lappend jobs [mem_job [netlist_mem $source "" $digital] $c $t $vecs $eq \
                    "$source $c ${t}C through the memory (control $form, wsel and flops $digital): $what" \
                    sim_mem_$source/${c}_${t}_${form}_${digital}_[expr {[llength $vecs] ? [join [lmap v $vecs {lindex $v 0}] _] : "nulls"}]_imp${imp}_$i $form $imp]
            }
            incr i
        }
    }
    if {$mem_only} { return $jobs }
    foreach pt $pts {
        lassign $pt c t
        set i 0
        foreach set [deck_sets $short $source $c $t] {
            lassign $set vecs eq imp
            lappend jobs [bench_job $cell $c $t $vecs $eq \
                "$source $c ${t}C: [join [lmap v $vecs {lindex $v 0}] ,][expr {$eq ? " + nulls" : ""}]" sim_$source/${c}_${t}_$i bench 0 1 $imp]
            incr i
        }
    }
    if {$whole && $source eq "schematic" && [llength [mc_seeds $short]]} {
        set r [spec::row tap.mc_null_depth]
        lassign [lindex [deck_sets $short mc - -] 0] vecs eq imp
        foreach seed [mc_seeds $short] {
            lappend jobs [bench_job $cell [dict get $r corners] [dict get $r temps] $vecs $eq \
                "monte carlo seed $seed: H5 + nulls" mc/seed$seed bench 1 $seed $imp]
        }
    }
    return $jobs
}

# the Monte Carlo seeds of a form (CI time: none in the short form, the full form's `make run`)
proc ::filter::blk::mc_seeds {short} {
    set n [expr {$short ? 0 : 2}]
    set s {}
    for {set i 1} {$i <= $n} {incr i} { lappend s $i }
    return $s
}

# The text a deck's result depends on: the deck and every file it includes (the composed filter
# and the blocks' netlists), recursively; the model library is the kit's.
proc ::filter::blk::signature {f {depth 0}} {
    if {![file exists $f]} { return "missing $f" }
    set txt [util::slurp $f]
    set o $txt
    if {$depth < 4} {
        foreach {- inc} [regexp -all -inline -line -nocase {^\.include\s+(\S+)} $txt] { append o "\n== $inc\n[signature $inc [expr {$depth + 1}]]" }
    }
    return $o
}

# Run the decks, reusing a deck's earlier result when the deck and every netlist it includes are
# the same as for the run that produced it (the CI's background start, tests/prefetch_filter.tcl;
# a full form's decks that the short form shares, the Monte Carlo's and the extracted ones).  A
# deck is reused only after a clean run (rc 0).
proc ::filter::blk::run_cached {jobs njobs} {
    set todo {}; set done {}
    foreach j $jobs {
        set d [dict get $j deck]
        set ran $d.ran; set log [file rootname $d].log
        if {[file exists $ran] && [file exists $log] && [util::slurp $ran] eq [signature $d]} {
            set txt [util::slurp $log]
            dict set j rc 0; dict set j log $txt; dict set j figures [spice::parse $txt]; dict set j cached 1
            util::progress filter "sim reused" [dict get $j label] "(same deck as $log)"
            lappend done $j
        } else {
            file delete -force $ran
            lappend todo $j
        }
    }
    foreach j [spice::run $todo $njobs] {
        if {[dict get $j rc] == 0} { util::spit [dict get $j deck].ran [signature [dict get $j deck]] }
        lappend done $j
    }
    return $done
}

# Record the figures of the finished decks; write the per-run tables.  Two weight paths: mem (the
# weights written into the memory and carried by wsel and the slices' flops, mem_job) and ideal
# (bench sources on the MDAC bits, bench_job).  A row holds, at each point, the memory path's
# figure where a memory-path deck measured it, else the ideal path's (the short form runs the
# memory path at tt on the schematic only: paths_SOURCE.tsv says which path each recorded figure
# came from); the ideal path's figures beside a memory-path figure are kept as information
# (ideal_SOURCE.tsv, a section of the datasheet).
proc ::filter::blk::record {res source} {
    set b [bench_params]
    set fs [expr {(1 << [dict get $b bits]) - 1}]
    set nulls ""; set wts ""; set mc ""; set times ""; set gains ""; set mems ""
    set mcd {}
    # the common gain of each point's first weight deck (a deck of the null part alone takes it)
    set gref [dict create]
    foreach j $res {
        if {[dict get $j mc] || ![llength [dict get $j vecs]]} continue
        set key [list [dict get $j corner] [dict get $j temp]]
        if {[dict exists $gref $key]} continue
        set f [figures $j]
        if {[dict get $f ok]} { dict set gref $key [dict get $f w G] }
    }
    # per point and path: worst Hadamard error, worst arbitrary error, nulls
    set pt [dict create]
    foreach j $res {
        set c [dict get $j corner]; set t [dict get $j temp]
        set path [expr {[dict exists $j path] ? [dict get $j path] : "ideal"}]
        if {![llength [dict get $j vecs]] && [dict exists $gref [list $c $t]]} { dict set j gref [dict get $gref [list $c $t]] }
        append times "[dict get $j label]\t[dict get $j plan np]\t[sim_seconds $j]\n"
        if {[dict get $j rc] != 0} { util::progress filter "sim FAILED" [dict get $j label] "see [file rootname [dict get $j deck]].log" }
        set f [figures $j]
        if {[dict get $j mc]} {
            if {[dict get $f ok]} {
                lappend mcd [format %.2f [dict get $f n depth]]
                append mc "[dict get $j seed]\t[format %.2f [dict get $f n depth]]\t[format %.3f [dict get $f w maxerr]]\t[join [lmap x [dict get $f n depths] {format %.2f $x}] { }]\n"
            } else {
                lappend mcd NA
                append mc "[dict get $j seed]\tNA\tNA\tNA\n"
            }
            continue
        }
        set key [list $c $t $path]
        if {![dict exists $pt $key]} { dict set pt $key [dict create had {} arb {} null {} bad 0] }
        if {$path eq "mem"} {
            # the memory's own figures: its weight outputs held, its write requests served
            set mf [mem_figures $j]
            set dr [dict get $mf droop]
            append mems "$source\t$c\t$t\t[dict get $j label]\t[dict get $j form]\t[dict get $j nloads]\t[expr {[string is double -strict $dr] ? [format %.1f [expr {$dr*1e3}]] : $dr}]\t[dict get $mf bits] of [expr {72*[dict get $mf nper]}]\t[expr {[string is double -strict [dict get $mf tbit]] ? [format %.2f [expr {[dict get $mf tbit]*1e9}]] : "-"}]\t[dict get $mf acks]\t[expr {[dict get $mf ok] ? "ok" : "FAILED: [dict get $mf why]"}]\n"
            if {![dict get $mf ok]} {
                util::progress filter "sim memory path FAILED" [dict get $j label] [dict get $mf why]
                dict set pt $key bad 1
                continue
            }
        }
        if {![dict get $f ok]} { dict set pt $key bad 1; continue }
        set vecs [dict get $j vecs]
        foreach r [dict get $f w rows] {
            lassign $r v s jj w m e
            set name [lindex $vecs $v 0]
            set kind [expr {[string match H* $name] ? "hadamard" : "arbitrary"}]
            set k [expr {$kind eq "hadamard" ? "had" : "arb"}]
            dict set pt $key $k [concat [dict get $pt $key $k] [list [expr {abs($e)}]]]
            append wts "$source\t$c\t$t\t$kind\t$name\t$s\t$jj\t$w\t[format %.3f $m]\t[format %.3f $e]\t$path\n"
        }
        if {[llength $vecs]} { append gains "$source\t$c\t$t\t[dict get $j label]\t[format %.5g [expr {[dict get $f w G]*1e3}]]\t[format %.5g [expr {[hand_gain]*1e3}]]\n" }
        if {[llength [dict get $f n]]} {
            dict set pt $key null [dict get $f n]
            foreach tn [filbench::tones] d [dict get $f n depths] {
                append nulls "$source\t$c\t$t\t[format %.4f [expr {[lindex $tn 1]/8.0}]]\t[format %.2f $d]\t$path\n"
            }
            util::spit [dir y_null_${source}_${c}_${t}_$path.txt] "[join [dict get $f n y] \n]\n"
        }
    }
    # the figure of a kind (had, arb, null) at a point: the memory path's where it measured that
    # kind (or failed), else the ideal path's.  Returns {path x} (x: the point's dict) or {}.
    set pick {apply {{pt c t k} {
        foreach path {mem ideal} {
            set key [list $c $t $path]
            if {![dict exists $pt $key]} continue
            set x [dict get $pt $key]
            if {[dict get $x bad] || [llength [dict get $x $k]]} { return [list $path $x] }
        }
        return {}
    }}}
    set pts [lsort -unique [lmap k [dict keys $pt] {lrange $k 0 1}]]
    set paths ""; set ideal ""
    foreach ct $pts {
        lassign $ct c t
        set pn [{*}$pick $pt $c $t null]
        if {![llength $pn]} { set pn [list [lindex [{*}$pick $pt $c $t had] 0] [dict create bad 1 null {}]] }
        lassign $pn np x
        if {[dict get $x bad] || ![llength [dict get $x null]]} {
            spec::record filter tap.null_depth $c $t $source NA
            spec::record filter tap.nulls $c $t $source NA
        } else {
            spec::record filter tap.null_depth $c $t $source [format %.2f [dict get $x null depth]]
            # a null is present when every k f_s/8 bin is at least 20 dB below the DC response
            spec::record filter tap.nulls $c $t $source [expr {[dict get $x null depth] >= 20 ? "present" : "absent"}]
        }
        append paths "tap.null_depth\t$c\t$t\t$source\t$np\ntap.nulls\t$c\t$t\t$source\t$np\n"
        lassign [{*}$pick $pt $c $t had] hp x
        if {$hp ne ""} {
            set h [dict get $x had]
            set hv [expr {[dict get $x bad] || ![llength $h] ? "NA" : [format %.3f [tcl::mathfunc::max {*}$h]]}]
            spec::record filter tap.weight_err $c $t $source $hv
            append paths "tap.weight_err\t$c\t$t\t$source\t$hp\n"
            if {$source eq "schematic" && $c eq "tt" && $t == 27} {
                # the reference's figure is a percentage of full scale
                spec::record filter tap.weight_compare tt 27 schematic [expr {$hv eq "NA" ? "NA" : [format %.3f [expr {100.0*$hv/$fs}]]}]
                append paths "tap.weight_compare\ttt\t27\tschematic\t$hp\n"
            }
        }
        lassign [{*}$pick $pt $c $t arb] ap x
        if {$source eq "schematic" && $ap ne ""} {
            set a [dict get $x arb]
            spec::record filter tap.weight_rand $c $t $source [expr {[dict get $x bad] || ![llength $a] ? "NA" : [format %.3f [tcl::mathfunc::max {*}$a]]}]
            append paths "tap.weight_rand\t$c\t$t\t$source\t$ap\n"
        }
        # the ideal path's figures where the memory path holds the row (information)
        if {[dict exists $pt [list $c $t mem]] && [dict exists $pt [list $c $t ideal]]} {
            set x [dict get $pt [list $c $t ideal]]
            set h [dict get $x had]; set n [dict get $x null]
            append ideal "$source\t$c\t$t\t[expr {[llength $h] && ![dict get $x bad] ? [format %.3f [tcl::mathfunc::max {*}$h]] : "-"}]\t[expr {[llength $n] && ![dict get $x bad] ? [format %.2f [dict get $n depth]] : "-"}]\n"
        }
    }
    set hdr "source\tcorner\ttemp\tkind\tvector\tslot\tj\tideal_LSB\tmeasured_LSB\terr_LSB\tpath\n"
    foreach {f txt h} [list nulls_$source.tsv $nulls "source\tcorner\ttemp\tf_over_fs\tdepth_dB\tpath\n" \
            weights_$source.tsv $wts $hdr \
            gain_$source.tsv $gains "source\tcorner\ttemp\tdeck\tG_mV_per_LSB\thand_mV_per_LSB\n" \
            mempath_$source.tsv $mems "source\tcorner\ttemp\tdeck\tcontrol\tloads\tworst_hold_departure_mV\tbits_wrong\tbit_settle_ns\twrites_acknowledged\tverdict\n" \
            paths_$source.tsv $paths "row\tcorner\ttemp\tsource\tpath\n" \
            ideal_$source.tsv $ideal "source\tcorner\ttemp\tweight_err_LSB\tnull_depth_dB\n"] {
        # (the memory path's, the paths' and the ideal-beside-memory tables go when a run has none)
        if {$txt ne ""} { util::spit [dir $f] "$h$txt" } elseif {[regexp {^(mempath|paths|ideal)_} $f]} { file delete [dir $f] }
    }
    util::spit [dir simtimes_$source.tsv] "deck\tperiods\tseconds\n$times"
    if {[llength $mcd]} {
        util::spit [dir mc.tsv] "seed\tnull_depth_dB\tweight_err_LSB\tdepths_dB\n$mc"
        set r [spec::row tap.mc_null_depth]
        set ok [expr {[lsearch $mcd NA] < 0}]
        spec::record filter tap.mc_null_depth [dict get $r corners] [dict get $r temps] schematic \
            [expr {$ok ? [tcl::mathfunc::min {*}$mcd] : "NA"}]
    }
}

# The wall time of a finished deck, from its log (ngspice prints "Total elapsed time").
proc ::filter::blk::sim_seconds {j} {
    if {[regexp {Total elapsed time \(seconds\) =\s*([0-9.]+)} [dict get $j log] -> s]} { return $s }
    if {[regexp {Total analysis time \(seconds\) =\s*([0-9.]+)} [dict get $j log] -> s]} { return $s }
    return NA
}

# Hand: output step per LSB of weight for the impulse (V_hi - mid) through the delay line's gain
# (sec. 7 D6, g at the top of the range) and C_u,eff / C_f.
proc ::filter::blk::hand_gain {} {
    set b [bench_params]
    set g [dict get [delayline::blk::sizes hand] ghi]
    return [expr {[dict get $b cue]/[dict get $b cf]*$g*([dict get $b hi] - [dict get $b mid])}]
}

# ---------------------------------------------------------------- pex
# The blocks' extracted netlists (each block's own layout and extraction); then `oddtap pex`
# runs the benches on the filter composed from them.
proc ::filter::blk::pex {opts} {
    util::progress filter pex "the blocks' extracted netlists"
    parts pex
    set f [netlist pex]
    if {[top_drawn]} {
        need_top
        ::filter::top::pex $opts
    } else {
        util::progress filter pex "the top is not drawn (oddtap layout filter): its C extraction skipped"
    }
    return $f
}

# ---------------------------------------------------------------- the filter top (blocks/filter/top.tcl)
proc ::filter::blk::need_top {} {
    if {[info commands ::filter::top::layout] eq ""} { uplevel #0 [list source [file join [util::root] blocks filter top.tcl]] }
}
proc ::filter::blk::top_drawn {} { return [file exists [util::build filter top layout filter_top.mag]] }

# layout: the top, then the kit's fill over it (the finished tile, what drc checks)
proc ::filter::blk::layout {opts} {
    need_top
    set a [::filter::top::layout $opts]
    set r [::filter::top::fill $opts]
    return [dict create area $a density [dict get $r ok]]
}
proc ::filter::blk::drc {opts} {
    need_top
    set r [::filter::top::drc $opts]
    set f [util::build filter top layout density.txt]
    if {[file exists $f]} { puts -nonewline [util::slurp $f] }
    return $r
}
proc ::filter::blk::lvs {opts} {
    need_top
    return [::filter::top::lvs $opts]
}

# ---------------------------------------------------------------- views
# The top's behavioural Verilog (blocks/filter/views.tcl) in build/filter/views/filter_top.v; its
# ports against ARCH11.md's, the top's LEF (when drawn; copied beside it) and the top's composed
# schematic; compiled with Icarus; its own vectors:
#   1. Hadamard row 5 written through the memory port (9 rows), read back through dout; the
#      bench's weight plan (blocks/filter/bench.tcl) driven for 33 periods with ext_clk running (the
#      rows outlive the retention time only by the timer's refresh); measured as the bench does
#      (filbench::weights): every period known, common gain = the hand G (F6 with the amplifier's
#      A), weights exact (< 1e-6 LSB)
#   2. the equal-tap null part: the nulls at least the table's tap.null_depth
#   3. the same load with ext_clk stopped after it: the weights must be lost after the retention
#      time (the memory is the only store; the slices' flops are a pipeline fed from it)
proc ::filter::blk::views {opts} {
    if {[info commands ::filter::views::verilog] eq ""} { source [file join [util::root] blocks filter views.tcl] }
    need_top
    set d [dir views]
    file mkdir $d
    set p [::filter::views::params]
    set v [::filter::views::verilog [file join $d filter_top.v] $p]
    set pc [::filter::views::check_ports $v]
    set ok [dict get $pc ok]
    set rep [dict get $pc report]
    if {[dict get $pc lef] ne ""} { file copy -force [dict get $pc lef] [file join $d filter_top.lef] }
    if {[dict get $pc sch_same] eq "0"} { set ok 0 }
    lassign [util::run [list iverilog -g2012 -o [file join $d filter_top.vvp] $v]] c l
    if {$c != 0} { set ok 0; append rep "iverilog: $l\n" }
    set gh [::filter::views::g_hand $p]
    set lo [dict get $p lo]; set mid [dict get $p mid]; set hi [dict get $p hi]
    set w [lindex [lsearch -inline -index 0 [vectors 0 hadamard] H5] 1]
    set pl [::filter::views::plan_at $w 2 7 $lo $mid $hi]
    set x [::filter::views::inputs $pl]
    set r [::filter::views::run $p $v $w $x 1.0 [file join $d vectors] h5]
    set m [expr {[dict get $r ok] ? [::filter::views::measure $r $pl $w] : [dict create ok 0 known 0]}]
    set v1 [expr {[dict get $m ok] && [dict get $m known] && abs([dict get $m w G]/$gh - 1) < 1e-6 && [dict get $m w maxerr] < 1e-6}]
    append rep "verilog vectors 1 (H5 through the memory port, read back, [dict get $pl np] periods with refresh): [expr {$v1 ? "pass" : "FAIL"}]"
    if {[dict get $m ok]} { append rep [format ": G %.5g mV per LSB (hand %.5g), largest weight error %.2g LSB, every period known: %s" [expr {[dict get $m w G]*1e3}] [expr {$gh*1e3}] [dict get $m w maxerr] [expr {[dict get $m known] ? "yes" : "no"}]] }
    append rep [expr {[dict get $r errs] ni {0 NA} ? " (port errors: [dict get $r errs])" : ""}]\n
    set eq [null_code]
    set pn [filbench::plan {} $eq $lo $mid $hi]
    set rn [::filter::views::run $p $v [lrepeat 8 $eq] [::filter::views::inputs $pn] 1.0 [file join $d vectors] nulls]
    set v2 0
    if {[dict get $rn ok]} {
        set figs [dict create]
        foreach n [dict get $pn null] { dict set figs y$n [dict get $rn y $n] }
        set nn [filbench::nulls $figs $pn $gh [expr {$hi - $mid}]]
        set v2 [expr {[dict get $nn ok] && [dict get $nn depth] >= [spec::limit tap.null_depth]}]
        append rep "verilog vectors 2 (equal taps $eq, tones at f_s/8 .. f_s/2): [expr {$v2 ? "pass" : "FAIL"}]: smallest null depth [format %.1f [dict get $nn depth]] dB (limit [spec::limit tap.null_depth] dB)\n"
    } else { append rep "verilog vectors 2 (nulls): FAIL: the run did not finish\n" }
    set r3 [::filter::views::run $p $v $w $x 1.0 [file join $d vectors] noclk 1]
    set kn [lmap n [dict get $pl meas] {expr {[dict exists $r3 known $n] ? [dict get $r3 known $n] : 0}}]
    set v3 [expr {[lsearch $kn 0] >= 0 && [lsearch $kn 1] >= 0}]
    append rep "verilog vectors 3 (the same load, ext_clk stopped: weights lost after [dict get $p RETENTION_NS] ns without refresh): [expr {$v3 ? "pass" : "FAIL"}]: [llength [lsearch -all $kn 0]] of [llength $kn] measured periods unknown\n"
    if {!($v1 && $v2 && $v3)} { set ok 0 }
    util::spit [file join $d report.txt] $rep
    # views.lef_verilog: the model with the LEF of the top (present only when both exist and agree)
    if {[dict get $pc lef] ne ""} {
        spec::record filter views.lef_verilog - - layout [expr {$ok ? "present" : "missing"}]
    }
    return [dict create ok $ok report $rep]
}

# ---------------------------------------------------------------- faults
# tap.fault_half_msb: MDAC 0's MSB unit capacitors at half capacitance (the MDAC block's fault
# hook); the Hadamard weight bench at tt, 27 C must fail the weight check (tap.weight_err).
# The full form runs it through the memory (netlist_mem with the fault copy in slice 0, its weights
# written into the memory through the write port and refreshed, bench-source control; wsel and the
# flops at transistor level); the short form (CI, --short) on the ideal weight sources.
# The half-MSB fault's deck: short form on ideal weight sources, full form through the memory.
proc ::filter::blk::fault_job {short} {
    set r [spec::row tap.fault_half_msb]
    set c [dict get $r corners]; set t [dict get $r temps]
    # the plan puts the two impulses of the vector into two neighbouring slots, one of them slot 0:
    # MDAC 0 (the faulted one) is measured beside a good one
    set vecs [vectors 1 hadamard]
    if {$short} {
        set j [bench_job [netlist schematic half_msb] $c $t $vecs 0 "fault half_msb in MDAC 0 ([lindex $vecs 0 0])" faults/half_msb bench]
    } else {
        set dg [expr {[kitcells_form] ? "cells" : "xspice"}]
        set j [mem_job [netlist_mem schematic half_msb $dg] $c $t $vecs 0 "fault half_msb in MDAC 0 ([lindex $vecs 0 0], through the memory, wsel and flops $dg)" faults/half_msb_mem_$dg bench]
    }
    if {[lsearch -index 1 [dict get $j plan resp] 0] < 0} { util::fail "filter fault bench: no impulse into slot 0 (the faulted MDAC)" }
    return $j
}

proc ::filter::blk::faults {opts} {
    set short [expr {[dict exists $opts short] && [dict get $opts short]}]
    set r [spec::row tap.fault_half_msb]
    set c [dict get $r corners]; set t [dict get $r temps]
    set j [fault_job $short]
    set path [expr {[dict exists $j path] && [dict get $j path] eq "mem" ? "weights through the memory" : "ideal weight sources"}]
    set j [lindex [run_cached [list $j] [dict get $opts jobs]] 0]
    set f [figures $j]
    if {[dict exists $j path] && [dict get $j path] eq "mem"} {
        set mf [mem_figures $j]
        if {![dict get $mf ok]} { set f [dict create ok 0] }
    }
    set lim [spec::limit tap.weight_err]
    if {![dict get $f ok]} {
        set seen "no data"; set verdict NA
    } else {
        set e [dict get $f w maxerr]
        set verdict [expr {$e > $lim ? "fail" : "pass"}]
        set seen "largest weight error [format %.2f $e] LSB (limit $lim): weight check $verdict"
    }
    spec::record filter tap.fault_half_msb $c $t schematic $verdict
    set caught [expr {$verdict eq "fail" ? "yes" : "no"}]
    set rows [list [list "MSB unit capacitors at half capacitance in MDAC 0 ($path)" "spec tap.weight_err" $seen $caught]]
    set o "fault\texpected catcher\tseen\tcaught\n"
    foreach x $rows { append o "[join $x \t]\n" }
    util::spit [dir faults.tsv] $o
    # the top's planted layout faults (mis-sized device, short, open, spacing cut), when drawn
    if {[top_drawn]} {
        need_top
        foreach x [::filter::top::faults $opts] {
            lassign $x name exp seen caught
            lappend rows [list "top: $name" $exp $seen $caught]
        }
    } else {
        util::progress filter faults "the top is not drawn (oddtap layout filter): its layout faults skipped"
    }
    return $rows
}

# ---------------------------------------------------------------- hand figures, notes
proc ::filter::blk::hand_figure {id c t} {
    set r [filter::size]
    switch $id {
        tap.null_depth - tap.mc_null_depth { return [format %.1f [dict get $r depth_rot]] }
        tap.weight_err - tap.weight_rand { return [format %.2f [dict get $r budget]] }
        default { return - }
    }
}

proc ::filter::blk::check_notes {} {
    set o {}
    foreach src {schematic pex} {
        set f [dir simtimes_$src.tsv]
        if {![file exists $f]} continue
        set tot 0.0; set n 0
        foreach l [lrange [split [string trim [util::slurp $f]] \n] 1 end] {
            lassign [split $l \t] - - s
            if {[string is double -strict $s]} { set tot [expr {$tot + $s}]; incr n }
        }
        lappend o "$src: $n decks, [format %.0f $tot] s of ngspice wall time in all (the last run of each deck)"
    }
    lappend o "the extracted figures use each block's extraction; the wiring between the blocks (the top's, build/filter/top/pex) is not in the benches yet"
    return $o
}
