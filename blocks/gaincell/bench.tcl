# Gain cell benches: write / hold / read on a small column under worst-case neighbours.
#
# Two columns A and B of n_rbl cells each.  Row s is the cell under test (A stores 0, B stores 1).
# The other n_rbl-1 rows hold the data that is worst for each read: in B they store 1, which
# fights the discharge of a read 1 (their RWL stays at VDD, so a 1 there sources current into
# a falling bitline and sets a floor); in A they store 0, which gives the read of a 0 no such
# help, so a weak 0 keeps discharging RBL until the sense instant.
# Sequence: write the neighbour rows, write 0/1 into row s, then hold with the write
# bitlines carrying the opposite data (A's WBL at VDD above a 0, B's at 0 below a 1): this is
# what another row's write puts on the bitline, held for the whole hold as the upper bound.
# Reads of row s repeat every read_every during the hold (a read is non-destructive): each
# releases the RBL precharge, pulls RWL_s to 0 and samples the swing V(RBL_A)-V(RBL_B) at t_sense.
# Bench-only elements: ideal sources on the word/bit lines, an ideal precharge switch, and
# the periphery capacitance (sense amplifier + precharge) on each RBL.
package require oddtap::util
package require oddtap::spice

namespace eval ::gcbench {}

# Port order of a .subckt in a netlist file.
proc ::gcbench::subckt_ports {file name} {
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

# Instance line with nets given by port name (dict port -> net), in the file's port order.
proc ::gcbench::inst {name file sub nets} {
    set l "X$name"
    foreach p [subckt_ports $file $sub] {
        if {![dict exists $nets $p]} { util::fail "bench: no net for port '$p' of $sub" }
        append l " [dict get $nets $p]"
    }
    return "$l $sub"
}

# A netlist file holding SUB's copy SUB_mK whose devices carry mult=K: instanced with m=K it is K
# identical cells in parallel (same bias, same stored level), and the kit's mismatch term
# (AGAUSS/sqrt(l*w*mult)) gives it the spread of the sum of K independent cells, not of one cell
# multiplied.  The copy is written beside the bench deck (dir).
proc ::gcbench::multi {file sub k dir} {
    set txt [string map {"\n+" " "} [util::slurp $file]]
    set out "* $sub x$k (mult=$k on every device, for an m=$k instance)\n"
    set in 0
    foreach line [split $txt \n] {
        if {[regexp -nocase "^\\.subckt\\s+$sub\\s+(.*)$" $line -> rest]} {
            set in 1; append out ".subckt ${sub}_m$k $rest\n"; continue
        }
        if {!$in} continue
        if {[regexp -nocase {^\.ends} $line]} { append out ".ends\n"; break }
        if {[regexp -nocase {^X\S+\s.*\ssky130_fd_pr__\S+} $line]} {
            if {[regexp {\smult=\S+} $line]} {
                regsub {\smult=\S+} $line " mult=$k" line
            } else {
                append line " mult=$k"
            }
        }
        append out "$line\n"
    }
    if {!$in} { util::fail "no .subckt $sub in $file" }
    set f [file join $dir ${sub}_m$k.spice]
    util::spit $f $out
    return $f
}

# Hold times of the reads: every read_every up to hold, or (log_reads = ratio > 1) from
# read_every up to hold in geometric steps, always with one read at the refresh period.
proc ::gcbench::read_times {b} {
    set hold [dict get $b hold]; set every [dict get $b read_every]
    set r [expr {[dict exists $b log_reads] ? [dict get $b log_reads] : 0}]
    set ts {}
    if {$r > 1} {
        for {set t $every} {$t <= $hold*1.0001} {set t [expr {$t*$r}]} { lappend ts [expr {double(round($t*1e9))*1e-9}] }
        if {[dict exists $b period] && [dict get $b period] <= $hold} { lappend ts [dict get $b period] }
        if {[lindex $ts end] < $hold} { lappend ts $hold }
        return [lsort -real -unique $ts]
    }
    for {set t $every} {$t <= $hold + 1e-12} {set t [expr {$t + $every}]} { lappend ts $t }
    return $ts
}

# Build the hold/read deck body.
#   cellfile: netlist holding .subckt gaincell (schematic or extracted)
#   s: sizes dict; b: bench dict (n_rbl hold read_every c_periph t_edge t_wp fresh)
# Columns: a (row s stores 0, neighbours 0), b (row s stores 1, neighbours 1: the floor of a read
# 1 is highest).  Each read bitline is sensed against the fixed reference V_ref (sizes v_ref).
# fresh=1: every read is preceded by a rewrite of the neighbour rows (their data on the write
# bitlines for 5 ns), so a freshly written 1 sits beside the aged cell under test.
# wave=FILE: the waveform form (datasheet plot): only the last read, written to FILE by wrdata.
proc ::gcbench::body {cellfile s b} {
    set vdd 1.2
    set n [dict get $b n_rbl]
    set lo [dict get $s v_wwl_lo]
    set te [dict get $b t_edge]
    set twp [dict get $b t_wp]
    set ts [dict get $s t_sense]
    set hold [dict get $b hold]
    set every [dict get $b read_every]
    set fresh [expr {[dict exists $b fresh] ? [dict get $b fresh] : 0}]
    # the ideal word- and bit-line drivers get a 10 ohm output resistance (a real driver has more;
    # without it the solver stalls on the branch currents of the held sources at cold corners)
    set rdrv 10
    set o "* gain-cell column bench: $n cells per read bitline; columns a (0) b (1)[expr {$fresh ? "; neighbours rewritten before every read" : "; neighbours aged with the cell"}]\n"
    append o ".include $cellfile\n"
    append o "Vdd vdd 0 $vdd\nVss vss 0 0\n"
    # write sequence: neighbours then row s, both with the column's data; then the hold with
    # the opposite data on every write bitline
    set t1 5e-9
    set t2 [expr {$t1 + $twp + 10e-9}]
    set th [expr {$t2 + $twp + 5e-9}]
    set reads [list [expr {$th + 10e-9}]]
    foreach t [read_times $b] { lappend reads [expr {$th + $t}] }
    set pw [list 0 $vdd $t1 $vdd [expr {$t1+$te}] $lo [expr {$t1+$twp}] $lo [expr {$t1+$twp+$te}] $vdd]
    # fresh neighbours: WBLs to the data at tr-30 ns, WWLN pulse tr-25..tr-20 ns, WBLs back at tr-15 ns
    set rew {}
    if {$fresh} {
        foreach tr [lrange $reads 1 end] {
            set tw [expr {$tr - 25e-9}]
            lappend pw $tw $vdd [expr {$tw+$te}] $lo [expr {$tw+$twp}] $lo [expr {$tw+$twp+$te}] $vdd
            lappend rew [expr {$tr - 30e-9}] [expr {$tr - 15e-9}]
        }
    }
    append o "Vwwln wwln_d 0 PWL([join $pw { }])\nRwwln wwln_d wwln $rdrv\n"
    set pw [list 0 $vdd $t2 $vdd [expr {$t2+$te}] $lo [expr {$t2+$twp}] $lo [expr {$t2+$twp+$te}] $vdd]
    append o "Vwwls wwls_d 0 PWL([join $pw { }])\nRwwls wwls_d wwls $rdrv\n"
    foreach col {a b} d {0 1} {
        set vd [expr {$d*$vdd}]; set vo [expr {(1-$d)*$vdd}]
        set pw [list 0 $vd $th $vd [expr {$th+$te}] $vo]
        foreach {ta tb} $rew { lappend pw $ta $vo [expr {$ta+$te}] $vd $tb $vd [expr {$tb+$te}] $vo }
        append o "Vwbl$col wbl${col}_d 0 PWL([join $pw { }])\nRwbl$col wbl${col}_d wbl$col $rdrv\n"
    }
    set rw [list 0 $vdd]
    set pre [list 0 1]
    foreach tr $reads {
        lappend rw $tr $vdd [expr {$tr+$te}] 0 [expr {$tr+$ts+1e-9}] 0 [expr {$tr+$ts+1e-9+$te}] $vdd
        # precharge off 0.2 ns before the RWL edge, back on after the read
        lappend pre [expr {$tr-0.2e-9}] 1 [expr {$tr-0.2e-9+10e-12}] 0 [expr {$tr+$ts+1.5e-9}] 0 [expr {$tr+$ts+1.5e-9+10e-12}] 1
    }
    append o "Vrwls rwls_d 0 PWL([join $rw { }])\nRrwls rwls_d rwls $rdrv\n"
    append o "Vrwln rwln_d 0 $vdd\nRrwln rwln_d rwln $rdrv\n"
    append o "Vpre pre 0 PWL([join $pre { }])\n"
    append o ".model swpre sw vt=0.5 vh=0.05 ron=1k roff=1e15\n"
    set cp [dict get $b c_periph]
    foreach bl {a b} {
        append o "Spre$bl rbl$bl vdd pre 0 swpre\n"
        append o "Cper$bl rbl$bl 0 $cp\n"
    }
    # the cells: either single cells (schematic, or the lone extracted cell) for the cells under
    # test, or an extracted tile (tile = {file sub rows srow}: rows x 2 cells, row srow under test,
    # column 0 = a, column 1 = b, so the coupling between neighbouring cells counts); the other
    # neighbours as one multiplied cell per column (gcbench::multi)
    set nt 1
    if {[dict exists $b tile]} {
        set tl [dict get $b tile]
        set nt [dict get $tl rows]; set srow [dict get $tl srow]
        set nets [dict create vdd vdd vss vss]
        for {set r 0} {$r < $nt} {incr r} {
            dict set nets wwl<$r> [expr {$r == $srow ? "wwls" : "wwln"}]
            dict set nets rwl<$r> [expr {$r == $srow ? "rwls" : "rwln"}]
        }
        foreach c {0 1} col {a b} { dict set nets wbl<$c> wbl$col; dict set nets rbl<$c> rbl$col }
        append o ".include [dict get $tl file]\n"
        append o "[inst t [dict get $tl file] [dict get $tl sub] $nets]\n"
        set sn(a) "xt.r${srow}c0.sn"; set sn(b) "xt.r${srow}c1.sn"
    } else {
        foreach col {a b} {
            append o "[inst ${col}s $cellfile gaincell [dict create wwl wwls wbl wbl$col rwl rwls rbl rbl$col vdd vdd vss vss]]\n"
        }
        set sn(a) xas.sn; set sn(b) xbs.sn
    }
    set k [expr {$n - $nt}]
    if {$k > 0} {
        set mf [multi $cellfile gaincell $k [dict get $b dir]]
        append o ".include $mf\n"
        foreach col {a b} {
            append o "[inst ${col}n $mf gaincell_m$k [dict create wwl wwln wbl wbl$col rwl rwln rbl rbl$col vdd vdd vss vss]] m=$k\n"
        }
    }
    set tstop [expr {[lindex $reads end] + $ts + 3e-9}]
    append o ".control\n"
    append o "save v(rbla) v(rblb) v($sn(a)) v($sn(b)) v(wwls) v(wwln) v(wbla) v(wblb) v(rwls) v(vdd)\n"
    # the print step sets ngspice's largest internal step: keep it coarse for the long hold,
    # the PWL breakpoints force fine steps around every edge
    if {[dict exists $b wave]} {
        # waveform form (the datasheet's plot): only the last read is kept, from 2 ns before its
        # RWL edge, and written as a table (time, RBL of the 0 and the 1, RWL, storage nodes);
        # the same maximum internal step as the measuring form
        set tw [expr {[lindex $reads end] - 2e-9}]
        append o "tran 10p $tstop $tw [expr {max(1e-9, $tstop/20000.0)}]\n"
        append o "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
        append o "wrdata [dict get $b wave] v(rbla) v(rblb) v(rwls) v($sn(a)) v($sn(b))\n"
        append o "echo \"@@ wave_t0 [lindex $reads end]\"\n.endc\n"
        return $o
    }
    append o "tran [expr {max(1e-9, $tstop/20000.0)}] $tstop\n"
    set k 0
    set kT -1
    foreach tr $reads {
        append o "meas tran ra$k find v(rbla) at=[expr {$tr + $ts}]\n"
        append o "meas tran rb$k find v(rblb) at=[expr {$tr + $ts}]\n"
        append o "meas tran sna$k find v($sn(a)) at=[expr {$tr - 0.3e-9}]\n"
        append o "meas tran snb$k find v($sn(b)) at=[expr {$tr - 0.3e-9}]\n"
        append o "echo \"@@ read$k [expr {$tr - $th}] \$&ra$k \$&rb$k \$&sna$k \$&snb$k\"\n"
        if {$kT < 0 && $tr - $th >= min($hold, [dict get $b period]) - 1e-12} { set kT $k }
        incr k
    }
    # read time, at the read after one refresh period of hold: from the RWL edge (50 %) until the
    # 1 has pulled its bitline dV_lim/2 below V_ref (the 0 starts above V_ref by more than that;
    # that it stays there is the margin the retention row holds)
    set trT [lindex $reads $kT]
    set h [expr {[dict get $b swing_lim]/2.0}]
    set vref [dict get $s v_ref]
    append o "let m1 = $vref - v(rblb)\n"
    append o "meas tran tm1 when m1=$h rise=1 from=$trT to=[expr {$trT + 10e-9}]\n"
    append o "let tread_ns = (tm1 - $trT - [expr {$te/2}])*1e9\n"
    append o "echo \"@@ tread_ns \$&tread_ns\"\n"
    # write time: from the WWL_s edge (50 %) until each node is within 10 % of its final level
    set tw0 [expr {$t2 + $te/2}]
    set twe [expr {$t2 + $twp}]
    foreach col {a b} {
        append o "meas tran w0$col find v($sn($col)) at=$tw0\n"
        append o "meas tran w1$col find v($sn($col)) at=$twe\n"
        append o "let thr$col = w1$col + 0.1*(w0$col - w1$col)\n"
        set dir [expr {$col eq "a" ? "fall" : "rise"}]
        append o "meas tran tw$col when v($sn($col))=\$&thr$col $dir=1 from=$tw0\n"
        append o "let tw${col}_ns = (tw$col - $tw0)*1e9\n"
        append o "echo \"@@ twrite_${col}_ns \$&tw${col}_ns\"\n"
    }
    # gate-oxide stress: write device gate to body / to write bitline, read device gate to rails
    set pairs [list {vdd wwls} {wbla wwls} {wblb wwln} [list rwls $sn(a)] [list rbla $sn(a)] [list $sn(b) rwls]]
    set names {}
    set i 0
    foreach pr $pairs {
        lassign $pr a c
        append o "let oxv$i = v($a) - v($c)\nmeas tran ox$i max oxv$i\n"
        lappend names "\$&ox$i"
        incr i
    }
    append o "echo \"@@ ox [join $names { }]\"\n"
    append o ".endc\n"
    return $o
}

# Parse a hold-bench log into figures.  Returns dict:
#   reads {{t swing sna snb} ...}, tread_ns, twrite_ns, oxide, sn0.
proc ::gcbench::figures {log} {
    set reads {}
    set d [dict create]
    foreach line [split $log \n] {
        if {[regexp {^@@ read(\d+) (\S+) (\S+) (\S+) (\S+) (\S+)} $line -> k t ra rb a b]} {
            set sw [expr {[string is double -strict $ra] && [string is double -strict $rb] ? $ra - $rb : "NA"}]
            lappend reads [list $t $sw $a $b $ra $rb]
        } elseif {[regexp {^@@ ox (.*)$} $line -> l]} {
            set m 0
            foreach x $l { if {[string is double -strict $x]} { set m [expr {max($m,$x)}] } else { set m NA; break } }
            dict set d oxide $m
        }
    }
    set f [spice::parse $log]
    dict set d reads $reads
    foreach k {tread_ns twrite_a_ns twrite_b_ns} {
        dict set d $k [expr {[dict exists $f $k] ? [dict get $f $k] : "NA"}]
    }
    set wa [dict get $d twrite_a_ns]; set wb [dict get $d twrite_b_ns]
    dict set d twrite_ns [expr {[string is double -strict $wa] && [string is double -strict $wb] ? max($wa,$wb) : "NA"}]
    dict set d sn0 [expr {[llength $reads] ? [lindex $reads 0 2] : "NA"}]
    return $d
}

# Read margin of one read: the signal on each side of the sense reference vref, doubled so it
# compares with the swing limit: 2*min(V_rbl0 - vref, vref - V_rbl1).
proc ::gcbench::margin {r vref} {
    lassign $r t sw a b ra rb
    if {![string is double -strict $ra] || ![string is double -strict $rb]} { return NA }
    return [expr {2.0*min($ra - $vref, $vref - $rb)}]
}

# Retention from the read series: the first hold time at which the read margin about the
# sense reference falls below the swing limit, interpolated between reads.
# If it never does within the bench: {bound HORIZON}.
proc ::gcbench::retention {reads lim vref} {
    set prev ""
    foreach r $reads {
        set t [lindex $r 0]
        set m [margin $r $vref]
        if {$m eq "NA"} { return [list fail $t] }
        if {$m < $lim} {
            if {$prev eq ""} { return [list value 0] }
            lassign $prev t0 m0
            return [list value [expr {$t0 + ($m0 - $lim)*($t - $t0)/($m0 - $m)}]]
        }
        set prev [list $t $m]
    }
    return [list bound [lindex $reads end 0]]
}

# Swing at the read closest to (not before) hold time T.
proc ::gcbench::swing_at {reads T} {
    foreach r $reads {
        if {[lindex $r 0] >= $T - 1e-12} { return [lindex $r 1] }
    }
    return NA
}
