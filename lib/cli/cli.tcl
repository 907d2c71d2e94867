# oddtap::cli -- one verb grammar for every block:
#   oddtap VERB BLOCK [--corner tt|ss|ff|fs|sf] [--temp C] [--source schematic|layout|pex]
#                     [--short] [--jobs N]
package provide oddtap::cli 0.1
package require oddtap::util
package require oddtap::spec

namespace eval ::cli {
    variable verbs {size schematic sim layout drc lvs pex views faults datasheet check run summary help}
    variable help
    array set help {
        size      "Hand analysis: size the block from its equations and print every hand figure.\n  gaincell takes --refresh T (e.g. 20us), --vdd V, --temp MIN:MAX, and --sweep: refresh period\n  5 us .. 10 ms against write-device length, added capacitance, cell area and refresh power\n  (table and plot in build/gaincell_sweep/), with a simulated check at three points (--short:\n  three periods only).\n  mdac takes --bits N (unit capacitor from kT/C and matching with the simulated model's coefficient,\n  the libs.ref coefficient's figures beside it; pitch, parasitics, switch widths)."
        schematic "Write the xschem schematic and symbol under build/BLOCK/xschem and netlist them\n  (simulation form with junction geometry, LVS form)."
        sim       "Run the block's benches in ngspice at every corner/temperature of the table\n  (or --corner/--temp), on --source schematic (default) or pex; records figures\n  in build/BLOCK/results.tsv. --short runs the short form (CI)."
        layout    "Draw the block with Magic from the sizes (hand-painted, no kit cells)."
        drc       "Full Magic DRC (drc(full)) on every layout of the block, zero errors required;\n  KLayout's sky130A_mr.drc (FEOL+BEOL) as a second opinion."
        lvs       "Extract with Magic and compare with the xschem netlist in netgen (pins, sizes);\n  fails on property errors, pin mismatches and black-boxed cells of ours."
        pex       "C-only and R+C extraction into build/BLOCK/pex; then benches on the extracted\n  netlist (sim --source pex)."
        views     "Emit LEF and a behavioural Verilog model; compare their ports with the schematic."
        faults    "Plant each fault in a copy and run the check that must catch it (spec, LVS, DRC)."
        datasheet "Write the block's datasheet: build/datasheets/BLOCK.md with its plots (lib/datasheet, from\n  blocks/BLOCK/sheet.tcl), and build/BLOCK/datasheet.md (the block's own text report).\n  --short: from a short-form run (the page's short-form table). --compare: the table\n  regenerated from build/BLOCK/results.tsv against docs/datasheets/BLOCK.md (the table of the\n  same form), exit 1 on a difference (--against FILE: another page). --publish (no block):\n  copy build/datasheets/ to docs/datasheets/ (what `make datasheets` does); with a block, that\n  block's page only (and the index). --publish --short: this build's short-form tables only\n  (after make test, without the full run): a committed page of the full run keeps all but its\n  short-form section; a superseded or missing page is replaced by this build's page."
        check     "Print the specification table with measured figures; exit 1 if a row fails or has no data."
        run       "All of the above in order for the block."
        summary   "(no block) what `make run` ends with, from the recorded results of the build:\n  every table row of every block (points passing on the schematic and the extracted netlist, the\n  worst margin and where), a FAIL or NODATA line per row that fails or lacks data, DRC/LVS/extraction\n  per layout and the planted faults caught, the filter top's area breakdown, where the datasheets\n  and pictures are.  Exit 1 when anything fails or lacks data."
        help      "oddtap help [VERB]"
    }
}

proc ::cli::usage {} {
    return "usage: oddtap VERB BLOCK \[--corner tt|ss|ff|fs|sf\] \[--temp C\] \[--source schematic|layout|pex\] \[--short\] \[--jobs N\] \[--bits N\]\n       oddtap summary\n  verbs: [join $::cli::verbs {, }]\n  blocks: [join $::util::blocks {, }]\n  'oddtap help VERB' explains a verb."
}

# Parse "20us", "1.5ms", "20e-6" into seconds.
proc ::cli::seconds {s} {
    if {[regexp {^([0-9.eE+-]+)\s*(s|ms|us|ns)?$} $s -> v u]} {
        if {![string is double -strict $v]} { util::fail "bad time '$s'" }
        set m [dict get {"" 1 s 1 ms 1e-3 us 1e-6 ns 1e-9} $u]
        return [expr {$v*$m}]
    }
    util::fail "bad time '$s' (e.g. 20us)"
}

