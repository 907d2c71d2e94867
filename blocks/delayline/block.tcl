# Delay line: the tool's verbs for this block (size, schematic, sim, layout, drc, lvs, pex,
# views, faults, datasheet).  Every step writes under build/delayline/ and records the figures it
# measures in build/delayline/results.tsv against spec/table.tsv.
package require oddtap::util
package require oddtap::spec
package require oddtap::spice
package require oddtap::xschem
package require oddtap::magic
package require oddtap::signoff
source [file join [file dirname [info script]] size.tcl]

namespace eval ::delayline::blk {}

proc ::delayline::blk::dir {args} { return [util::build delayline {*}$args] }

# ---------------------------------------------------------------- size
proc ::delayline::blk::size {opts} {
    set r [delayline::size {} [dict get $opts jobs]]
    # everything derived from an earlier design point no longer applies
    foreach f [glob -nocomplain -directory [dir] *] {
        if {[file tail $f] ne "cace"} { file delete -force $f }
    }
    util::spit [dir sizes.tcl] "[list set sizes [dict get $r sizes]]\n[list set hand [dict get $r hand]]\n[list set p [dict get $r p]]\n"
    set rep [sizing::report delayline $r]
    util::spit [dir size.txt] $rep
    puts -nonewline $rep
    return $r
}

proc ::delayline::blk::sizes {{what sizes}} {
    set f [dir sizes.tcl]
    if {![file exists $f]} { size [dict create jobs 0] }
    set sizes {}; set hand {}; set p {}
    source $f
    return [set $what]
}

# ---------------------------------------------------------------- schematic
# Two cells: dlstage (one slot) and delayline (eight slots, the bias diode, the ports).
namespace eval ::delayline::blk {
    variable stage_ports {{vin in} {s in} {tap out} {nb in} {vdd inout} {vss inout}}
}
proc ::delayline::blk::ports {} {
    set p {{vin in} {sin in}}
    for {set k 0} {$k < 8} {incr k} { lappend p [list s$k in] }
    for {set k 0} {$k < 8} {incr k} { lappend p [list tap$k out] }
    lappend p {ibias in} {vdd inout} {vss inout}
    return $p
}

proc ::delayline::blk::stage_devices {s} {
    set n "nf=1 mult=1 spiceprefix=X"
    return [list \
        [list sky130_fd_pr/nfet_01v8_lvt.sym MS "W=[dict get $s ws] L=[dict get $s ls] $n model=nfet_01v8_lvt" {D vin G s S h B vss}] \
        [list sky130_fd_pr/cap_mim_m3_1.sym CH "W=[dict get $s cap_w] L=[dict get $s cap_l] MF=1 model=cap_mim_m3_1 spiceprefix=X" {c0 h c1 vss}] \
        [list sky130_fd_pr/nfet_03v3_nvt.sym MF "W=[dict get $s wf] L=[dict get $s lf] $n model=nfet_03v3_nvt" {D vdd G h S tap B vss}] \
        [list sky130_fd_pr/nfet_01v8.sym MB "W=[dict get $s wb] L=[dict get $s lb] $n model=nfet_01v8" {D tap G nb S vss B vss}]]
}

