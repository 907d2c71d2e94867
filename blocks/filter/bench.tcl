# Filter benches (ngspice decks): the transistor-level filter (blocks/filter/block.tcl composes
# the delay line, eight MDACs and the CDS charge amplifier from their own netlists) between
# bench-only elements:
#   - the supply, the references (vrefd: the MDACs' reference, the delay line's tap at mid-range
#     V_ref of sec. 7; vcm and vrefo: the amplifier's input common mode and output reset level),
#     the delay line's 2 uA bias current;
#   - the clocks (ideal PWL sources; the delay line's sampling clocks at V_boost through 100 ohm);
#   - the weights: ideal digital sources, one per bit (weight_bits, the interface issue 11
#     replaces by the gain-cell array's outputs);
#   - the input: a level per period (the weight bench) or a sum of tones (the null bench).
#
# One sample period T (1 us at 1 MS/s), n = period index:
#   delay line   slot n mod 8 tracks 0 .. t_tr (clock falls in t_fall, ending at t_tr); sin high
#                until t_tr + 3 ns; the input moves 5 ns after the hold instant
#   MDACs        p1 0.01 .. 0.48 T, p2 0.50 .. 0.97 T; bits and sign change t_su = 20 ns before p1
#                rises (i.e. 10 ns before the period starts); MDAC k applies w_((n-k) mod 8)
#                (rotating weights, sec. 7 D0)
#   amplifier    az from the period start to p1's fall - 2 ns (the clamp is released while the
#                plates are driven, sec. 3.1), rst t_early before az, amp from p2's rise to
#                T - t_nov
#   output       y(n) = v(out) 1 ns before p2 falls (the sample instant)
namespace eval ::filbench {}

proc ::filbench::timing {T} {
    return [dict create T $T tr 1e-9 t_tr 300e-9 t_fall 20e-9 p1r [expr {0.01*$T}] p1f [expr {0.48*$T}] \
        p2r [expr {0.50*$T}] p2f [expr {0.97*$T}] tsu 20e-9 tnov 10e-9 tearly 5e-9]
}

# PWL of a 0/1 sequence per period (level l_n from t_n = n T + t0), edges tr.
proc ::filbench::pwl_bits {levels T t0 tr v} {
    set pw [list 0 [expr {[lindex $levels 0]*$v}]]
    set prev [lindex $levels 0]
    set i 0
    foreach l $levels {
        if {$i > 0 && $l != $prev} {
            set t [expr {$i*$T + $t0}]
            lappend pw [format %.6e $t] [expr {$prev*$v}] [format %.6e [expr {$t + $tr}]] [expr {$l*$v}]
        }
        set prev $l
        incr i
    }
    return "PWL([join $pw { }])"
}

# THE WEIGHT INTERFACE.  The bits each MDAC sees, period by period: wper is a list (one entry per
# period) of the weight vector {w_0 .. w_7} (signed integers, |w| <= 2^N - 1); MDAC k is given
# w_((n-k) mod 8) in period n, as sign-magnitude (sign 1: negative).  Returns the bench text of
# ideal sources driving the filter's weight ports w<k>s (sign) and w<k>b<i> through r_bit.  In
# issue 11 the gain-cell array's read path drives the same ports.
proc ::filbench::weight_bits {wper bits T vdd r_bit} {
    set tm [timing $T]
    set t0 [expr {[dict get $tm p1r] - [dict get $tm tsu]}]
    set tr [dict get $tm tr]
    set o ""
    set np [llength $wper]
    for {set k 0} {$k < 8} {incr k} {
        set codes {}
        for {set n 0} {$n < $np} {incr n} {
            lappend codes [lindex $wper $n [expr {($n - $k) % 8}]]
        }
        set sg [lmap c $codes {expr {$c < 0}}]
        append o "Vw${k}s w${k}s_d 0 [pwl_bits $sg $T $t0 $tr $vdd]\nRw${k}s w${k}s_d w${k}s $r_bit\n"
        for {set i 0} {$i < $bits} {incr i} {
            set lv [lmap c $codes {expr {(abs($c) >> $i) & 1}}]
            append o "Vw${k}b$i w${k}b${i}_d 0 [pwl_bits $lv $T $t0 $tr $vdd]\nRw${k}b$i w${k}b${i}_d w${k}b$i $r_bit\n"
        }
    }
    return $o
}

