# Gain-cell array (the filter's 8 x 8 weight memory): transistor-level write / wait / read-back.
#
# The array is the gain cell's netlist (schematic, or extracted) placed ROWS x COLS.  A bench
# writes one word per row (patterns below), waits one refresh period with the write bitlines
# carrying the inverse of row 0's word (the data another row's write puts there), then reads
# the rows one by one: RBL precharged, RWL of the row pulled to 0, each bit sensed at the
# gain cell's sense instant against its reference (bit = 1 when RBL < V_ref).  Bench-only
# elements: ideal word/bitline sources, ideal precharge switches, the periphery capacitance
# and the comparison done in the .control section (the sense amplifier is not part of the array).
# The refresh timer and controller (XSPICE) are not built yet: rows mem.refresh_period and
# mem.fault_open_refresh have no data.
package require oddtap::util
package require oddtap::spec
package require oddtap::spice
source [file join [util::root] blocks gcarray size.tcl]
if {[info commands ::gaincell::blk::sizes] eq ""} { source [file join [util::root] blocks gaincell block.tcl] }

namespace eval ::gcarray::blk {
    variable rows 8
    variable cols 8
    # the words: checkerboard and its inverse, all-ones and all-zeros, walking patterns
    variable patterns {{0xAA 0x55 0xAA 0x55 0xAA 0x55 0xAA 0x55} {0x55 0xAA 0x55 0xAA 0x55 0xAA 0x55 0xAA}
                       {0xFF 0x00 0xFF 0x00 0x0F 0xF0 0x81 0x7E}}
}

proc ::gcarray::blk::dir {args} { return [util::build gcarray {*}$args] }

proc ::gcarray::blk::size {opts} { puts -nonewline [sizing::report gcarray [gcarray::size]] }

proc ::gcarray::blk::bit {word c} { return [expr {($word >> $c) & 1}] }

# Deck body: write the words, wait T, read every row.
proc ::gcarray::blk::body {cellfile words T} {
    variable rows; variable cols
    set s [gaincell::blk::sizes]
    set vdd 1.2; set lo [dict get $s v_wwl_lo]; set te 100e-12; set twp 5e-9
    set ts [dict get $s t_sense]; set vref [dict get $s v_ref]
    set o "* gcarray read-back bench: ${rows}x$cols gain cells, words {$words}, wait [expr {$T*1e6}] us\n"
    append o ".include $cellfile\nVdd vdd 0 $vdd\nVss vss 0 0\n"
    append o ".model swpre sw vt=0.5 vh=0.05 ron=1k roff=1e15\n"
    # write phase: row r at t_w(r); bitlines carry row r's word from 2 ns before to 2 ns after
    set slot [expr {$twp + 6e-9}]
    set tw0 5e-9
    set tend [expr {$tw0 + $rows*$slot}]
    for {set c 0} {$c < $cols} {incr c} {
        set pw [list 0 [expr {[bit [lindex $words 0] $c]*$vdd}]]
        for {set r 0} {$r < $rows} {incr r} {
            set t [expr {$tw0 + $r*$slot}]
            set v [expr {[bit [lindex $words $r] $c]*$vdd}]
            lappend pw [expr {$t - 2e-9}] [lindex $pw end] [expr {$t - 2e-9 + $te}] $v
        }
        # hold: the inverse of row 0's word on every write bitline
        set v [expr {(1 - [bit [lindex $words 0] $c])*$vdd}]
        lappend pw [expr {$tend}] [lindex $pw end] [expr {$tend + $te}] $v
        append o "Vwbl$c wbl$c 0 PWL([join $pw { }])\n"
    }
    set tr0 [expr {$tend + $T}]
    set rslot [expr {$ts + 4e-9}]
    for {set r 0} {$r < $rows} {incr r} {
        set t [expr {$tw0 + $r*$slot}]
        append o "Vwwl$r wwl$r 0 PWL(0 $vdd $t $vdd [expr {$t+$te}] $lo [expr {$t+$twp}] $lo [expr {$t+$twp+$te}] $vdd)\n"
        set tr [expr {$tr0 + $r*$rslot}]
        append o "Vrwl$r rwl$r 0 PWL(0 $vdd $tr $vdd [expr {$tr+$te}] 0 [expr {$tr+$ts+1e-9}] 0 [expr {$tr+$ts+1e-9+$te}] $vdd)\n"
    }
    # precharge released 0.2 ns before each read, restored after it
    set pre [list 0 1]
    for {set r 0} {$r < $rows} {incr r} {
        set tr [expr {$tr0 + $r*$rslot}]
        lappend pre [expr {$tr-0.2e-9}] 1 [expr {$tr-0.2e-9+10e-12}] 0 [expr {$tr+$ts+1.5e-9}] 0 [expr {$tr+$ts+1.5e-9+10e-12}] 1
    }
    append o "Vpre pre 0 PWL([join $pre { }])\n"
    for {set c 0} {$c < $cols} {incr c} {
        append o "Spre$c rbl$c vdd pre 0 swpre\nCper$c rbl$c 0 5f\n"
        for {set r 0} {$r < $rows} {incr r} {
            append o "[gcbench::inst r${r}c$c $cellfile gaincell [dict create wwl wwl$r wbl wbl$c rwl rwl$r rbl rbl$c vdd vdd vss vss]]\n"
        }
    }
    set tstop [expr {$tr0 + $rows*$rslot + 1e-9}]
    set saves {}
    for {set c 0} {$c < $cols} {incr c} { lappend saves "v(rbl$c)" }
    append o ".control\nsave [join $saves { }]\n"
    append o "tran [expr {max(1e-9, $tstop/20000.0)}] $tstop\n"
    for {set r 0} {$r < $rows} {incr r} {
        set tr [expr {$tr0 + $r*$rslot + $ts}]
        set vals {}
        for {set c 0} {$c < $cols} {incr c} {
            append o "meas tran b${r}_$c find v(rbl$c) at=$tr\n"
            lappend vals "\$&b${r}_$c"
        }
        append o "echo \"@@R $r [join $vals { }]\"\n"
    }
    append o ".endc\n"
    return $o
}

