# Charge amplifier: the CACE datasheet (settling error and supply current at 1 MS/s).
#
# One CACE parameter, ca_settle, runs the settling bench of bench.tcl (two instances, full-scale
# inputs of alternating sign on the eight-tap MDAC load, the last amplify phase held longer)
# once per {corner, temperature} and yields two results, each with its spec-table limit:
#   settle_err      (amp.settle_err, %, <=; the .data holds the fraction, CACE shows 100 x)   |out at the end of the phase - out after the hold| / V_o,pk
#   supply_current  (amp.supply_current, uA, <=)
# The AC, noise, CDS and Monte Carlo benches stay in the plain ngspice decks of block.tcl (CACE
# runs one analysis set per condition; the loop-gain break edits the DUT netlist).
package require oddtap::util
package require oddtap::spec
package require oddtap::cace
if {[info commands ::chargeamp::blk::sizes] eq ""} {
    source [file join [file dirname [info script]] block.tcl]
}

namespace eval ::chargeamp::cace {
    variable param ca_settle
    variable template chargeamp_settle.sch
    variable vars {settle_err supply_current}
    variable rows {
        settle_err     {amp.settle_err % {settling error at the end of the amplify phase}}
        supply_current {amp.supply_current uA {supply current}}
    }
}

proc ::chargeamp::cace::proj {} { return [util::build chargeamp cace] }

proc ::chargeamp::cace::specs {} {
    variable rows
    set out {}
    dict for {res r} $rows {
        lassign $r id unit disp
        set row [spec::row $id]
        lappend out [list $res $disp $unit [dict get $row op] [dict get $row limit]]
    }
    return $out
}

# The template's SPICE: the settling bench with its instance lines turned into symbol instances,
# the models, temperature and DUT as CACE substitutions, and the one-line result file.
proc ::chargeamp::cace::bench {} {
    set dut [chargeamp::blk::netlist schematic]
    set ports [signoff::spice_pins $dut chargeamp]
    set b [chargeamp::blk::bench_params [dict create temps {CACE{temperature}} ncyc 2 text 0.5e-6 div 1000]]
    set body [cabench::tran $dut chargeamp $b]
    set insts {}; set lines {}
    foreach line [split $body \n] {
        if {[regexp -nocase {^\.include\s} $line]} continue
        if {[regexp -nocase {^echo\s} $line]} continue
        if {[regexp {^X([ab])\s+(.*)\s+chargeamp$} $line -> tag nets]} {
            set w [regexp -all -inline {\S+} $nets]
            if {[llength $w] != [llength $ports]} { util::fail "chargeamp cace: unexpected bench instance line '$line'" }
            set d {}
            foreach pn $ports n $w { dict set d [string tolower $pn] $n }
            lappend insts [list X$tag $d]
            continue
        }
        lappend lines $line
    }
    set i [lsearch -exact $lines .endc]
    if {$i < 0} { util::fail "chargeamp cace: bench has no .endc" }
    set vopk [dict get [chargeamp::blk::sizes] vopk]
    set tail [list \
        "let ca_d1 = abs(\$v_anom_k0 - \$v_aext_k0)" "let ca_d2 = abs(\$v_bnom_k0 - \$v_bext_k0)" \
        "let settle_err = (ca_d1 + ca_d2 + abs(ca_d1 - ca_d2))/2/$vopk" \
        "let supply_current = \$v_ia_k0" \
        "echo \$&settle_err \$&supply_current > CACE{simpath}/CACE{filename}_CACE{N}.data"]
    set lines [linsert $lines $i {*}$tail]
    set hdr [list \
        "* chargeamp CACE settling bench: corner CACE{corner}, CACE{temperature} C" \
        ".lib CACE{PDK_ROOT}/CACE{PDK}/libs.tech/combined/sky130.lib.spice CACE{corner}" \
        ".temp CACE{temperature}" \
        ".include CACE{DUT_path}"]
    return [list [join [concat $hdr $lines] \n] $insts]
}

proc ::chargeamp::cace::write {opts} {
    variable param; variable template; variable vars
    set o [dict merge [dict create corners {tt ss ff} temps {-40 27 85} proj [proj] jobs 0] $opts]
    set p [dict get $o proj]
    set xs [util::build chargeamp xschem]
    if {![file exists [file join $xs chargeamp.sch]]} { chargeamp::blk::schematic }
    lassign [bench] code insts
    set tp [file join $p cace templates $template]
    file mkdir [file dirname $tp]
    cace::sch_template $tp [file join $xs chargeamp.sym] $insts $code
    set pins {}
    foreach pp $chargeamp::blk::ports {
        lassign $pp n d
        lappend pins [list $n [dict get {in input out output inout inout} $d] "charge amplifier $n"]
    }
    set enum {}
    foreach c [dict get $o corners] { lappend enum [list str $c] }
    set tenum {}
    foreach t [dict get $o temps] { lappend tenum [list num $t] }
    set conds [list [list corner Corner "" {map typical {str tt}}] [list temperature Temperature \u00b0C {map typical {num 27}}]]
    set pc [list [list corner [list map enumerate [list list {*}$enum]]] [list temperature [list map enumerate [list list {*}$tenum]]]]
    set prm [cace::ngspice_param $param "settling and supply current" \
        "1 MS/s, full-scale inputs of alternating sign on the eight-tap MDAC load; 1.2 V" \
        $template $vars [specs] $pc [cace::njobs [dict get $o jobs]]]
    set ds [cace::datasheet chargeamp "CDS charge amplifier (two-stage Miller op-amp with its own reference), oddtap-sizer" $pins $conds [list $prm] 0]
    return [cace::project $p chargeamp $xs $ds]
}

proc ::chargeamp::cace::run {{opts {}}} {
    variable param; variable template; variable vars
    lassign [cace::available] ok why
    if {!$ok} {
        util::progress chargeamp "cace" "not run: $why; use the ngspice decks"
        return [dict create ran ngspice reason $why figures {}]
    }
    set o [dict merge [dict create jobs 0 proj [proj]] $opts]
    if {[catch {write $o} ds]} {
        util::progress chargeamp "cace" "project not written: $ds"
        return [dict create ran ngspice reason "CACE project not written: $ds" figures {}]
    }
    set res [cace::run [dict get $o proj] chargeamp source schematic jobs [dict get $o jobs]]
    set parsed [cace::parse $res [list [list $param $template $vars [specs]]] {corner temperature}]
    foreach f [glob -nocomplain [file join [dict get $parsed run_dir] parameters * run_* xschem_std*.out]] {
        if {[regexp -line {Symbol not found.*$} [util::slurp $f] m]} { dict set parsed status error }
    }
    set figs [dict create]
    dict for {r d} [dict get $parsed results] { dict set figs $r [dict get $d values] }
    set rep [cace::report chargeamp $parsed]
    if {[dict get $parsed status] eq "error" || [dict get $res rc] ni {0 2}} {
        set why "CACE error (exit [dict get $res rc], status [dict get $parsed status]); see [dict get $res log]"
        util::progress chargeamp "cace" "$why; use the ngspice decks"
        return [dict create ran ngspice reason $why figures $figs report $rep]
    }
    puts -nonewline $rep
    return [dict create ran cace status [dict get $parsed status] rc [dict get $res rc] figures $figs report $rep]
}