proc ::cli::parse {argv} {
    set verb [lindex $argv 0]
    set rest [lrange $argv 1 end]
    set opts [dict create source schematic short 0 jobs 0]
    set block ""
    while {[llength $rest]} {
        set a [lindex $rest 0]; set rest [lrange $rest 1 end]
        switch -- $a {
            --corner { set c [lindex $rest 0]; set rest [lrange $rest 1 end]; util::check_corner $c; dict set opts corner $c }
            --temp {
                set t [lindex $rest 0]; set rest [lrange $rest 1 end]
                if {[regexp {^(-?[0-9.]+):(-?[0-9.]+)$} $t -> lo hi]} {
                    util::check_temp $lo; util::check_temp $hi
                    if {$lo >= $hi} { util::fail "temperature range '$t' is empty" }
                    set ts [list $lo]
                    if {$lo < 27 && $hi > 27} { lappend ts 27 }
                    lappend ts $hi
                    dict set opts temps $ts
                } else {
                    util::check_temp $t; dict set opts temp $t
                }
            }
            --source {
                set s [lindex $rest 0]; set rest [lrange $rest 1 end]
                if {$s ni {schematic layout pex}} { util::fail "unknown source '$s' (schematic, layout, pex)" }
                dict set opts source $s
            }
            --short { dict set opts short 1 }
            --sweep { dict set opts sweep 1 }
            --compare { dict set opts compare 1 }
            --publish { dict set opts publish 1 }
            --against { dict set opts against [lindex $rest 0]; set rest [lrange $rest 1 end] }
            --jobs {
                set n [lindex $rest 0]; set rest [lrange $rest 1 end]
                if {![string is integer -strict $n] || $n < 1} { util::fail "--jobs needs a positive integer, not '$n'" }
                dict set opts jobs $n
            }
            --bits {
                set n [lindex $rest 0]; set rest [lrange $rest 1 end]
                if {![string is integer -strict $n] || $n < 2 || $n > 10} { util::fail "--bits needs an integer 2..10, not '$n'" }
                dict set opts bits $n
            }
            --refresh { dict set opts refresh [seconds [lindex $rest 0]]; set rest [lrange $rest 1 end] }
            --vdd {
                set v [lindex $rest 0]; set rest [lrange $rest 1 end]
                if {![string is double -strict $v] || $v <= 0 || $v > 1.95} { util::fail "--vdd '$v' out of range (0..1.95 V for 01v8 devices)" }
                dict set opts vdd $v
            }
            default {
                if {[string match -* $a]} { util::fail "unknown option '$a'" }
                if {$block ne ""} { util::fail "one block at a time ('$block' and '$a' given)" }
                set block $a
            }
        }
    }
    return [list $verb $block $opts]
}

proc ::cli::load_block {block} {
    set f [file join [util::root] blocks $block block.tcl]
    if {![file exists $f]} { return 0 }
    uplevel #0 [list source $f]
    return 1
}