# Write both schematics and symbols and netlist the top (simulation and LVS forms).
# s: sizes (default: the sized design); tag: folder suffix for a variant (faults).
proc ::delayline::blk::schematic {{s {}} {tag ""}} {
    variable stage_ports
    if {$s eq ""} { set s [sizes] }
    set d [dir xschem$tag]
    file mkdir $d
    xschem::sch [file join $d dlstage.sch] $stage_ports [stage_devices $s]
    xschem::sym [file join $d dlstage.sym] $stage_ports
    set devs [list [list sky130_fd_pr/nfet_01v8.sym MD "W=[dict get $s wb] L=[dict get $s lb] nf=1 mult=1 spiceprefix=X model=nfet_01v8" \
        {D ibias G ibias S vss B vss}] \
        [list sky130_fd_pr/nfet_01v8_lvt.sym MI "W=[dict get $s wi] L=[dict get $s ls] nf=1 mult=1 spiceprefix=X model=nfet_01v8_lvt" \
        {D vin G sin S vbus B vss}] \
        [list sky130_fd_pr/pfet_01v8.sym MP "W=0.42 L=0.15 nf=1 mult=1 spiceprefix=X model=pfet_01v8" \
        {D vbus G sin S vdd B vdd}]]
    for {set k 0} {$k < 8} {incr k} {
        lappend devs [list dlstage.sym xs$k "" [dict create vin vbus s s$k tap tap$k nb ibias vdd vdd vss vss]]
    }
    xschem::sch [file join $d delayline.sch] [ports] $devs [dict create dlstage.sym [lmap x $stage_ports {lindex $x 0}]]
    xschem::sym [file join $d delayline.sym] [ports]
    util::progress delayline "schematic$tag" "netlisting"
    set sim [leaf_first [xschem::netlist [file join $d delayline.sch] [dir netlist$tag] delayline 0]]
    set lvs [leaf_first [xschem::netlist [file join $d delayline.sch] [dir netlist$tag] delayline_lvs 1]]
    return [dict create sim $sim lvs $lvs]
}

# Put the stage's .subckt before the line's (netgen reads a forward call as an undefined cell).
proc ::delayline::blk::leaf_first {f} {
    set txt [util::slurp $f]
    set i [string first ".subckt dlstage " $txt]
    set j [string first ".ends" $txt $i]
    if {$i < 0 || $j < 0} { util::fail "delayline: no .subckt dlstage in $f" }
    set blk [string range $txt $i [expr {$j + 4}]]
    set rest [string replace $txt $i [expr {$j + 4}] ""]
    set k [string first ".subckt delayline " $rest]
    if {$k < 0} { util::fail "delayline: no .subckt delayline in $f" }
    util::spit $f "[string range $rest 0 [expr {$k - 1}]]$blk\n\n[string range $rest $k end]"
    return $f
}

proc ::delayline::blk::netlist {source} {
    switch $source {
        schematic {
            set f [dir netlist delayline.spice]
            if {![file exists $f]} { schematic }
            return $f
        }
        pex {
            set f [dir pex delayline_flat_pex.spice]
            if {![file exists $f]} { pex {} }
            return $f
        }
        default { util::fail "delayline: benches run on 'schematic' or 'pex' netlists, not '$source'" }
    }
}

# The hold node of slot k as the bench probes it (hierarchical name through the DUT instance).
# (schematic: instance xs<k> of dlstage, node h; extracted flat: the node named xs<k>.h by the
# stage's label, inside the flattened line)
proc ::delayline::blk::probe {source k} {
    return "xdut.xs$k.h"
}

# The DUT's subckt name in a netlist file (the extracted line is the flattened copy).
proc ::delayline::blk::dut_name {source} {
    return [expr {$source eq "pex" ? "delayline_flat" : "delayline"}]
}

# ---------------------------------------------------------------- benches
source [file join [file dirname [info script]] bench.tcl]

# The bench parameters: the timing and the MDAC load model of the hand analysis (D7).
proc ::delayline::blk::bench_params {short {mc 0}} {
    set p [sizes p]; set s [sizes]
    set m [mdac::size]
    set ca [sizing::cap_param sw_cap_mim_ca]
    set dw [expr {[sizing::cap_param sw_cap_mim_dw]*1e6}]
    set wu [format %.3f [expr {sqrt([dict get $m cu]/$ca) - $dw}]]
    return [dict create fs [dict get $p fs] t_tr [dict get $p t_tr] t_nov [dict get $p t_nov] t_m [dict get $p t_m] \
        t_edge [dict get $p t_edge] t_fall [dict get $p t_fall] r_mdac [dict get $p r_mdac] n_u [dict get $p n_units] cu [dict get $m cu] wu $wu \
        k_bp [dict get $p k_bp] short $short mc $mc]
}

