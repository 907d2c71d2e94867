# gcarray benches: the pattern test (write every row through the real drivers, one refresh period
# with refresh cycles running, read back through the real sense latches), the time to first error
# without refresh, the read/write disturb bench, the sense-latch offset Monte Carlo.
#
# The control signals of INTERFACE.md come from ::gcarray::blk::ctrl_netlist (block.tcl), the one
# integration point with the refresh sequencer; until the sequencer exists it writes PWL sources
# here (bench elements: ideal sources for the controls, din, supplies; load capacitors on the
# weight outputs and dout standing for the MDAC switch gates and the reader).
package require oddtap::util
package require oddtap::spice

namespace eval ::gcarray::bench {
    variable vdd 1.2
    variable te 100e-12
}

# Row images: 9 words of 8 bits (bit t = tap t).  Walking patterns: row b holds bit (b mod 8).
proc ::gcarray::bench::images {rows cols} {
    set m [expr {(1 << $cols) - 1}]
    set cb [expr {0x5555 & $m}]; set icb [expr {0xAAAA & $m}]
    set d [dict create]
    foreach name {all0 all1 checker ichecker walk1 walk0} { dict set d $name {} }
    for {set r 0} {$r < $rows} {incr r} {
        dict lappend d all0 0
        dict lappend d all1 $m
        dict lappend d checker [expr {$r % 2 ? $icb : $cb}]
        dict lappend d ichecker [expr {$r % 2 ? $cb : $icb}]
        dict lappend d walk1 [expr {1 << ($r % $cols)}]
        dict lappend d walk0 [expr {$m ^ (1 << ($r % $cols))}]
    }
    return $d
}

# Phase times of one cycle (INTERFACE.md), from the sizes: dict of offsets from the cycle start.
proc ::gcarray::bench::phases {s} {
    set ts [dict get $s t_sense]; set twp [dict get $s t_wp]
    set d [dict create pre_off 0.5e-9 rd_on 1.0e-9]
    dict set d sae_on [expr {1.0e-9 + $ts}]
    dict set d rd_off [expr {[dict get $d sae_on] + 0.5e-9}]
    dict set d pre_on [expr {[dict get $d rd_off] + 0.2e-9}]
    dict set d wr_on [expr {[dict get $d sae_on] + 1.0e-9}]
    dict set d wr_off [expr {[dict get $d wr_on] + $twp}]
    dict set d sae_off [expr {[dict get $d wr_off] + 1.0e-9}]
    dict set d row_off [expr {[dict get $d sae_off] + 0.5e-9}]
    dict set d sample [expr {[dict get $d sae_on] + 2.0e-9}]
    dict set d len [expr {[dict get $d row_off] + 0.5e-9}]
    # external write: row, wbsel low and din at the start; wr after 1.5 ns
    dict set d w_wr_on 1.5e-9
    dict set d w_wr_off [expr {1.5e-9 + $twp}]
    dict set d w_row_off [expr {1.5e-9 + $twp + 1.0e-9}]
    dict set d w_len [expr {1.5e-9 + $twp + 2.0e-9}]
    return $d
}

# Operations -> control events.  ops: list of {write ROW WORD T0} {refresh ROW T0} {read ROW T0}
# (read = a read cycle without write-back).  Returns dict events (net -> {{t v} ..}), samples
# ({row t kind} per read or refresh), tend.
proc ::gcarray::bench::events {ops s rows cols} {
    set ph [phases $s]
    set ev [dict create]
    set samples {}
    set tend 0
    foreach op $ops {
        set kind [lindex $op 0]
        if {$kind eq "write"} {
            lassign $op - r word t0
            dict lappend ev "row$r" [list $t0 1] [list [expr {$t0 + [dict get $ph w_row_off]}] 0]
            dict lappend ev wbsel [list $t0 0] [list [expr {$t0 + [dict get $ph w_len]}] 1]
            for {set c 0} {$c < $cols} {incr c} { dict lappend ev "din$c" [list $t0 [expr {($word >> $c) & 1}]] }
            dict lappend ev wr [list [expr {$t0 + [dict get $ph w_wr_on]}] 1] [list [expr {$t0 + [dict get $ph w_wr_off]}] 0]
            set tend [expr {max($tend, $t0 + [dict get $ph w_len])}]
        } else {
            lassign $op - r t0
            dict lappend ev "row$r" [list $t0 1] [list [expr {$t0 + [dict get $ph row_off]}] 0]
            dict lappend ev pre_n [list [expr {$t0 + [dict get $ph pre_off]}] 1] [list [expr {$t0 + [dict get $ph pre_on]}] 0]
            dict lappend ev rd [list [expr {$t0 + [dict get $ph rd_on]}] 1] [list [expr {$t0 + [dict get $ph rd_off]}] 0]
            dict lappend ev sae [list [expr {$t0 + [dict get $ph sae_on]}] 1] [list [expr {$t0 + [dict get $ph sae_off]}] 0]
            if {$kind eq "refresh"} {
                dict lappend ev wr [list [expr {$t0 + [dict get $ph wr_on]}] 1] [list [expr {$t0 + [dict get $ph wr_off]}] 0]
            }
            lappend samples [list $r [expr {$t0 + [dict get $ph sample]}] $kind]
            set tend [expr {max($tend, $t0 + [dict get $ph len])}]
        }
    }
    return [dict create events $ev samples $samples tend $tend]
}

