# gcarray: the CACE datasheet of what CACE can express here, the sense latch's input-referred
# offset.  One CACE parameter, sa_offset, runs the column slice gccol (its xschem schematic is
# the DUT) with its read bitline stepped in 2 mV steps about the reference (the staircase of
# block.tcl's offset bench) under process and mismatch (the corner's _mm library section), one
# run per Monte Carlo seed (the condition `seed`, fixed values).  The template writes |offset|;
# the spec is its maximum over the seeds against mem.sa_offset's limit.  The table figure
# (|mean| + 3 sigma over 100 seeds) stays with the ngspice decks of block.tcl: CACE's spec is
# the largest |offset| of the seeds it ran, a weaker statistic, stated so in the datasheet.
package require oddtap::util
package require oddtap::spec
package require oddtap::cace
if {[info commands ::gcarray::blk::sizes] eq ""} {
    source [file join [file dirname [info script]] block.tcl]
}

namespace eval ::gcarray::cace {
    variable param sa_offset
    variable template gccol_offset.sch
    variable vars {offset}
    variable block gccol
}

proc ::gcarray::cace::proj {} { return [util::build gcarray cace] }

proc ::gcarray::cace::specs {} {
    set row [spec::row mem.sa_offset]
    return [list [list offset "sense-latch offset, largest over the seeds" mV <= [dict get $row limit]]]
}

# the bench: block.tcl's offset staircase with the slice as a symbol instance
proc ::gcarray::cace::bench {} {
    set body [gcarray::blk::offset_body]
    set lines {}
    set inst ""
    foreach line [split $body \n] {
        if {[regexp -nocase {^\.include\s} $line]} continue
        if {[regexp -nocase {^echo\s} $line]} continue
        if {[regexp -nocase {^meas tran d\d+ } $line]} continue
        if {[regexp -nocase {^Xc\s+(.*)\s+gccol$} $line -> nets]} { set inst $nets; continue }
        if {$line eq ".endc"} {
            # the last falling edge of dout (decision 1 while RBL < vref + offset) gives the step
            lappend lines "meas tran tlast when v(dout)=0.6 fall=LAST"
            lappend lines "let kk = floor((tlast - 3.5e-9)/4e-9 + 0.5)"
            lappend lines "let offset = abs(-0.12 + 0.002*(kk + 0.5))"
            lappend lines "echo \$&offset > CACE{simpath}/CACE{filename}_CACE{N}.data"
        }
        lappend lines $line
    }
    if {$inst eq ""} { util::fail "gcarray cace: the offset bench has no gccol instance (offset_body changed?)" }
    set ports [lmap p $::gcarray::ckt::ports(gccol) {lindex $p 0}]
    set nets {}
    foreach p $ports n $inst { dict set nets $p $n }
    set hdr [list \
        "* gccol CACE bench: sense-latch offset, corner CACE{corner} with mismatch, seed CACE{seed}, CACE{temperature} C" \
        ".lib CACE{PDK_ROOT}/CACE{PDK}/libs.tech/combined/sky130.lib.spice CACE{corner}_mm" \
        ".option seed=CACE{seed}" \
        ".option reltol=1e-4" \
        ".temp CACE{temperature}" \
        ".include CACE{DUT_path}"]
    return [list [join [concat $hdr $lines] \n] [list [list Xc $nets]]]
}

proc ::gcarray::cace::write {opts} {
    variable param; variable template; variable vars; variable block
    set o [dict merge [dict create seeds 20 jobs 0 proj [proj]] $opts]
    set p [dict get $o proj]
    set xs [util::build gcarray xschem]
    if {![file exists [file join $xs gccol.sch]]} { gcarray::blk::schematic }
    lassign [bench] code insts
    set tp [file join $p cace templates $template]
    file mkdir [file dirname $tp]
    cace::sch_template $tp [file join $xs gccol.sym] $insts $code
    set pins {}
    foreach pp $::gcarray::ckt::ports(gccol) {
        lassign $pp n d
        lappend pins [list $n [dict get {in input out output inout inout} $d] "column slice $n"]
    }
    set r [spec::row mem.sa_offset]
    set seeds {}
    for {set i 1} {$i <= [dict get $o seeds]} {incr i} { lappend seeds [list num $i] }
    set conds [list \
        [list corner Corner "" {map typical {str tt}}] \
        [list temperature Temperature \u00b0C {map typical {num 27}}] \
        [list seed "Monte Carlo seed" "" {map typical {num 1}}]]
    set pc [list \
        [list corner [list map enumerate [list list [list str [dict get $r corners]]]]] \
        [list temperature [list map enumerate [list list [list num [dict get $r temps]]]]] \
        [list seed [list map enumerate [list list {*}$seeds]]]]
    set prm [cace::ngspice_param $param "sense-latch input-referred offset" \
        "read bitline stepped 2 mV about V_ref, decision at each sae edge; process and mismatch" \
        $template $vars [specs] $pc [cace::njobs [dict get $o jobs]]]
    set ds [cace::datasheet $block \
        "gcarray column slice (precharge, StrongARM sense latch, write-back driver), oddtap-sizer" $pins $conds [list $prm]]
    return [cace::project $p $block $xs $ds]
}

