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
    append o "[expr {[dict exists $opts inst] ? [dict get $opts inst] : [core_inst $sub $rows $cols]}]\n"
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

# ---------------------------------------------------------------- the refresh controller form
# The control nets come from the refresh timer and sequencer (::gcarray::ctrl::netlist): the bench
# supplies only ext_clk, ext_rst_n, din and the external requests, which enter through the
# sequencer's ext_* port and its arbitration.  The requester is a bench element (XSPICE): a flop
# set by a bench pulse at each request and cleared at the first rising clock edge that sees
# ext_ack (the handshake of blocks/gcarray/ctrl/README.md); ext_we, ext_addr and din are held from
# one request to the next.  Requests are spaced by the worst wait of one request (R1: the
# synchronizer, a refresh cycle that wins the round robin, its own cycle: (2 S + 6) T_c); every
# request must be acknowledged before the next one (checked from the ext_ack edges).

# Ops of the pattern test in this form: write every row (external writes), wait T from the last
# write, read every row (external reads: a row cycle with write-back).  Refresh is the timer's.
proc ::gcarray::bench::seq_ops {words T} {
    set ops {}
    set r 0
    foreach w $words { lappend ops [list write $r $w]; incr r }
    lappend ops [list wait $T]
    for {set r 0} {$r < [llength $words]} {incr r} { lappend ops [list read $r] }
    return $ops
}

# Request times on the clock grid (a quarter clock after a rising edge).  p: sequencer params.
# A write op may carry an earliest time, {write ROW WORD T0} (the filter's bench writes its
# weight loads at given periods): its request waits for the first grid point at or after T0.
# Returns dict reqs ({kind row word t} per request) tend.
proc ::gcarray::bench::seq_schedule {ops p} {
    set tc [dict get $p t_c]
    set S [dict get [::gcarray::ctrl::seq::table $p] S]
    set gap [expr {(2*$S + 6)*$tc}]                                                  ;# (R1)
    # first request after the reset (3 clocks) and 2 more clocks
    set n 6
    set reqs {}
    foreach op $ops {
        switch [lindex $op 0] {
            wait { set n [expr {$n + int(ceil([lindex $op 1]/$tc))}] }
            write - read {
                lassign $op kind r w t0
                if {$kind eq "write" && $t0 ne ""} { set n [expr {max($n, int(ceil(($t0 - 0.75*$tc)/$tc - 1e-9)))}] }
                lappend reqs [list $kind $r [expr {$kind eq "write" ? $w : ""}] [expr {$tc/2 + $n*$tc + $tc/4}]]
                set n [expr {$n + int(ceil($gap/$tc))}]
            }
            default { util::fail "gcarray bench: op [lindex $op 0] has no sequencer form" }
        }
    }
    return [dict create reqs $reqs tend [expr {$tc/2 + $n*$tc}]]
}

# Bench text of this form: clock, reset, requester, ext_we / ext_addr / din.
proc ::gcarray::bench::seq_drive {reqs p cols} {
    variable vdd
    set tc [dict get $p t_c]; set tr 0.1e-9
    set nb [dict get [::gcarray::ctrl::seq::table $p] nb]
    set o "* bench: clock, reset, the external requester (XSPICE flop, bench element), ext_we, ext_addr, din\n"
    append o "Vclk ext_clk 0 PULSE(0 $vdd [expr {$tc/2 - $tr/2}] $tr $tr [expr {$tc/2 - $tr}] $tc)\n"
    append o "Vrst ext_rst_n 0 PWL(0 0 [expr {3*$tc}] 0 [expr {3*$tc + $tr}] $vdd)\n"
    set names [list rq_set ext_we]
    for {set k 0} {$k < $nb} {incr k} { lappend names ext_addr$k }
    for {set c 0} {$c < $cols} {incr c} { lappend names din$c }
    foreach n $names { set pw($n) [list 0 0] }
    foreach q $reqs {
        lassign $q kind r w t
        set t1 [expr {$t + 2e-9}]
        lappend pw(rq_set) [format %.10g $t] 0 [format %.10g [expr {$t + $tr}]] $vdd [format %.10g $t1] $vdd [format %.10g [expr {$t1 + $tr}]] 0
        set vals [dict create ext_we [expr {$kind eq "write"}]]
        for {set k 0} {$k < $nb} {incr k} { dict set vals ext_addr$k [expr {($r >> $k) & 1}] }
        if {$kind eq "write"} { for {set c 0} {$c < $cols} {incr c} { dict set vals din$c [expr {($w >> $c) & 1}] } }
        # the data change a clock before the request (held from the previous request until then)
        set tv [expr {$t - $tc/2}]
        dict for {n v} $vals {
            set v [expr {$v*$vdd}]
            set last [lindex $pw($n) end]
            if {$v != $last} { lappend pw($n) [format %.10g $tv] $last [format %.10g [expr {$tv + $tr}]] $v }
        }
    }
    foreach n $names { append o "V$n $n 0 PWL([join $pw($n) { }])\n" }
    append o "a_rqi \[ext_clk ext_ack rq_set\] \[rq_clk rq_ack rq_s\] gcb_adc\n"
    append o "a_rqn rq_ack rq_nack gcb_inv\na_rqa \[rq_q rq_nack\] rq_d gcb_and\n"
    append o "a_rqf rq_d rq_clk rq_s NULL rq_q rq_qn gcb_dff\na_rqo \[rq_q\] \[rq_o\] gcb_dac\nRrq rq_o ext_req 100\n"
    append o ".model gcb_adc adc_bridge(in_low=[expr {$vdd/2}] in_high=[expr {$vdd/2}])\n"
    append o ".model gcb_dac dac_bridge(out_low=0 out_high=$vdd t_rise=0.2n t_fall=0.2n)\n"
    append o ".model gcb_inv d_inverter(rise_delay=0.1n fall_delay=0.1n)\n.model gcb_and d_and(rise_delay=0.1n fall_delay=0.1n)\n"
    append o ".model gcb_dff d_dff(clk_delay=0.3n set_delay=0.3n reset_delay=0.3n ic=0)\n"
    return $o
}

