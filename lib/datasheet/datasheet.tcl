# oddtap::datasheet -- the datasheets a designer reads (docs/datasheets/BLOCK.md), built from what
# each block records (build/BLOCK/results.tsv, faults.tsv, Monte Carlo samples, tables written
# from ngspice logs and wrdata waveforms) and a small per-block description, blocks/BLOCK/sheet.tcl
# (the hook: see lib/datasheet/README.md).
#
#   datasheet::build BLOCK OPTS   write build/datasheets/BLOCK.md and its plots (build/datasheets/BLOCK/)
#                                 and the snapshot of its table for the form of this run
#                                 (build/datasheets/BLOCK.short.tsv or BLOCK.full.tsv)
#   datasheet::table BLOCK        the specification table regenerated from build/BLOCK/results.tsv
#   datasheet::compare A B        differences between two tables (list of lines; empty = agree)
#   datasheet::committed BLOCK FORM [FILE]   the table of that form in the committed datasheet
#   datasheet::index              build/datasheets/README.md: one line per block, worst margins
#   datasheet::publish BLOCKS     copy build/datasheets/ to docs/datasheets/ (refuses a datasheet
#                                 whose full-form or short-form table is missing); the index lists
#                                 every block (a block not in BLOCKS by its committed page)
#
# Two tables per datasheet.  The full form (`make run`) measures long holds, 30/200 Monte Carlo
# runs and every fault corner; the short form (`make test`, --short) measures fewer runs over a
# shorter hold, so some of its figures differ (e.g. retention as a bound ">=50" instead of a
# value).  The datasheet shows the full-form table as the specification and the short-form table
# beside it; each is compared only with a regeneration of the same form.
# Tolerance of the comparison (stated, the same for every row): text, counts, verdicts and bound
# markers exactly; a number agrees when it differs by at most one unit in the last digit printed
# (4 significant digits, margins 3), i.e. the table's own rounding and nothing more.
package provide oddtap::datasheet 0.1
package require oddtap::util
package require oddtap::spec

namespace eval ::datasheet {
    variable cols {id corner temp hand schematic extracted op limit brief unit margin verdict form}
    variable compare_cols {hand schematic extracted margin verdict form}
}

proc ::datasheet::outdir {args} { return [util::build datasheets {*}$args] }
proc ::datasheet::docdir {args} { return [file join [util::root] docs datasheets {*}$args] }
proc ::datasheet::sheet_file {block} { return [file join [util::root] blocks $block sheet.tcl] }
proc ::datasheet::has_sheet {block} { return [file exists [sheet_file $block]] }

