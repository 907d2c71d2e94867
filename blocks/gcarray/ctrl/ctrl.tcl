# blocks/gcarray/ctrl/ctrl.tcl -- refresh timer and refresh sequencer of the gain-cell weight
# memory (issue 8): the Tcl API the gcarray block calls, and the steps that check them.
#
#   source blocks/gcarray/ctrl/ctrl.tcl      (needs lib/ on auto_path, as bin/oddtap sets it)
#
# API (documented in blocks/gcarray/ctrl/README.md):
#   ::gcarray::ctrl::seq_xspice ?over?     XSPICE subckt text of the sequencer (file written too)
#   ::gcarray::ctrl::seq_verilog ?over?    synthesizable RTL of the sequencer
#   ::gcarray::ctrl::timer_subckt ?kind?   transistor-level timer subckt (schematic|lvs|pex)
#   ::gcarray::ctrl::netlist ?seqkind?     .include lines + instance of gcctrl (timer + sequencer)
#                                          with the INTERFACE.md net names; seqkind xspice|cells
#   ::gcarray::ctrl::layout                Magic cells gcctrl / gctimer / gcseq in build/gcarray/ctrl/layout,
#                                          with their LVS netlists; returns a dict of paths
#   ::gcarray::ctrl::ports                 pins of gcctrl {name dir}
# Steps (each records its figures in build/gcarray/results.tsv against spec/table.tsv):
#   size, timer_sim, seq_compare, seq_xspice_run, seq_cells_sim, drc, lvs, pex, faults, report
package require oddtap::util
package require oddtap::spec
package require oddtap::spice

namespace eval ::gcarray::ctrl {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $::gcarray::ctrl::here seq.tcl]
source [file join $::gcarray::ctrl::here timer.tcl]
source [file join $::gcarray::ctrl::here flow.tcl]
source [file join $::gcarray::ctrl::here signoff.tcl]

proc ::gcarray::ctrl::dir {args} { return [util::build gcarray ctrl {*}$args] }

# ---------------------------------------------------------------- sequencer texts
proc ::gcarray::ctrl::seq_params {{over {}}} { return [seq::params $over] }

proc ::gcarray::ctrl::seq_xspice {{over {}}} {
    set p [seq::params $over]
    set t [seq::xspice $p]
    util::spit [dir seq gcseq.cir] $t
    return $t
}
proc ::gcarray::ctrl::seq_verilog {{over {}}} {
    set t [seq::verilog [seq::params $over]]
    util::spit [dir seq gcseq.v] $t
    return $t
}

# Icarus: RTL against the Verilog transcription of the XSPICE text, cycle by cycle, on a fixed-seed
# reactive stimulus.  Returns dict ok cycles mismatches log dir.
proc ::gcarray::ctrl::seq_compare {{ncyc 600} {seed 7} {over {}} {st {}} {tag icarus}} {
    util::need_tool iverilog
    set p [seq::params $over]
    set d [dir seq $tag]
    file delete -force $d; file mkdir $d
    set rtl [seq_verilog $over]
    set cir [seq_xspice $over]
    util::spit [file join $d gcseq.v] $rtl
    util::spit [file join $d gcseq_x.v] [seq::xspice_to_verilog $cir $p]
    util::spit [file join $d tb.v] [seq::testbench $p {gcseq gcseq_x} $ncyc $seed $st]
    util::progress gcarray "sequencer" "icarus: RTL against the XSPICE netlist, $ncyc cycles"
    lassign [util::run [list iverilog -g2012 -o tb.vvp gcseq.v gcseq_x.v tb.v] $d] c1 l1
    if {$c1} { return [dict create ok 0 cycles 0 mismatches NA log $l1 dir $d] }
    lassign [util::run [list vvp -n tb.vvp] $d] c2 l2
    set ok [regexp {DONE (\d+) cycles, (\d+) mismatches} $l2 -> n mm]
    set ok [expr {$ok && $c2 == 0 && $mm == 0 && $n == $ncyc}]
    util::spit [file join $d log.txt] $l2
    return [dict create ok $ok cycles [expr {[info exists n] ? $n : 0}] mismatches [expr {[info exists mm] ? $mm : "NA"}] log $l2 dir $d]
}

