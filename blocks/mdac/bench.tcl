# MDAC benches: the transferred charge of a sequence of codes, one code per sample period.
#
# The block (its xschem netlist, or the extracted one) between bench-only elements:
#   - an ideal virtual ground at V_sum (the charge amplifier, ideal in the bench only): a 0 V
#     measuring source from `sum` to the V_sum source; the charge of a cycle is the integral of
#     its current from the reference instant (p1 falling) to the sample instant (p2 falling),
#     both taken while X is still driven, as the charge amplifier's clamp and sample must be;
#   - vin and vref from ideal sources through R_src (the delay-line buffer and the reference
#     buffer: their output resistance enters the settling equation M12);
#   - p1, p2: non-overlapping 0/VDD phases, 1 ns edges; sign and b0..b7: the weight memory's
#     outputs, 0/VDD with 1 ns edges through R_bit, changed t_su before p1 rises.
# Each cycle prints "@@ q<i> <charge in C>": C_f times the integrator's output step from the
# reference instant to the sample instant (positive for a positive weight with vin > vref).
package require oddtap::util
package require oddtap::spice

namespace eval ::mdbench {}

proc ::mdbench::subckt_ports {file name} {
    set txt [string map {"\n+" " "} [util::slurp $file]]
    foreach line [split $txt \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)$" $line -> rest]} {
            set ports {}
            foreach w $rest { if {[string first = $w] < 0} { lappend ports [string tolower $w] } }
            return $ports
        }
    }
    util::fail "no .subckt $name in $file"
}

# Timing of one sample period (s).  fs from the table (amp.rate); p1 0.01..0.48 T, p2 0.50..0.97 T.
proc ::mdbench::timing {fs} {
    set T [expr {1.0/$fs}]
    return [dict create T $T tr 1e-9 p1r [expr {0.01*$T}] p1f [expr {0.48*$T}] p2r [expr {0.50*$T}] \
        p2f [expr {0.97*$T}] tsu 20e-9]
}

# PWL text of a logic level per cycle: levels (0/1) per cycle, changing at t_i + t0.
proc ::mdbench::pwl_levels {levels T t0 tr vdd} {
    set v0 [expr {[lindex $levels 0]*$vdd}]
    set pw [list 0 $v0]
    set i 0
    set prev $v0
    foreach l $levels {
        set v [expr {$l*$vdd}]
        if {$i > 0 && $v != $prev} {
            set t [expr {$i*$T + $t0}]
            lappend pw [format %.6e $t] $prev [format %.6e [expr {$t + $tr}]] $v
        }
        set prev $v
        incr i
    }
    return "PWL([join $pw { }])"
}