# The clocks of np periods (text of bench sources).
proc ::filbench::clocks {np T vdd vb} {
    set tm [timing $T]
    dict with tm {}
    set o ""
    set tend [expr {$np*$T}]
    # delay line: slot n mod 8 in period n; slot 0 starts high at t = 0
    set clk [dict create]
    for {set k 0} {$k < 8} {incr k} { dict set clk $k [list 0 0] }
    set sp [list 0 $vb]
    for {set n 0} {$n < $np} {incr n} {
        set k [expr {$n % 8}]; set t0 [expr {$n*$T}]
        set c [dict get $clk $k]
        if {$n == 0} { set c [list 0 $vb] } else { lappend c $t0 0 [expr {$t0 + $tr}] $vb }
        lappend c [expr {$t0 + $t_tr - $t_fall}] $vb [expr {$t0 + $t_tr}] 0
        dict set clk $k $c
        if {$n > 0} { lappend sp $t0 0 [expr {$t0 + $tr}] $vb }
        lappend sp [expr {$t0 + $t_tr + 3e-9}] $vb [expr {$t0 + $t_tr + 3e-9 + $tr}] 0
    }
    append o "Vsin sin_d 0 PWL([join $sp { }])\nRsin sin_d sin 100\n"
    for {set k 0} {$k < 8} {incr k} { append o "Vs$k s${k}_d 0 PWL([join [dict get $clk $k] { }])\nRs$k s${k}_d s$k 100\n" }
    # MDAC phases
    append o "Vp1 p1 0 PULSE(0 $vdd $p1r $tr $tr [expr {$p1f - $p1r - $tr}] $T)\n"
    append o "Vp2 p2 0 PULSE(0 $vdd $p2r $tr $tr [expr {$p2f - $p2r - $tr}] $T)\n"
    # amplifier phases: az high from the period start to p1f - 2 ns, rst t_early earlier, amp
    # from p2r to T - t_nov (high at t = 0: the operating point has the amplifier in reset)
    set azf [expr {$p1f - 2e-9 - $tr}]
    append o "Vaz az 0 PULSE($vdd 0 $azf $tr $tr [expr {$T - $azf - $tr}] $T)\n"
    append o "Vrst rst 0 PULSE($vdd 0 [expr {$azf - $tearly}] $tr $tr [expr {$T - $azf + $tearly - $tr}] $T)\n"
    append o "Vamp amp 0 PULSE(0 $vdd $p2r $tr $tr [expr {$T - $tnov - $p2r - $tr}] $T)\n"
    return $o
}

