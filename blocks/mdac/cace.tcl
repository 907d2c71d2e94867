# MDAC: the CACE datasheet (the major-transition DNL and the sign symmetry of the weights).
#
# One CACE parameter, mdac_w, runs the short charge bench of bench.tcl once per {corner,
# temperature} and yields two results, each with its spec-table limit:
#   dnl_msb  (mdac.dnl, LSB, <=)       |w_{N-1} - (w_0 + ... + w_{N-2}) - 1|: the DNL of the
#                                        2^(N-1)-1 -> 2^(N-1) transition from the bit weights
#   sign_sym (mdac.sign_sym, LSB, <=)  |Q(full scale, +) + Q(full scale, -)| / Q_LSB
# The template (build/mdac/cace/cace/templates/mdac_w.sch) instantiates the mdac symbol once and
# carries the bench sources, the ideal integrator (bench only) and the .control section in a code
# block; the block netlist CACE includes is the xschem schematic of the MDAC.  Every code's
# DNL/INL, Monte Carlo, noise and extracted benches stay in the plain ngspice decks of block.tcl.
package require oddtap::util
package require oddtap::spec
package require oddtap::cace
if {[info commands ::mdac::blk::sizes] eq ""} { source [file join [file dirname [info script]] block.tcl] }

namespace eval ::mdac::cace {
    variable param mdac_w
    variable template mdac_w.sch
    variable vars {dnl_msb sign_sym}
    variable rows {
        dnl_msb  {mdac.dnl LSB {DNL of the major transition}}
        sign_sym {mdac.sign_sym LSB {sign symmetry at full scale}}
    }
}

proc ::mdac::cace::proj {} { return [util::build mdac cace] }

proc ::mdac::cace::specs {} {
    variable rows
    set out {}
    dict for {res r} $rows {
        lassign $r id unit disp
        set row [spec::row $id]
        lappend out [list $res $disp $unit [dict get $row op] [dict get $row limit]]
    }
    return $out
}

# The template's SPICE: the short bench with the DUT line as a symbol instance, the model,
# temperature and DUT as CACE substitutions, and the result line CACE reads.  Returns {code insts}.
proc ::mdac::cace::bench {} {
    set s [mdac::blk::sizes]
    set N [dict get $s p bits]
    set b [mdac::blk::bench_params]
    set cell [mdac::blk::netlist schematic]
    set ports [mdbench::subckt_ports $cell mdac]
    set cyc [mdac::blk::cycles short]
    set body [mdbench::body $cell mdac [lmap c $cyc {lrange $c 0 2}] $b]
    set idx [dict create]
    set i 0
    foreach c $cyc { dict set idx [lindex $c 3] $i; incr i }
    set insts {}; set lines {}
    foreach line [split $body \n] {
        if {[regexp -nocase {^\.include\s} $line]} continue
        if {[regexp -nocase {^echo\s} $line]} continue
        if {[regexp {^Xdut\s+(.*)\s+mdac$} $line -> nets]} {
            set d {}
            foreach p $ports n $nets { dict set d $p $n }
            lappend insts [list Xdut $d]
            continue
        }
        lappend lines $line
    }
    set i [lsearch -exact $lines .endc]
    if {$i < 0} { util::fail "mdac cace: bench has no .endc" }
    set q {apply {{idx tag} {return "q[dict get $idx $tag]"}}}
    set tail [list "let lsb = ([{*}$q $idx f+] - [{*}$q $idx z+])/[expr {(1 << $N) - 1}]"]
    set sum {}
    for {set k 0} {$k < $N} {incr k} {
        lappend tail "let w$k = ([{*}$q $idx b$k+] - [{*}$q $idx z+])/lsb"
        if {$k < $N - 1} { lappend sum w$k }
    }
    lappend tail "let dnl_msb = abs(w[expr {$N-1}] - ([join $sum { + }]) - 1)" \
        "let sign_sym = abs([{*}$q $idx f+] + [{*}$q $idx f-])/abs(lsb)" \
        "echo \$&dnl_msb \$&sign_sym > CACE{simpath}/CACE{filename}_CACE{N}.data"
    set lines [linsert $lines $i {*}$tail]
    set hdr [list \
        "* mdac CACE bench: corner CACE{corner}, CACE{temperature} C" \
        ".lib CACE{PDK_ROOT}/CACE{PDK}/libs.tech/combined/sky130.lib.spice CACE{corner}" \
        ".temp CACE{temperature}" \
        [mdac::blk::sim_options] \
        ".include CACE{DUT_path}"]
    return [list [join [concat $hdr $lines] \n] $insts]
}

