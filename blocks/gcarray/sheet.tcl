# Gain-cell array: the description its datasheet is built from (lib/datasheet; the hook is
# explained in lib/datasheet/README.md).  Today the array is the 8 x 8 tile of gain cells with its
# transistor-level read-back bench; the refresh timer and controller are not built yet.
package require oddtap::util
package require oddtap::spec
package require oddtap::datasheet
if {[info commands ::gcarray::blk::body] eq ""} { source [file join [util::root] blocks gcarray block.tcl] }

namespace eval ::gcarray::sheet {}

proc ::gcarray::sheet::describe {} {
    set s [gaincell::blk::sizes]
    set R $gcarray::blk::rows; set C $gcarray::blk::cols
    set T [spec::limit gc.retention]
    set o [dict create title "gcarray: ${R} x $C gain-cell weight memory (read-back; refresh timer to come)"]
    dict set o what "The tap weights' memory: ${R} rows of $C gain cells (blocks/gaincell), one word per row, drawn as the tile `gc${R}x$C` (the gain cell's layout, placed by its generator). Rows share the write and read wordlines, columns the write and read bitlines. This page holds what is built today: the transistor-level read-back of the array (write every row, wait one refresh period, read every row back). The refresh timer and its controller (XSPICE) are being built; their rows (mem.refresh_period, mem.fault_open_refresh) show NO DATA until they are."
    dict set o pins [list \
        [list "wwl\[[expr {$R-1}]:0\]" in "write wordline of each row ([dict get $s v_wwl_lo] V writes, [dict get $s v_wwl_hold] V holds)"] \
        [list "rwl\[[expr {$R-1}]:0\]" in "read wordline of each row (0 V reads, [dict get $s v_rwl_hold] V holds)"] \
        [list "wbl\[[expr {$C-1}]:0\]" in "write bitline of each column (the word being written)"] \
        [list "rbl\[[expr {$C-1}]:0\]" inout "read bitline of each column (precharged to [dict get $s v_rbl_pre] V; $R cells each)"] \
        [list vdd inout "1.2 V"] [list vss inout "0 V"]]
    set figs [dict get [gcarray::size] figs]
    set sz {}
    foreach f $figs {
        lassign $f name v unit eq
        set chosen [switch -- $name {
            "bits" { expr {$R*$C} }
            "refresh period T_ref" { format "%s (the bench's wait)" [util::fmt $T 3] }
            default { format "-" }
        }]
        lappend sz [list $name $eq [util::fmt $v 4] $chosen $unit]
    }
    dict set o sizes $sz
    dict set o definitions "- **Read-back** (mem.readback): every row is written with its word (write wordline pulse 5 ns at [dict get $s v_wwl_lo] V), the array then waits one refresh period ([util::fmt $T 3] us) with every write bitline at the inverse of row 0's word (what the next write puts there), then each row is read: RBL precharged to [dict get $s v_rbl_pre] V and released, RWL of the row to 0 V, each bit sensed [util::fmt [expr {[dict get $s t_sense]*1e9}] 3] ns after the edge against V_ref = [dict get $s v_ref] V (bit = 1 when RBL < V_ref). The row passes when all ${R} words read back as written.
- **Bit margin** (pattern table and plot): for a written 1, V_ref - V_rbl at the sense instant; for a written 0, V_rbl - V_ref (mV); positive = read correctly.
- Patterns: [join [lmap p $gcarray::blk::patterns {join [lmap w $p {format 0x%02X $w}] { }}] {; }] (checkerboard, its inverse, a mixed set); the short form (`make test`) runs the first only.
- Conditions: VDD 1.2 V; corners and temperatures of row mem.readback; 'extracted' uses the gain cell's extracted netlist for every cell. Bench-only: ideal word/bitline sources, ideal precharge switches, 5 fF periphery per bitline, the sense comparison in ngspice's .control."
    set about "The array is the gain cell's `gc${R}x$C` tile (blocks/gaincell/layout.tcl); its DRC and LVS are signed off with the gain cell (docs/datasheets/gaincell.md)."
    set af [util::build gaincell layout area.txt]
    if {[file exists $af]} { append about " [string trim [util::slurp $af]]." }
    dict set o layout [dict create gds [util::build gaincell layout gds gc${R}x$C.gds] cell gc${R}x$C about $about texts 0]
    return $o
}

# Bits of each read-back run of this build: from the run list the last `oddtap sim gcarray`
# wrote (readback_SOURCE.txt), each run's log (the RBL voltage of every bit at the sense instant).
proc ::gcarray::sheet::bits {} {
    set vref [dict get [gaincell::blk::sizes] v_ref]
    set out {}
    foreach src {schematic pex} {
        set f [util::build gcarray readback_$src.txt]
        if {![file exists $f]} continue
        foreach line [split [util::slurp $f] \n] {
            if {![regexp {^read-back (\S+) (\S+) (-?[0-9]+)C pattern ([0-9]+): .* (pass|FAIL)$} $line -> s c t k verdict]} continue
            set log [util::build gcarray sim ${s}_${c}_${t}_p$k readback.log]
            if {![file exists $log]} continue
            set words [lindex $gcarray::blk::patterns $k]
            foreach l [split [util::slurp $log] \n] {
                if {![regexp {^@@R (\d+) (.*)$} $l -> r vals]} continue
                set col 0
                foreach v $vals {
                    set w [gcarray::blk::bit [lindex $words $r] $col]
                    set m [expr {[string is double -strict $v] ? ($w ? $vref - $v : $v - $vref)*1e3 : "NA"}]
                    lappend out [list $s $c $t $k $r $col $w $m $verdict]
                    incr col
                }
            }
        }
    }
    return $out
}