# Bits read back from a log: list of words (bit = 1 when RBL fell below V_ref).
proc ::gcarray::blk::readback {log vref} {
    variable cols
    set words {}
    foreach line [split $log \n] {
        if {[regexp {^@@R (\d+) (.*)$} $line -> r vals]} {
            set w 0
            set c 0
            foreach v $vals {
                if {![string is double -strict $v]} { return NA }
                if {$v < $vref} { set w [expr {$w | (1 << $c)}] }
                incr c
            }
            lappend words $w
        }
    }
    return $words
}

proc ::gcarray::blk::sim {opts} {
    variable patterns
    set source [dict get $opts source]
    if {$source ni {schematic pex}} { util::fail "gcarray: benches run on 'schematic' or 'pex' netlists" }
    set cellfile [gaincell::blk::netlist $source]
    set r [spec::row mem.readback]
    set cs [split [dict get $r corners] ,]; set ts [split [dict get $r temps] ,]
    if {[dict exists $opts corner]} { set cs [list [dict get $opts corner]] }
    if {[dict exists $opts temp]} { set ts [list [dict get $opts temp]] }
    set pats [expr {[dict get $opts short] ? [lrange $patterns 0 0] : $patterns}]
    set T [expr {[spec::limit gc.retention]*1e-6}]
    set jobs {}
    foreach c $cs {
        foreach t $ts {
            set k 0
            foreach words $pats {
                set d [spice::deck [dir sim ${source}_${c}_${t}_p$k] readback $c $t [body $cellfile $words $T] \
                    options [gaincell::blk::sim_options]]
                lappend jobs [dict create deck $d block gcarray label "read-back $source $c ${t}C pattern $k" \
                    corner $c temp $t words $words]
                incr k
            }
        }
    }
    set vref [dict get [gaincell::blk::sizes] v_ref]
    set verdict [dict create]
    set rep ""
    foreach j [spice::run $jobs [dict get $opts jobs]] {
        set key [list [dict get $j corner] [dict get $j temp]]
        set got [expr {[dict get $j rc] == 0 ? [readback [dict get $j log] $vref] : "NA"}]
        set want [lmap w [dict get $j words] {expr {$w}}]
        set ok [expr {$got eq $want}]
        append rep "[dict get $j label]: wrote [lmap w $want {format 0x%02X $w}] read [expr {$got eq "NA" ? "NA" : [lmap w $got {format 0x%02X $w}]}] [expr {$ok ? "pass" : "FAIL"}]\n"
        if {![dict exists $verdict $key]} { dict set verdict $key 1 }
        if {!$ok} { dict set verdict $key 0 }
    }
    dict for {key ok} $verdict {
        lassign $key c t
        spec::record gcarray mem.readback $c $t $source [expr {$ok ? "pass" : "fail"}]
    }
    util::spit [dir readback_$source.txt] $rep
    puts -nonewline $rep
}
