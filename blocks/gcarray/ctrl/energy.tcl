# blocks/gcarray/ctrl/energy.tcl -- refresh energy and average current of the refresh controller
# (timer + sequencer): hand analysis from the kit's Liberty pin capacitances, and the measurement
# on the sequencer's transistor-level cell netlist and the timer bench.
#
# Hand (Q-numbers, docs/hand-analysis.md sec. 6.3):
#   (Q1) energy of one flop per clock cycle  E_ff = C_CLK VDD^2 + E_int (VDD/1.8 V)^2: the pin and
#        the internal clock nodes, E_int the Liberty's CLK internal_power (rise + fall, tt 1.8 V)
#        scaled by the square of the supply (a switched-capacitance energy)
#   (Q2) per row cycle  E_row = E_ff ((S + 1) n_j + 6 * 2 + 1 + n_b) + n_out C_L VDD^2: the Johnson
#        counter's flops clocked S states and the grant (not while synchronizing), the
#        synchronizer's two flops about 6 clocks (until tick has fallen through them), mode and
#        row counter once; n_out = 7 output edge pairs into C_L = 10 fF each
#   (Q3) clock pin: P_pin = C_A,or2 * VDD^2 / T_c   (ext_clk runs all the time into the OR gate
#        of the clock gating; its driver draws C_in VDD per rising edge from its supply)
#   (Q4) leakage: sum of the cells' Liberty leakage (1.8 V, an upper bound at 1.2 V)
#   (Q5) per refresh period  E_ref = E_timer (T7) + rows * E_row + (P_pin + P_leak) * T_ref;
#        average current  I_ref = E_ref / (VDD * T_ref)
package require oddtap::util

namespace eval ::gcarray::ctrl::en {
    variable lib ""
}

