# oddtap::spec -- the specification table, the brief it came from, results and the check.
#
# spec/table.tsv holds every row of ../shared/spec/brief.tsv with the brief's figure unchanged,
# the project's limit, where it is held (corners, temperatures, netlist sources) and the reason
# wherever the project's limit differs from the brief's.  build/BLOCK/results.tsv holds every
# measured figure (id corner temp source measured limit brief unit pass).
package provide oddtap::spec 0.1
package require oddtap::util

namespace eval ::spec {
    variable cols {id block figure condition corners temps sources op brief limit unit reason}
    variable rcols {id corner temp source measured limit brief unit pass form}
    # the form of the run that records: "short" (the CI form, --short) or "full"; set by the CLI
    # from the verb's options and written beside each figure, so a datasheet can say which form
    # measured it (issue 12: short-form figures are compared with short-form figures only)
    variable form full
    # every figure recorded by this process, in order: {block id corner temp source}
    variable recorded {}
}

# The table (ODT_TABLE overrides it: a test's derived copy, e.g. a limit no figure can meet, so a
# test sees a verb fail without touching spec/table.tsv).
proc ::spec::table_path {} {
    if {[info exists ::env(ODT_TABLE)] && $::env(ODT_TABLE) ne ""} { return $::env(ODT_TABLE) }
    return [file join [util::root] spec table.tsv]
}

proc ::spec::brief_path {} {
    if {[info exists ::env(ODT_BRIEF)]} { return $::env(ODT_BRIEF) }
    return [file normalize [file join [util::root] .. shared spec brief.tsv]]
}

# Read a TSV with '#' comments; the first non-comment line is the header unless cols given.
proc ::spec::read_tsv {path {cols {}}} {
    if {![file exists $path]} { util::fail "table not found: $path" }
    set rows {}
    foreach line [split [util::slurp $path] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {$cols eq ""} { set cols $f; continue }
        set d {}
        foreach c $cols v $f { if {$c ne ""} { dict set d $c $v } }
        lappend rows $d
    }
    return $rows
}

proc ::spec::load {} {
    variable cols
    set rows [read_tsv [table_path]]
    foreach r $rows {
        foreach c $cols {
            if {![dict exists $r $c]} { util::fail "spec/table.tsv: row [dict get $r id] lacks column '$c'" }
        }
    }
    return $rows
}

proc ::spec::row {id} {
    foreach r [load] { if {[dict get $r id] eq $id} { return $r } }
    util::fail "no row '$id' in spec/table.tsv"
}

proc ::spec::limit {id} { return [dict get [row $id] limit] }

# The brief: comment header then rows id block figure condition op brief_limit unit.
proc ::spec::load_brief {} {
    return [read_tsv [brief_path] {id block figure condition op brief_limit unit}]
}

# Validate the table against the brief.  Returns a list of problems (empty = good).
proc ::spec::validate {{rows {}} {brief {}}} {
    if {$rows eq ""} { set rows [load] }
    if {$brief eq ""} { set brief [load_brief] }
    set probs {}
    set byid [dict create]
    foreach r $rows {
        set id [dict get $r id]
        if {[dict exists $byid $id]} { lappend probs "$id: duplicate row" }
        dict set byid $id $r
        if {[dict get $r op] ni {>= <= == ~}} { lappend probs "$id: unknown op '[dict get $r op]'" }
        foreach c [split [dict get $r corners] ,] {
            if {$c ni [concat $util::corners -]} { lappend probs "$id: unknown corner '$c'" }
        }
        if {[dict get $r limit] ne [dict get $r brief] && [string trim [dict get $r reason]] eq ""} {
            lappend probs "$id: limit [dict get $r limit] differs from the brief's [dict get $r brief] without a reason"
        }
        if {[dict get $r op] in {>= <=} && ![string is double -strict [dict get $r limit]]} {
            lappend probs "$id: limit '[dict get $r limit]' is not a number for op [dict get $r op]"
        }
    }
    foreach b $brief {
        set id [dict get $b id]
        if {![dict exists $byid $id]} { lappend probs "$id: brief row missing from the table"; continue }
        set r [dict get $byid $id]
        if {[dict get $r brief] ne [dict get $b brief_limit]} {
            lappend probs "$id: brief figure changed ([dict get $b brief_limit] -> [dict get $r brief])"
        }
        if {[dict get $r op] ne [dict get $b op]} {
            lappend probs "$id: comparison changed ([dict get $b op] -> [dict get $r op])"
        }
        if {[dict get $r unit] ne [dict get $b unit]} {
            lappend probs "$id: unit changed ([dict get $b unit] -> [dict get $r unit])"
        }
    }
    return $probs
}