proc ::delayline::blk::sim_options {} {
    # a 0.3 pA leak on a 15 fF node moves it 0.15 mV in the hold: abstol and chgtol well below it
    return ".option gmin=1e-15 abstol=1e-16 chgtol=1e-20 reltol=1e-4 method=gear"
}

# The table's points of the block's bench rows, narrowed by --corner/--temp: dict corner -> temps.
proc ::delayline::blk::points {opts} {
    set r [spec::row dl.held_err]
    set cs [split [dict get $r corners] ,]
    set ts [split [dict get $r temps] ,]
    if {[dict exists $opts corner]} { set cs [list [dict get $opts corner]] }
    if {[dict exists $opts temp]}   { set ts [list [dict get $opts temp]] }
    set d [dict create]
    foreach c $cs { dict set d $c $ts }
    return $d
}

# One deck per corner (every temperature inside it).
proc ::delayline::blk::bench_jobs {pts source short {cellfile ""} {tag ""}} {
    set s [sizes]
    if {$cellfile eq ""} { set cellfile [netlist $source] }
    set jobs {}
    dict for {c ts} $pts {
        set b [dict merge [bench_params $short] [dict create cellfile $cellfile temps $ts probe [list ::delayline::blk::probe $source] \
            dut [dut_name $source] ports [signoff::spice_pins $cellfile [dut_name $source]]]]
        set dd [dir sim$tag ${source}_$c]
        set d [spice::deck $dd bench $c [lindex $ts 0] [dlbench::body $s $b] options [sim_options]]
        lappend jobs [dict create deck $d block delayline label "bench $source $c [join $ts /]C$tag" corner $c temps $ts source $source]
    }
    return $jobs
}

# Table figures of one job at one temperature (units of the table).
proc ::delayline::blk::job_figures {j t} {
    set s [sizes]
    if {[dict get $j rc] != 0} { set f {} } else { set f [dict get $j figures] }
    set x [dlbench::figures $f $t $s [dict get $j short]]
    set mv {apply {{v} { expr {$v eq "NA" ? "NA" : [format %.4g [expr {$v*1e3}]]} }}}
    return [dict create \
        dl.held_err [{*}$mv [dict get $x held_err]] \
        dl.droop [{*}$mv [dict get $x droop]] \
        dl.track_err [{*}$mv [dict get $x track_err]] \
        dl.settle_err [{*}$mv [dict get $x settle_err]] \
        dl.ktc [{*}$mv [dict get $x ktc]] \
        dl.gain [expr {[dict get $x gain] eq "NA" ? "NA" : [format %.4f [dict get $x gain]]}] \
        dl.offset [{*}$mv [dict get $x offset]] \
        dl.inl [{*}$mv [expr {[dict get $x inl] eq "NA" ? "NA" : abs([dict get $x inl])}]] \
        dl.supply_current [expr {[dict get $x idd] eq "NA" ? "NA" : [format %.4g [expr {[dict get $x idd]*1e6}]]}] \
        dl.xtalk [expr {[dict get $x xtalk] eq "NA" ? "NA" : [format %.4g [expr {[dict get $x xtalk]*100}]]}]]
}

proc ::delayline::blk::sim {opts} {
    set source [dict get $opts source]
    if {$source eq "layout"} { util::fail "delayline: benches run on 'schematic' or 'pex' netlists" }
    set short [dict get $opts short]
    set whole [expr {![dict exists $opts corner] && ![dict exists $opts temp]}]
    set jobs [bench_jobs [points $opts] $source $short]
    foreach j $jobs { dict set j short $short }
    set extra {}
    if {$source eq "schematic" && $whole} { set extra [mc_jobs $short] }
    set all [spice::run [concat $jobs $extra] [dict get $opts jobs]]
    set mcres {}
    foreach j $all {
        if {[dict exists $j seed]} { lappend mcres $j; continue }
        dict set j short $short
        if {[dict get $j rc] != 0} { util::progress delayline "sim FAILED" [dict get $j label] "see [file rootname [dict get $j deck]].log" }
        foreach t [dict get $j temps] {
            dict for {id v} [job_figures $j $t] {
                spec::record delayline $id [dict get $j corner] $t $source $v
            }
        }
    }
    if {[llength $mcres]} { mc_record $mcres $short }
    if {$source eq "pex"} { pex_verdict }
}