# Deck body.  cyc: list of {code sign vin}; b: dict vdd vref vsum r_src r_bit fs bits cf, and
# temps (optional: one transient per temperature, figures q<i>_<T>, "m" for a minus sign).
# cellfile/sub: the block netlist and its subckt.  Returns the body (netlist + .control).
proc ::mdbench::body {cellfile sub cyc b} {
    set vdd [dict get $b vdd]; set N [dict get $b bits]
    set tm [timing [dict get $b fs]]
    dict with tm {}
    set n [llength $cyc]
    set o "* MDAC transferred-charge bench: $n cycles\n.include $cellfile\n"
    append o "Vdd vdd 0 $vdd\nVvss vss 0 0\n"
    append o "Vrs vref_s 0 [dict get $b vref]\nRrs vref_s vref [dict get $b r_src]\n"
    # vin: changes at the start of each cycle (the delay line's new held sample)
    set pw [list 0 [lindex $cyc 0 2]]
    for {set i 1} {$i < $n} {incr i} {
        set t [expr {$i*$T}]
        lappend pw [format %.6e [expr {$t - 2*$tr}]] [lindex $cyc [expr {$i-1}] 2] [format %.6e [expr {$t - $tr}]] [lindex $cyc $i 2]
    }
    append o "Vis vin_s 0 PWL([join $pw { }])\nRis vin_s vin [dict get $b r_src]\n"
    # the charge amplifier (bench only): ideal integrator, C_f from the full-scale charge so
    # the output moves ~1 V, cleared by an ideal switch until 2 ns before p1 falls
    set cf [dict get $b cf]
    append o "Vcm cm 0 [dict get $b vsum]\nEamp qo cm sum cm 1e7\nCf sum qo $cf\n"
    append o ".model swrst sw vt=0.6 vh=0.1 ron=100 roff=1e14\n"
    append o "Vrst rst 0 PULSE($vdd 0 [expr {$p1f - 2e-9 - $tr}] $tr $tr [expr {$p1r + $T - $p1f + 2e-9 - $tr}] $T)\n"
    append o "Srst sum qo rst 0 swrst\n"

    append o "Vp1 p1 0 PULSE(0 $vdd $p1r $tr $tr [expr {$p1f - $p1r - $tr}] $T)\n"
    append o "Vp2 p2 0 PULSE(0 $vdd $p2r $tr $tr [expr {$p2f - $p2r - $tr}] $T)\n"
    set t0 [expr {$p1r - $tsu}]
    set nets [dict create vin vin vref vref sum sum sign sign p1 p1 p2 p2 vdd vdd vss vss]
    set sg [lmap c $cyc {lindex $c 1}]
    append o "Vsg sign_s 0 [pwl_levels $sg $T $t0 $tr $vdd]\nRsg sign_s sign [dict get $b r_bit]\n"
    for {set k 0} {$k < $N} {incr k} {
        set lv [lmap c $cyc {expr {([lindex $c 0] >> $k) & 1}}]
        append o "Vb$k b${k}_s 0 [pwl_levels $lv $T $t0 $tr $vdd]\nRb$k b${k}_s b$k [dict get $b r_bit]\n"
        dict set nets b$k b$k
    }
    set l "Xdut"
    foreach p [subckt_ports $cellfile $sub] {
        if {![dict exists $nets $p]} { util::fail "mdac bench: no net for port '$p' of $sub" }
        append l " [dict get $nets $p]"
    }
    append o "$l $sub\n"
    set tstop [expr {$n*$T}]
    append o ".control\n"
    # one transient per temperature (the model library loads once per deck)
    set temps [expr {[dict exists $b temps] ? [dict get $b temps] : {}}]
    if {![llength $temps]} { set temps {{}} }
    foreach tp $temps {
        set sfx ""
        if {$tp ne ""} { append o "option temp=$tp\n"; set sfx _[string map {- m} $tp] }
        append o "tran [expr {$tr/4}] $tstop 0 [expr {$T/20}]\n"
        for {set i 0} {$i < $n} {incr i} {
            set ta [expr {$i*$T + $p1f}]
            set tb [expr {$i*$T + $p2f}]
            append o "meas tran qa$i find v(qo) at=[format %.6e $ta]\nmeas tran qb$i find v(qo) at=[format %.6e $tb]\n"
            append o "let q$i = (qa$i - qb$i)*$cf\necho \"@@ q$i$sfx \$&q$i\"\n"
        }
        if {$tp ne ""} { append o "destroy all\n" }
    }
    append o ".endc\n"
    return $o
}

# Charges of a run: list, one per cycle (NA where a measurement failed).  The sign of the
# measuring source's current is turned so that a positive weight with vin > vref is positive.
proc ::mdbench::charges {figs n {tp ""}} {
    set sfx [expr {$tp eq "" ? "" : "_[string map {- m} $tp]"}]
    set q {}
    for {set i 0} {$i < $n} {incr i} {
        set v [expr {[dict exists $figs q$i$sfx] ? [dict get $figs q$i$sfx] : "NA"}]
        lappend q [expr {[string is double -strict $v] ? $v : "NA"}]
    }
    return $q
}