# The input: a level per period (levels: the level of period n from the previous hold instant
# + 5 ns) and, from period tstart on (tstart >= 1; -1: none), tones ({amplitude bin} of an
# 8-period record: f = bin f_s/8), cosines peaking at the hold instants t_h = n T + t_tr - t_fall/2.
# The tone sources start at the same instant as that period's level (ngspice's SIN holds
# VA sin(phase) before its delay: the levels before it are lowered by that sum).
# tm: a timing dict (default: this bench's, timing); its optional t_in is when the input moves
# after the period start (default t_tr + 5 ns; clkgen's table: after sin has fallen).
proc ::filbench::input {levels tones tstart T {tm ""}} {
    if {$tm eq ""} { set tm [timing $T] }
    set tr [dict get $tm tr]; set ttr [dict get $tm t_tr]
    set th [expr {$ttr - [dict get $tm t_fall]/2.0}]
    if {[dict exists $tm t_in]} { set ttr [expr {[dict get $tm t_in] - 5e-9}] }
    set pi [expr {acos(-1)}]
    set o ""; set prev vin; set i 0; set pre 0.0
    if {$tstart >= 1} {
        set td [expr {($tstart - 1)*$T + $ttr + 5e-9}]
        foreach tn $tones {
            lassign $tn a m
            set f [expr {$m/(8.0*$T)}]
            set ph [expr {90.0 - 360.0*$f*($T + $th - $ttr - 5e-9)}]
            append o "Vtn$i $prev tn$i SIN(0 $a $f [format %.6e $td] 0 $ph)\n"
            set pre [expr {$pre + $a*sin($ph*$pi/180.0)}]
            set prev tn$i
            incr i
        }
        set lv {}
        set n 0
        foreach l $levels { lappend lv [expr {$n < $tstart ? $l - $pre : $l}]; incr n }
        set levels $lv
    }
    set pw [list 0 [lindex $levels 0]]
    for {set n 1} {$n < [llength $levels]} {incr n} {
        if {[lindex $levels $n] == [lindex $levels $n-1]} continue
        set t [expr {($n-1)*$T + $ttr + 5e-9}]
        lappend pw [format %.6e $t] [lindex $levels $n-1] [format %.6e [expr {$t + $tr}]] [lindex $levels $n]
    }
    append o "Vin $prev 0 PWL([join $pw { }])\n"
    return $o
}

# Deck body.  b: dict with cellfile T vdd vb vrefd vcm vrefo ib bits r_bit mid input wper
# meas (periods whose output is printed) probes (extra nodes printed at the same instants).
proc ::filbench::body {b} {
    set T [dict get $b T]; set vdd [dict get $b vdd]
    set tm [expr {[dict exists $b timing] ? [dict get $b timing] : [timing $T]}]
    set np [llength [dict get $b wper]]
    set o "* filter bench: $np periods of [util::fmt [expr {$T*1e6}] 3] us\n.include [dict get $b cellfile]\n"
    append o "Vdd vdd 0 $vdd\nVvss vss 0 0\nVrefd vrefd 0 [dict get $b vrefd]\nVcm vcm 0 [dict get $b vcm]\nVrefo vrefo 0 [dict get $b vrefo]\n"
    append o "Ibias vdd ibias [dict get $b ib]\n"
    if {[dict exists $b clkgen]} {
        # the clock generator inside the netlist: its clock, reset and V_boost only
        append o [clkgen_drive $tm $vdd [dict get $b vb]]
    } else {
        append o [clocks $np $T $vdd [dict get $b vb]]
    }
    append o [input [dict get $b levels] [tones] [dict get $b tstart] $T [expr {[dict exists $b timing] ? $tm : ""}]]
    if {[dict exists $b mem]} {
        # the weights through the memory: slot<2:0>, the memory's negative supply, its control
        # (gcarray::blk::ctrl_netlist's text: PWL sources, or the timer, the sequencer and the
        # bench's requester)
        append o "Vneg vneg 0 [dict get $b vneg]\n"
        if {![dict exists $b clkgen]} { append o [slots $np $T $vdd] }
        append o [dict get $b mem]
        set cell [dict get $b cell]
    } else {
        append o [weight_bits [dict get $b wper] [dict get $b bits] $T $vdd [dict get $b r_bit]]
        set cell filter
    }
    set nets {}
    foreach p [dict get $b ports] { lappend nets $p }
    append o "Xf [join $nets { }] $cell\n"
    append o ".control\n"
    if {[dict exists $b saves]} { append o "save [join [dict get $b saves] { }]\n" }
    append o "tran [dict get $b tstep] [expr {$np*$T}] 0 [dict get $b tmax]\n"
    set ts [expr {[dict get $tm p2f] - 1e-9}]
    foreach n [dict get $b meas] {
        set t [format %.6e [expr {$n*$T + $ts}]]
        append o "meas tran m_y$n find v(out) at=$t\necho \"@@ y$n \$&m_y$n\"\n"
        foreach {tag node} [dict get $b probes] {
            append o "meas tran m_${tag}$n find v($node) at=$t\necho \"@@ $tag$n \$&m_${tag}$n\"\n"
        }
    }
    append o "meas tran m_idd avg i(Vdd) from=$T to=[expr {$np*$T}]\nlet m_i = -m_idd\necho \"@@ idd \$&m_i\"\n"
    if {[dict exists $b extra]} { append o [dict get $b extra] }
    append o "rusage all\n"

    append o ".endc\n"
    return $o
}