proc ::mdac::cace::write {{opts {}}} {
    variable param; variable template; variable vars
    set o [dict merge [dict create corners {tt ss ff fs sf} temps {-40 27 85} proj [proj] jobs 0] $opts]
    set p [dict get $o proj]
    set xs [util::build mdac xschem]
    if {![file exists [file join $xs mdac.sch]] || ![file exists [file join $xs mdac.sym]]} { mdac::blk::schematic }
    lassign [bench] code insts
    set tp [file join $p cace templates $template]
    file mkdir [file dirname $tp]
    cace::sch_template $tp [file join $xs mdac.sym] $insts $code
    set pins {}
    foreach pp [mdac::blk::ports [dict get [mdac::blk::sizes] p bits]] {
        lassign $pp n d
        lappend pins [list $n [dict get {in input out output inout inout} $d] "MDAC $n"]
    }
    set enum [lmap c [dict get $o corners] {list str $c}]
    set tenum [lmap t [dict get $o temps] {list num $t}]
    set conds [list [list corner Corner "" {map typical {str tt}}] [list temperature Temperature \u00b0C {map typical {num 27}}]]
    set pc [list [list corner [list map enumerate [list list {*}$enum]]] [list temperature [list map enumerate [list list {*}$tenum]]]]
    set prm [cace::ngspice_param $param "MDAC weights" \
        "bit weights from the transferred charge (ideal integrator on sum, bench only); full scale of both signs; 1 MS/s, 1.2 V" \
        $template $vars [specs] $pc [cace::njobs [dict get $o jobs]]]
    set ds [cace::datasheet mdac "8-bit + sign capacitor MDAC (native switches), oddtap-sizer" $pins $conds [list $prm] 0]
    return [cace::project $p mdac $xs $ds]
}

proc ::mdac::cace::run {{opts {}}} {
    variable param; variable template; variable vars
    lassign [cace::available] ok why
    if {!$ok} {
        util::progress mdac "cace" "not run: $why; use the ngspice decks"
        return [dict create ran ngspice reason $why figures {}]
    }
    set o [dict merge [dict create jobs 0 proj [proj]] $opts]
    if {[catch {write $o} ds]} {
        set why "CACE project not written: $ds"
        util::progress mdac "cace" "$why; use the ngspice decks"
        return [dict create ran ngspice reason $why figures {}]
    }
    set res [cace::run [dict get $o proj] mdac source schematic jobs [dict get $o jobs]]
    set parsed [cace::parse $res [list [list $param $template $vars [specs]]] {corner temperature}]
    foreach f [glob -nocomplain [file join [dict get $parsed run_dir] parameters * run_* xschem_std*.out]] {
        if {[regexp -line {Symbol not found.*$} [util::slurp $f] m]} { dict set parsed status error }
    }
    set figs [dict create]
    dict for {r d} [dict get $parsed results] { dict set figs $r [dict get $d values] }
    set rep [cace::report mdac $parsed]
    if {[dict get $parsed status] eq "error" || [dict get $res rc] ni {0 2}} {
        set why "CACE error (exit [dict get $res rc], status [dict get $parsed status]); see [dict get $res log]"
        util::progress mdac "cace" "$why; use the ngspice decks"
        return [dict create ran ngspice reason $why figures $figs report $rep]
    }
    puts -nonewline $rep
    return [dict create ran cace status [dict get $parsed status] rc [dict get $res rc] figures $figs report $rep]
}