# PWL sources for the control nets (bench only): initial (idle) levels, then the events.
proc ::gcarray::bench::pwl {ev rows cols} {
    variable vdd; variable te
    set init [dict create pre_n 0 rd 0 sae 0 wr 0 wbsel 1]
    for {set r 0} {$r < $rows} {incr r} { dict set init "row$r" 0 }
    for {set c 0} {$c < $cols} {incr c} { dict set init "din$c" 0 }
    set o ""
    dict for {net v0} $init {
        set pw [list 0 [expr {$v0*$vdd}]]
        set cur $v0
        if {[dict exists $ev $net]} {
            foreach e [lsort -real -index 0 [dict get $ev $net]] {
                lassign $e t v
                if {$v == $cur} continue
                lappend pw [format %.10g $t] [expr {$cur*$vdd}] [format %.10g [expr {$t + $te}]] [expr {$v*$vdd}]
                set cur $v
            }
        }
        append o "V$net $net 0 PWL([join $pw { }])\n"
    }
    return $o
}

# The core instance line with bench net names (row0.., din0.., dout0.., w0..).
proc ::gcarray::bench::core_inst {sub rows cols} {
    set n {}
    for {set r 0} {$r < $rows} {incr r} { lappend n "row$r" }
    lappend n pre_n rd sae wr wbsel
    for {set c 0} {$c < $cols} {incr c} { lappend n "din$c" }
    for {set c 0} {$c < $cols} {incr c} { lappend n "dout$c" }
    for {set c 0} {$c < $cols} {incr c} { for {set r 0} {$r < $rows} {incr r} { lappend n "w[gcarray::ckt::widx $r $c $rows]" } }
    lappend n vneg vdd vss
    return "Xcore [join $n { }] $sub"
}

# Deck body.  ctrl: the text from ::gcarray::blk::ctrl_netlist; opts: c_load (weight output load),
# wmeas (measure the weight outputs at the end: 1), saves.
proc ::gcarray::bench::body {netlist sub rows cols ctrl samples tend s {opts {}}} {
    variable vdd
    set opts [dict merge [dict create c_load 2e-15 npts 1000] $opts]
    set cl [dict get $opts c_load]
    set o "* gcarray bench: ${rows}x$cols core, [llength $samples] read samples, [format %.4g [expr {$tend*1e6}]] us\n"
    append o ".include $netlist\n"
    append o "Vdd vdd 0 $vdd\nVss vss 0 0\nVneg vneg 0 [dict get $s vneg]\n"
    append o $ctrl
    append o "[core_inst $sub $rows $cols]\n"
    for {set i 0} {$i < $rows*$cols} {incr i} { append o "Cw$i w$i 0 $cl\n" }
    for {set c 0} {$c < $cols} {incr c} { append o "Cd$c dout$c 0 2f\n" }
    set tstop [expr {$tend + 2e-9}]
    append o ".control\n"
    set sv {}
    for {set c 0} {$c < $cols} {incr c} { lappend sv "v(dout$c)" }
    for {set i 0} {$i < $rows*$cols} {incr i} { lappend sv "v(w$i)" }
    for {set r 0} {$r < $rows} {incr r} { lappend sv "v(xcore.wwl$r)" }
    lappend sv "i(vdd)" "i(vneg)"
    if {[dict exists $opts saves]} { lappend sv {*}[dict get $opts saves] }
    append o "save [join $sv { }]\n"
    append o "tran [format %.4g [expr {max(1e-9, $tstop/[dict get $opts npts])}]] [format %.10g $tstop]\n"
    set k 0
    foreach sm $samples {
        lassign $sm r t kind
        set vals {}
        for {set c 0} {$c < $cols} {incr c} {
            append o "meas tran s${k}_$c find v(dout$c) at=[format %.10g $t]\n"
            lappend vals "\$&s${k}_$c"
        }
        append o "echo \"@@S $k $r [format %.10g $t] $kind [join $vals { }]\"\n"
        incr k
    }
    # the weight outputs at the end, the write-wordline low level, supply charge
    set wv {}
    for {set i 0} {$i < $rows*$cols} {incr i} {
        append o "meas tran wo$i find v(w$i) at=[format %.10g $tend]\n"
        lappend wv "\$&wo$i"
    }
    append o "echo \"@@W [join $wv { }]\"\n"
    set wl {}
    for {set r 0} {$r < $rows} {incr r} {
        append o "meas tran wl$r min v(xcore.wwl$r)\n"
        lappend wl "\$&wl$r"
    }
    append o "echo \"@@L [join $wl { }]\"\n"
    append o "meas tran qdd integ i(vdd) from=0 to=[format %.10g $tend]\nmeas tran qng integ i(vneg) from=0 to=[format %.10g $tend]\n"
    append o "echo \"@@ qdd \$&qdd\"\necho \"@@ qneg \$&qng\"\n"
    # the vneg pin's peak currents (either sign) for the datasheet
    append o "meas tran inegmax max i(vneg) from=0 to=[format %.10g $tend]\nmeas tran inegmin min i(vneg) from=0 to=[format %.10g $tend]\n"
    append o "echo \"@@ inegmax \$&inegmax\"\necho \"@@ inegmin \$&inegmin\"\n"
    if {[dict exists $opts extra]} { append o [dict get $opts extra] }
    append o ".endc\n"
    return $o
}