# ---------------------------------------------------------------- the plan of one deck
# One transient holds both measurements (the model library and the operating point cost about
# 15 s per deck, the filter 3 to 5 s per period):
#
#   weights  warm-up: 7 periods at mid (every slot has sampled mid once).  Per weight vector: a
#            baseline of 8 periods (every slot at mid: the output of each of the 8 rotations with
#            the slot offsets), then an impulse (mid -> hi for one sample) into the slot of that
#            period, its 8 responses, and a second impulse 9 periods after the first (the next
#            slot: the common gain is not set by one MDAC), its 8 responses (imp 1: the first
#            impulse only).  A response is taken
#            against the baseline period of the same rotation.
#   nulls    (optional) all eight taps at the equal code; 7 periods of warm-up and an 8-period
#            record of tones on the bins 1..4 of 8: f_s/8, f_s/4, 3 f_s/8, f_s/2 (the nulls at
#            5..7 f_s/8 are their images: a tone there gives the same samples).  The DC response
#            H(0) = 8 code G / (hi - mid), G the common gain the weight part measures (an equal-tap
#            filter also sums the slot offsets at DC, so DC cannot be measured beside them).
#
# vecs: list of weight vectors {w_0 .. w_7} (may be empty: the null part alone, whose H(0) then
# needs the common gain G of another deck at the same point); eq: the equal code (0: no null part).
#
# load > 0: the weights come through the memory (blocks/filter/block.tcl netlist_mem): each weight
# vector is written into the memory in a load window of `load` periods (mem_ops), and the slices'
# pipeline takes 8 shifts to carry it to every MDAC (slice k holds in period m the column wsel
# put on slice 0 at the shift of period m - k).  So the deck starts with the first load window
# (the plan's 7 warm-up periods are then the fill: the shifts of periods load .. load + 7 bring
# the vector to all eight MDACs by the first baseline period); a later vector gets its load
# window and 7 fill periods before its baseline; the null part its load window before the tones
# start (its own 7 warm-up periods are the fill).  pipeline_check proves that every measured
# period sees the plan's weights in every MDAC.
# Returns dict levels wper meas resp (list of {vec slot j period baseline_period}) null (record
# periods) np loads (list of {first_period vector}) load.
proc ::filbench::plan {vecs eq lo mid hi {imp 2} {load 0}} {
    set levels {}; set wper {}; set resp {}; set loads {}
    set n 0
    set w0 [lindex $vecs 0]
    if {[llength $vecs]} {
        if {$load > 0} {
            lappend loads [list $n $w0]
            for {set i 0} {$i < $load} {incr i} { lappend levels $mid; lappend wper $w0; incr n }
        }
        for {set i 0} {$i < 7} {incr i} { lappend levels $mid; lappend wper $w0; incr n }
    } elseif {$eq <= 0} { util::fail "filter bench: a plan with neither weight vectors nor the null part" }
    set v 0
    foreach w $vecs {
        if {$load > 0 && $v > 0} {
            lappend loads [list $n $w]
            for {set i 0} {$i < $load + 7} {incr i} { lappend levels $mid; lappend wper $w; incr n }
        }
        set bstart $n
        for {set i 0} {$i < 8} {incr i} { lappend levels $mid; lappend wper $w; incr n }
        foreach gap [lrange {0 1} 0 [expr {$imp - 1}]] {
            for {set i 0} {$i < $gap} {incr i} { lappend levels $mid; lappend wper $w; incr n }
            set p $n
            lappend levels $hi; lappend wper $w; incr n
            for {set j 1} {$j < 8} {incr j} { lappend levels $mid; lappend wper $w; incr n }
            for {set j 0} {$j < 8} {incr j} {
                set q [expr {$p + $j}]
                lappend resp [list $v [expr {$p % 8}] $j $q [expr {$bstart + (($q - $bstart) % 8)}]]
            }
        }
        incr v
    }
    set null {}
    if {$eq > 0} {
        set we [lrepeat 8 $eq]
        if {$load > 0} {
            lappend loads [list $n $we]
            for {set i 0} {$i < $load} {incr i} { lappend levels $mid; lappend wper $we; incr n }
        }
        # the tones are added to the input from the first period of this part (levels: mid)
        set tstart $n
        for {set i 0} {$i < 15} {incr i} {
            lappend levels $mid; lappend wper $we
            if {$i >= 7} { lappend null $n }
            incr n
        }
    } else { set tstart -1 }
    # one more period: the last sample instant lies inside the record
    lappend levels $mid; lappend wper [lindex $wper end]; incr n
    set meas [lsort -integer -unique [concat [lmap r $resp {lindex $r 3}] [lmap r $resp {lindex $r 4}] $null]]
    return [dict create levels $levels wper $wper meas $meas resp $resp null $null tstart $tstart np $n eq $eq loads $loads load $load]
}