# Control-section text: every read cycle (rd falls once per refresh or external read; dout is
# valid then, sae high) -> "@@C k t row-levels | dout-levels | vref rbl-levels" (rbl and vref
# at the sae rise, a quarter of VDD: the latch has not fired); every ext_ack rise -> "@@A k t".
proc ::gcarray::bench::seq_meas {rows cols {pf ""}} {
    variable vdd
    set h [expr {$vdd/2}]; set q [expr {$vdd/4}]
    set o ""
    foreach {sig edge cnt} [list ${pf}rd fall ncyc ext_ack rise nack] {
        set d [expr {$edge eq "fall" ? "x_\[0,x_n-2\] - x_\[1,x_n-1\]" : "x_\[1,x_n-1\] - x_\[0,x_n-2\]"}]
        append o "let x_ = v($sig) gt $h\nlet x_n = length(x_)\nlet x_e = $d\nlet $cnt = mean(x_e gt 0.5)*(x_n-1)\necho \"@@ $cnt \$&$cnt\"\n"
    }
    append o "let kk = 1\nwhile kk < ncyc + 0.5\n"
    append o " meas tran ct when v(${pf}rd)=$h fall=\$&kk\n"
    set rl {}; set dl {}; set bl {}
    for {set b 0} {$b < $rows} {incr b} { append o " meas tran cr$b find v(${pf}row$b) when v(${pf}rd)=$h fall=\$&kk\n"; lappend rl "\$&cr$b" }
    for {set c 0} {$c < $cols} {incr c} {
        append o " meas tran cd$c find v(dout$c) when v(${pf}rd)=$h fall=\$&kk\n"; lappend dl "\$&cd$c"
        append o " meas tran cb$c find v(xcore.rbl$c) when v(${pf}sae)=$q rise=\$&kk\n"; lappend bl "\$&cb$c"
    }
    append o " meas tran cv find v(xcore.vref) when v(${pf}sae)=$q rise=\$&kk\n"
    append o " echo \"@@C \$&kk \$&ct [join $rl { }] | [join $dl { }] | \$&cv [join $bl { }]\"\n let kk = kk + 1\nend\n"
    append o "let kk = 1\nwhile kk < nack + 0.5\n meas tran ta when v(ext_ack)=$h rise=\$&kk\n echo \"@@A \$&kk \$&ta\"\n let kk = kk + 1\nend\n"
    return $o
}

# The nets this form's measurements need saved.
proc ::gcarray::bench::seq_saves {rows cols {pf ""}} {
    set sv [list v(${pf}rd) v(${pf}sae) v(ext_ack) v(ext_req) v(xcore.vref)]
    for {set b 0} {$b < $rows} {incr b} { lappend sv "v(${pf}row$b)" }
    for {set c 0} {$c < $cols} {incr c} { lappend sv "v(xcore.rbl$c)" }
    return $sv
}

