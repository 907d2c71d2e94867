# Delay line: the CACE datasheet (the held-value bench over corners and temperatures).
#
# One CACE parameter, dl_hold, runs the bench of bench.tcl (short form) once per {corner,
# temperature} and yields six results, each with its spec-table limit:
#   droop   (dl.droop, mV)          worst change of a held value from its first to its eighth use
#   track   (dl.track_err, mV)      worst hold node minus input at the hold instant
#   settle  (dl.settle_err, mV)     worst MDAC node minus unloaded tap at the end of phase m
#   xtalk   (dl.xtalk, %)           worst change of a held value per unit change of a neighbour's tap
#   idd     (dl.supply_current, uA) average supply current
#   ktc     (dl.ktc, mV)            integrated noise of slot 0's hold node, switch on
# The control section computes each worst case itself (dlbench::cace_tail) and writes one line.
# The figures that need all slots at once (held_err, gain, offset, inl) and the Monte Carlo stay
# in the ngspice decks of block.tcl.  The template instantiates the delayline symbol once; the
# sources, the clock drivers, the MDAC loads and the .control section are a code block (bench
# elements only); the block netlist CACE includes is the xschem schematic.
package require oddtap::util
package require oddtap::spec
package require oddtap::cace
if {[info commands ::delayline::blk::sizes] eq ""} {
    source [file join [file dirname [info script]] block.tcl]
}

namespace eval ::delayline::cace {
    variable param dl_hold
    variable template delayline_hold.sch
    variable vars {droop track settle xtalk idd ktc}
    variable rows {
        droop  {dl.droop mV {droop over the hold}}
        track  {dl.track_err mV {tracking error}}
        settle {dl.settle_err mV {settling into the MDAC}}
        xtalk  {dl.xtalk % {crosstalk from a neighbour}}
        idd    {dl.supply_current uA {supply current}}
        ktc    {dl.ktc mV {kT/C noise}}
    }
}

proc ::delayline::cace::proj {} { return [util::build delayline cace] }

proc ::delayline::cace::specs {} {
    variable rows
    set out {}
    dict for {res r} $rows {
        lassign $r id unit disp
        set row [spec::row $id]
        lappend out [list $res $disp $unit [dict get $row op] [dict get $row limit]]
    }
    return $out
}

# The template's code: the bench body (one temperature), the DUT line as a symbol instance, the
# header as CACE substitutions, the result line CACE reads.  Returns {code insts}.
proc ::delayline::cace::bench {} {
    set s [delayline::blk::sizes]
    set cellnet [delayline::blk::netlist schematic]
    set ports [signoff::spice_pins $cellnet delayline]
    set b [dict merge [delayline::blk::bench_params 1] [dict create cellfile $cellnet temps {27} \
        probe [list ::delayline::blk::probe schematic] dut delayline ports $ports cace 1]]
    set body [dlbench::body $s $b]
    set lines {}; set insts {}
    foreach line [split $body \n] {
        if {[regexp -nocase {^\.include\s} $line]} continue
        if {[regexp {^option temp=} $line]} continue
        if {[regexp -nocase {^echo\s} $line]} continue
        if {[regexp {^Xdut\s+(.*)\s+delayline$} $line -> nets]} {
            set d {}
            foreach p $ports n $nets { dict set d $p $n }
            lappend insts [list Xdut $d]
            continue
        }
        lappend lines $line
    }
    if {![llength $insts]} { util::fail "delayline cace: no DUT line in the bench (dlbench::body changed?)" }
    set i [lsearch -exact $lines .endc]
    if {$i < 0} { util::fail "delayline cace: bench has no .endc" }
    # the data line: SI units (the crosstalk a fraction: CACE scales "%" by 100)
    set lines [linsert $lines $i "echo \$s_droop \$s_track \$s_settle \$s_xtalk \$s_idd \$s_ktc > CACE{simpath}/CACE{filename}_CACE{N}.data"]
    set hdr [list \
        "* delayline CACE bench: corner CACE{corner}, CACE{temperature} C" \
        ".lib CACE{PDK_ROOT}/CACE{PDK}/libs.tech/combined/sky130.lib.spice CACE{corner}" \
        ".temp CACE{temperature}" \
        [delayline::blk::sim_options] \
        ".include CACE{DUT_path}"]
    return [list [join [concat $hdr $lines] \n] $insts]
}