# ---------------------------------------------------------------- the weights through the memory
# The memory's image of a weight vector: 9 words (row b = bit plane b of the eight magnitudes,
# row 8 = the signs, 1 = negative; bit t of a word = tap t = memory column t: INTERFACE.md,
# ARCH11 "memory column t holds tap weight t").
proc ::filbench::mem_words {w bits} {
    set words {}
    for {set b 0} {$b <= $bits} {incr b} {
        set x 0
        for {set t 0} {$t < 8} {incr t} {
            set c [lindex $w $t]
            set bit [expr {$b == $bits ? ($c < 0) : ((abs($c) >> $b) & 1)}]
            set x [expr {$x | ($bit << $t)}]
        }
        lappend words $x
    }
    return $words
}

# The write window of a load: from t_w0 after the start of its first period (after that period's
# shift, az's rising edge at the period start + wsel's and the flops' delay) to the start of the
# period after the window (the next shift).
proc ::filbench::load_window {a load T} {
    return [list [expr {$a*$T + 30e-9}] [expr {($a + $load)*$T}]]
}

# The memory operations of a plan (gcarray::blk::ctrl_netlist's ops): the nine row writes of
# every load, from the start of its window, one every `pitch` (bench form: the write cycle and
# 2 ns; the sequencer form takes them as earliest times and spaces them by its own request
# spacing); bench form (rint > 0): refresh cycles of the rows in turn, one every rint seconds
# (the row interval T_ref/9) from t_r0 to tend, each rlen long, moved past any load window it
# would fall into.  Returns the ops list.
proc ::filbench::mem_ops {plan bits T pitch {rint 0} {t_r0 0} {tend 0} {rlen 0}} {
    set ops {}
    set wins {}
    foreach l [dict get $plan loads] {
        lassign $l a w
        lassign [load_window $a [dict get $plan load] $T] t0 t1
        set t $t0; set r 0
        foreach word [mem_words $w $bits] { lappend ops [list write $r $word $t]; set t [expr {$t + $pitch}]; incr r }
        if {$t > $t1} { util::fail "filter bench: a load of 9 rows (pitch [format %.3g $pitch] s) overruns its window" }
        lappend wins [list $t0 $t]
    }
    if {$rint > 0} {
        set r 0
        set t $t_r0
        while {$t + $rlen < $tend} {
            foreach wn $wins {
                lassign $wn w0 w1
                if {$t + $rlen + 2e-9 > $w0 && $t < $w1 + 2e-9} { set t [expr {$w1 + 5e-9}] }
            }
            if {$t + $rlen >= $tend} break
            lappend ops [list refresh $r $t]
            set r [expr {($r + 1) % ($bits + 1)}]
            set t [expr {$t + $rint}]
        }
    }
    return $ops
}

