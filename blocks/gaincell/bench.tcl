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

# Build the hold/read deck body.
#   cellfile: netlist holding .subckt gaincell (schematic or extracted)
#   s: sizes dict; b: bench dict (n_rbl hold read_every c_periph t_edge t_wp)
proc ::gcbench::body {cellfile s b} {
    set vdd 1.2
    set n [dict get $b n_rbl]
    set lo [dict get $s v_wwl_lo]
    set te [dict get $b t_edge]
    set twp [dict get $b t_wp]
    set ts [dict get $s t_sense]
    set hold [dict get $b hold]
    set every [dict get $b read_every]
    set o "* gain-cell column bench: $n cells per read bitline, 2 columns\n"
    append o ".include $cellfile\n"
    append o "Vdd vdd 0 $vdd\nVss vss 0 0\n"
    # write sequence
    set t1 5e-9;  # neighbours written 1
    set t2 [expr {$t1 + $twp + 10e-9}];  # row s written
    set th [expr {$t2 + $twp + 5e-9}];   # hold starts: WBLs flip to the opposite data
    set pw [list 0 $vdd $t1 $vdd [expr {$t1+$te}] $lo [expr {$t1+$twp}] $lo [expr {$t1+$twp+$te}] $vdd]
    append o "Vwwln wwln 0 PWL([join $pw { }])\n"
    set pw [list 0 $vdd $t2 $vdd [expr {$t2+$te}] $lo [expr {$t2+$twp}] $lo [expr {$t2+$twp+$te}] $vdd]
    append o "Vwwls wwls 0 PWL([join $pw { }])\n"
    append o "Vwbla wbla 0 PWL(0 0 $th 0 [expr {$th+$te}] $vdd)\n"
    append o "Vwblb wblb 0 PWL(0 $vdd $th $vdd [expr {$th+$te}] 0)\n"
    # reads of row s: first right after the write, then every read_every until hold
    set reads [list [expr {$th + 10e-9}]]
    for {set t $every} {$t <= $hold + 1e-12} {set t [expr {$t + $every}]} { lappend reads [expr {$th + $t}] }
    set rw [list 0 $vdd]
    set pre [list 0 1]
    foreach tr $reads {
        lappend rw $tr $vdd [expr {$tr+$te}] 0 [expr {$tr+$ts+1e-9}] 0 [expr {$tr+$ts+1e-9+$te}] $vdd
        # precharge off 0.2 ns before the RWL edge, back on after the read
        lappend pre [expr {$tr-0.2e-9}] 1 [expr {$tr-0.2e-9+10e-12}] 0 [expr {$tr+$ts+1.5e-9}] 0 [expr {$tr+$ts+1.5e-9+10e-12}] 1
    }
    append o "Vrwls rwls 0 PWL([join $rw { }])\n"
    append o "Vrwln rwln 0 $vdd\n"
    append o "Vpre pre 0 PWL([join $pre { }])\n"
    append o ".model swpre sw vt=0.5 vh=0.05 ron=1k roff=1e15\n"
    foreach col {a b} {
        append o "Spre$col rbl$col vdd pre 0 swpre\n"
        append o "Cper$col rbl$col 0 [dict get $b c_periph]\n"
        append o "[inst ${col}s $cellfile gaincell [dict create wwl wwls wbl wbl$col rwl rwls rbl rbl$col vdd vdd vss vss]]\n"
        # the n-1 neighbour rows: identical cells with identical bias, one instance with m=n-1
        append o "[inst ${col}n $cellfile gaincell [dict create wwl wwln wbl wbl$col rwl rwln rbl rbl$col vdd vdd vss vss]] m=[expr {$n-1}]\n"
    }
    set tstop [expr {[lindex $reads end] + $ts + 3e-9}]
    append o ".control\n"
    append o "save v(rbla) v(rblb) v(xas.sn) v(xbs.sn) v(wwls) v(wwln) v(wbla) v(wblb) v(rwls) v(vdd)\n"
    # the print step sets ngspice's largest internal step: keep it coarse for the long hold,
    # the PWL breakpoints force fine steps around every edge
    append o "tran [expr {max(1e-9, $tstop/20000.0)}] $tstop\n"
    set k 0
    foreach tr $reads {
        append o "meas tran ra$k find v(rbla) at=[expr {$tr + $ts}]\n"
        append o "meas tran rb$k find v(rblb) at=[expr {$tr + $ts}]\n"
        append o "let sw$k = ra$k - rb$k\n"
        append o "meas tran sna$k find v(xas.sn) at=[expr {$tr - 0.3e-9}]\n"
        append o "meas tran snb$k find v(xbs.sn) at=[expr {$tr - 0.3e-9}]\n"
        append o "echo \"@@ read$k [expr {$tr - $th}] \$&ra$k \$&rb$k \$&sna$k \$&snb$k\"\n"
        incr k
    }
    set tr0 [lindex $reads 0]
    append o "let dv = v(rbla) - v(rblb)\n"
    append o "meas tran tread when dv=[dict get $b swing_lim] rise=1 from=$tr0\n"
    append o "let tread_ns = (tread - $tr0 - [expr {$te/2}])*1e9\n"
    append o "echo \"@@ tread_ns \$&tread_ns\"\n"
    # write time: from the WWL_s edge (50 %) until each node is within 10 % of its final level
    set tw0 [expr {$t2 + $te/2}]
    set twe [expr {$t2 + $twp}]
    foreach col {a b} {
        append o "meas tran w0$col find v(x${col}s.sn) at=$tw0\n"
        append o "meas tran w1$col find v(x${col}s.sn) at=$twe\n"
        append o "let thr$col = w1$col + 0.1*(w0$col - w1$col)\n"
        set dir [expr {$col eq "a" ? "fall" : "rise"}]
        append o "meas tran tw$col when v(x${col}s.sn)=\$&thr$col $dir=1 from=$tw0\n"
        append o "let tw${col}_ns = (tw$col - $tw0)*1e9\n"
        append o "echo \"@@ twrite_${col}_ns \$&tw${col}_ns\"\n"
    }
    # gate-oxide stress: write device gate to body / to write bitline, read device gate to rails
    set pairs {{vdd wwls} {wbla wwls} {wblb wwln} {rwls xas.sn} {rbla xas.sn} {xbs.sn rwls}}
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
