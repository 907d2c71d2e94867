# oddtap::summary -- the end of `make run`: one screen that says whether the design meets its
# table, read from what the steps recorded (build/BLOCK/results.tsv through spec::results, the
# faults tables, the top's area breakdown), never from logs.
#
#   summary::text          the summary as text and its verdict: {text ok}
#   summary::print         prints it; returns the exit code (1 when a row fails or lacks data,
#                          a layout is not clean, or a planted fault is not caught)
#
# Specification: per block one line of counts, then every row of spec/table.tsv as a compact token
# (as docs/datasheets/README.md packs them): `id s12/15 x15/15 +0.8LSB@ss/27` = points passing /
# points held on the schematic (s; layout for layout rows) and on the extracted netlist (x), and
# the worst margin (row's unit, positive = inside the limit) with its corner/temperature.  A row
# that fails at any point also gets a line of its own beginning FAIL, naming the points; the rows
# of a block that lack data at some point are listed after NODATA.
package provide oddtap::summary 0.1
package require oddtap::util
package require oddtap::spec

namespace eval ::summary {
    variable width 110
}

# Per row: dict id block unit verdict (PASS FAIL NODATA INFO) s {pass held} x {pass held}
# worst {margin point} fails {points} missing {points}.
proc ::summary::row_status {r res} {
    set id [dict get $r id]
    set st [dict create id $id unit [dict get $r unit] s {0 0} x {0 0} worst {} fails {} missing {} info 0]
    foreach p [spec::points $r] {
        lassign $p c t s
        set k [expr {$s eq "pex" ? "x" : "s"}]
        lassign [dict get $st $k] np nh
        incr nh
        set m ""
        foreach x $res {
            if {[dict get $x id] eq $id && [dict get $x corner] eq $c && [dict get $x temp] eq $t && [dict get $x source] eq $s} {
                set m [dict get $x measured]
            }
        }
        set pt [expr {$c eq "-" ? $s : "$c/$t $s"}]
        if {$m eq ""} {
            dict lappend st missing $pt
        } else {
            set j [spec::judge [dict get $r op] [dict get $r limit] $m]
            if {$j eq "info"} { dict set st info 1; incr np } elseif {$j} { incr np } else { dict lappend st fails "$pt: [util::fmt $m] ([dict get $r op] [dict get $r limit] [dict get $r unit])" }
            set mg [spec::margin [dict get $r op] [dict get $r limit] $m]
            if {$mg ne "" && ([dict get $st worst] eq "" || $mg < [lindex [dict get $st worst] 0])} {
                dict set st worst [list $mg [expr {$c eq "-" ? "" : "$c/$t"}]]
            }
        }
        dict set st $k [list $np $nh]
    }
    set v [expr {[llength [dict get $st fails]] ? "FAIL" : ([llength [dict get $st missing]] ? "NODATA" : ([dict get $st info] ? "INFO" : "PASS"))}]
    dict set st verdict $v
    return $st
}

proc ::summary::token {st} {
    set o [dict get $st id]
    foreach k {s x} {
        lassign [dict get $st $k] np nh
        if {$nh} { append o " $k$np/$nh" }
    }
    set w [dict get $st worst]
    if {[dict get $st verdict] eq "INFO"} {
        append o " info"
    } elseif {[llength $w]} {
        lassign $w mg pt
        append o " [expr {$mg >= 0 ? "+" : ""}][util::fmt $mg 3][expr {[dict get $st unit] eq "-" ? "" : [dict get $st unit]}][expr {$pt ne "" ? "@$pt" : ""}]"
    }
    if {[dict get $st verdict] in {FAIL NODATA}} { append o " [dict get $st verdict]" }
    return $o
}

# Tokens packed into lines of at most `width` columns, separated by " | ", indented.
proc ::summary::pack {tokens {indent "   "}} {
    variable width
    set lines {}; set cur ""
    foreach t $tokens {
        if {$cur ne "" && [string length "$indent$cur | $t"] > $width} { lappend lines "$indent$cur"; set cur $t; continue }
        set cur [expr {$cur eq "" ? $t : "$cur | $t"}]
    }
    if {$cur ne ""} { lappend lines "$indent$cur" }
    return $lines
}

# The faults tables a block's steps wrote: {caught total notcaught-names}.
proc ::summary::faults {block} {
    set files [list [util::build $block faults.tsv]]
    if {$block eq "filter"} { lappend files [util::build filter top faults.tsv] }
    set n 0; set c 0; set bad {}
    foreach f $files {
        if {![file exists $f]} continue
        foreach line [lrange [split [string trim [util::slurp $f]] \n] 1 end] {
            set x [split $line \t]
            set caught [lindex $x end]
            incr n
            if {$caught in {yes info}} { incr c } else { lappend bad [lindex $x 0] }
        }
    }
    return [list $c $n $bad]
}

# The recorded layout figures of a block (lay.*, views.lef_verilog), whatever its table rows.
proc ::summary::layout_status {block res} {
    set o {}; set ok 1
    foreach {id name} {lay.drc DRC lay.lvs LVS lay.pex PEX views.lef_verilog LEF/Verilog} {
        foreach x $res {
            if {[dict get $x id] ne $id} continue
            set m [dict get $x measured]
            set r [spec::row $id]
            set j [spec::judge [dict get $r op] [dict get $r limit] $m]
            if {!$j} { set ok 0 }
            lappend o "$name [expr {$id eq "lay.drc" ? "$m errors" : $m}][expr {$j ? "" : " (FAIL)"}]"
        }
    }
    return [list $o $ok]
}