# The weights the pipeline applies: MDAC k in period m holds the column wsel gave slice 0 at the
# shift of period m - k (az's rising edge at the period start; none at t = 0, where az starts
# high), i.e. column (m - k) mod 8 of what the memory held then: the vector of the last load
# window that ended by that shift, unless a later window had begun (rows mixed).  Checks that in
# every measured period every MDAC applies the plan's weight w_((m - k) mod 8) of wper(m); fails
# with the first period that does not (a plan that does not leave the load and the fill room).
# off: periods between the deck's period count and the slot count (0 here; 1 with the clock
# generator inside the netlist, held in reset through period 0: its period n is the deck's n + 1).
proc ::filbench::pipeline_check {plan {off 0}} {
    set load [dict get $plan load]
    set wins {}
    foreach l [dict get $plan loads] { lassign $l a w; lappend wins [list $a [expr {$a + $load}] $w] }
    foreach m [dict get $plan meas] {
        for {set k 0} {$k < 8} {incr k} {
            set p [expr {$m - $k}]
            set held ""
            if {$p >= 1} {
                foreach wn $wins {
                    lassign $wn a e w
                    # writes start after the shift of period a; complete before the shift of period e
                    if {$e <= $p} { set held $w } elseif {$a < $p} { set held "" }
                }
            }
            set c [expr {($m - $off - $k) % 8}]
            set want [lindex [dict get $plan wper] $m $c]
            if {$held eq "" || [lindex $held $c] != $want} {
                util::fail "filter bench: in period $m MDAC $k would apply [expr {$held eq "" ? "an undefined weight" : [lindex $held $c]}], the plan needs $want"
            }
        }
    }
    return 1
}

# slot<2:0> (clkgen's output, a bench source here): the slot number n mod 8 of the period whose
# shift comes next, changing t_slot = 20 ns before az rises at the period start (ARCH11: slot
# changes at clkgen's tick 0, az rises at tick 1, 20 ns later).
proc ::filbench::slots {np T vdd} {
    set tr 1e-9
    set o ""
    for {set i 0} {$i < 3} {incr i} {
        set lv {}
        for {set n 0} {$n < $np} {incr n} { lappend lv [expr {($n % 8 >> $i) & 1}] }
        append o "Vslot$i slot$i 0 [pwl_bits $lv $T -20e-9 $tr $vdd]\n"
    }
    return $o
}

# The tones of the null part: {amplitude bin} on an 8-point record.
proc ::filbench::tones {} { return {{0.04 1} {0.04 2} {0.04 3} {0.04 4}} }

# DFT magnitude (single-sided amplitude) of a real sequence at bin m of N.
proc ::filbench::dft_amp {y m} {
    set N [llength $y]
    set re 0.0; set im 0.0
    set pi [expr {acos(-1)}]
    for {set n 0} {$n < $N} {incr n} {
        set a [expr {2*$pi*$m*$n/double($N)}]
        set re [expr {$re + [lindex $y $n]*cos($a)}]
        set im [expr {$im - [lindex $y $n]*sin($a)}]
    }
    set k [expr {($m == 0 || 2*$m == $N) ? 1.0 : 2.0}]
    return [expr {$k*hypot($re, $im)/$N}]
}

# Weights of a run: the common gain G (V per LSB of weight) fitted over every response of the
# run (least squares against the ideal weights), then each measured weight dy/G and its error in
# LSB.  A gain common to every tap is not a weight error; an MDAC whose weights differ from the
# others' is (two impulses per vector, through two MDACs).
# Returns dict ok G rows (list of {vec slot j ideal measured err}) maxerr.
proc ::filbench::weights {figs plan vecs} {
    set num 0.0; set den 0.0
    set pts {}
    foreach r [dict get $plan resp] {
        lassign $r v s j q bq
        set a [expr {[dict exists $figs y$q] ? [dict get $figs y$q] : "NA"}]
        set c [expr {[dict exists $figs y$bq] ? [dict get $figs y$bq] : "NA"}]
        if {![string is double -strict $a] || ![string is double -strict $c]} { return [dict create ok 0] }
        # the output falls for a positive charge (out = vrefo - Q/C_f)
        set dy [expr {$c - $a}]
        set w [lindex $vecs $v $j]
        set num [expr {$num + $dy*$w}]; set den [expr {$den + $w*$w}]
        lappend pts [list $v $s $j $w $dy]
    }
    if {$den == 0} { return [dict create ok 0] }
    set G [expr {$num/$den}]
    set rows {}; set mx 0.0
    foreach p $pts {
        lassign $p v s j w dy
        set m [expr {$dy/$G}]
        set e [expr {$m - $w}]
        set mx [expr {max($mx, abs($e))}]
        lappend rows [list $v $s $j $w $m $e]
    }
    return [dict create ok 1 G $G rows $rows maxerr $mx]
}