# ngspice: the XSPICE subckt (through its adc/dac bridges) on the inputs the Icarus run logged;
# its outputs 1 ns before each rising edge against the Icarus outputs.  Returns dict ok n bad.
proc ::gcarray::ctrl::seq_xspice_run {{ncyc 600} {seed 7} {over {}}} {
    set cmp [seq_compare $ncyc $seed $over]
    if {![file exists [file join [dict get $cmp dir] outputs.txt]]} {
        return [dict create ok 0 n 0 bad NA first "icarus run failed: [dict get $cmp log]" icarus $cmp]
    }
    set p [seq::params $over]
    set d [dir seq xspice]
    file delete -force $d; file mkdir $d
    set cir [file join $d gcseq.cir]
    util::spit $cir [seq::xspice $p]
    set body [replay_bench $p [dict get $cmp dir] $cir gcseq xspice]
    set deck [spice::deck $d replay tt 27 $body]
    set j [lindex [spice::run [list [dict create deck $deck block gcarray label "sequencer XSPICE replay"]] 1] 0]
    return [dict merge [replay_compare $p [dict get $cmp dir] $d $j] [dict create icarus $cmp]]
}

# A deck body that replays the logged inputs (PWL, 0.1 ns edges) into SUB (pins of seq::ports,
# then vdd vss), loads the outputs with 2 fF and writes every output to out.txt.
# kind xspice: the dac outputs; kind cells: the standard-cell netlist at transistor level.
proc ::gcarray::ctrl::replay_bench {p icdir incfile sub kind {tc_scale 1.0}} {
    set vdd [dict get $p vdd]
    set tc [expr {[dict get $p t_c]*$tc_scale}]
    set tr 0.1e-9
    set ins [split [string trim [util::slurp [file join $icdir inputs.txt]]] \n]
    set outs [seq::read_outputs [file join $icdir outputs.txt]]
    set tend [expr {([lindex $outs end 1]*1e-12 + 2e-9)*$tc_scale}]
    set nb [dict get [seq::table $p] nb]
    set names [list ext_rst_n tick ext_req ext_we]
    for {set k 0} {$k < $nb} {incr k} { lappend names ext_addr_$k }
    foreach n $names { set pw($n) [list 0 0] }
    foreach l $ins {
        lassign $l t rst tick req we addr
        set t [expr {$t*1e-12*$tc_scale}]
        set vals [list $rst $tick $req $we]
        for {set k 0} {$k < $nb} {incr k} { lappend vals [string index $addr end-$k] }
        foreach n $names v $vals {
            set v [expr {$v eq "1" ? $vdd : 0}]
            set last [lindex $pw($n) end]
            if {$v != $last} { lappend pw($n) $t $last [expr {$t + $tr}] $v }
        }
    }
    set o "* sequencer replay ($kind): inputs from the Icarus run\n.include $incfile\n"
    append o "Vdd vdd 0 $vdd\nVss vss 0 0\n"
    append o "Vclk ext_clk 0 PULSE(0 $vdd [expr {$tc/2 - $tr/2}] $tr $tr [expr {$tc/2 - $tr}] $tc)\n"
    foreach n $names { append o "V$n $n 0 PWL([join $pw($n) { }])\n" }
    set pins [lmap x [seq::ports $p] {seq::pn [lindex $x 0]}]
    append o "Xseq [join $pins { }] vdd vss $sub\n"
    set onames [lmap x [seq::ports $p] {expr {[lindex $x 1] eq "out" ? [seq::pn [lindex $x 0]] : [continue]}}]
    foreach n $onames { append o "Cl_$n $n 0 2f\n" }
    append o ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=5\n"
    append o "tran [expr {$tc/50}] $tend\n"
    append o "wrdata out.txt [join [lmap n $onames {string cat v( $n )}] { }]\n"
    append o "let isup = -i(vdd)\nmeas tran qtot integ isup from=0 to=$tend\necho \"@@ qtot \$&qtot\"\n"
    append o ".endc\n"
    return $o
}

