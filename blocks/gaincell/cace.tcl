# Gain cell: the CACE datasheet (read swing after a short hold, read time, write time).
#
# One CACE parameter, gc_rw, runs the gain-cell column bench of bench.tcl once per
# {corner, temperature} and yields three named results, each with its spec-table limit:
#   read_swing  (gc.read_swing, mV, >=)   swing V(RBL_A)-V(RBL_B) at t_sense after a short hold
#   read_time   (gc.read_time,  ns, <=)   RWL edge until the swing reaches the swing limit
#   write_time  (gc.write_time, ns, <=)   WWL edge until both storage nodes are within 10 %
# The hold is short (default 2 us: CACE is the datasheet path); the full-length hold and
# retention benches stay in the plain ngspice decks of block.tcl.
#
# The template (build/gaincell/cace/cace/templates/gaincell_rw.sch) instantiates the gaincell
# symbol once per bench cell (the n-1 neighbour rows as n-1 separate instances, the symbol has
# no multiplier) and carries the sources, the column periphery and the .control section in a
# code block.  Ideal sources, the ideal precharge switch and the periphery capacitors are bench
# elements only; the block netlist CACE includes is the xschem schematic of the cell.
package require oddtap::util
package require oddtap::spec
package require oddtap::cace
if {[info commands ::gaincell::blk::sizes] eq ""} {
    source [file join [file dirname [info script]] block.tcl]
}

namespace eval ::gaincell::cace {
    variable param gc_rw
    variable template gaincell_rw.sch
    variable vars {read_swing read_time write_time}
    # result -> {spec-table row, unit, display}
    variable rows {
        read_swing {gc.read_swing mV {read swing after hold}}
        read_time  {gc.read_time  ns {read time}}
        write_time {gc.write_time ns {write time}}
    }
}

proc ::gaincell::cace::proj {} { return [util::build gaincell cace] }

# Specs {result display unit op limit}; limits from spec/table.tsv unless overridden
# (over: dict result -> limit, for scratch checks).
proc ::gaincell::cace::specs {{over {}}} {
    variable rows
    set out {}
    dict for {res r} $rows {
        lassign $r id unit disp
        set row [spec::row $id]
        set lim [expr {[dict exists $over $res] ? [dict get $over $res] : [dict get $row limit]}]
        lappend out [list $res $disp $unit [dict get $row op] $lim]
    }
    return $out
}

# The bench SPICE for the template: gcbench::body with the instance lines turned into
# symbol instances, the model/temperature/DUT lines as CACE substitutions, sentinels so a
# failed measurement fails its spec, and the one-line result file CACE reads.
# Returns {code insts}.
proc ::gaincell::cace::bench {hold} {
    set s [gaincell::blk::sizes]
    set b [gaincell::blk::bench_params 1]
    dict set b hold $hold
    dict set b read_every $hold
    dict set b dir [util::build gaincell cace_bench]
    set cellnet [gaincell::blk::netlist schematic]
    set ports [gcbench::subckt_ports $cellnet gaincell]
    set body [gcbench::body $cellnet $s $b]
    set insts {}
    set lines {}
    set last -1
    foreach line [split $body \n] {
        if {[regexp -nocase {^\.include\s} $line]} continue
        if {[regexp -nocase {^echo\s} $line]} continue
        if {[regexp -nocase {^X(\S+)\s+(.*)$} $line -> nm rest]} {
            set w [regexp -all -inline {\S+} $rest]
            set m 1
            if {[regexp {^m=(\d+)$} [lindex $w end] -> m]} { set w [lrange $w 0 end-1] }
            # the bench's multiplied neighbour cell (gaincell_mK, m=K): K instances of the symbol
            if {[regexp {^gaincell_m\d+$} [lindex $w end]]} { lset w end gaincell }
            if {[lindex $w end] ne "gaincell" || [llength $w] != [llength $ports] + 1} {
                util::fail "gaincell cace: unexpected bench instance line '$line'"
            }
            set nets {}
            foreach p $ports n [lrange $w 0 end-1] { dict set nets $p $n }
            if {$m == 1} {
                lappend insts [list X$nm $nets]
            } else {
                for {set i 1} {$i <= $m} {incr i} { lappend insts [list X$nm$i $nets] }
            }
            continue
        }
        regexp {^meas tran ra(\d+) } $line -> last
        lappend lines $line
        if {[regexp {^tran } $line]} { set itran [llength $lines] }
    }
    if {$last < 0 || ![info exists itran]} { util::fail "gaincell cace: bench has no tran/read measurement (gcbench::body changed?)" }
    # sentinels right after tran: a measurement that fails keeps these and fails its spec
    set lines [linsert $lines $itran "let ra$last = -1" "let rb$last = 0" "let tread = 1" "let twa = 1" "let twb = 1"]
    foreach v {tread_ns twa_ns twb_ns} {
        if {![regexp "let $v = " $body]} { util::fail "gaincell cace: bench has no '$v' (gcbench::body changed?)" }
    }
    set i [lsearch -exact $lines .endc]
    if {$i < 0} { util::fail "gaincell cace: bench has no .endc" }
    set tail [list \
        "let read_swing = ra$last - rb$last" \
        "let read_time = tread_ns*1e-9" \
        "let write_time = 0.5*(twa_ns + twb_ns + abs(twa_ns - twb_ns))*1e-9" \
        "echo \$&read_swing \$&read_time \$&write_time > CACE{simpath}/CACE{filename}_CACE{N}.data"]
    set lines [linsert $lines $i {*}$tail]
    set hdr [list \
        "* gaincell CACE bench: corner CACE{corner}, CACE{temperature} C, hold [expr {$hold*1e6}] us" \
        ".lib CACE{PDK_ROOT}/CACE{PDK}/libs.tech/combined/sky130.lib.spice CACE{corner}" \
        ".temp CACE{temperature}" \
        [gaincell::blk::sim_options] \
        ".include CACE{DUT_path}"]
    return [list [join [concat $hdr $lines] \n] $insts]
}

