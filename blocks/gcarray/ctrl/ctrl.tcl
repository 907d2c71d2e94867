# blocks/gcarray/ctrl/ctrl.tcl -- refresh timer and refresh sequencer of the gain-cell weight
# memory (issue 8): the Tcl API the gcarray block calls, and the steps that check them.
#
#   source blocks/gcarray/ctrl/ctrl.tcl      (needs lib/ on auto_path, as bin/oddtap sets it)
#
# API (documented in blocks/gcarray/ctrl/README.md):
#   ::gcarray::ctrl::netlist ?xspice|cells? ?schematic|pex?   SPICE text for the gcarray benches
#   ::gcarray::ctrl::ports                 pins of the controller {name dir}
#   ::gcarray::ctrl::seq_xspice ?over?     XSPICE subckt text of the sequencer (file written too)
#   ::gcarray::ctrl::seq_verilog ?over?    synthesizable RTL of the sequencer
#   ::gcarray::ctrl::timer_subckt ?kind?   transistor-level timer subckt (schematic|lvs|pex)
#   ::gcarray::ctrl::layout                Magic cells gctimer and gcseq in build/gcarray/ctrl/layout
#   ::gcarray::ctrl::seq_lvs_netlist       LVS netlist of gcseq with the kit cells it uses
#   ::gcarray::ctrl::run ?opts?            the whole check (records the mem.* rows)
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
source [file join $::gcarray::ctrl::here energy.tcl]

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