# Compare a replay run's outputs (sampled 1 ns before each rising edge, scaled with the clock)
# with the Icarus outputs.  Returns dict ok n bad first.
proc ::gcarray::ctrl::replay_compare {p icdir d job {tc_scale 1.0}} {
    if {[dict get $job rc] != 0 || ![file exists [file join $d out.txt]]} {
        return [dict create ok 0 n 0 bad NA first "ngspice failed: see [file rootname [dict get $job deck]].log"]
    }
    package require oddtap::sizing
    set wr [sizing::read_wrdata [file join $d out.txt]]
    set tt [dict get $wr time]
    set vdd [dict get $p vdd]
    set onames [lmap x [seq::ports $p] {expr {[lindex $x 1] eq "out" ? [seq::pn [lindex $x 0]] : [continue]}}]
    # Icarus order: row (MSB first) pre_n rd sae wr wbsel ack tclr busy
    set rows [dict get $p rows]
    set order {}
    for {set b [expr {$rows-1}]} {$b >= 0} {incr b -1} { lappend order row_$b }
    lappend order pre_n rd sae wr wbsel ext_ack tclr busy
    set n 0; set bad 0; set first ""
    set idx 0
    set tc [expr {[dict get $p t_c]*$tc_scale}]
    foreach o [seq::read_outputs [file join $icdir outputs.txt]] {
        lassign $o cyc tps bits
        # the Icarus sample is 1 ns before the edge; the replay samples 5 % of its clock before it
        set ts [expr {($tps*1e-12 + 1e-9)*$tc_scale - 0.05*$tc}]
        while {$idx < [llength $tt] - 1 && [lindex $tt [expr {$idx+1}]] < $ts} { incr idx }
        set got ""
        foreach nm $order {
            set v [lindex [dict get $wr v($nm)] $idx]
            append got [expr {$v > $vdd/2 ? 1 : 0}]
        }
        incr n
        if {$got ne $bits} {
            incr bad
            if {$first eq ""} { set first "cycle $cyc: icarus $bits, spice $got" }
        }
    }
    return [dict create ok [expr {$bad == 0 && $n > 0}] n $n bad $bad first $first qtot [dict get $job figures]]
}

# ---------------------------------------------------------------- timer
# Size the timer (hand analysis) and keep the result in build/gcarray/ctrl/timer/size.tcl.
proc ::gcarray::ctrl::timer_size {{njobs 0} {over {}}} {
    set r [timer::size $over $njobs]
    set tr [lmap k [dict keys [dict get $r hand]] {dict get $r hand $k t_tick}]
    dict set r p t_tick_max [tcl::mathfunc::max {*}$tr]
    util::spit [dir timer size.tcl] "[list set sizes [dict get $r sizes]]\n[list set hand [dict get $r hand]]\n[list set p [dict get $r p]]\n[list set spread [dict get $r spread]]\n"
    set rep [timer::report $r]
    util::spit [dir timer size.txt] $rep
    return $r
}
# (T4b) one simulation correction of the hand C_T: the co-simulation at the slowest hand corner
# (two intervals); C_x = C_T + cgg scaled by (T_target - t_lat)/(T_sim - t_lat), the MIM redrawn.
proc ::gcarray::ctrl::timer_refine {{njobs 0} {iters 2}} {
    set f [dir timer size.tcl]
    source $f
    set hand0 $hand
    set tgt [expr {[dict get $p t_ref_lim]/[dict get $p rows]/[dict get $p g]}]
    set tlat [expr {[dict get $p n_lat]*[dict get $p t_c]}]
    set worst ""; set wt 0
    dict for {k h} $hand { if {[dict get $h t_tick] > $wt} { set wt [dict get $h t_tick]; set worst $k } }
    set log ""
    for {set it 0} {$it < $iters} {incr it} {
        set r [lindex [timer_sim [list $worst] schematic 2 $njobs 0 _refine$it] 0]
        if {![dict get $r ok]} { util::fail "timer refinement: the co-simulation at $worst failed" }
        set ts [dict get $r t_tick]
        set cg [dict get $sizes cgx]
        set cx [expr {[dict get $sizes C] + $cg}]
        set cxn [expr {$cx*($tgt - $tlat)/($ts - $tlat)}]
        set mg [timer::mim_geom [expr {$cxn - $cg}] [::gctg::mim_room $sizes]]
        append log [format "refine %d at %s: T_tick sim %.4g us, target %.4g us; C_T %.2f -> %.2f fF (MIM W %.2f L %.2f)\n" \
            $it $worst [expr {$ts*1e6}] [expr {$tgt*1e6}] [expr {[dict get $sizes C]*1e15}] [expr {[dict get $mg C]*1e15}] [dict get $mg W] [dict get $mg L]]
        dict set sizes C [dict get $mg C]; dict set sizes mim_w [dict get $mg W]; dict set sizes mim_l [dict get $mg L]
        dict set sizes c_hand_fF [expr {[dict get $sizes c_hand]*1e15}]
        util::spit $f "[list set sizes $sizes]\n[list set hand $hand]\n[list set p $p]\n[list set spread $spread]\n"
    }
    util::spit [dir timer refine.txt] $log
    return $log
}
proc ::gcarray::ctrl::timer_sizes {{what sizes}} {
    set f [dir timer size.tcl]
    if {![file exists $f]} { timer_size }
    set sizes {}; set hand {}; set p {}; set spread {}
    source $f
    return [set $what]
}