# The runs of this build, {source corner temp pattern verdict why}: why is the simulator's
# complaint of a run that gave no bits (e.g. "timestep too small"), else "".
proc ::gcarray::sheet::runs {} {
    set out {}
    foreach src {schematic pex} {
        set f [util::build gcarray readback_$src.txt]
        if {![file exists $f]} continue
        foreach line [split [util::slurp $f] \n] {
            if {![regexp {^read-back (\S+) (\S+) (-?[0-9]+)C pattern ([0-9]+): .* (pass|FAIL)$} $line -> s c t k verdict]} continue
            set why ""
            set log [util::build gcarray sim ${s}_${c}_${t}_p$k readback.log]
            if {[file exists $log] && [regexp -line {^.*(Timestep too small|aborted|Error).*$} [util::slurp $log] why]} {
                set why [string trim $why]
            }
            lappend out [list $s $c $t $k $verdict $why]
        }
    }
    return $out
}

proc ::gcarray::sheet::data {dir opts} {
    set bits [bits]
    if {![llength $bits]} { return [dict create sections [list [list "Memory pattern table" "No read-back run in this build (oddtap sim gcarray)."]]] }
    # the pattern table: one line per run
    set runs [dict create]
    foreach b $bits {
        lassign $b s c t k r col w m verdict
        dict lappend runs [list $s $c $t $k] $b
    }
    set md "| netlist | corner | T (C) | pattern | written (rows 0..7) | read | smallest bit margin (mV) | at row, column | verdict |\n|---|---|---|---|---|---|---|---|---|\n"
    set worst [dict create]
    # in a fixed order (the runner lists runs as they finish): netlist, corner, temperature, pattern
    set order {apply {{k} {list [lsearch {schematic pex} [lindex $k 0]] [lsearch $::util::corners [lindex $k 1]] [lindex $k 2] [lindex $k 3]}}}
    set keys [lmap k [dict keys $runs] {list {*}[{*}$order $k] $k}]
    set keys [lsort -integer -index 0 [lsort -integer -index 1 [lsort -integer -index 2 [lsort -integer -index 3 $keys]]]]
    foreach key [lmap k $keys {lindex $k 4}] {
        set bs [dict get $runs $key]
        lassign $key s c t k
        set words [lindex $gcarray::blk::patterns $k]
        set rd {}; set mn ""; set at ""
        foreach r [lsort -unique [lmap b $bs {lindex $b 4}]] {
            set w 0
            foreach b $bs {
                if {[lindex $b 4] != $r} continue
                lassign $b - - - - - col wb m
                set rb [expr {$m eq "NA" ? "x" : (($m > 0) == $wb)}]
                if {$rb eq "x"} { set w x } elseif {$w ne "x" && $rb} { set w [expr {$w | (1 << $col)}] }
                if {$m ne "NA" && ($mn eq "" || $m < $mn)} { set mn $m; set at "$r, $col" }
            }
            if {$w eq "x"} { lappend rd NA } else { lappend rd [format 0x%02X $w] }
        }
        set verdict [lindex $bs 0 8]
        append md "| [expr {$s eq "pex" ? "extracted" : $s}] | $c | $t | $k | [join [lmap w $words {format 0x%02X $w}] { }] | [join $rd { }] | [util::fmt $mn 3] | $at | $verdict |\n"
        if {![dict exists $worst $k] || $mn < [lindex [dict get $worst $k] 0]} { dict set worst $k [list $mn $s $c $t] }
    }
    # runs that gave no bits (the simulator stopped): named with its complaint
    foreach run [runs] {
        lassign $run s c t k verdict why
        if {[dict exists $runs [list $s $c $t $k]]} continue
        append md "| [expr {$s eq "pex" ? "extracted" : $s}] | $c | $t | $k | [join [lmap w [lindex $gcarray::blk::patterns $k] {format 0x%02X $w}] { }] | NA | - | - | $verdict: no bits read; ngspice: [datasheet::md_cell $why] |\n"
    }
    # the plot: every bit's margin for each pattern at the run where that pattern's smallest
    # margin is
    set tsv [file join $dir bits.tsv]
    set o "panel\trow\tcol\tmargin_mV\twritten\n"
    foreach k [lsort -integer [dict keys $worst]] {
        lassign [dict get $worst $k] mn s c t
        foreach b [dict get $runs [list $s $c $t $k]] {
            lassign $b - - - - r col wb m
            append o "pattern $k: [expr {$s eq "pex" ? "extracted" : $s}] $c ${t}C\t$r\t$col\t$m\t$wb\n"
        }
    }
    util::spit $tsv $o
    set spec [datasheet::jo kind [datasheet::js grid] out [datasheet::js [file join $dir bits.png]] data [datasheet::js $tsv] \
        row [datasheet::js row] col [datasheet::js col] value [datasheet::js margin_mV] text [datasheet::js written] facet [datasheet::js panel] \
        xlabel [datasheet::js column] ylabel [datasheet::js row] clabel [datasheet::js "bit margin (mV)"] \
        title [datasheet::js "gcarray: bit margins after one refresh period"]]
    return [dict create plots [list [dict create file gcarray/bits.png title "Memory pattern: bit margins" spec $spec \
        caption "Each cell shows the bit written (0/1) and is coloured by its margin at the sense instant after one refresh period (blue: read correctly with margin; red: wrong). For each pattern, the run (netlist, corner, temperature) with the smallest margin among the runs that read bits (a run the simulator stopped is named in the pattern table)."]] \
        sections [list [list "Memory pattern table" "Every read-back run of this build: the words written, the words read back, the smallest bit margin.\n\n$md"]]]
}