# Does a measured value meet a row?  Returns 1, 0, or "info" for compare-only rows.
proc ::spec::judge {op limit measured} {
    if {$measured eq "" || $measured eq "NA"} { return 0 }
    # a bound from a bench horizon (">=X": the figure is at least X) meets a ">=" row when X does
    if {[regexp {^>=(.*)$} $measured -> b]} {
        return [expr {$op eq ">=" && [string is double -strict $b] && $b >= $limit}]
    }
    switch -- $op {
        >= { return [expr {[string is double -strict $measured] && $measured >= $limit}] }
        <= { return [expr {[string is double -strict $measured] && $measured <= $limit}] }
        == {
            if {[string is double -strict $limit] && [string is double -strict $measured]} {
                return [expr {$measured == $limit}]
            }
            return [expr {$measured eq $limit}]
        }
        ~ { return info }
    }
    util::fail "unknown op '$op'"
}

# Margin of a numeric result against its limit, in the row's unit (positive = good).
proc ::spec::margin {op limit measured} {
    regexp {^>=(.*)$} $measured -> measured
    if {![string is double -strict $measured] || ![string is double -strict $limit]} { return "" }
    switch -- $op {
        >= { return [expr {$measured - $limit}] }
        <= { return [expr {$limit - $measured}] }
        default { return "" }
    }
}

proc ::spec::results_path {block} { return [util::build $block results.tsv] }

# Record one measured figure.  Replaces an earlier record with the same id/corner/temp/source.
proc ::spec::record {block id corner temp source measured} {
    variable rcols
    set r [row $id]
    set pass [judge [dict get $r op] [dict get $r limit] $measured]
    variable form
    set new [join [list $id $corner $temp $source $measured [dict get $r limit] [dict get $r brief] [dict get $r unit] $pass $form] \t]
    set path [results_path $block]
    set keep {}
    if {[file exists $path]} {
        foreach line [split [util::slurp $path] \n] {
            if {$line eq "" || [string index $line 0] eq "#"} continue
            set f [split $line \t]
            if {[lindex $f 0] eq "id"} continue
            if {[lrange $f 0 3] eq [list $id $corner $temp $source]} continue
            lappend keep $line
        }
    }
    lappend keep $new
    variable recorded
    lappend recorded [list $block $id $corner $temp $source]
    util::spit $path "[join $rcols \t]\n[join [lsort $keep] \n]\n"
    return $pass
}

proc ::spec::results {block} {
    variable rcols
    set path [results_path $block]
    if {![file exists $path]} { return {} }
    return [read_tsv $path]
}

# Clear results of one block for a given source before a fresh run of it (ids: a glob of the row
# ids to clear, e.g. the bench's own rows only, so that figures other steps recorded for the same
# source stay).
proc ::spec::clear {block {source *} {ids *}} {
    set path [results_path $block]
    if {![file exists $path]} return
    set keep {}
    foreach line [split [util::slurp $path] \n] {
        if {$line eq ""} continue
        set f [split $line \t]
        if {[lindex $f 0] ne "id" && [string match $source [lindex $f 3]] && [string match $ids [lindex $f 0]]} continue
        lappend keep $line
    }
    util::spit $path "[join $keep \n]\n"
}

# Rows that belong to a block: its own plus the 'all' rows when it has a layout.
proc ::spec::rows_for {block {rows {}}} {
    if {$rows eq ""} { set rows [load] }
    set out {}
    foreach r $rows {
        set b [dict get $r block]
        if {$b eq $block || ($b eq "all" && [has_layout $block])} { lappend out $r }
    }
    return $out
}

proc ::spec::has_layout {block} {
    return [file exists [file join [util::root] blocks $block layout.tcl]]
}

# A source of the 'sources' column: NAME, or NAME:C/T+C/T+... held only at those corner/temperature
# points (e.g. pex:tt/27+ss/85+ff/-40).  Returns {name points}, points empty for every point.
proc ::spec::source_split {s} {
    if {[regexp {^([^:]+):(.*)$} $s -> name pts]} { return [list $name [split $pts +]] }
    return [list $s {}]
}
proc ::spec::source_names {r} {
    return [lmap s [split [dict get $r sources] ,] {lindex [source_split $s] 0}]
}