# Parse a bench log: dict samples {{k row t kind {bits}}}, wout {levels}, wwl {mins}, figures.
proc ::gcarray::bench::parse {log cols} {
    variable vdd
    set sm {}; set wo {}; set wl {}
    foreach line [split $log \n] {
        if {[regexp {^@@S (\d+) (\d+) (\S+) (\S+) (.*)$} $line -> k r t kind vals]} {
            set w 0; set ok 1
            set c 0
            foreach v $vals {
                if {![string is double -strict $v]} { set ok 0; break }
                if {$v > $vdd/2} { set w [expr {$w | (1 << $c)}] }
                incr c
            }
            lappend sm [list $k $r $t $kind [expr {$ok && $c == $cols ? $w : "NA"}]]
        } elseif {[regexp {^@@W (.*)$} $line -> vals]} {
            set wo $vals
        } elseif {[regexp {^@@L (.*)$} $line -> vals]} {
            set wl $vals
        }
    }
    return [dict create samples $sm wout $wo wwl $wl figures [spice::parse $log]]
}

# Ops of the pattern test: write every row, then refresh each row once per period (row b
# refreshed T_ref after its write, minus one row slot, so every cell holds for nearly a full
# period before its refresh), then read every row back (read cycles without write-back).
proc ::gcarray::bench::pattern_ops {words T s {refresh 1}} {
    set ph [phases $s]
    set rows [llength $words]
    set ops {}
    set t 5e-9
    set tw {}
    foreach w $words {
        lappend ops [list write [llength $tw] $w $t]
        lappend tw $t
        set t [expr {$t + [dict get $ph w_len] + 2e-9}]
    }
    set slot [expr {[dict get $ph len] + 5e-9}]
    set tr0 [expr {[lindex $tw 0] + $T - $rows*$slot}]
    if {$refresh} {
        for {set r 0} {$r < $rows} {incr r} { lappend ops [list refresh $r [expr {$tr0 + $r*$slot}]] }
    }
    set t [expr {max($t, $tr0 + $rows*$slot) + 5e-9}]
    for {set r 0} {$r < $rows} {incr r} {
        lappend ops [list read $r $t]
        set t [expr {$t + [dict get $ph len] + 2e-9}]
    }
    return $ops
}

# Ops without refresh: write, then read every row every `every` seconds up to `horizon`.
proc ::gcarray::bench::decay_ops {words every horizon s} {
    set ph [phases $s]
    set ops {}
    set t 5e-9
    set r 0
    foreach w $words { lappend ops [list write $r $w $t]; set t [expr {$t + [dict get $ph w_len] + 2e-9}]; incr r }
    set t0 $t
    for {set k 1} {$k*$every <= $horizon} {incr k} {
        set t [expr {$t0 + $k*$every}]
        for {set r 0} {$r < [llength $words]} {incr r} {
            lappend ops [list read $r $t]
            set t [expr {$t + [dict get $ph len] + 2e-9}]
        }
    }
    return $ops
}