proc ::delayline::cace::write {{opts {}}} {
    variable param; variable template; variable vars
    set o [dict merge [dict create corners {tt ss ff fs sf} temps {-40 27 85} proj [proj] jobs 0] $opts]
    set p [dict get $o proj]
    set xs [util::build delayline xschem]
    if {![file exists [file join $xs delayline.sch]] || ![file exists [file join $xs delayline.sym]]} {
        delayline::blk::schematic
    }
    lassign [bench] code insts
    set tp [file join $p cace templates $template]
    file mkdir [file dirname $tp]
    cace::sch_template $tp [file join $xs delayline.sym] $insts $code
    set pins {}
    foreach pp [delayline::blk::ports] {
        lassign $pp n d
        lappend pins [list $n [dict get {in input out output inout inout} $d] "delay line $n"]
    }
    set enum {}
    foreach c [dict get $o corners] { util::check_corner $c; lappend enum [list str $c] }
    set tenum {}
    foreach t [dict get $o temps] { util::check_temp $t; lappend tenum [list num $t] }
    set conds [list \
        [list corner Corner "" {map typical {str tt}}] \
        [list temperature Temperature \u00b0C {map typical {num 27}}]]
    set pc [list \
        [list corner [list map enumerate [list list {*}$enum]]] \
        [list temperature [list map enumerate [list list {*}$tenum]]]]
    set prm [cace::ngspice_param $param "delay line held value" \
        "8 slots, each tap loaded by a lumped MDAC; held value after 8 periods; 1.2 V" \
        $template $vars [specs] $pc [cace::njobs [dict get $o jobs]]]
    set ds [cace::datasheet delayline "8-slot rotating sample bank (delay line), oddtap-sizer" $pins $conds [list $prm] 0]
    # the stage's schematic beside the line's, for the netlister
    file mkdir [file join $p xschem]
    foreach f {dlstage.sch dlstage.sym} { file copy -force [file join $xs $f] [file join $p xschem $f] }
    return [cace::project $p delayline $xs $ds ""]
}

# Write the project, run CACE, parse.  Returns dict as ::gaincell::cace::run.
proc ::delayline::cace::run {{opts {}}} {
    variable param; variable template; variable vars
    lassign [cace::available] ok why
    if {!$ok} {
        util::progress delayline "cace" "not run: $why; use the ngspice decks"
        return [dict create ran ngspice reason $why figures {} log ""]
    }
    set o [dict merge [dict create jobs 0 proj [proj]] $opts]
    if {[catch {write $o} ds]} {
        set why "CACE project not written: $ds"
        util::progress delayline "cace" "$why; use the ngspice decks"
        return [dict create ran ngspice reason $why figures {} log ""]
    }
    set res [cace::run [dict get $o proj] delayline source schematic jobs [dict get $o jobs]]
    set parsed [cace::parse $res [list [list $param $template $vars [specs]]] {corner temperature}]
    foreach f [glob -nocomplain [file join [dict get $parsed run_dir] parameters * run_* xschem_std*.out]] {
        if {[regexp -line {Symbol not found.*$} [util::slurp $f] m]} {
            dict set parsed status error
            util::progress delayline "cace" "xschem: $m ($f)"
        }
    }
    set figs [dict create]
    dict for {r d} [dict get $parsed results] {
        set v [dict get $d values]
        # oddtap::cace leaves "%" unscaled; CACE itself shows the fraction x 100
        if {[dict get $d unit] eq "%"} { set v [dict map {k x} $v {expr {$x eq "NA" ? "NA" : [format %.4g [expr {$x*100}]]}}] }
        dict set figs $r $v
    }
    set rep [cace::report delayline $parsed]
    if {[dict get $parsed status] eq "error" || [dict get $res rc] ni {0 2}} {
        set why "CACE error (exit [dict get $res rc], status [dict get $parsed status]); see [dict get $res log]"
        util::progress delayline "cace" "$why; use the ngspice decks"
        return [dict create ran ngspice reason $why figures $figs rc [dict get $res rc] log [dict get $res log] report $rep]
    }
    puts -nonewline $rep
    return [dict create ran cace status [dict get $parsed status] rc [dict get $res rc] figures $figs report $rep \
        log [dict get $res log] run_dir [dict get $parsed run_dir]]
}