# Expected measurement points of a row: list of {corner temp source}.
proc ::spec::points {r} {
    set pts {}
    foreach s [split [dict get $r sources] ,] {
        lassign [source_split $s] name only
        foreach c [split [dict get $r corners] ,] {
            foreach t [split [dict get $r temps] ,] {
                if {[llength $only] && "$c/$t" ni $only} continue
                lappend pts [list $c $t $name]
            }
        }
    }
    return $pts
}

# The figures this process recorded for a block, as check lines: {nfail lines}.  What `oddtap sim`
# (and every step that measures) prints, so a designer sees the figures, limits and verdicts.
proc ::spec::recorded_report {block} {
    variable recorded
    set fmt "%-22s %-4s %5s %-9s %12s %3s %-8s %-7s %-6s %s"
    set lines [list [format $fmt id corner temp source measured op limit brief unit verdict]]
    set nf 0
    set seen {}
    foreach x $recorded {
        lassign $x b id c t s
        if {$b ne $block || [lsearch -exact $seen [lrange $x 1 end]] >= 0} continue
        lappend seen [lrange $x 1 end]
        foreach r [results $block] {
            if {[dict get $r id] ne $id || [dict get $r corner] ne $c || [dict get $r temp] ne $t || [dict get $r source] ne $s} continue
            set row [row $id]
            set j [judge [dict get $row op] [dict get $row limit] [dict get $r measured]]
            set v [expr {$j eq "info" ? "INFO" : ($j ? "PASS" : "FAIL")}]
            if {$v eq "FAIL"} { incr nf }
            lappend lines [format $fmt $id $c $t $s [util::fmt [dict get $r measured]] [dict get $row op] \
                [dict get $row limit] [dict get $row brief] [dict get $row unit] $v]
        }
    }
    return [list $nf [lrange $lines [expr {[llength $lines] == 1 ? 1 : 0}] end]]
}

# The check: one line per row, corner and temperature, as a designer reads it, with the
# schematic and extracted (or layout) figures side by side.
# Returns {nfail nmissing npass lines}.
proc ::spec::check {block} {
    set res [results $block]
    set lines {}
    set np 0; set nf 0; set nm 0
    set fmt "%-20s %-4s %5s %12s %12s %4s %-7s %-7s %-6s %10s  %s"
    lappend lines [format $fmt id corner temp schematic extracted op limit brief unit margin verdict]
    foreach r [rows_for $block] {
        set id [dict get $r id]
        set srcs [split [dict get $r sources] ,]
        foreach c [split [dict get $r corners] ,] {
            foreach t [split [dict get $r temps] ,] {
                set col(schematic) ""; set col(extracted) ""; set verdicts {}; set worst ""
                foreach s0 $srcs {
                    lassign [source_split $s0] s only
                    if {[llength $only] && "$c/$t" ni $only} {
                        set col([expr {$s eq "pex" ? "extracted" : "schematic"}]) "-"
                        continue
                    }
                    set m ""
                    foreach x $res {
                        if {[dict get $x id] eq $id && [dict get $x corner] eq $c && [dict get $x temp] eq $t && [dict get $x source] eq $s} {
                            set m [dict get $x measured]
                        }
                    }
                    set k [expr {$s eq "pex" ? "extracted" : "schematic"}]
                    if {$m eq ""} {
                        set col($k) "NO DATA"; lappend verdicts "NO DATA"; incr nm
                    } else {
                        set col($k) [util::fmt $m]
                        set j [judge [dict get $r op] [dict get $r limit] $m]
                        lappend verdicts [expr {$j eq "info" ? "INFO" : ($j ? "PASS" : "FAIL")}]
                        if {$j eq "info" || $j == 1} { incr np } else { incr nf }
                        set mg [margin [dict get $r op] [dict get $r limit] $m]
                        if {$mg ne "" && ($worst eq "" || $mg < $worst)} { set worst $mg }
                    }
                }
                set v [lsort -unique $verdicts]
                set v [expr {[llength $v] == 1 ? [lindex $v 0] : [join $verdicts /]}]
                lappend lines [format $fmt $id $c $t $col(schematic) $col(extracted) [dict get $r op] \
                    [dict get $r limit] [dict get $r brief] [dict get $r unit] [util::fmt $worst 3] $v]
            }
        }
    }
    return [list $nf $nm $np $lines]
}