# (T4c) the same correction on the extracted timer: the wiring on x adds capacitance the
# schematic lacks.  At the slowest hand corner, the schematic and the extracted layout give the
# ramp's slope k = (T_sch - t_lat)/(C_T + c_g) and the parasitic; C_T moves by
# (T_target - T_pex)/k and the MIM is redrawn; repeated iters times.
proc ::gcarray::ctrl::timer_refine_pex {{njobs 0} {iters 2}} {
    set f [dir timer size.tcl]
    source $f
    set tgt [expr {[dict get $p t_ref_lim]/[dict get $p rows]/[dict get $p g]}]
    set tlat [expr {[dict get $p n_lat]*[dict get $p t_c]}]
    set worst ""; set wt 0
    dict for {k h} $hand { if {[dict get $h t_tick] > $wt} { set wt [dict get $h t_tick]; set worst $k } }
    set log ""
    for {set it 0} {$it < $iters} {incr it} {
        layout
        set pf [pex]
        set rs [lindex [timer_sim [list $worst] schematic 2 $njobs 0 _refs$it] 0]
        set rp [lindex [timer_sim [list $worst] pex 2 $njobs 0 _refp$it $pf] 0]
        if {![dict get $rs ok] || ![dict get $rp ok]} { util::fail "timer refinement on the layout: the co-simulation at $worst failed" }
        set cg [dict get $sizes cgx]
        set k [expr {([dict get $rs t_tick] - $tlat)/([dict get $sizes C] + $cg)}]
        set cn [expr {[dict get $sizes C] + ($tgt - [dict get $rp t_tick])/$k}]
        set mg [timer::mim_geom $cn [::gctg::mim_room $sizes]]
        append log [format "refine on the layout %d at %s: T_tick schematic %.4g us, extracted %.4g us, target %.4g us; C_T %.2f -> %.2f fF (MIM W %.2f L %.2f)\n" \
            $it $worst [expr {[dict get $rs t_tick]*1e6}] [expr {[dict get $rp t_tick]*1e6}] [expr {$tgt*1e6}] \
            [expr {[dict get $sizes C]*1e15}] [expr {[dict get $mg C]*1e15}] [dict get $mg W] [dict get $mg L]]
        if {abs([dict get $mg C] - [dict get $sizes C]) < 0.2e-15} break
        dict set sizes C [dict get $mg C]; dict set sizes mim_w [dict get $mg W]; dict set sizes mim_l [dict get $mg L]
        util::spit $f "[list set sizes $sizes]\n[list set hand $hand]\n[list set p $p]\n[list set spread $spread]\n"
    }
    set old [expr {[file exists [dir timer refine.txt]] ? [util::slurp [dir timer refine.txt]] : ""}]
    util::spit [dir timer refine.txt] "$old$log"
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

# ---------------------------------------------------------------- integration (INTERFACE.md)
# Pins of the refresh controller as the gcarray netlists use them: {name dir}.  The timer's tick
# and tclr stay inside; ext_* are the block's pins to the outside (bench inputs in gcarray).
proc ::gcarray::ctrl::ports {} {
    set l {}
    foreach x [seq::ports [seq::params]] {
        lassign $x n d
        if {$n in {tick tclr}} continue
        if {$n eq "busy"} { set n ext_busy }
        lappend l [list $n $d]
    }
    lappend l {vdd inout} {vss inout}
    return $l
}

# SPICE text for the gcarray benches: the timer (schematic or pex) and the sequencer (xspice:
# the XSPICE subckt, its dac outputs through 100 ohm as FLOW-NOTES asks; cells: the ORFS gate
# netlist on the kit's cell SPICE), connected by the INTERFACE.md net names.
proc ::gcarray::ctrl::netlist {{seqkind xspice} {timerkind schematic}} {
    set p [seq::params]
    set tn [timer_subckt $timerkind]
    switch $seqkind {
        xspice {
            set sn [dir seq gcseq.cir]
            util::spit $sn [seq::xspice $p]
        }
        cells {
            lassign [flow_current] ok why
            if {!$ok} { util::fail "sequencer cells: $why" }
            set sn [flow::cells_spice [flow::views gcseq_cells.v] [dir seq cells gcseq_cells.spice] $p]
        }
        default { util::fail "ctrl netlist: sequencer kind '$seqkind' (xspice, cells)" }
    }
    set o "* refresh timer (gctimer, $timerkind) and sequencer (gcseq, $seqkind): blocks/gcarray/ctrl\n"
    append o ".include $tn\n.include $sn\n"
    append o "Xctrl_t vdd vss ctrl_tclr ctrl_tick gctimer\n"
    set pins {}; set rs ""
    foreach x [seq::ports $p] {
        lassign $x n d
        switch -- $n {
            tick { lappend pins ctrl_tick }
            tclr { lappend pins ctrl_tclr_o; append rs "Rctrl_tclr ctrl_tclr_o ctrl_tclr [expr {$seqkind eq "xspice" ? 100 : 1e-3}]\n" }
            busy { lappend pins [expr {$seqkind eq "xspice" ? "ctrl_busy_o" : "ext_busy"}]; if {$seqkind eq "xspice"} { append rs "Rctrl_busy ctrl_busy_o ext_busy 100\n" } }
            default {
                if {$d eq "out" && $seqkind eq "xspice"} {
                    set o2 ctrl_[seq::pn $n]_o
                    lappend pins $o2
                    append rs "Rctrl_[seq::pn $n] $o2 $n 100\n"
                } elseif {$seqkind eq "xspice" && [string first < $n] >= 0} {
                    # XSPICE code-model ports do not take <> in node names: a 1 ohm link
                    set o2 ctrl_[seq::pn $n]_i
                    lappend pins $o2
                    append rs "Rctrl_[seq::pn $n] $n $o2 1\n"
                } else { lappend pins $n }
            }
        }
    }
    append o "Xctrl_s [join $pins { }] vdd vss gcseq\n$rs"
    return $o
}

# ---------------------------------------------------------------- the whole check
# Points of the timer bench: every corner and temperature of mem.refresh_period, or the short
# form: tt/27 C and the two extreme corners by hand analysis (the slowest and the fastest).
proc ::gcarray::ctrl::timer_points {short} {
    set r [spec::row mem.refresh_period]
    if {!$short} {
        set pts {}
        foreach c [split [dict get $r corners] ,] { foreach t [split [dict get $r temps] ,] { lappend pts [list $c $t] } }
        return $pts
    }
    set hand [timer_sizes hand]
    set lo ""; set hi ""
    dict for {k h} $hand {
        if {$lo eq "" || [dict get $h t_tick] < [dict get $hand $lo t_tick]} { set lo $k }
        if {$hi eq "" || [dict get $h t_tick] > [dict get $hand $hi t_tick]} { set hi $k }
    }
    return [lsort -unique [list {tt 27} $hi $lo]]
}

# Points of the energy bench: the timer's points, or in the short form tt/27 C and the point
# where the extracted timer ran fastest (the largest current).  tref: dict {corner temp} ->
# refresh period of the extracted timer (the points where it ran).
proc ::gcarray::ctrl::energy_points {short pts tref} {
    if {!$short} { return $pts }
    set fast ""; set tf ""
    dict for {k v} $tref {
        if {[string is double -strict $v] && ($tf eq "" || $v < $tf)} { set tf $v; set fast $k }
    }
    return [expr {$fast eq "" ? {{tt 27}} : [lsort -unique [list {tt 27} $fast]]}]
}

# Points of the sequencer's cells at transistor level (mem.seq_timing): the slowest point, and in
# the full form the fastest (hold) too
proc ::gcarray::ctrl::cells_points {short} { return [expr {$short ? {{ss -40}} : {{ss -40} {ff -40}}}] }

# The timer sized as run sizes it (hand analysis, T4b, T4c) unless it is already: the gcarray
# benches that instance the controller call this first.
proc ::gcarray::ctrl::ensure_timer {{nj 0}} {
    if {![file exists [dir timer size.tcl]] || ![file exists [dir timer refine.txt]]} {
        timer_size $nj
        timer_refine $nj
        timer_refine_pex $nj
    }
}

# Size (if needed), simulate, sign off and record every ctrl row; writes build/gcarray/ctrl/report.txt.
# opts: short (0/1), jobs (N), resize (0/1: size the timer again even if sized)
proc ::gcarray::ctrl::run {{opts {}}} {
    variable last
    set last [dict create]
    set opts [dict merge [dict create short 0 jobs 0 resize 0 skip {}] $opts]
    set skip [dict get $opts skip]
    set short [dict get $opts short]; set nj [dict get $opts jobs]
    set t0 [clock seconds]
    set rep ""
    # --- timer: hand sizing and its simulation correction
    if {[dict get $opts resize] || ![file exists [dir timer size.tcl]] || ![file exists [dir timer refine.txt]]} {
        timer_size $nj
        timer_refine $nj
        timer_refine_pex $nj
    }
    append rep [util::slurp [dir timer size.txt]]
    if {[file exists [dir timer refine.txt]]} { append rep [util::slurp [dir timer refine.txt]] }
    # --- sequencer: models agree (Icarus RTL vs XSPICE text; ngspice XSPICE run vs Icarus)
    set ncyc [expr {$short ? 300 : 1000}]
    set xr [seq_xspice_run $ncyc 7]
    set ic [dict get $xr icarus]
    set okm [expr {[dict get $ic ok] && [dict get $xr ok]}]
    spec::record gcarray mem.seq_models - - schematic [expr {$okm ? "pass" : "fail"}]
    dict set last models $xr
    regexp {COUNTS ([^\n]*)} [dict get $ic log] -> counts
    append rep "\nsequencer models, $ncyc clocks ([expr {[info exists counts] ? $counts : "?"}]): Icarus RTL vs XSPICE netlist: [dict get $ic mismatches] mismatching clocks; ngspice XSPICE run vs Icarus: [dict get $xr bad] of [dict get $xr n] clocks differ[expr {[dict get $xr first] ne "" ? " (first: [dict get $xr first])" : ""}]\n"
    # --- layout, DRC, LVS
    set lay [layout]
    set dr [drc]
    set lv [lvs]
    dict set last drc $dr; dict set last lvs $lv; dict set last layout $lay
    append rep "\n[util::slurp [dir layout area.txt]]"
    append rep "DRC (magic drc(full)): gctimer [dict get $dr timer], gcseq (flattened) [dict get $dr seq]\nLVS (netgen): [string map {\n "; "} [string trim [dict get $lv report]]]\n"
    # --- timer with the sequencer: schematic and extracted
    set pts [timer_points $short]
    set nint [expr {$short ? 2 : [dict get [seq::params] rows]}]
    set tres [dict create]
    foreach r [timer_sim $pts schematic $nint $nj] { dict set tres [list [dict get $r corner] [dict get $r temp]] $r }
    set pexf [pex]
    set tpex [dict create]
    foreach r [timer_sim $pts pex $nint $nj 1 "" $pexf] { dict set tpex [list [dict get $r corner] [dict get $r temp]] $r }
    # the extracted timer is the built one (its C_T is sized on the layout, T4c): the spread,
    # energy and current are the extracted timer's; the schematic's are in the report
    set trs {}
    dict for {k r} $tpex { if {[dict get $r ok]} { lappend trs [dict get $r t_ref] } }
    if {[llength $trs] > 1} {
        spec::record gcarray mem.refresh_spread - - pex [format %.3g [expr {[tcl::mathfunc::max {*}$trs]/[tcl::mathfunc::min {*}$trs]}]]
    }
    # --- the slowest point again with the MIM at the kit's high-capacitance corner (the fet
    # corners keep the MIM nominal; T0's guard is for this)
    set slow ""; set ts 0
    dict for {k r} $tpex { if {[dict get $r ok] && [dict get $r t_ref] > $ts} { set ts [dict get $r t_ref]; set slow $k } }
    if {$slow ne ""} {
        set mh [timer_mim_high $slow $nint $nj $pexf]
        dict set last mim_high [list $slow $mh]
        append rep [format "\nslowest point %s with the MIM at its high-capacitance corner (+%.1f %%): T_ref %s us (nominal MIM %.2f us; limit %s us)\n" \
            $slow [expr {([timer::ca_corner high]/[sizing::cap_param sw_cap_mim_ca] - 1)*100}] \
            [expr {$mh eq "NA" ? "NA" : [format %.2f [expr {$mh*1e6}]]}] [expr {$ts*1e6}] [spec::limit mem.refresh_period]]
    }
    # --- energy and current (sequencer cells at the same points)
    # energy: every point, or in the short form tt/27 C and the fastest point (the largest current)
    set tref [dict create]
    dict for {k r} $tpex { if {[dict get $r ok]} { dict set tref $k [dict get $r t_ref] } }
    set epts [energy_points $short $pts $tref]
    set em [en::measure $epts $nj]
    dict set last timer $tres; dict set last timer_pex $tpex; dict set last energy $em; dict set last points $pts; dict set last epoints $epts
    set hq [en::hand]
    set rows [dict get [seq::params] rows]
    set hand [timer_sizes hand]
    append rep "\nrefresh timer and sequencer, [expr {$short ? "short form" : "all corners"}] ($nint intervals measured):\n"
    append rep [format "  %-3s %4s %10s %10s %9s %9s %9s %9s %9s %9s %9s %9s\n" corner T "Tref hand" "Tref sch" "Tref pex" "Et/pJ" "Erow/pJ" "Iidle/nA" "Pclk/nW" "E/pJ" "I/uA" "I(sch)/uA"]
    append rep "  (Tref in us; E and I with the extracted timer, I(sch) with the schematic timer)\n"
    dict for {k r} $tres {
        lassign $k c t
        if {![dict exists $em $k]} continue
        set h [dict get $hand $k]
        set rp [dict get $tpex $k]
        set e [dict get $em $k]
        if {![dict get $r ok] || ![dict get $rp ok] || ![dict get $e ok]} {
            spec::record gcarray mem.refresh_energy $c $t pex NA
            spec::record gcarray mem.refresh_current $c $t pex NA
            append rep "  $c $t: a bench failed\n"
            continue
        }
        set ie {apply {{rr e rows} {
            set tref [dict get $rr t_ref]
            set ep [expr {[dict get $rr e_ref] + $rows*[dict get $e e_row] + ([dict get $e i_idle]*[dict get $e vdd] + [dict get $e p_pin])*$tref}]
            list $ep [expr {$ep/([dict get $e vdd]*$tref)}]
        }}}
        lassign [{*}$ie $rp $e $rows] eper iavg
        lassign [{*}$ie $r $e $rows] esch isch
        spec::record gcarray mem.refresh_energy $c $t pex [format %.4g [expr {$eper*1e12}]]
        spec::record gcarray mem.refresh_current $c $t pex [format %.4g [expr {$iavg*1e6}]]
        append rep [format "  %-3s %4s %10.2f %10.2f %9.2f %9.3f %9.3f %9.2f %9.2f %9.2f %9.3f %9.3f\n" $c $t [expr {[dict get $h t_ref]*1e6}] [expr {[dict get $r t_ref]*1e6}] \
            [expr {[dict get $rp t_ref]*1e6}] [expr {[dict get $rp e_ref]*1e12}] \
            [expr {[dict get $e e_row]*1e12}] [expr {[dict get $e i_idle]*1e9}] [expr {[dict get $e p_pin]*1e9}] [expr {$eper*1e12}] [expr {$iavg*1e6}] [expr {$isch*1e6}]]
    }
    lassign [en::period $hq [dict get $hand {tt 27} t_ref] [dict get $hand {tt 27} e_ref] $rows] eh ih
    append rep [format "  hand (Q1-Q5, tt 27 C): E_clk %.3f pJ per gated edge, E_row %.3f pJ, P_pin %.2f nW, P_leak %.2f nW (1.8 V Liberty), E %.2f pJ, I %.3f uA\n" \
        [expr {[dict get $hq e_clk]*1e12}] [expr {[dict get $hq e_row]*1e12}] [expr {[dict get $hq p_pin]*1e9}] [expr {[dict get $hq p_leak]*1e9}] [expr {$eh*1e12}] [expr {$ih*1e6}]]
    # --- sequencer timing at transistor level
    if {"cells" in $skip} { util::spit [dir report.txt] $rep; return $rep }
    set tpts [cells_points $short]
    set cyc [expr {$short ? 40 : 200}]
    set scales [expr {$short ? {1.0} : {1.0 0.75 0.6}}]
    append rep "\nsequencer cells at transistor level, $cyc clocks against the RTL (T_c [util::fmt [expr {[dict get [seq::params] t_c]*1e9}] 3] ns):\n"
    set byp [dict create]
    foreach r [seq_cells_sim $tpts $cyc 11 $scales $nj] {
        append rep "  [dict get $r corner] [dict get $r temp] C, clock x [dict get $r scale]: [expr {[dict get $r ok] ? "match" : "[dict get $r bad] of [dict get $r n] clocks differ ([dict get $r first])"}]\n"
        if {[dict get $r scale] == 1.0} { dict set byp [list [dict get $r corner] [dict get $r temp]] [dict get $r ok] }
        dict lappend last cells $r
    }
    dict for {k ok} $byp { spec::record gcarray mem.seq_timing {*}$k layout [expr {$ok ? "pass" : "fail"}] }
    # --- planted faults
    set fr [faults]
    set o "fault\texpected catcher\tseen\tcaught\n"
    foreach r $fr { append o [join $r \t]\n }
    set sf [seq_faults]
    append o $sf
    dict set last faults [concat $fr [lmap l [split [string trim $sf] \n] {split $l \t}]]
    util::spit [dir faults.tsv] $o
    append rep "\nplanted faults:\n$o"
    append rep "\n(ctrl run took [expr {[clock seconds] - $t0}] s)\n"
    util::spit [dir report.txt] $rep
    return $rep
}

# Faults of the sequencer's models and netlists, each must be caught:
#   a mutated XSPICE netlist (one gate's inputs swapped to another net) -> Icarus comparison
#   a cell swapped in the LVS netlist (nand2 -> nor2) -> netgen
proc ::gcarray::ctrl::seq_faults {} {
    set p [seq::params]
    set o ""
    # XSPICE mutation: the wr output decoded from the wrong Johnson bit
    set cir [seq::xspice $p]
    set bad [regsub {(a_o_wr \[)(\S+)} $cir {\1j0} cir2]
    set d [dir seq fault_xspice]
    file delete -force $d; file mkdir $d
    util::spit [file join $d gcseq.v] [seq::verilog $p]
    util::spit [file join $d gcseq_x.v] [seq::xspice_to_verilog $cir2 $p]
    util::spit [file join $d tb.v] [seq::testbench $p {gcseq gcseq_x} 300 7]
    lassign [util::run [list iverilog -g2012 -o tb.vvp gcseq.v gcseq_x.v tb.v] $d] c1 l1
    lassign [util::run [list vvp -n tb.vvp] $d] c2 l2
    set mm NA; regexp {DONE \d+ cycles, (\d+) mismatches} $l2 -> mm
    append o "XSPICE netlist mutated (wr from the wrong Johnson bit)\tIcarus comparison\t$mm mismatching clocks\t[expr {$bad && [string is integer -strict $mm] && $mm > 0 ? "yes" : "no"}]\n"
    # LVS netlist: one nand2_1 replaced by a nor2_1 (same pins)
    need_layout
    set sch [seq_lvs_netlist]
    set t [util::slurp $sch]
    set n [regsub {(\nX\d+ [^\n]*) sky130_fd_sc_hd__nand2_1\n} $t "\\1 sky130_fd_sc_hd__nor2_1\n" t2]
    set f2 [dir layout lvs gcseq_fault_sch.spice]
    util::spit $f2 $t2
    set l [dir layout lvs]
    set r [signoff::lvs::run [file join $l gcseq_flat_lvs.spice] gcseq_flat $f2 gcseq [file join $l gcseq_fault]]
    append o "sequencer netlist changed (a nand2 replaced by a nor2)\tLVS\t[expr {[dict get $r clean] ? "clean" : [lindex [dict get $r reasons] 0]}]\t[expr {$n && ![dict get $r clean] ? "yes" : "no"}]\n"
    return $o
}

# The extracted timer with its MIM at the kit's high-capacitance corner (ca x (1 + dC_hi): the MIM's
# W grown so that (W + dw)(L + dw) grows by that factor) at one point; returns T_ref (s) or NA.
proc ::gcarray::ctrl::timer_mim_high {pt nint njobs pexf} {
    set k [expr {[timer::ca_corner high]/[sizing::cap_param sw_cap_mim_ca]}]
    set dw [expr {[sizing::cap_param sw_cap_mim_dw]*1e6}]
    set t [util::slurp $pexf]
    set n 0
    set out ""
    foreach l [split $t \n] {
        if {[regexp {sky130_fd_pr__cap_mim_m3_1} $l] && [regexp {\mw=([0-9.]+)} $l -> w] && [regexp {\ml=([0-9.]+)} $l -> ll]} {
            set w2 [format %.4f [expr {($w + $dw)*$k - $dw}]]
            regsub {\mw=[0-9.]+} $l "w=$w2" l
            incr n
        }
        append out "$l\n"
    }
    if {$n != 1} { util::fail "timer_mim_high: $n MIM devices in $pexf" }
    set f [dir layout pex gctimer_pex_mimhigh.spice]
    util::spit $f $out
    set r [lindex [timer_sim [list $pt] pex $nint $njobs 0 _mimhigh $f] 0]
    return [expr {[dict get $r ok] ? [dict get $r t_ref] : "NA"}]
}