proc ::summary::text {} {
    set out {}
    set ok 1
    lappend out "== oddtap summary of [util::build] (the figures the steps recorded: build/BLOCK/results.tsv)"
    lappend out "-- specification table (spec/table.tsv): per row s = schematic (layout rows: layout) and x = extracted netlist,"
    lappend out "   points passing/held over the corners and temperatures of the row; the worst margin (positive = inside the limit)"
    set tot [dict create rows 0 PASS 0 FAIL 0 NODATA 0 INFO 0]
    set detail {}
    foreach b $::util::blocks {
        set rows [spec::rows_for $b]
        if {![llength $rows]} continue
        set res [spec::results $b]
        set toks {}; set nod {}; set cnt [dict create PASS 0 FAIL 0 NODATA 0 INFO 0]; set sp 0; set sh 0; set xp 0; set xh 0
        foreach r $rows {
            set st [row_status $r $res]
            dict incr cnt [dict get $st verdict]
            dict incr tot [dict get $st verdict]; dict incr tot rows
            lassign [dict get $st s] a h; incr sp $a; incr sh $h
            lassign [dict get $st x] a h; incr xp $a; incr xh $h
            lappend toks [token $st]
            if {[dict get $st verdict] eq "FAIL"} {
                lappend detail "FAIL   $b [dict get $st id]: [join [lrange [dict get $st fails] 0 3] {; }][expr {[llength [dict get $st fails]] > 4 ? "; and [expr {[llength [dict get $st fails]] - 4}] more" : ""}]"
            }
            set ms [dict get $st missing]
            if {[llength $ms]} { lappend nod "[dict get $st id] ([expr {[llength $ms] == 1 ? [lindex $ms 0] : "[llength $ms] points"}])" }
        }
        if {[llength $nod]} {
            set pl [pack $nod "       "]
            lappend detail "NODATA $b: [string trimleft [lindex $pl 0]]" {*}[lrange $pl 1 end]
        }
        if {[dict get $cnt FAIL] || [dict get $cnt NODATA]} { set ok 0 }
        lappend out [format "%-10s %3d rows: %3d pass, %d info, %d FAIL, %d without data   points s %d/%d, x %d/%d" $b [llength $rows] \
            [dict get $cnt PASS] [dict get $cnt INFO] [dict get $cnt FAIL] [dict get $cnt NODATA] $sp $sh $xp $xh]
        lappend out {*}[pack $toks]
    }
    lappend out {*}$detail
    lappend out "-- layouts: DRC (Magic drc(full), errors), LVS (netgen), extraction, LEF/Verilog; planted faults caught"
    foreach b $::util::blocks {
        set res [spec::results $b]
        lassign [layout_status $b $res] items lok
        lassign [faults $b] fc fn fbad
        if {![llength $items] && !$fn} continue
        if {!$lok} { set ok 0 }
        if {$fc < $fn} { set ok 0 }
        set name [expr {$b eq "filter" ? "filter top" : $b}]
        set l [format "   %-10s %s" $name [expr {[llength $items] ? [join $items {, }] : "no layout figures"}]]
        if {$b eq "filter"} {
            set df [util::build filter top layout density.txt]
            if {[file exists $df] && [regexp -line {^density: (\S+)} [util::slurp $df] -> dv]} {
                append l ", density $dv"
                if {$dv ne "pass"} { set ok 0 }
            }
        }
        if {$fn} { append l "; faults caught $fc/$fn[expr {[llength $fbad] ? " (NOT caught: [join $fbad {, }])" : ""}]" }
        lappend out $l
        if {!$lok || $fc < $fn} { lappend out "FAIL   $name: [expr {!$lok ? "a layout check fails" : ""}][expr {!$lok && $fc < $fn ? "; " : ""}][expr {$fc < $fn ? "a planted fault not caught" : ""}]" }
    }
    lappend out "-- the filter top's area (build/filter/top/area.txt)"
    set af [util::build filter top area.txt]
    if {[file exists $af]} {
        foreach l [split [string trimright [util::slurp $af]] \n] { lappend out "   $l" }
    } else {
        lappend out "   not drawn in this build (oddtap layout filter)"
        set ok 0
    }
    lappend out "-- where"
    set pages [glob -nocomplain -directory [util::build datasheets] *.md]
    set pics [glob -nocomplain -directory [util::build datasheets] */*.png]
    lappend out "   datasheets: [util::build datasheets] ([llength $pages] pages, [llength $pics] plots and layout pictures in BLOCK/); `make datasheets` publishes them to [file join [util::root] docs datasheets]"
    set gds [util::build filter top layout gds filter_tile.gds]
    lappend out "   filter tile GDS: [expr {[file exists $gds] ? $gds : "(not written)"}]; top model: [util::build filter views filter_top.v]"
    set rt [util::build run_times.tsv]
    if {[file exists $rt]} { lappend out "   time per step of this run: $rt" }
    lappend out [format "== %s: %d rows: %d pass, %d info, %d FAIL, %d without data" [expr {$ok ? "PASS" : "FAIL"}] \
        [dict get $tot rows] [dict get $tot PASS] [dict get $tot INFO] [dict get $tot FAIL] [dict get $tot NODATA]]
    return [list [join $out \n] $ok]
}

proc ::summary::print {} {
    lassign [text] t ok
    puts $t
    return [expr {$ok ? 0 : 1}]
}