# ---------------------------------------------------------------- Monte Carlo
# Slot-to-slot matching: fixed seeds of the tt_mm section (process and mismatch), the first two
# rounds of the bench (each slot samples lo once and hi once), 27 C.
proc ::delayline::blk::mc_jobs {short {cellfile ""}} {
    set r [spec::row dl.mc_gain_sigma]
    set c [dict get $r corners]; set t [dict get $r temps]
    set n [expr {$short ? 10 : 30}]
    set s [sizes]
    if {$cellfile eq ""} { set cellfile [netlist schematic] }
    set b [dict merge [bench_params 1 1] [dict create cellfile $cellfile temps [list $t] probe [list ::delayline::blk::probe schematic] \
        dut delayline ports [signoff::spice_pins $cellfile delayline]]]
    set body [dlbench::body $s $b]
    set jobs {}
    for {set seed 1} {$seed <= $n} {incr seed} {
        set d [spice::deck [dir mc seed$seed] bench $c $t $body mc 1 seed $seed options [sim_options]]
        lappend jobs [dict create deck $d block delayline label "monte carlo $c ${t}C seed $seed" seed $seed corner $c temp $t]
    }
    return $jobs
}

proc ::delayline::blk::mc_record {jobs short} {
    set s [sizes]
    set span [expr {[dict get $s vin_hi] - [dict get $s vin_lo]}]
    set o "seed\tslot\tlo_V\thi_V\tgain\tgain_dev_pct\toffset_mV\n"
    set gdev {}; set offs {}; set bad 0
    foreach j [lsort -command {apply {{a b} {expr {[dict get $a seed] - [dict get $b seed]}}}} $jobs] {
        set f [expr {[dict get $j rc] == 0 ? [dict get $j figures] : {}}]
        set x [dlbench::figures $f [dict get $j temp] $s 1 1]
        set sl [dict get $x slots]
        if {[dict size $sl] != 8} { incr bad; continue }
        set gs {}; set os {}
        foreach k [lsort -integer [dict keys $sl]] {
            set v [dict get $sl $k]
            lappend gs [expr {([dict get $v hi] - [dict get $v lo])/$span}]
            lappend os [expr {([dict get $v hi] + [dict get $v lo])/2.0}]
        }
        set gm [expr {[tcl::mathop::+ {*}$gs]/8.0}]; set om [expr {[tcl::mathop::+ {*}$os]/8.0}]
        set k 0
        foreach g $gs ov $os {
            lappend gdev [expr {($g - $gm)/$gm}]
            lappend offs [expr {$ov - $om}]
            append o "[dict get $j seed]\t$k\t[dict get $sl $k lo]\t[dict get $sl $k hi]\t[format %.5f $g]\t[format %.4f [expr {100*($g - $gm)/$gm}]]\t[format %.3f [expr {($ov - $om)*1e3}]]\n"
            incr k
        }
    }
    util::spit [dir mc.tsv] $o
    set j0 [lindex $jobs 0]
    set c [dict get $j0 corner]; set t [dict get $j0 temp]
    if {$bad || ![llength $offs]} {
        spec::record delayline dl.mc_gain_sigma $c $t schematic NA
        spec::record delayline dl.mc_offset $c $t schematic NA
        return
    }
    # sigma about each run's own slot mean: 7 degrees of freedom per run of 8 slots
    set n [llength $jobs]
    set sg [expr {sqrt([tcl::mathop::+ {*}[lmap v $gdev {expr {$v*$v}}]]/($n*7.0))}]
    set so [expr {sqrt([tcl::mathop::+ {*}[lmap v $offs {expr {$v*$v}}]]/($n*7.0))}]
    set gmax [tcl::mathfunc::max {*}[lmap v $gdev {expr {abs($v)}}]]
    util::spit [dir mc_summary.txt] [format "%d runs x 8 slots at %s_mm %s C: slot gain sigma %.4f %% (largest deviation %.4f %%, hand D12 %.4f %%); slot offset sigma %.2f mV (hand D10 %.2f mV)\n" \
        $n $c $t [expr {$sg*100}] [expr {$gmax*100}] [expr {[dict get [sizes hand] sgain]*100}] [expr {$so*1e3}] [expr {[dict get [sizes hand] sos]*1e3}]]
    spec::record delayline dl.mc_gain_sigma $c $t schematic [format %.4g [expr {$sg*100}]]
    spec::record delayline dl.mc_offset $c $t schematic [format %.4g [expr {$so*1e3}]]
}