# Nulls of a run: the output's amplitude at each tone's bin over the DC response
# H(0) = 8 eq G / (hi - mid).  Returns dict ok depths (dB per bin) depth (smallest) h0 y.
proc ::filbench::nulls {figs plan G dv} {
    set y {}
    foreach n [dict get $plan null] {
        set v [expr {[dict exists $figs y$n] ? [dict get $figs y$n] : "NA"}]
        if {![string is double -strict $v]} { return [dict create ok 0] }
        lappend y $v
    }
    set h0 [expr {8*[dict get $plan eq]*abs($G)/$dv}]
    set depths {}
    foreach t [tones] {
        lassign $t a m
        set r [expr {[dft_amp $y $m]/$a}]
        lappend depths [expr {$r > 0 ? -20*log10($r/$h0) : 300.0}]
    }
    return [dict create ok 1 depths $depths depth [tcl::mathfunc::min {*}$depths] h0 $h0 y $y]
}

# ---------------------------------------------------------------- the clock generator inside
# The timing of clkgen's table (blocks/clkgen, docs/hand-analysis.md sec. 10.1) in this bench's
# terms, for a netlist that holds the clock generator (the extracted filter top): ph = clkgen's
# phase dict (T, T_tick, N, win {output {a b}} in ticks).  The slot clock falls from tick
# win(s) end over t_fall (E6), so the hold instant ends at t_tr; the input moves 5 ns after sin
# has fallen (t_in); the MDACs' p1, p2 from their windows; az rises at tick win(az) start (the
# shift).  The deck holds clkgen in reset through period 0 (clkgen_drive): its period n is the
# deck's n + 1.
proc ::filbench::timing_clkgen {ph} {
    set tt [dict get $ph T_tick]
    set w [dict get $ph win]
    set tk {apply {{w k i tt} { expr {[lindex [dict get $w $k] $i]*$tt} }}}
    set tf 20e-9
    return [dict create T [dict get $ph T] tr 1e-9 t_tr [expr {[{*}$tk $w s 1 $tt] + $tf}] t_fall $tf \
        t_in [expr {[{*}$tk $w sin 1 $tt] + $tf + 5e-9}] \
        p1r [{*}$tk $w p1 0 $tt] p1f [{*}$tk $w p1 1 $tt] p2r [{*}$tk $w p2 0 $tt] p2f [{*}$tk $w p2 1 $tt] \
        t_shift [{*}$tk $w az 0 $tt] T_tick $tt off 1]
}

# clkgen's inputs: clk (rising edges at every tick, the first at t = 0), rst_n released a
# quarter tick before the edge at t = T (clkgen's period 0 starts there), V_boost.
proc ::filbench::clkgen_drive {tm vdd vb} {
    set tt [dict get $tm T_tick]; set tr 0.1e-9
    set trel [expr {[dict get $tm T] - $tt/4}]
    set o "Vck clk 0 PULSE(0 $vdd 0 $tr $tr [expr {$tt/2 - $tr}] $tt)\n"
    append o "Vrst_n rst_n 0 PWL(0 0 [format %.6e $trel] 0 [format %.6e [expr {$trel + $tr}]] $vdd)\n"
    append o "Vboost vboost 0 $vb\n"
    return $o
}