proc ::cli::main {argv} {
    variable verbs
    variable help
    if {![llength $argv]} { puts [usage]; return 2 }
    lassign [parse $argv] verb block opts
    if {$verb in {help -h --help}} {
        if {$block eq ""} { puts [usage]; return 0 }
        if {$block in $::util::blocks} {
            lassign [block_verbs $block] have lack
            puts "$block: has [join $have {, }][expr {[llength $lack] ? "; not yet: [join $lack {, }]" : ""}]"
            return 0
        }
        if {![info exists help($block)]} { util::fail "unknown verb '$block'" }
        puts "oddtap $block[expr {$block eq "summary" ? "" : " BLOCK"}]: $help($block)"
        return 0
    }
    if {$verb ni $verbs} { util::fail "unknown verb '$verb' (verbs: [join $verbs {, }])" }
    if {$verb eq "check" && $block eq ""} {
        set rc 0
        foreach b $::util::blocks {
            if {![llength [spec::rows_for $b]]} { puts "== $b: no rows in spec/table.tsv yet: FAIL"; set rc 1; continue }
            if {[check $b]} { set rc 1 }
        }
        return $rc
    }
    if {$verb eq "summary"} {
        if {$block ne ""} { util::fail "summary takes no block (it covers every block)" }
        package require oddtap::summary
        return [summary::print]
    }
    if {$verb eq "datasheet" && [dict exists $opts publish]} {
        package require oddtap::datasheet
        set bs [lmap b $::util::blocks {expr {[datasheet::has_sheet $b] ? $b : [continue]}}]
        # with a block: that block's page only (the index is rewritten for every block)
        if {$block ne ""} {
            util::check_block $block
            if {$block ni $bs} { util::fail "block '$block' has no datasheet description (blocks/$block/sheet.tcl)" }
            set bs [list $block]
        }
        if {[dict get $opts short]} {
            # the short-form tables of this build (make test) without a full run
            foreach {b what} [datasheet::publish_short $bs] { puts "$b: $what" }
            return 0
        }
        puts "published [join $bs {, }] to [datasheet::publish $bs]"
        return 0
    }
    if {$block eq ""} { util::fail "no block given (blocks: [join $::util::blocks {, }])" }
    util::check_block $block
    # tools and kit are checked before anything is written
    util::pdk_root
    util::models_lib
    if {$verb eq "check"} { return [check $block] }
    # every tool the verb needs is checked before anything is written
    foreach t [dict get {size {ngspice} schematic {xschem} sim {ngspice xschem} layout {magic}
            drc {magic} lvs {magic netgen xschem} pex {magic ngspice xschem} views {magic iverilog xschem}
            faults {ngspice xschem magic netgen} datasheet {} run {ngspice xschem magic netgen iverilog}} $verb] {
        util::need_tool $t
    }
    if {$verb eq "size" && ![load_block $block]} {
        set f [file join [util::root] blocks $block size.tcl]
        if {![file exists $f]} { util::fail "block '$block' has no sizing yet" }
        uplevel #0 [list source $f]
        package require oddtap::sizing
        puts -nonewline [sizing::report $block [${block}::size]]
        return 0
    }
    if {$verb eq "datasheet" && [dict exists $opts compare]} { return [compare_sheet $block $opts] }
    if {![load_block $block]} { util::fail "block '$block' has no $verb yet: only its hand analysis exists (oddtap size $block)" }
    if {[dict exists $opts jobs] && [dict get $opts jobs] == 0} { dict set opts jobs 0 }
    set ::spec::form [expr {[dict get $opts short] ? "short" : "full"}]
    if {$verb eq "run"} { return [run $block $opts] }
    return [step $block $verb $opts]
}

# The verbs a block has and lacks: {have lack}.
proc ::cli::block_verbs {block} {
    variable verbs
    set have {}; set lack {}
    set loaded [load_block $block]
    foreach v [lsearch -all -inline -not -regexp $verbs {^(help|summary)$}] {
        switch $v {
            size  { set ok [expr {$loaded || [file exists [file join [util::root] blocks $block size.tcl]]}] }
            check { set ok [expr {[llength [spec::rows_for $block]] > 0}] }
            run   { set ok $loaded }
            datasheet { set ok [expr {($loaded && [info commands ::${block}::blk::datasheet] ne "") || [file exists [file join [util::root] blocks $block sheet.tcl]]}] }
            default { set ok [expr {$loaded && [info commands ::${block}::blk::$v] ne ""}] }
        }
        if {$ok} { lappend have $v } else { lappend lack $v }
    }
    return [list $have $lack]
}

proc ::cli::step {block verb opts} {
    set ns ::${block}::blk
    if {[info commands ${ns}::$verb] eq "" && !($verb eq "datasheet" && [file exists [file join [util::root] blocks $block sheet.tcl]])} {
        util::fail "block '$block' has no $verb step"
    }
    switch $verb {
        schematic { ${ns}::schematic; return 0 }
        drc  { set r [${ns}::drc $opts]; return [expr {[dict get $r total] != 0}] }
        lvs  { set r [${ns}::lvs $opts]; return [expr {![dict get $r clean]}] }
        pex  {
            ${ns}::pex $opts
            dict set opts source pex
            # (a block without benches of its own, e.g. tapslice: extraction only)
            if {[info commands ${ns}::sim] ne ""} { ${ns}::sim $opts }
            return [report_recorded $block]
        }
        views { set r [${ns}::views $opts]; puts -nonewline [dict get $r report]; return [expr {![dict get $r ok]}] }
        faults {
            set rows [${ns}::faults $opts]
            return [print_faults $rows]
        }
        datasheet { puts -nonewline [datasheet $block $opts]; return 0 }
        default { ${ns}::$verb $opts; return [report_recorded $block] }
    }
}

# Print what this process measured for the block, against the table; 1 when a figure fails.
proc ::cli::report_recorded {block} {
    lassign [spec::recorded_report $block] nf lines
    if {![llength $lines]} { return 0 }
    puts "== $block: figures measured by this run (limit and brief figure beside them)"
    foreach l $lines { puts $l }
    puts "== $block: [expr {[llength $lines] - 1 - $nf}] passed, $nf failed"
    return [expr {$nf > 0}]
}