proc ::gcarray::ctrl::en::libfile {} {
    set f [file join [util::pdk_root] sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    if {![file exists $f]} { util::fail "Liberty missing: $f" }
    return $f
}
# {pin capacitance (F)} and leakage (W) of a cell from the tt Liberty
proc ::gcarray::ctrl::en::cell {name} {
    variable lib
    variable cache
    if {[info exists cache($name)]} { return $cache($name) }
    if {$lib eq ""} { set lib [util::slurp [libfile]] }
    set i [string first "cell (\"$name\")" $lib]
    if {$i < 0} { util::fail "Liberty: no cell $name" }
    set j [string first "cell (\"" $lib [expr {$i + 10}]]
    set t [string range $lib $i [expr {$j < 0 ? "end" : $j - 1}]]
    set pins [dict create]
    foreach {- p c} [regexp -all -inline {pin \("(\w+)"\) \{[^\}]*?\n\s*capacitance : ([0-9.eE+-]+)} $t] { dict set pins $p [expr {$c*1e-12}] }
    set leak 0
    regexp {cell_leakage_power : ([0-9.eE+-]+)} $t -> leak
    # internal energy of a clock cycle at the CLK pin (rise + fall tables, smallest slew; pJ)
    set eclk 0
    if {[regexp {pin \("CLK"\) \{.*?internal_power \(\) \{\s*fall_power[^\{]*\{[^\}]*?values\("([0-9.eE+-]+),.*?rise_power[^\{]*\{[^\}]*?values\("([0-9.eE+-]+),} $t -> ef er]} {
        set eclk [expr {($ef + $er)*1e-12}]
    }
    # the Liberty's leakage power unit is nW
    set cache($name) [dict create pins $pins leak [expr {$leak*1e-9}] eclk $eclk]
    return $cache($name)
}

proc ::gcarray::ctrl::en::hand {} {
    set p [::gcarray::ctrl::seq::params]
    set t [::gcarray::ctrl::seq::table $p]
    set vdd [dict get $p vdd]
    set insts [::gcarray::ctrl::flow::parse_v [::gcarray::ctrl::flow::views gcseq_cells.v]]
    set nff 0; set cbuf 0; set leak 0
    foreach i $insts {
        set c [lindex $i 0]
        set d [cell $c]
        set leak [expr {$leak + [dict get $d leak]}]
        if {[string match *dfrtp* $c]} { incr nff; set cclk [dict get $d pins CLK]; set eint [dict get $d eclk] }
        if {[string match *clkbuf* $c]} { set cbuf [expr {$cbuf + [dict get $d pins A]}] }
    }
    set cg [dict get [cell sky130_fd_sc_hd__or2_1] pins A]
    set e1 [expr {$vdd*$vdd*$cclk + $eint*pow($vdd/1.8, 2)}]                             ;# (Q1) one flop
    set nj [dict get $t n]; set nb [dict get $t nb]
    set ec [expr {$nff*$e1 + 3.0*$vdd*$vdd*$cbuf}]
    set erow [expr {([dict get $t S] + 1)*$nj*$e1 + 6*2*$e1 + (1 + $nb)*$e1 + 7*10e-15*$vdd*$vdd}]   ;# (Q2)
    set ppin [expr {$cg*$vdd*$vdd/[dict get $p t_c]}]                                      ;# (Q3)
    return [dict create e_clk $ec e_row $erow p_pin $ppin p_leak [expr {$leak}] n_ff $nff vdd $vdd]
}

# (Q5) with a timer's hand or measured figures {t_ref e_timer}
proc ::gcarray::ctrl::en::period {h t_ref e_timer rows} {
    set e [expr {$e_timer + $rows*[dict get $h e_row] + ([dict get $h p_pin] + [dict get $h p_leak])*$t_ref}]
    return [list $e [expr {$e/([dict get $h vdd]*$t_ref)}]]
}

# ---------------------------------------------------------------- measurement
# The cells netlist on a stimulus with one refresh row cycle between idle stretches: idle supply
# current (leakage and the clock gate's latch), the clock pin's energy per cycle (from the
# ext_clk source), and the dynamic energy of one row cycle.  Returns {corner temp} -> dict.
proc ::gcarray::ctrl::en::measure {points njobs} {
    set p [::gcarray::ctrl::seq::params]
    set tc [dict get $p t_c]
    set ncyc 40
    set cmp [::gcarray::ctrl::seq_compare $ncyc 5 {} {req 0 tmin 18 trnd 0} icarus_energy]
    if {![dict get $cmp ok]} { util::fail "energy stimulus: the Icarus run failed" }
    # the row cycle: from tick's rise to the end of the cycle (busy low again + 2 clocks)
    set outs [::gcarray::ctrl::seq::read_outputs [file join [dict get $cmp dir] outputs.txt]]
    set c0 ""; set c1 ""
    foreach o $outs {
        lassign $o cyc t bits
        if {[string index $bits end] eq "1" && $c0 eq ""} { set c0 $cyc }
        if {$c0 ne "" && $c1 eq "" && [string index $bits end] eq "0"} { set c1 $cyc }
    }
    if {$c0 eq "" || $c1 eq ""} { util::fail "energy stimulus: no complete row cycle in $ncyc clocks" }
    # tick rises ~3 clocks before busy; the window starts 5 clocks before busy and ends 3 after
    set ta [expr {($c0 - 5)*$tc + $tc/2}]; set tb [expr {($c1 + 3)*$tc + $tc/2}]
    set ia [expr {8*$tc + $tc/2}];         set ib [expr {($c0 - 6)*$tc + $tc/2}]
    set net [::gcarray::ctrl::flow::cells_spice [::gcarray::ctrl::flow::views gcseq_cells.v] [::gcarray::ctrl::dir seq cells gcseq_cells.spice] $p]
    set jobs {}
    foreach pt $points {
        lassign $pt c t
        set d [::gcarray::ctrl::dir seq energy ${c}_$t]
        file delete -force $d
        set body [::gcarray::ctrl::replay_bench $p [dict get $cmp dir] $net gcseq cells]
        # the loads: 10 fF per output (the periphery's gate inputs and the wires)
        regsub -all {(Cl_\S+ \S+ 0) 2f} $body {\1 10f} body
        # the clock pin: the charge the clock driver delivers on its rising edges (a real driver
        # draws it from its supply: C_in VDD^2 per cycle)
        set meas "let isup = -i(vdd)\nlet iclk = -i(vclk)\nlet pclk = iclk*(iclk gt 0)\n"
        append meas "meas tran qrow integ isup from=$ta to=$tb\nmeas tran iidle avg isup from=$ia to=$ib\n"
        append meas "meas tran eclk integ pclk from=$ia to=$ib\n"
        append meas "echo \"@@ qrow \$&qrow\"\necho \"@@ iidle \$&iidle\"\necho \"@@ eclk \$&eclk\"\n.endc\n"
        set body [string map [list ".endc\n" $meas] $body]
        set deck [spice::deck $d energy $c $t $body]
        lappend jobs [dict create deck $deck block gcarray label "sequencer energy (cells) $c ${t}C" corner $c temp $t dir $d]
    }
    set out [dict create]
    set vdd [dict get $p vdd]
    foreach j [spice::run $jobs $njobs] {
        set f [dict get $j figures]
        set key [list [dict get $j corner] [dict get $j temp]]
        if {[dict get $j rc] != 0 || [dict get $f qrow] eq "NA" || [dict get $f iidle] eq "NA"} {
            dict set out $key [dict create ok 0]
            continue
        }
        set ncl [expr {($ib - $ia)/$tc}]
        set erow [expr {$vdd*([dict get $f qrow] - [dict get $f iidle]*($tb - $ta))}]
        dict set out $key [dict create ok 1 e_row $erow i_idle [dict get $f iidle] \
            p_pin [expr {$vdd*[dict get $f eclk]/($ib - $ia)}] vdd $vdd]
    }
    return $out
}