# Timer netlist of a kind: schematic (xschem, simulation form), lvs (xschem, LVS form), pex
# (extracted layout, C only).  Returns the file path; the subckt is gctimer (vdd vss tclr tick).
proc ::gcarray::ctrl::timer_subckt {{kind schematic}} {
    switch $kind {
        schematic { return [dict get [timer::schematic [timer_sizes]] sim] }
        lvs       { return [dict get [timer::schematic [timer_sizes]] lvs] }
        pex {
            set f [dir layout pex gctimer_pex.spice]
            if {![file exists $f]} { pex }
            return $f
        }
        default { util::fail "timer_subckt: kind '$kind' (schematic, lvs, pex)" }
    }
}

# The timer with the sequencer at corners x temperatures on a netlist source; records
# mem.refresh_period (and the timer's figures).  nint: intervals simulated (9 = a full period).
proc ::gcarray::ctrl::timer_sim {points source nint njobs {record 1} {tag ""} {net ""}} {
    set p [timer_sizes p]
    set sp [seq::params]
    if {$net eq ""} { set net [timer_subckt $source] }
    set cir [dir seq gcseq.cir]
    util::spit $cir [seq::xspice $sp]
    set jobs {}
    foreach pt $points {
        lassign $pt c t
        set d [dir timer sim$tag ${source}_${c}_$t]
        set deck [spice::deck $d timer $c $t [timer::bench $net $cir $p $nint]]
        lappend jobs [dict create deck $deck block gcarray label "refresh timer $source$tag $c ${t}C ($nint intervals)" corner $c temp $t]
    }
    set out {}
    foreach j [spice::run $jobs $njobs] {
        set f [timer::figures $j $nint [dict get $sp rows] [dict get $sp vdd]]
        dict set f corner [dict get $j corner]; dict set f temp [dict get $j temp]
        lappend out $f
        if {$record} {
            set tr [expr {[dict get $f ok] ? [format %.4g [expr {[dict get $f t_ref]*1e6}]] : "NA"}]
            spec::record gcarray mem.refresh_period [dict get $j corner] [dict get $j temp] $source $tr
        }
    }
    return $out
}

# ---------------------------------------------------------------- sequencer at transistor level
# The ORFS gate netlist with the kit's cell SPICE, on the Icarus-logged inputs, at a corner: the
# outputs 5 % of a clock before each rising edge must equal the Icarus (RTL) outputs.  tc_scale < 1
# runs the same stimulus on a faster clock (timing margin).  Returns dict ok n bad first qtot.
proc ::gcarray::ctrl::seq_cells_sim {points {ncyc 200} {seed 11} {tc_scales {1.0}} {njobs 0} {st {}}} {
    set p [seq::params]
    set cmp [seq_compare $ncyc $seed {} $st icarus_cells]
    if {![dict get $cmp ok]} { util::fail "sequencer: the Icarus run behind the transistor-level replay failed: [dict get $cmp log]" }
    set net [flow::cells_spice [flow::views gcseq_cells.v] [dir seq cells gcseq_cells.spice] $p]
    set jobs {}
    foreach pt $points {
        lassign $pt c t
        foreach k $tc_scales {
            set d [dir seq cells ${c}_${t}_x$k]
            file delete -force $d
            set deck [spice::deck $d replay $c $t [replay_bench $p [dict get $cmp dir] $net gcseq cells $k]]
            lappend jobs [dict create deck $deck block gcarray label "sequencer cells $c ${t}C, T_c x $k" corner $c temp $t scale $k dir $d]
        }
    }
    set out {}
    foreach j [spice::run $jobs $njobs] {
        set r [replay_compare $p [dict get $cmp dir] [dict get $j dir] $j [dict get $j scale]]
        lappend out [dict merge $r [dict create corner [dict get $j corner] temp [dict get $j temp] scale [dict get $j scale]]]
    }
    return $out
}