# Source the block's description once; returns its namespace.
proc ::datasheet::load_sheet {block} {
    if {![has_sheet $block]} { util::fail "block '$block' has no datasheet description (blocks/$block/sheet.tcl)" }
    if {[info commands ::${block}::sheet::describe] eq ""} { uplevel #0 [list source [sheet_file $block]] }
    return ::${block}::sheet
}

# ---------------------------------------------------------------- the table
# One row per specification row and point {corner temp}: the hand figure (the sheet's `hand`
# proc, "-" without one), the schematic (or layout) and extracted figures, the worst margin,
# the verdict and the form(s) of the run(s) that measured it.
proc ::datasheet::table {block {res ""}} {
    if {$res eq ""} { set res [spec::results $block] }
    set ns ::${block}::sheet
    set rows {}
    foreach r [spec::rows_for $block] {
        set id [dict get $r id]
        set seen {}
        foreach p [spec::points $r] {
            lassign $p c t
            if {[lsearch -exact $seen [list $c $t]] >= 0} continue
            lappend seen [list $c $t]
            array unset m; set forms {}; set verdicts {}; set worst ""
            foreach src [split [dict get $r sources] ,] {
                # a source held at some points only ("pex:tt/27+ss/85"): not expected elsewhere
                lassign [spec::source_split $src] s only
                if {[llength $only] && "$c/$t" ni $only} continue
                set v ""
                foreach x $res {
                    if {[dict get $x id] eq $id && [dict get $x corner] eq $c && [dict get $x temp] eq $t && [dict get $x source] eq $s} {
                        set v [dict get $x measured]
                        set f [expr {[dict exists $x form] && [dict get $x form] ne "" ? [dict get $x form] : "?"}]
                        if {$f ni $forms} { lappend forms $f }
                    }
                }
                set m($s) [expr {$v eq "" ? "-" : [util::fmt $v 4]}]
                if {$v eq ""} { lappend verdicts "NO DATA"; continue }
                set j [spec::judge [dict get $r op] [dict get $r limit] $v]
                lappend verdicts [expr {$j eq "info" ? "INFO" : ($j ? "PASS" : "FAIL")}]
                set mg [spec::margin [dict get $r op] [dict get $r limit] $v]
                if {$mg ne "" && ($worst eq "" || $mg < $worst)} { set worst $mg; set wbound [string match >=* $v] }
            }
            set sch "-"
            foreach s {schematic layout} { if {[info exists m($s)] && $m($s) ne "-"} { set sch $m($s) } }
            set ext [expr {[info exists m(pex)] ? $m(pex) : "-"}]
            set v [expr {"FAIL" in $verdicts ? "FAIL" : ("NO DATA" in $verdicts ? "NO DATA" : ("INFO" in $verdicts ? "INFO" : "PASS"))}]
            set hand "-"
            if {[info commands ${ns}::hand] ne ""} { set hand [${ns}::hand $id $c $t] }
            lappend rows [dict create id $id corner $c temp $t hand $hand schematic $sch extracted $ext \
                op [dict get $r op] limit [dict get $r limit] brief [dict get $r brief] unit [dict get $r unit] \
                margin [expr {$worst eq "" ? "-" : "[expr {$wbound ? ">=" : ""}][util::fmt $worst 3]"}] verdict $v \
                form [expr {[llength $forms] ? [join [lsort $forms] /] : "-"}]]
        }
    }
    return $rows
}

proc ::datasheet::md_cell {s} { return [string map {| \\| \n { }} $s] }

proc ::datasheet::table_md {rows form} {
    variable cols
    set o "<!-- oddtap:table $form -->\n| [join $cols { | }] |\n|[string repeat ---| [llength $cols]]\n"
    foreach r $rows {
        append o "| [join [lmap c $cols {md_cell [dict get $r $c]}] { | }] |\n"
    }
    append o "<!-- /oddtap:table -->\n"
    return $o
}

proc ::datasheet::table_tsv {rows} {
    variable cols
    set o "[join $cols \t]\n"
    foreach r $rows { append o "[join [lmap c $cols {dict get $r $c}] \t]\n" }
    return $o
}

proc ::datasheet::read_table_tsv {path} {
    if {![file exists $path]} { return {} }
    return [spec::read_tsv $path]
}

# The table of one form in a datasheet's markdown: list of row dicts, or "" when the file has no
# such table.
proc ::datasheet::parse_md {text form} {
    variable cols
    set a [string first "<!-- oddtap:table $form -->" $text]
    if {$a < 0} { return "" }
    set e [string first "<!-- /oddtap:table -->" $text $a]
    if {$e < 0} { util::fail "datasheet: table '$form' is not closed" }
    set lines [lrange [split [string range $text $a [expr {$e - 1}]] \n] 1 end]
    set rows {}
    set hdr ""
    foreach l $lines {
        set l [string trim $l]
        if {$l eq "" || [string match |---* $l]} continue
        # split on | that is not escaped
        set cells [lmap x [split [string map {\\| \x01} [string range $l 1 end-1]] |] {string trim [string map {\x01 |} $x]}]
        if {$hdr eq ""} { set hdr $cells; continue }
        set d {}
        foreach c $hdr v $cells { dict set d $c $v }
        lappend rows $d
    }
    if {$hdr ne $cols} { util::fail "datasheet: table '$form' has columns '$hdr', expected '$cols'" }
    return [list {*}$rows]
}

proc ::datasheet::committed {block form {file ""}} {
    if {$file eq ""} { set file [docdir $block.md] }
    if {![file exists $file]} { return "" }
    return [parse_md [util::slurp $file] $form]
}

# One unit in the last digit of a printed number ("0.1234" -> 1e-4, "1.23e-05" -> 1e-07).
proc ::datasheet::ulp {s} {
    if {[regexp {^[-+]?[0-9]*\.?([0-9]*)[eE]([-+]?[0-9]+)$} $s -> frac ex]} {
        return [expr {10.0**($ex - [string length $frac])}]
    }
    if {[regexp {^[-+]?[0-9]*\.([0-9]+)$} $s -> frac]} { return [expr {10.0**(-[string length $frac])}] }
    return 1.0
}

# Do two printed figures agree?  Bound markers and text exactly, numbers within one unit in the
# last printed digit of the coarser one.
proc ::datasheet::agree {a b} {
    if {$a eq $b} { return 1 }
    set pa ""; set pb ""
    regexp {^(>=|>)(.*)$} $a -> pa a
    regexp {^(>=|>)(.*)$} $b -> pb b
    if {$pa ne $pb} { return 0 }
    if {![string is double -strict $a] || ![string is double -strict $b]} { return [expr {$a eq $b}] }
    set u [expr {max([ulp $a], [ulp $b])}]
    return [expr {abs($a - $b) <= $u*(1.0 + 1e-9)}]
}

# Differences between a committed table (was) and a regenerated one (now): list of lines.
proc ::datasheet::compare {was now} {
    variable compare_cols
    set out {}
    set key {apply {{r} {list [dict get $r id] [dict get $r corner] [dict get $r temp]}}}
    set wk [dict create]; foreach r $was { dict set wk [{*}$key $r] $r }
    set nk [dict create]; foreach r $now { dict set nk [{*}$key $r] $r }
    dict for {k r} $nk {
        if {![dict exists $wk $k]} { lappend out "[join $k { }]: measured now, not in the committed datasheet"; continue }
        set w [dict get $wk $k]
        foreach c $compare_cols {
            if {![agree [dict get $w $c] [dict get $r $c]]} {
                lappend out "[join $k { }] $c: committed '[dict get $w $c]', now '[dict get $r $c]'"
            }
        }
    }
    dict for {k r} $wk {
        if {![dict exists $nk $k]} { lappend out "[join $k { }]: in the committed datasheet, not a row of the table now" }
    }
    return $out
}

# The form of the figures in a results list: short when any was measured by a --short run.
proc ::datasheet::results_form {res} {
    foreach x $res { if {[dict exists $x form] && [dict get $x form] eq "short"} { return short } }
    return full
}

# ---------------------------------------------------------------- JSON for the plot script
proc ::datasheet::js {s} { return "\"[string map {\\ \\\\ \" \\\" \n \\n \t \\t} $s]\"" }
proc ::datasheet::jn {x} {
    if {![string is double -strict $x]} { util::fail "datasheet: '$x' is not a number" }
    return $x
}
proc ::datasheet::ja {items} { return "\[[join $items ,]\]" }
# object from key/encoded-value pairs
proc ::datasheet::jo {args} {
    set kv {}
    foreach {k v} $args { lappend kv "[js $k]:$v" }
    return "\{[join $kv ,]\}"
}

# ---------------------------------------------------------------- plots
# Run lib/datasheet/plot.py (matplotlib from build/venv) on a list of plot specs (JSON objects,
# each with "out").  Returns the list of files written; a plot that could not be drawn is named
# on stderr.
proc ::datasheet::plot {block specs dir} {
    if {![llength $specs]} { return {} }
    set py [util::build venv bin python]
    if {![file executable $py]} { util::fail "datasheet: no $py (make installs matplotlib into build/venv)" }
    set jf [file join $dir $block.plots.json]
    util::spit $jf "[ja $specs]\n"
    util::progress $block "datasheet" "plotting [llength $specs] figure(s)"
    lassign [util::run [list $py [file join [util::root] lib datasheet plot.py] $jf]] rc out
    set made {}
    foreach l [split $out \n] { if {[regexp {^WROTE (.*)$} $l -> f]} { lappend made $f } }
    if {$rc != 0} { util::progress $block "datasheet" "plot.py failed: [lindex [split [string trim $out] \n] end]" }
    return $made
}

# PNG of a GDS cell rendered by KLayout in batch with the kit's layer properties.
proc ::datasheet::layout_png {block gds cell png {w 480} {h 560} {texts 1}} {
    if {![file exists $gds]} { return "" }
    util::need_tool klayout
    set lyp [file join [util::pdk_root] sky130A libs.tech klayout tech sky130A.lyp]
    lassign [util::run [list klayout -zz -r [file join [util::root] lib datasheet layout_png.py] \
        -rd gds=$gds -rd cell=$cell -rd png=$png -rd lyp=$lyp -rd width=$w -rd height=$h -rd texts=$texts]] rc out
    if {$rc != 0 || ![file exists $png]} {
        util::progress $block "datasheet" "layout picture failed: [lindex [split [string trim $out] \n] end]"
        return ""
    }
    # the same 128-colour palette as the plots (the page is committed)
    set py [util::build venv bin python]
    if {[file executable $py]} { util::run [list $py [file join [util::root] lib datasheet plot.py] --quantize $png] }
    return $png
}

# ---------------------------------------------------------------- Monte Carlo
# Summary and histograms of a samples TSV.  mc: dict
#   tsv FILE, group {col ...} (one summary line and histogram per group),
#   cols {{col label unit op limit scale} ...}   (scale lin|log; op >= or <= picks the worst end)
#   notes FILE...: text files appended verbatim (e.g. a fit)
# Values written ">X" are right-censored at X (the bench's horizon ended first): counted, not
# averaged.  Returns {markdown plotspecs}.
proc ::datasheet::mc_section {block mc dir} {
    set rows [spec::read_tsv [dict get $mc tsv]]
    set groups [dict create]
    foreach r $rows {
        set g [join [lmap c [dict get $mc group] {dict get $r $c}] " "]
        dict lappend groups $g $r
    }
    set o "| group | figure | runs | mean | sigma | worst | limit | beyond the horizon |\n|---|---|---|---|---|---|---|---|\n"
    set specs {}
    foreach cdef [dict get $mc cols] {
        lassign $cdef col label unit op limit scale only
        if {$only eq ""} { set only * }
        set keep [lmap r $rows {expr {[string match $only [join [lmap c [dict get $mc group] {dict get $r $c}] " "]] ? $r : [continue]}}]
        set tsv [file join $dir $block mc_$col.tsv]
        util::spit $tsv "[join [dict keys [lindex $rows 0]] \t]\n[join [lmap r $keep {join [dict values $r] \t}] \n]\n"
        dict for {g rs} $groups {
            if {![string match $only $g]} continue
            set vals {}; set cens 0; set na 0
            foreach r $rs {
                set v [dict get $r $col]
                if {[string match >* $v]} { incr cens; continue }
                if {![string is double -strict $v]} { incr na; continue }
                lappend vals $v
            }
            set n [llength $vals]
            if {$n == 0 && $cens == 0} continue
            set mean [expr {$n ? [tcl::mathop::+ {*}$vals]/double($n) : ""}]
            set sd [expr {$n > 1 ? sqrt([tcl::mathop::+ {*}[lmap v $vals {expr {($v-$mean)**2}}]]/($n-1)) : ""}]
            set srt [lsort -real $vals]
            set worst [expr {$n ? ($op eq "<=" ? [lindex $srt end] : [lindex $srt 0]) : ""}]
            append o "| $g | $label ($unit) | [expr {$n + $cens + $na}] | [util::fmt $mean 4] | [util::fmt $sd 3] | [util::fmt $worst 4] | $op $limit | [expr {$cens ? "$cens (censored: not in mean/sigma)" : "0"}][expr {$na ? ", $na failed to simulate" : ""}] |\n"
        }
        set name "mc_$col"
        lappend specs [jo kind [js hist] out [js [file join $dir $block $name.png]] data [js $tsv] \
            value [js $col] group [ja [lmap c [dict get $mc group] {js $c}]] xlabel [js "$label ($unit)"] \
            scale [js $scale] vlines [ja [list [jo x [jn $limit] label [js "limit $op $limit $unit"]]]] \
            title [js "$block: Monte Carlo, $label"]]
        dict lappend mc _plots [list $name "Monte Carlo: $label"]
    }
    foreach f [expr {[dict exists $mc notes] ? [dict get $mc notes] : {}}] {
        if {[file exists $f]} { append o "\n```\n[string trim [util::slurp $f]]\n```\n" }
    }
    foreach p [dict get $mc _plots] {
        lassign $p name title
        append o "\n!\[$title\]($block/$name.png)\n"
    }
    return [list $o $specs]
}

# ---------------------------------------------------------------- faults
proc ::datasheet::faults_md {file} {
    if {![file exists $file]} { return "No planted-fault run recorded (oddtap faults BLOCK).\n" }
    set o "| fault | expected catcher | caught | what the check saw |\n|---|---|---|---|\n"
    foreach line [lrange [split [string trim [util::slurp $file]] \n] 1 end] {
        lassign [split $line \t] name exp seen caught
        if {[string length $seen] > 240} { set seen "[string range $seen 0 236] ..." }
        append o "| [md_cell $name] | [md_cell $exp] | $caught | [md_cell $seen] |\n"
    }
    return $o
}

# ---------------------------------------------------------------- the datasheet
# Build the datasheet of a block from its description and what the build holds.
# opts: short (0/1), jobs.  Returns the path of the markdown.
proc ::datasheet::build {block opts} {
    set ns [load_sheet $block]
    set d [${ns}::describe]
    set out [outdir]
    set pdir [outdir $block]
    file mkdir $pdir
    set form [expr {[dict exists $opts short] && [dict get $opts short] ? "short" : "full"}]
    set res [spec::results $block]
    set rows [table $block $res]
    util::spit [outdir $block.$form.tsv] [table_tsv $rows]
    # what the block's data proc writes (tables for its plots) and its plots and sections
    set data [dict create plots {} sections {}]
    if {[info commands ${ns}::data] ne ""} { set data [dict merge $data [${ns}::data $pdir $opts]] }
    set specs {}
    foreach p [dict get $data plots] { lappend specs [dict get $p spec] }
    set mcmd ""
    if {[dict exists $d mc] && [file exists [dict get $d mc tsv]]} {
        lassign [mc_section $block [dict get $d mc] $out] mcmd mspecs
        lappend specs {*}$mspecs
    }
    # stale plots of an earlier run are removed first, so the page shows only what this run drew
    foreach f [glob -nocomplain -directory $pdir *.png] { file delete $f }
    set made [plot $block $specs $out]
    set lay ""
    if {[dict exists $d layout]} {
        set L [dict get $d layout]
        set lay [layout_png $block [dict get $L gds] [dict get $L cell] [file join $pdir layout.png] \
            {*}[lmap k {width height texts} v {480 560 1} {expr {[dict exists $L $k] ? [dict get $L $k] : $v}}]]
    }
    # ---- markdown
    set full [expr {$form eq "full" ? $rows : [read_table_tsv [outdir $block.full.tsv]]}]
    set short [expr {$form eq "short" ? $rows : [read_table_tsv [outdir $block.short.tsv]]}]
    set o "# [dict get $d title]\n\n"
    append o "<!-- generated by `oddtap datasheet $block` (lib/datasheet); edit blocks/$block/sheet.tcl, not this file -->\n\n"
    append o "[string trim [dict get $d what]]\n\n"
    append o "## Pins\n\n| pin | direction | function |\n|---|---|---|\n"
    foreach p [dict get $d pins] { lassign $p n dir f; append o "| `$n` | $dir | [md_cell $f] |\n" }
    if {[dict exists $d sizes]} {
        append o "\n## Sizes: hand figure -> chosen\n\n| quantity | equation | hand figure | chosen / drawn | unit |\n|---|---|---|---|---|\n"
        foreach s [dict get $d sizes] { lassign $s q e h c u; append o "| [md_cell $q] | $e | [md_cell $h] | [md_cell $c] | $u |\n" }
    }
    append o "\n## Conditions and definitions\n\n[string trim [dict get $d definitions]]\n"
    append o "\n## Specification (full form, `make run`)\n\n"
    append o "Every row of spec/table.tsv that belongs to the block, at every corner and temperature it is held at: the hand figure, the figure measured on the schematic (or the layout, for layout rows) and on the extracted netlist, the project's limit beside the brief's figure, the worst margin (positive = inside the limit, in the row's unit) and the verdict. `form` names the run that measured the figures.\n\n"
    if {[llength $full]} { append o [table_md $full full] } else { append o "Not measured by the full run yet (`make run`, then `make datasheets`).\n" }
    append o "\n## Short form (`make test`, held against this page by tests/t_80_datasheets.tcl)\n\n"
    append o "The CI run measures fewer Monte Carlo runs and shorter holds (retention can be a bound such as `>=50`, the bench's horizon); its figures are compared only with figures of the same form: numbers agree within one unit in the last digit printed, text, counts and verdicts exactly.\n\n"
    if {[llength $short]} { append o [table_md $short short] } else { append o "Not measured by the short form yet (`make test`).\n" }
    foreach p [dict get $data plots] {
        set f [dict get $p file]
        append o "\n## [dict get $p title]\n\n"
        if {[file join $out $f] in $made} { append o "!\[[dict get $p title]\]($f)\n\n" } else { append o "(not drawn by this run)\n\n" }
        if {[dict exists $p caption]} { append o "[string trim [dict get $p caption]]\n" }
    }
    foreach s [dict get $data sections] { lassign $s t body; append o "\n## $t\n\n[string trim $body]\n" }
    if {$mcmd ne ""} { append o "\n## Monte Carlo\n\n[string trim [dict get $d mc about]]\n\n$mcmd" }
    if {[dict exists $d faults]} { append o "\n## Planted faults\n\n[faults_md [dict get $d faults]]" }
    if {[dict exists $d layout]} {
        set L [dict get $d layout]
        append o "\n## Layout and area\n\n[string trim [dict get $L about]]\n\n"
        append o [expr {$lay ne "" ? "!\[layout of [dict get $L cell]\]($block/layout.png)\n" : "(no layout picture: no GDS in this build)\n"}]
    }
    append o "\n---\n<!-- oddtap:built $form -->\nGenerated from build/$block/results.tsv by `oddtap datasheet $block[expr {$form eq "short" ? " --short" : ""}]`; published to docs/datasheets/ by `make datasheets`.\n"
    util::spit [outdir $block.md] $o
    util::progress $block "datasheet" "wrote [outdir $block.md]"
    return [outdir $block.md]
}

# ---------------------------------------------------------------- index and publishing
# Worst margin of each row of a table: list of {id margin at verdict unit}; a failing point or
# one without data outranks every margin.  A margin from a bound (">=30") is compared by its number.
proc ::datasheet::worst {rows} {
    set by [dict create]
    set rank {apply {{v} {expr {$v eq "FAIL" ? 0 : ($v eq "NO DATA" ? 1 : 2)}}}}
    foreach r $rows {
        set new [list [dict get $r id] [dict get $r margin] "[dict get $r corner]/[dict get $r temp]" [dict get $r verdict] [dict get $r unit]]
        set id [dict get $r id]
        if {![dict exists $by $id]} { dict set by $id $new; continue }
        set old [dict get $by $id]
        set ro [{*}$rank [lindex $old 3]]; set rn [{*}$rank [lindex $new 3]]
        if {$rn < $ro} { dict set by $id $new; continue }
        if {$rn > $ro} continue
        set mo [string trimleft [lindex $old 1] >=]; set mn [string trimleft [lindex $new 1] >=]
        if {[string is double -strict $mn] && (![string is double -strict $mo] || $mn < $mo)} { dict set by $id $new }
    }
    return [dict values $by]
}

# Area rows of a table (unit um2): list of {id description hand drawn}, one per row (the layout
# figure is one per row; the schematic column holds it).
proc ::datasheet::area_rows {rows} {
    set out {}
    foreach r $rows {
        if {[dict get $r unit] ne "um2"} continue
        if {[lsearch -exact -index 0 $out [dict get $r id]] >= 0} continue
        set d [expr {[catch {dict get [spec::row [dict get $r id]] figure} x] ? "-" : $x}]
        lappend out [list [dict get $r id] $d [dict get $r hand] [dict get $r schematic]]
    }
    return $out
}

# The area breakdown of the index: each block's drawn area rows (from the same tables as the
# block's line) beside the hand estimate.
proc ::datasheet::area_md {arows} {
    set o "Each block's drawn area, from the rows in um2 of its table (the same full-form table as its line above): the hand estimate beside the drawn figure.\n\n"
    append o "| block | row | what | hand estimate | drawn | drawn / hand |\n|---|---|---|---|---|---|\n"
    foreach a $arows {
        lassign $a b id d h m tag
        set ratio [expr {[string is double -strict $h] && [string is double -strict $m] && $h > 0 ? [util::fmt [expr {$m/double($h)}] 3] : "-"}]
        append o "| $b | $id | [md_cell $d] | $h | $m um2$tag | $ratio |\n"
    }
    if {![llength $arows]} { append o "| - | - | no block with an area row measured | - | - | - |\n" }
    return $o
}

proc ::datasheet::index {} {
    set arows {}
    set o "# Datasheets\n\n<!-- generated by `make datasheets` (lib/datasheet) -->\n\n"
    append o "One page per block, generated from the block's own measurements (lib/datasheet/README.md explains how a block gets one). Each line below: the block's verdict and the worst margin of each of its rows over every corner, temperature and netlist (full form, `make run`; margin in the row's unit, positive = inside the limit, `-` for rows held as text).\n\n"
    append o "| block | datasheet | verdict | worst margin of each row |\n|---|---|---|---|\n"
    foreach b $::util::blocks {
        if {![has_sheet $b]} {
            append o "| $b | - | not built yet | [expr {[file exists [file join [util::root] blocks $b size.tcl]] ? "hand analysis only (`oddtap size $b`)" : "-"}] |\n"
            continue
        }
        set rows [read_table_tsv [outdir $b.full.tsv]]
        set tag ""
        # a block whose full run is not in this build (a page published alone): the full-form
        # table of its committed page, which is what the line links to
        if {![llength $rows]} { set rows [committed $b full] }
        if {![llength $rows]} { set rows [read_table_tsv [outdir $b.short.tsv]]; set tag " (short form)" }
        set ws [worst $rows]
        set bad [lsearch -all -inline -index 3 -regexp $ws {FAIL|NO DATA}]
        set verdict [expr {![llength $rows] ? "no data" : ([llength $bad] ? "[llength $bad] row(s) fail or lack data" : "all rows pass")}]
        set parts [lmap w $ws {
            lassign $w id mg at v u
            set at [expr {$at eq "-/-" ? "" : " ($at)"}]
            set u [expr {$u eq "-" ? "" : " $u"}]
            expr {$v in {FAIL {NO DATA}} ? "$id **$v**$at" : ($mg eq "-" ? "$id $v" : "$id [expr {[string trimleft $mg >=] >= 0 && ![string match >=* $mg] ? "+" : ""}]$mg$u$at")}
        }]
        append o "| $b | \[$b.md\]($b.md) | $verdict$tag | [join $parts {; }] |\n"
        lappend arows {*}[lmap r [area_rows $rows] {list $b {*}$r $tag}]
    }
    append o "\n## Area breakdown\n\n[area_md $arows]"
    append o "\nThe filter top is drawn (blocks/filter/top.tcl, run by tests/t_82_top.tcl): its area (rows top.area and top.area_tap; the breakdown by block and per tap, hand beside drawn, in build/filter/top/area.txt) is not measured by the filter's full run yet, so it is not listed here.\n"
    util::spit [outdir README.md] $o
    return [outdir README.md]
}

# Copy the built datasheets into docs/datasheets/: only pages that hold both tables.
proc ::datasheet::publish {blocks} {
    set probs {}
    foreach b $blocks {
        foreach f {full short} {
            if {![file exists [outdir $b.$f.tsv]]} {
                lappend probs "$b: no $f-form table in [outdir] ([expr {$f eq "full" ? "make run" : "make test"}] first)"
            }
        }
        if {![file exists [outdir $b.md]]} {
            lappend probs "$b: no [outdir $b.md] (oddtap datasheet $b)"
        } else {
            set t [util::slurp [outdir $b.md]]
            if {[string first "<!-- oddtap:built full -->" $t] < 0} {
                lappend probs "$b: [outdir $b.md] was built by a short-form run (its plots are short-form): make run first"
            } elseif {[string first "oddtap:table full" $t] < 0 || [string first "oddtap:table short" $t] < 0} {
                lappend probs "$b: [outdir $b.md] lacks a table (oddtap datasheet $b after make test and make run)"
            }
        }
    }
    if {[llength $probs]} { util::fail "datasheet: not published: [join $probs {; }]" }
    index
    file mkdir [docdir]
    foreach b $blocks {
        file copy -force [outdir $b.md] [docdir $b.md]
        file delete -force [docdir $b]
        file mkdir [docdir $b]
        foreach f [glob -nocomplain -directory [outdir $b] *.png] { file copy -force $f [docdir $b] }
    }
    file copy -force [outdir README.md] [docdir README.md]
    return [docdir]
}