# Write the CACE project.  opts: corners, temps, hold (s), limits (dict result -> limit),
# proj (folder), magdir (folder with gaincell.mag for --source layout|pex|rcx; default
# build/gaincell/layout when it holds gaincell.mag).  Returns the datasheet path.
proc ::gaincell::cace::write {{opts {}}} {
    variable param; variable template; variable vars
    set o [dict merge [dict create corners {tt ss ff} temps {-40 27 85} hold 2e-6 limits {} proj [proj] magdir ""] $opts]
    set mag [dict get $o magdir]
    if {$mag eq "" && [file exists [util::build gaincell layout gaincell.mag]]} { set mag [util::build gaincell layout] }
    set p [dict get $o proj]
    # the block schematic/symbol from `oddtap schematic gaincell`
    set xs [util::build gaincell xschem]
    if {![file exists [file join $xs gaincell.sch]] || ![file exists [file join $xs gaincell.sym]]} {
        gaincell::blk::schematic
    }
    lassign [bench [dict get $o hold]] code insts
    set tp [file join $p cace templates $template]
    file mkdir [file dirname $tp]
    cace::sch_template $tp [file join $xs gaincell.sym] $insts $code
    set pins {}
    foreach pp $gaincell::blk::ports {
        lassign $pp n d
        lappend pins [list $n [dict get {in input out output inout inout} $d] "gain cell $n"]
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
    set prm [cace::ngspice_param $param "gain cell write/read" \
        "16-cell read bitline, worst-case neighbours; read after a [expr {[dict get $o hold]*1e6}] us hold; 1.2 V" \
        $template $vars [specs [dict get $o limits]] $pc [cace::njobs [dict get $o jobs]]]
    set ds [cace::datasheet gaincell \
        "2T gain cell (PMOS hvt write, NMOS lvt read), oddtap-sizer" $pins $conds [list $prm] [expr {$mag ne ""}]]
    return [cace::project $p gaincell $xs $ds $mag]
}

# Write the project, run CACE, parse.  opts as for write, plus source (schematic | layout |
# pex | rcx: these need a magic layout, see write), jobs (0 = all cores).
# Returns dict: ran cace|ngspice, status pass|fail|error, rc, figures {result {corner/temp value}},
#   results (full per-result dicts), report (text), log, run_dir; with ran=ngspice: reason.
proc ::gaincell::cace::run {{opts {}}} {
    variable param; variable template; variable vars
    lassign [cace::available] ok why
    if {!$ok} {
        util::progress gaincell "cace" "not run: $why; use the ngspice decks"
        return [dict create ran ngspice reason $why figures {} log ""]
    }
    set o [dict merge [dict create source schematic jobs 0 proj [proj] limits {}] $opts]
    if {[catch {write $o} ds eo]} {
        set why "CACE project not written: $ds"
        util::progress gaincell "cace" "$why; use the ngspice decks"
        return [dict create ran ngspice reason $why figures {} log ""]
    }
    set res [cace::run [dict get $o proj] gaincell source [dict get $o source] jobs [dict get $o jobs]]
    set parsed [cace::parse $res [list [list $param $template $vars [specs [dict get $o limits]]]] {corner temperature}]
    # CACE's xschem step does not fail on a missing symbol: check the run folders
    foreach f [glob -nocomplain [file join [dict get $parsed run_dir] parameters * run_* xschem_std*.out]] {
        if {[regexp -line {Symbol not found.*$} [util::slurp $f] m]} {
            dict set parsed status error
            util::progress gaincell "cace" "xschem: $m ($f)"
        }
    }
    if {[dict get $o source] ne "schematic" && [dict get $res rc] in {0 2}} {
        set why [cace::check_ports [dict get $o proj] gaincell [dict get $o source]]
        if {$why ne ""} {
            dict set parsed status error
            util::progress gaincell "cace" "port order: $why"
        }
    }
    set figs [dict create]
    dict for {r d} [dict get $parsed results] { dict set figs $r [dict get $d values] }
    set rep [cace::report gaincell $parsed]
    if {[dict get $parsed status] eq "error" || [dict get $res rc] ni {0 2}} {
        # CACE ran but did not produce a verdict: the flow falls back to its ngspice decks
        set why "CACE error (exit [dict get $res rc], status [dict get $parsed status]); see [dict get $res log]"
        util::progress gaincell "cace" "$why; use the ngspice decks"
        return [dict create ran ngspice reason $why figures $figs rc [dict get $res rc] \
            log [dict get $res log] run_dir [dict get $parsed run_dir] report $rep]
    }
    puts -nonewline $rep
    return [dict create ran cace status [dict get $parsed status] rc [dict get $res rc] \
        figures $figs results [dict get $parsed results] report $rep summary [dict get $parsed summary] \
        log [dict get $res log] run_dir [dict get $parsed run_dir] seconds [dict get $res seconds] \
        source [dict get $o source]]
}