proc ::cli::print_faults {rows} {
    puts [format "%-52s %-28s %-6s  %s" fault "expected catcher" caught seen]
    set bad 0
    foreach r $rows {
        lassign $r name exp seen caught
        puts [format "%-52s %-28s %-6s  %s" $name $exp $caught $seen]
        if {$caught ni {yes info}} { set bad 1 }
    }
    return $bad
}

# Every step the block has, in order; a step the block does not have yet is named on stderr
# and skipped.  The exit code is the check's (a row without data fails it).
proc ::cli::run {block opts} {
    set ns ::${block}::blk
    set rc 0
    foreach v {size schematic sim layout drc lvs pex views faults} {
        if {[info commands ${ns}::$v] eq ""} {
            util::progress $block "run" "no $v step yet: skipped"
            continue
        }
        switch $v {
            size      { ${ns}::size $opts }
            schematic { ${ns}::schematic }
            default   { if {[step $block $v $opts]} { set rc 1 } }
        }
    }
    if {[info commands ${ns}::datasheet] ne "" || [file exists [file join [util::root] blocks $block sheet.tcl]]} { puts -nonewline [datasheet $block $opts] }
    if {[check $block]} { set rc 1 }
    return $rc
}

proc ::cli::check {block} {
    if {![llength [spec::rows_for $block]]} {
        util::fail "block '$block' has no rows in spec/table.tsv yet: nothing to check"
    }
    # nothing recorded at all: one line, a failure (a check with no data holds nothing)
    if {![llength [spec::results $block]]} {
        puts "== $block: FAIL: no figure recorded ([spec::results_path $block] missing or empty), so none of its [llength [spec::rows_for $block]] rows holds: run its steps first (oddtap run $block)"
        return 1
    }
    lassign [spec::check $block] nf nm np lines
    # a block may print notes above its table (e.g. the sizes the figures belong to)
    if {[load_block $block] && [info commands ::${block}::blk::check_notes] ne ""} {
        foreach l [::${block}::blk::check_notes] { puts "-- $l" }
    }
    puts "== $block: specification table (measured against the project's limit; brief figure beside it)"
    foreach l $lines { puts $l }
    set ff [util::build $block faults.tsv]
    set fbad 0
    if {[file exists $ff]} {
        puts "-- planted faults"
        foreach line [lrange [split [string trim [util::slurp $ff]] \n] 1 end] {
            lassign [split $line \t] name exp seen caught
            puts [format "   %-52s %-28s caught=%-4s %s" $name $exp $caught $seen]
            if {$caught ni {yes info}} { set fbad 1 }
        }
    }
    puts "== $block: $np passed, $nf failed, $nm without data[expr {$fbad ? ", a planted fault NOT caught" : ""}]"
    return [expr {$nf > 0 || $nm > 0 || $fbad}]
}

proc ::cli::datasheet {block {opts {}}} {
    set ns ::${block}::blk
    set sheet [file exists [file join [util::root] blocks $block sheet.tcl]]
    if {[info commands ${ns}::datasheet] eq "" && !$sheet} { util::fail "block '$block' has no datasheet yet" }
    set txt ""
    if {[info commands ${ns}::datasheet] ne ""} {
        set txt [${ns}::datasheet $opts]
        util::spit [util::build $block datasheet.md] $txt
    }
    if {$sheet} {
        package require oddtap::datasheet
        set md [datasheet::build $block $opts]
        if {$txt eq ""} { set txt [util::slurp $md] } else { append txt "\n(datasheet with plots: $md)\n" }
    }
    return $txt
}

# The table regenerated from build/BLOCK/results.tsv against the committed datasheet's table of
# the same form (short when any figure came from a --short run); 1 on any difference.
proc ::cli::compare_sheet {block opts} {
    package require oddtap::datasheet
    datasheet::load_sheet $block
    set res [spec::results $block]
    if {![llength $res]} { util::fail "no results for $block in [spec::results_path $block]: nothing to compare" }
    set form [datasheet::results_form $res]
    set file [expr {[dict exists $opts against] ? [dict get $opts against] : [datasheet::docdir $block.md]}]
    if {![file exists $file]} { puts "$block: no committed datasheet $file (make datasheets)"; return 1 }
    set was [datasheet::committed $block $form $file]
    if {$was eq ""} { puts "$block: $file has no $form-form table"; return 1 }
    set diff [datasheet::compare $was [datasheet::table $block $res]]
    if {![llength $diff]} { puts "$block: $file agrees with build/$block/results.tsv ($form form, [llength $was] rows)"; return 0 }
    puts "$block: $file disagrees with what the code now gives ($form form; make datasheets after make test and make run):"
    foreach d $diff { puts "  $d" }
    return 1
}