proc ::delayline::blk::pex_verdict {} {
    set ok 1; set any 0
    foreach r [spec::results delayline] {
        if {[dict get $r source] ne "pex"} continue
        incr any
        if {[dict get $r pass] ni {1 info}} { set ok 0 }
    }
    spec::record delayline lay.pex - - pex [expr {$any && $ok ? "pass" : "fail"}]
}

# ---------------------------------------------------------------- layout
proc ::delayline::blk::geom_params {{s {}}} {
    if {$s eq ""} { set s [sizes] }
    return [dict filter $s key ws ls wf lf wb lb]
}

proc ::delayline::blk::layout {opts} {
    set d [dir layout]
    file delete -force $d
    util::progress delayline "layout" "drawing the stage and the 8-stage line"
    set body "set g \[delayline::draw_stage [list [geom_params]]\]\n"
    append body "puts \"RESULT stage \[dict get \$g px\] \[dict get \$g py\]\"\n"
    append body "set l \[delayline::line delayline [dict get [sizes] wi]\]\nputs \"RESULT line \$l\"\n"
    # a flattened copy: the line's LVS without the stage's same-named vss segments joined by name
    append body "load delayline\nflatten delayline_flat\nload delayline_flat\nsave delayline_flat\n"
    append body "foreach c {dlstage delayline} { save \$c; odt::write_gds \$c gds; odt::write_lef \$c lef }\n"
    set r [magicflow::run delayline $d $body]
    lassign [dict get $r results stage] px py
    set l [dict get $r results line]
    set area [expr {$px*$py}]
    set larea [expr {[dict get $l width]*[dict get $l height]}]
    set s [sizes]
    util::spit [dir layout area.txt] [format "stage %.3f x %.3f um = %.3f um2 (hand D11: %.3f x %.3f = %.3f um2)\nline %.3f x %.3f um = %.2f um2 (bias section %.3f um wide; hand D11: %.2f um2)\n" \
        $px $py $area [dict get $s px] [dict get $s py] [dict get $s area] [dict get $l width] [dict get $l height] $larea [dict get $l bw] [dict get $s line_area]]
    spec::record delayline dl.stage_area - - layout [format %.3f $area]
    spec::record delayline dl.line_area - - layout [format %.2f $larea]
    util::progress delayline "layout" "stage [format %.2f $area] um2, line [format %.1f $larea] um2"
    return $area
}

proc ::delayline::blk::need_layout {} {
    if {![file exists [dir layout delayline.mag]]} { layout {} }
}

# ---------------------------------------------------------------- DRC
proc ::delayline::blk::drc {opts} {
    need_layout
    set res [signoff::drc delayline [dir layout] {dlstage delayline}]
    spec::record delayline lay.drc - - layout [dict get $res total]
    return $res
}

# ---------------------------------------------------------------- LVS
# The stage against its schematic, the line (hierarchical) against the schematic, and the
# flattened line against the schematic (the stages' top plates reach vss through the line's met4
# strap and island only: the flat comparison does not let the stage's same-named port join them).
proc ::delayline::blk::lvs {opts} {
    need_layout
    set nl [schematic]
    set res [signoff::lvs delayline [dir layout] [list [list dlstage [dict get $nl lvs] dlstage] \
        [list delayline [dict get $nl lvs] delayline] [list delayline_flat [dict get $nl lvs] delayline]]]
    spec::record delayline lay.lvs - - layout [expr {[dict get $res clean] ? "clean" : "not-clean"}]
    return $res
}