# Parse a run of this form and judge it against the requests.  Returns dict
#   samples {{k row t kind word}} (kind read: the cycle that served an external read; refresh:
#   the others), errors (read words wrong, refreshes of a written row that sensed a wrong word,
#   unserved or overlapping requests, rows never refreshed between write and read), why (text),
#   margin (least |V_rbl - V_ref| at the sense instant, cycles after the writes), refresh (dict
#   row -> refresh times between its write and its read), max_gap (longest time a row went
#   without a write or refresh before its read).
proc ::gcarray::bench::seq_judge {log reqs rows cols} {
    variable vdd
    set cyc {}; set acks {}
    foreach line [split $log \n] {
        if {[regexp {^@@C (\S+) (\S+) (.*) \| (.*) \| (\S+) (.*)$} $line -> k t rl dl vr bl]} {
            if {![string is double -strict $t]} continue
            set r -1; set nh 0; set b 0
            foreach v $rl { if {[string is double -strict $v] && $v > $vdd/2} { set r $b; incr nh }; incr b }
            if {$nh != 1} { set r -1 }
            set w 0; set ok 1; set c 0
            foreach v $dl {
                if {![string is double -strict $v]} { set ok 0 } elseif {$v > $vdd/2} { set w [expr {$w | (1 << $c)}] }
                incr c
            }
            set m ""
            if {[string is double -strict $vr]} {
                foreach v $bl { if {[string is double -strict $v]} { set x [expr {abs($v - $vr)}]; if {$m eq "" || $x < $m} { set m $x } } }
            }
            lappend cyc [list [expr {int($k)}] $t $r [expr {$ok ? $w : "NA"}] $m]
        } elseif {[regexp {^@@A (\S+) (\S+)} $line -> k t] && [string is double -strict $t]} {
            lappend acks $t
        }
    }
    set errs 0; set why {}
    # every request acknowledged once, before the next request
    if {[llength $acks] != [llength $reqs]} { incr errs; lappend why "[llength $acks] acknowledgements for [llength $reqs] requests" }
    set i 0
    foreach q $reqs {
        set t [lindex $q 3]
        set tn [expr {$i + 1 < [llength $reqs] ? [lindex $reqs $i+1 3] : 1e9}]
        set a [lindex $acks $i]
        if {$a eq "" || $a <= $t || $a >= $tn} { incr errs; lappend why "request $i ([lindex $q 0] row [lindex $q 1]) not acknowledged in its slot"; break }
        incr i
    }
    # the written word and write time of each row; the read request of each row
    set word [dict create]; set tw [dict create]; set trd [dict create]
    set i 0
    foreach q $reqs {
        lassign $q kind r w t
        set a [lindex $acks $i]
        if {$kind eq "write"} { dict set word $r $w; dict set tw $r [expr {$a eq "" ? $t : $a}] } \
        else { dict set trd $r [list $t $a] }
        incr i
    }
    set tlastw [expr {[dict size $tw] ? [tcl::mathfunc::max {*}[dict values $tw]] : 0}]
    # the cycle that served a read request: the last one of its row before its ext_ack (a
    # refresh of the same row may run first when it wins the round robin)
    set served [dict create]
    foreach c $cyc {
        lassign $c k t r w m
        if {[dict exists $trd $r]} {
            lassign [dict get $trd $r] t0 a
            if {$t > $t0 && $a ne "" && $t < $a} { dict set served $r $k }
        }
    }
    set samples {}; set margin ""
    set refr [dict create]
    foreach c $cyc {
        lassign $c k t r w m
        set kind [expr {[dict exists $served $r] && [dict get $served $r] == $k ? "read" : "refresh"}]
        lappend samples [list $k $r $t $kind $w]
        if {$r < 0} { incr errs; lappend why "cycle $k at [format %.4g [expr {$t*1e6}]] us: no single row selected"; continue }
        if {$t > $tlastw && $m ne "" && ($margin eq "" || $m < $margin)} { set margin $m }
        if {$kind eq "refresh" && [dict exists $tw $r] && $t > [dict get $tw $r]} {
            if {!([dict exists $trd $r] && $t > [lindex [dict get $trd $r] 0])} { dict lappend refr $r $t }
            if {$w ne [dict get $word $r]} { incr errs; lappend why "refresh of row $r at [format %.4g [expr {$t*1e6}]] us sensed $w, written [dict get $word $r]" }
        }
    }
    # every row refreshed between its write and its read; the longest hold without a refresh
    set gap 0
    dict for {r t0} $tw {
        set ts [expr {[dict exists $refr $r] ? [dict get $refr $r] : {}}]
        if {![llength $ts]} { incr errs; lappend why "row $r not refreshed between its write and its read" }
        set tr [expr {[dict exists $trd $r] ? [lindex [dict get $trd $r] 1] : ""}]
        if {$tr eq ""} continue
        set prev $t0
        foreach x [concat $ts [list $tr]] { set gap [expr {max($gap, $x - $prev)}]; set prev $x }
    }
    return [dict create samples $samples errors $errs why [join $why {; }] margin [expr {$margin eq "" ? "NA" : $margin}] \
        refresh $refr max_gap $gap ncyc [llength $cyc]]
}
