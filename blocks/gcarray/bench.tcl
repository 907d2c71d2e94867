# gcarray benches: the pattern test (write every row through the real drivers, one refresh period
# with refresh cycles running, read back through the real sense latches), the time to first error
# without refresh, the read/write disturb bench, the sense-latch offset Monte Carlo.
#
# The control signals of INTERFACE.md come from ::gcarray::blk::ctrl_netlist (block.tcl), the one
# integration point with the refresh timer and sequencer: the controller in the loop (seq_* below),
# or PWL sources written here (the bench form: ideal sources for the controls, din, supplies; load
# capacitors on the weight outputs and dout standing for the MDAC switch gates and the reader).
package require oddtap::util
package require oddtap::spice

namespace eval ::gcarray::bench {
    variable vdd 1.2
    variable te 100e-12
}

# Row images: 9 words of 8 bits (bit t = tap t), the six corner words of mem.readback, on the
# array's 8 columns (::gcarray::blk::cols); a core of fewer columns (the 9 x 2 slice: columns 0
# and 1 of the array, the same circuits) holds the words' first COLS bits, the array's words as
# its columns see them.  Walking one on the 9-row x 8-column array: row b holds a single 1 at bit
# (b mod 8), so across the nine addresses the 1 walks once over the eight bit positions and wraps
# (row 8, the sign, has it at bit 0 like row 0); every row holds a lone 1 among zeros and every
# column a lone 1 at a different row (column 0: rows 0 and 8).  Walking zero is its complement.
# On the 9 x 2 slice: column 0 holds 1s at rows 0 and 8, column 1 at row 1, zeros elsewhere.
proc ::gcarray::bench::images {rows cols {acols 8}} {
    set m [expr {(1 << $cols) - 1}]
    set ma [expr {(1 << $acols) - 1}]
    set cb [expr {0x5555 & $ma}]; set icb [expr {0xAAAA & $ma}]
    set d [dict create]
    foreach name {all0 all1 checker ichecker walk1 walk0} { dict set d $name {} }
    for {set r 0} {$r < $rows} {incr r} {
        dict lappend d all0 0
        dict lappend d all1 $m
        dict lappend d checker [expr {($r % 2 ? $icb : $cb) & $m}]
        dict lappend d ichecker [expr {($r % 2 ? $cb : $icb) & $m}]
        dict lappend d walk1 [expr {(1 << ($r % $acols)) & $m}]
        dict lappend d walk0 [expr {($ma ^ (1 << ($r % $acols))) & $m}]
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

# Operations -> control events.  ops: list of {write ROW WORD T0} {refresh ROW T0 ?TAG?} {read ROW
# T0 ?TAG?} (read = a read cycle without write-back).  Returns dict events (net -> {{t v} ..}),
# samples ({row t kind tag} per read or refresh), tend.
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
            lappend samples [list $r [expr {$t0 + [dict get $ph sample]}] $kind [lindex $op 3]]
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

# Ops of the pattern test: for each image {TAG WORDS} in turn, write every row, then refresh each
# row once per period (row b refreshed T after its write, minus one row slot, so every cell holds
# for nearly a full period before its refresh), then read every row back (read cycles without
# write-back); the refreshes and reads carry the image's tag.
proc ::gcarray::bench::pattern_ops {imgs T s {refresh 1}} {
    set ph [phases $s]
    set ops {}
    set t 5e-9
    foreach img $imgs {
        lassign $img tag words
        set rows [llength $words]
        set tw {}
        foreach w $words {
            lappend ops [list write [llength $tw] $w $t]
            lappend tw $t
            set t [expr {$t + [dict get $ph w_len] + 2e-9}]
        }
        set slot [expr {[dict get $ph len] + 5e-9}]
        set tr0 [expr {[lindex $tw 0] + $T - $rows*$slot}]
        if {$refresh} {
            for {set r 0} {$r < $rows} {incr r} { lappend ops [list refresh $r [expr {$tr0 + $r*$slot}] $tag] }
        }
        set t [expr {max($t, $tr0 + $rows*$slot) + 5e-9}]
        for {set r 0} {$r < $rows} {incr r} {
            lappend ops [list read $r $t $tag]
            set t [expr {$t + [dict get $ph len] + 2e-9}]
        }
        set t [expr {$t + 5e-9}]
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

# Ops of the pattern test in this form, for the images {TAG WORDS} in turn: every row written
# (external writes), held at least T with the refresh running, read back (an external read: a row
# cycle with write-back); refresh is the timer's.  One image: write all rows, wait T from the
# last write, read all rows.  Several: pipelined per row, so the traffic of the other rows fills
# the wait: after the first image's writes, each pass reads row r (image k) and at once writes it
# with image k+1, row after row; a row then holds its word from its write in one pass to its read
# in the next, 17 request slots plus the pass's closing wait W = max(0, T - 17 slots) (after the
# first pass, which has only the writes: W0 = max(0, T - 9 slots)), at least T either way.
# slot: the request spacing of seq_schedule (R1).
proc ::gcarray::bench::seq_ops {imgs T {slot 0}} {
    set ops {}
    set n [llength $imgs]
    set rows [llength [lindex $imgs 0 1]]
    lassign [lindex $imgs 0] tag words
    for {set r 0} {$r < $rows} {incr r} { lappend ops [list write $r [lindex $words $r] $tag] }
    if {$n == 1} {
        lappend ops [list wait $T]
    } else {
        lappend ops [list wait [expr {max(0.0, $T - $rows*$slot)}]]
        for {set k 1} {$k < $n} {incr k} {
            lassign [lindex $imgs $k-1] ptag
            lassign [lindex $imgs $k] tag words
            for {set r 0} {$r < $rows} {incr r} {
                lappend ops [list read $r $ptag] [list write $r [lindex $words $r] $tag]
            }
            lappend ops [list wait [expr {max(0.0, $T - (2*$rows - 1)*$slot)}]]
        }
    }
    lassign [lindex $imgs end] tag
    for {set r 0} {$r < $rows} {incr r} { lappend ops [list read $r $tag] }
    return $ops
}

# The request spacing (R1): the synchronizer, a refresh cycle that wins the round robin, the
# request's own cycle: (2 S + 6) T_c.
proc ::gcarray::bench::seq_slot {p} {
    set tc [dict get $p t_c]
    set S [dict get [::gcarray::ctrl::seq::table $p] S]
    return [expr {int(ceil((2*$S + 6)*$tc/$tc))*$tc}]
}

# Request times on the clock grid (a quarter clock after a rising edge).  p: sequencer params.
# ops: {write ROW WORD ?TAG? ?T0?} {read ROW ?TAG?} {wait T}; a write may carry an earliest time T0
# (the filter's bench writes its weight loads at given periods): its request waits for the first
# grid point at or after T0.  Returns dict reqs ({kind row word t tag} per request) tend.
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
                if {[lindex $op 0] eq "write"} { lassign $op kind r w tag t0 } else { lassign $op kind r tag; set w ""; set t0 "" }
                if {$kind eq "write" && $t0 ne ""} { set n [expr {max($n, int(ceil(($t0 - 0.75*$tc)/$tc - 1e-9)))}] }
                lappend reqs [list $kind $r $w [expr {$tc/2 + $n*$tc + $tc/4}] $tag]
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

# Parse a run of this form and judge it against the requests (any number of writes and reads per
# row: a cycle's expected word is the last word written to its row before it).  Returns dict
#   samples {{k row t kind word expected tag}} (kind read: the cycle that served an external read;
#   refresh: the others; expected and tag "" for a row not yet written), errors (refreshes of a
#   written row that sensed a wrong word, unserved or overlapping requests, a write not followed
#   by a refresh of its row before the row's next read; read words are judged by the caller from
#   the samples), terr (those errors per tag), why (text), margin (least |V_rbl - V_ref| at the
#   sense instant over the cycles of written rows once every row is written), refresh (dict row -> refresh times of held
#   words), max_gap (longest time a row went without a write or refresh before a read), ncyc.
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
    set errs 0; set why {}; set terr [dict create]
    set bad {apply {{tag} { upvar errs errs terr terr; incr errs; dict incr terr $tag }}}
    # every request acknowledged once, before the next request
    if {[llength $acks] != [llength $reqs]} { {*}$bad [lindex $reqs end 4]; lappend why "[llength $acks] acknowledgements for [llength $reqs] requests" }
    set i 0
    foreach q $reqs {
        set t [lindex $q 3]
        set tn [expr {$i + 1 < [llength $reqs] ? [lindex $reqs $i+1 3] : 1e9}]
        set a [lindex $acks $i]
        if {$a eq "" || $a <= $t || $a >= $tn} { {*}$bad [lindex $q 4]; lappend why "request $i ([lindex $q 0] row [lindex $q 1]) not acknowledged in its slot"; break }
        incr i
    }
    # per row: writes {time word tag} (time: the ext_ack of the write), reads {t0 ack tag}
    set wrs [dict create]; set rds [dict create]
    set i 0
    foreach q $reqs {
        lassign $q kind r w t tag
        set a [lindex $acks $i]
        if {$kind eq "write"} { dict lappend wrs $r [list [expr {$a eq "" ? $t : $a}] $w $tag] } \
        else { dict lappend rds $r [list $t $a $tag] }
        incr i
    }
    # the cycle that served a read request: the last one of its row between the request and its
    # ext_ack (a refresh of the same row may run first when it wins the round robin)
    set served [dict create]
    foreach c $cyc {
        lassign $c k t r w m
        if {![dict exists $rds $r]} continue
        foreach x [dict get $rds $r] {
            lassign $x t0 a
            if {$t > $t0 && $a ne "" && $t < $a} { dict set served $r,$t0 $k }
        }
    }
    set sk [dict create]
    dict for {key k} $served { dict set sk $k 1 }
    dict for {r l} $rds {
        foreach x $l { lassign $x t0 a tag; if {![dict exists $served $r,$t0]} { {*}$bad $tag; lappend why "read of row $r at [format %.4g [expr {$t0*1e6}]] us served by no row cycle" } }
    }
    # the margin counts the cycles after every row has been written once (before, a cycle may
    # sense a row's power-up level)
    set tall 0
    dict for {r l} $wrs { set tall [expr {max($tall, [lindex $l 0 0])}] }
    set samples {}; set margin ""
    set refr [dict create]
    foreach c $cyc {
        lassign $c k t r w m
        set kind [expr {[dict exists $sk $k] ? "read" : "refresh"}]
        if {$r < 0} { {*}$bad ""; lappend why "cycle $k at [format %.4g [expr {$t*1e6}]] us: no single row selected"; lappend samples [list $k $r $t $kind $w "" ""]; continue }
        # the word this cycle must sense: the last one written to its row before it
        set exp ""; set tag ""; set tw ""
        if {[dict exists $wrs $r]} {
            foreach x [dict get $wrs $r] { lassign $x t1 w1 g1; if {$t1 < $t} { set exp $w1; set tag $g1; set tw $t1 } }
        }
        lappend samples [list $k $r $t $kind $w $exp $tag]
        if {$exp eq ""} continue
        if {$t > $tall && $m ne "" && ($margin eq "" || $m < $margin)} { set margin $m }
        if {$kind eq "refresh"} {
            dict lappend refr $r $t
            if {$w ne $exp} { {*}$bad $tag; lappend why "refresh of row $r at [format %.4g [expr {$t*1e6}]] us sensed $w, written $exp" }
        }
    }
    # every write refreshed before its row's next read; the longest hold without a refresh
    set gap 0
    dict for {r l} $wrs {
        set ts [expr {[dict exists $refr $r] ? [dict get $refr $r] : {}}]
        set rl [expr {[dict exists $rds $r] ? [dict get $rds $r] : {}}]
        foreach x $l {
            lassign $x t1 w1 g1
            set nr ""
            foreach y $rl { lassign $y t0 a; if {$t0 > $t1 && ($nr eq "" || $t0 < [lindex $nr 0])} { set nr $y } }
            if {$nr eq ""} continue
            lassign $nr t0 a
            set in [lmap x $ts {expr {$x > $t1 && $x < $t0 ? $x : [continue]}}]
            if {![llength $in]} { {*}$bad $g1; lappend why "row $r not refreshed between its write at [format %.4g [expr {$t1*1e6}]] us and its read" }
            if {$a eq ""} continue
            set prev $t1
            foreach y [concat $in [list $a]] { set gap [expr {max($gap, $y - $prev)}]; set prev $y }
        }
    }
    return [dict create samples $samples errors $errs terr $terr why [join $why {; }] margin [expr {$margin eq "" ? "NA" : $margin}] \
        refresh $refr max_gap $gap ncyc [llength $cyc]]
}