# ---------------------------------------------------------------- PEX
# C-only extraction of the line (hierarchical, and R+C of a flattened copy, for reference) and a
# C-only extraction of the flattened line, which the benches use: every coupling between slots
# is a capacitor between named nets there.
proc ::delayline::blk::pex {opts} {
    need_layout
    set files [signoff::pex delayline [dir layout] delayline [dir pex]]
    lappend files [signoff::pex_flat delayline [dir layout] delayline [dir pex]]
    return $files
}

# ---------------------------------------------------------------- views
# LEF of the line from the layout, and a behavioural Verilog model of the rotating bank: a slot
# samples the input's voltage (vin_v, set by the environment: the pins are analog) when its clock
# falls, provided the input switch (sin) is on; its tap then reads GAIN * sample + OFFSET (the
# common gain and offset of the datasheet at tt, 27 C) until the slot samples again.
proc ::delayline::blk::views {opts} {
    need_layout
    set v [dir views delayline.v]
    set res [spec::results delayline]
    set gain 0.83; set off 0.0
    foreach r $res {
        if {[dict get $r corner] eq "tt" && [dict get $r temp] eq "27" && [dict get $r source] eq "schematic"} {
            if {[dict get $r id] eq "dl.gain"} { set gain [dict get $r measured] }
            if {[dict get $r id] eq "dl.offset"} { set off [expr {[dict get $r measured]*1e-3}] }
        }
    }
    set s [sizes]
    set mid [expr {([dict get $s vin_lo] + [dict get $s vin_hi])/2.0}]
    set o "// delayline: behavioural model of the 8-slot rotating sample bank (oddtap-sizer, generated).\n"
    append o "// Pins are analog: the model keeps voltages as reals.  The environment sets vin_v (the voltage on\n"
    append o "// vin); slot k samples it when s<k> falls while sin is high; tap<k> then reads tap_v(k) =\n"
    append o "// GAIN*(sample - VMID) + VMID + OFFSET until slot k samples again.  A sample taken with sin low\n"
    append o "// (the input switch off: the bus sits at vdd) is marked invalid.\n"
    append o "`timescale 1ns/1ps\n"
    append o "module delayline #(parameter real GAIN = $gain, parameter real OFFSET = $off, parameter real VMID = $mid) (\n"
    append o "    input wire vin, input wire sin,\n"
    append o "    input wire s0, input wire s1, input wire s2, input wire s3, input wire s4, input wire s5, input wire s6, input wire s7,\n"
    append o "    output wire tap0, output wire tap1, output wire tap2, output wire tap3, output wire tap4, output wire tap5, output wire tap6, output wire tap7,\n"
    append o "    input wire ibias, inout wire vdd, inout wire vss);\n"
    append o "    real vin_v = 0.0;\n    real held \[0:7\];\n    reg valid \[0:7\];\n    integer i;\n"
    append o "    initial for (i = 0; i < 8; i = i + 1) begin held\[i\] = 0.0; valid\[i\] = 1'b0; end\n"
    append o "    task sample(input integer k); begin held\[k\] = vin_v; valid\[k\] = (sin === 1'b1); end endtask\n"
    for {set k 0} {$k < 8} {incr k} { append o "    always @(negedge s$k) sample($k);\n" }
    append o "    function real tap_v(input integer k); tap_v = GAIN*(held\[k\] - VMID) + VMID + OFFSET; endfunction\n"
    foreach k {0 1 2 3 4 5 6 7} { append o "    assign tap$k = 1'bz;\n" }
    append o "endmodule\n"
    util::spit $v $o
    set nl [schematic]
    set r [signoff::views delayline [dir layout] delayline [dict get $nl lvs] $v [dir views]]
    # vectors: rotate eight samples through the slots, check each tap after eight periods; then a
    # sample taken with sin low must be marked invalid
    set tb [dir views tb_delayline.v]
    set t "`timescale 1ns/1ps\nmodule tb;\n  reg vin = 0, sin = 0;\n  reg \[7:0\] s = 0;\n  wire \[7:0\] tap;\n  integer k, errs = 0;\n  real want;\n"
    append t "  delayline dut(.vin(vin), .sin(sin), .s0(s\[0\]), .s1(s\[1\]), .s2(s\[2\]), .s3(s\[3\]), .s4(s\[4\]), .s5(s\[5\]), .s6(s\[6\]), .s7(s\[7\]),\n"
    append t "    .tap0(tap\[0\]), .tap1(tap\[1\]), .tap2(tap\[2\]), .tap3(tap\[3\]), .tap4(tap\[4\]), .tap5(tap\[5\]), .tap6(tap\[6\]), .tap7(tap\[7\]), .ibias(), .vdd(), .vss());\n"
    append t "  initial begin\n    for (k = 0; k < 8; k = k + 1) begin\n      dut.vin_v = [dict get $s vin_lo] + 0.075*k; sin = 1; s\[k\] = 1; #300 s\[k\] = 0; #3 sin = 0; #697;\n    end\n"
    append t "    for (k = 0; k < 8; k = k + 1) begin\n      want = dut.GAIN*([dict get $s vin_lo] + 0.075*k - dut.VMID) + dut.VMID + dut.OFFSET;\n"
    append t "      if (!dut.valid\[k\] || (dut.tap_v(k) - want) > 1e-9 || (want - dut.tap_v(k)) > 1e-9) begin errs = errs + 1; \$display(\"slot %0d holds %f, want %f\", k, dut.tap_v(k), want); end\n    end\n"
    append t "    s\[3\] = 1; #300 s\[3\] = 0; #10;\n    if (dut.valid\[3\] !== 1'b0) begin errs = errs + 1; \$display(\"a sample without sin was taken as valid\"); end\n"
    append t "    if (errs == 0) \$display(\"VECTORS OK\"); else \$display(\"VECTORS FAILED %0d\", errs);\n    \$finish;\n  end\nendmodule\n"
    util::spit $tb $t
    set vvp [dir views tb_delayline.vvp]
    lassign [util::run [list iverilog -g2012 -o $vvp $v $tb]] c1 l1
    lassign [expr {$c1 == 0 ? [util::run [list vvp -n $vvp]] : [list 1 $l1]}] c2 l2
    set vok [expr {$c2 == 0 && [string match "*VECTORS OK*" $l2]}]
    dict append r report "verilog vectors (eight samples rotated through the slots, a sample without sin): [expr {$vok ? "pass" : "FAIL: [string trim $l2]"}]\n"
    if {!$vok} { dict set r ok 0 }
    spec::record delayline views.lef_verilog - - layout [expr {[dict get $r ok] ? "present" : "missing"}]
    return $r
}