proc ::gcarray::cace::run {{opts {}}} {
    variable param; variable template; variable vars; variable block
    lassign [cace::available] ok why
    if {!$ok} {
        util::progress gcarray "cace" "not run: $why; use the ngspice decks"
        return [dict create ran ngspice reason $why figures {}]
    }
    set o [dict merge [dict create jobs 0 seeds 20 proj [proj]] $opts]
    if {[catch {write $o} ds]} {
        set why "CACE project not written: $ds"
        util::progress gcarray "cace" "$why; use the ngspice decks"
        return [dict create ran ngspice reason $why figures {}]
    }
    set res [cace::run [dict get $o proj] $block source schematic jobs [dict get $o jobs]]
    set parsed [cace::parse $res [list [list $param $template $vars [specs]]] {corner temperature seed}]
    set rep [cace::report gcarray $parsed]
    if {[dict get $parsed status] eq "error" || [dict get $res rc] ni {0 2}} {
        set why "CACE error (exit [dict get $res rc], status [dict get $parsed status]); see [dict get $res log]"
        util::progress gcarray "cace" "$why; use the ngspice decks"
        return [dict create ran ngspice reason $why figures {} report $rep]
    }
    puts -nonewline $rep
    set figs [dict create]
    dict for {r d} [dict get $parsed results] { dict set figs $r [dict get $d values] }
    return [dict create ran cace status [dict get $parsed status] figures $figs results [dict get $parsed results] report $rep]
}

# ---------------------------------------------------------------- the refresh timer's period
# A second CACE datasheet, gctimer (blocks/gcarray/ctrl: its xschem schematic is the DUT), with one
# parameter, refresh_period: the timer with the generated sequencer (XSPICE, the bench of
# ::gcarray::ctrl::timer::bench: ext_clk running, no external requests) over the corners and
# temperatures of mem.refresh_period; the period of a row is rows x the mean tclr interval over
# nine intervals after five settling ticks.  The spec is its maximum against the row's limit.
# The table's figures stay with the ngspice decks of ::gcarray::ctrl::run (schematic and
# extracted timer); CACE runs the schematic timer, a second opinion on the same netlist.
namespace eval ::gcarray::cace {
    variable tparam refresh_period
    variable ttemplate gctimer_period.sch
    variable tvars {t_ref}
}

proc ::gcarray::cace::timer_proj {} { return [util::build gcarray cace_timer] }

proc ::gcarray::cace::timer_specs {} {
    return [list [list t_ref "refresh period of a row (rows x tick interval), largest over the conditions" us <= [spec::limit mem.refresh_period]]]
}

proc ::gcarray::cace::timer_bench {} {
    gcarray::blk::need_ctrl
    set sp [gcarray::ctrl::seq::params]
    set rows [dict get $sp rows]
    set nint 9
    set cir [gcarray::ctrl::dir seq gcseq.cir]
    util::spit $cir [gcarray::ctrl::seq::xspice $sp]
    set body [gcarray::ctrl::timer::bench TIMERNET $cir [gcarray::ctrl::timer_sizes p] $nint]
    set lines {}; set inst ""
    foreach line [split $body \n] {
        if {[string match ".include TIMERNET" $line]} continue
        if {[regexp -nocase {^echo\s} $line]} continue
        if {[regexp {^Xt\s+(.*)\s+gctimer$} $line -> nets]} { set inst $nets; continue }
        if {$line eq ".endc"} {
            lappend lines "let t_ref = $rows*(tc[expr {$nint + 1}] - tc1)/$nint"
            lappend lines "echo \$&t_ref > CACE{simpath}/CACE{filename}_CACE{N}.data"
        }
        lappend lines $line
    }
    if {$inst eq ""} { util::fail "gcarray cace: the timer bench has no gctimer instance (timer::bench changed?)" }
    set nets {}
    foreach p {vdd vss tclr tick} n $inst { dict set nets $p $n }
    set hdr [list \
        "* gctimer CACE bench: refresh period, corner CACE{corner}, CACE{temperature} C" \
        ".lib CACE{PDK_ROOT}/CACE{PDK}/libs.tech/combined/sky130.lib.spice CACE{corner}" \
        ".temp CACE{temperature}" \
        ".include CACE{DUT_path}"]
    return [list [join [concat $hdr $lines] \n] [list [list Xt $nets]]]
}