# ---------------------------------------------------------------- faults
# Planted layout faults, each in one slot (slot 3) of a copy of the line, each caught by its check:
#   open      the li from the switch to the follower's gate left out (h split)  -> LVS
#   short     the tap strap tied to the vdd row                                   -> LVS
#   spacing   a met1 bar 0.10 um above the vss rail (met1.2 0.14)                 -> DRC
#   mis-sized the sampling switch drawn 2x wide in every slot (grown to the left, DRC clean,
#             every net connected)                                                 -> LVS property
#             errors only (the catcher {LVS property only}: a net, pin or DRC error fails it)
proc ::delayline::blk::faults {opts} {
    need_layout
    set nl [schematic]
    set p [geom_params]
    set wi [dict get [sizes] wi]
    set body "delayline::draw_stage [list $p]\ndelayline::line delayline $wi\n"
    foreach {k o} {open open_h short short_tap spacing spacing wide wide_switch} {
        append body "delayline::draw_stage [list $p] dlstage_$k $o\n"
        if {$k eq "wide"} {
            # every slot: with one odd slot netgen resolves the line's symmetry by property value
            # before pin names, pairs the wide switch with another slot's and reports the slots'
            # pins swapped; with all eight the pins pair the slots and only the size is reported
            append body "delayline::line f_$k $wi dlstage_$k 8\n"
        } else {
            append body "delayline::line f_$k $wi dlstage 8 {subst {3 dlstage_$k}}\n"
        }
    }
    set rows [signoff::layout_faults delayline [dir faults] $body [list \
        [list delayline "good line (control)" none] \
        [list f_open "net opened in layout (slot 3: switch to follower gate cut)" LVS] \
        [list f_short "net shorted in layout (slot 3: tap to vdd)" LVS] \
        [list f_spacing "spacing cut (slot 3: met1 at 0.10 um from the vss rail)" DRC] \
        [list f_wide "key device mis-sized in layout (every slot: sampling switch 2x wide)" {LVS property only}]] [dict get $nl lvs] delayline]
    set o "fault\texpected catcher\tseen\tcaught\n"
    foreach r $rows { append o [join $r \t]\n }
    util::spit [dir faults.tsv] $o
    return $rows
}

# ---------------------------------------------------------------- datasheet (blocks/delayline/sheet.tcl)
# Hand figure of a row at a corner/temperature (the sizing is worst-case: one figure for all points).
proc ::delayline::blk::hand_figure {id c t} {
    set h [sizes hand]; set s [sizes]
    set lsb [dict get $h lsb]
    switch $id {
        dl.droop        { return "<[util::fmt [expr {[dict get $h droop]*1e3}] 3]" }
        dl.track_err    { return "<[util::fmt [expr {$lsb/8*1e3}] 3]" }
        dl.settle_err   { return "<[util::fmt [expr {$lsb/4*1e3}] 3] in [util::fmt [expr {[dict get $h tset]*1e9}] 3] ns" }
        dl.ktc          { return [util::fmt [expr {[dict get $h ktc]*1e3}] 3] }
        dl.gain         { return "[format %.3f [dict get $h ghi]]..[format %.3f [dict get $h glo]] x [format %.4f [dict get $h ginj]]" }
        dl.inl          { return "<[util::fmt [expr {[dict get $h inl]*1e3}] 3]" }
        dl.supply_current { return [util::fmt [expr {([dict get $h itot] + [dict get $h idyn])*1e6}] 3] }
        dl.mc_gain_sigma { return [util::fmt [expr {[dict get $h sgain]*100}] 3] }
        dl.mc_offset    { return [util::fmt [expr {[dict get $h sos]*1e3}] 3] }
        dl.stage_area   { return [util::fmt [dict get $s area] 4] }
        dl.line_area    { return [util::fmt [dict get $s line_area] 4] }
    }
    return "-"
}

# The CACE datasheet (dl_hold over the corners and temperatures; the short form tt at 85 C);
# where CACE cannot run, the ngspice decks' figures stand and the datasheet says so.  Run by the
# datasheet verb (blocks/delayline/sheet.tcl, which builds docs/datasheets/delayline.md).
proc ::delayline::blk::cace_run {opts} {
    if {[info commands ::delayline::cace::run] eq ""} { source [file join [util::root] blocks delayline cace.tcl] }
    set o [dict create jobs [dict get $opts jobs]]
    if {[dict get $opts short]} { dict set o corners {tt}; dict set o temps {85} }
    set r [::delayline::cace::run $o]
    if {[dict get $r ran] eq "cace"} {
        set txt "CACE [lindex [cace::available] 1] (parameter dl_hold: droop, tracking, settling, crosstalk, current, kT/C; status [dict get $r status]) for the figures under 'CACE' below, and the ngspice decks of blocks/delayline/bench.tcl for the table"
        set o2 "result\tcondition\tvalue\n"
        dict for {res vals} [dict get $r figures] { foreach {k v} $vals { append o2 "$res\t$k\t$v\n" } }
        util::spit [dir cace_figures.tsv] $o2
    } else {
        set txt "ngspice decks (blocks/delayline/bench.tcl); CACE not used: [dict get $r reason]"
        file delete -force [dir cace_figures.tsv]
    }
    util::spit [dir cace ran.txt] $txt
    return $r
}