proc ::gcarray::cace::timer_write {opts} {
    variable tparam; variable ttemplate; variable tvars
    set o [dict merge [dict create jobs 0 proj [timer_proj]] $opts]
    set p [dict get $o proj]
    gcarray::blk::need_ctrl
    set net [gcarray::ctrl::timer_subckt schematic]
    set xs [gcarray::ctrl::dir timer xschem]
    if {![file exists [file join $xs gctimer.sym]]} { util::fail "gcarray cace: no gctimer.sym in $xs" }
    lassign [timer_bench] code insts
    set tp [file join $p cace templates $ttemplate]
    file mkdir [file dirname $tp]
    cace::sch_template $tp [file join $xs gctimer.sym] $insts $code
    set pins {{vdd inout "1.2 V"} {vss inout "0 V"} {tclr input "clear (the sequencer, states 2..3 of a refresh cycle)"} {tick output "one tick per row refresh"}}
    set r [spec::row mem.refresh_period]
    set cs {}; foreach c [split [dict get $r corners] ,] { lappend cs [list str $c] }
    set ts {}; foreach t [split [dict get $r temps] ,] { lappend ts [list num $t] }
    set conds [list [list corner Corner "" {map typical {str tt}}] [list temperature Temperature \u00b0C {map typical {num 27}}]]
    set pc [list [list corner [list map enumerate [list list {*}$cs]]] [list temperature [list map enumerate [list list {*}$ts]]]]
    set prm [cace::ngspice_param $tparam "refresh timer period" \
        "the timer with the XSPICE sequencer, ext_clk running, no external requests; rows x the mean tclr interval" \
        $ttemplate $tvars [timer_specs] $pc [cace::njobs [dict get $o jobs]]]
    set ds [cace::datasheet gctimer "refresh timer of the gain-cell weight memory (blocks/gcarray/ctrl), oddtap-sizer" $pins $conds [list $prm]]
    return [cace::project $p gctimer $xs $ds]
}

# Returns dict ran (cace | ngspice), figures {t_ref {corner/temp value-in-us ...}}, status, reason.
proc ::gcarray::cace::timer_run {{opts {}}} {
    variable tparam; variable ttemplate; variable tvars
    lassign [cace::available] ok why
    if {!$ok} { return [dict create ran ngspice reason $why figures {}] }
    set o [dict merge [dict create jobs 0 proj [timer_proj]] $opts]
    if {[catch {timer_write $o} ds]} { return [dict create ran ngspice reason "CACE project not written: $ds" figures {}] }
    # 15 transients of about 48 us of the timer with the sequencer (a few minutes each on a loaded
    # core): CACE's guard is raised from 900 s to an hour
    set res [cace::run [dict get $o proj] gctimer source schematic jobs [dict get $o jobs] timeout 3600]
    set parsed [cace::parse $res [list [list $tparam $ttemplate $tvars [timer_specs]]] {corner temperature}]
    set rep [cace::report gctimer $parsed]
    if {[dict get $parsed status] eq "error" || [dict get $res rc] ni {0 2}} {
        return [dict create ran ngspice reason "CACE error (exit [dict get $res rc], status [dict get $parsed status]); see [dict get $res log]" figures {} report $rep]
    }
    puts -nonewline $rep
    set figs [dict create]
    dict for {r d} [dict get $parsed results] { dict set figs $r [dict get $d values] }
    return [dict create ran cace status [dict get $parsed status] figures $figs results [dict get $parsed results] report $rep]
}
