# oddtap::signoff -- one sign-off path for every block: full DRC (Magic, KLayout as a second
# opinion), strict LVS (netgen, lib/signoff/lvs.tcl), extraction, LEF/Verilog views and
# planted layout faults.  Each block's layout generator (blocks/BLOCK/layout.tcl) provides
# BLOCK::draw, BLOCK::array and BLOCK::fault KIND NAME; the layout lives in a build folder.
package provide oddtap::signoff 0.1
package require oddtap::util
package require oddtap::magic
source [file join [file dirname [info script]] lvs.tcl]

namespace eval ::signoff {}

# Full Magic DRC on each cell (and on a flattened copy, which also counts errors inside
# subcells); KLayout's sky130A_mr.drc (FEOL+BEOL) on the GDS as a second opinion, on CELLS and
# on KLONLY (cells checked by KLayout only: a flattened copy whose Magic check is the flattened
# check of one of CELLS, but whose GDS Magic writes anew, e.g. the memory's gcarray_flat).
# Returns dict total (Magic errors, all cells) klayout (items) detail (text).
proc ::signoff::drc {block laydir cells {klonly {}}} {
    util::progress $block "drc" "magic drc(full) on [join $cells {, }]"
    set body ""
    foreach c $cells {
        append body "load $c\nputs \"RESULT drc_$c \[odt::drc_full $c\]\"\n"
        append body "puts \"RESULT why_$c \[odt::drc_why $c\]\"\n"
        append body "flatten ${c}_flatdrc\nputs \"RESULT drcflat_$c \[odt::drc_full ${c}_flatdrc\]\"\n"
        append body "puts \"RESULT whyflat_$c \[odt::drc_why ${c}_flatdrc\]\"\n"
    }
    set r [magicflow::run $block [file join $laydir drc] "cd [file normalize $laydir]\n$body"]
    set res [dict get $r results]
    set total 0; set detail ""
    foreach c $cells {
        set n [dict get $res drc_$c]; set nf [dict get $res drcflat_$c]
        incr total [expr {max($n, $nf)}]
        append detail "magic $c: $n (flattened $nf)"
        if {$nf > 0} { append detail "  rules: [dict get $res whyflat_$c]" }
        append detail "\n"
    }
    set kl 0
    if {[auto_execok klayout] ne ""} {
        foreach c [concat $cells $klonly] {
            set gds [file join $laydir gds $c.gds]
            if {![file exists $gds]} continue
            util::progress $block "drc" "klayout sky130A_mr.drc (feol, beol) on $c"
            set n [klayout_drc $gds $c [file join $laydir drc]]
            append detail "klayout $c: $n\n"
            if {$n ne "NA"} { incr kl $n }
        }
    }
    util::spit [file join $laydir drc report.txt] $detail
    puts -nonewline $detail
    return [dict create total $total klayout $kl detail $detail]
}

proc ::signoff::klayout_drc {gds top dir} {
    set deck [file join [util::pdk_root] sky130A libs.tech klayout drc sky130A_mr.drc]
    set rep [file join [file normalize $dir] $top.lyrdb]
    file delete -force $rep
    lassign [util::run [list klayout -b -r $deck -rd input=[file normalize $gds] -rd top_cell=$top \
        -rd report=$rep -rd feol=1 -rd beol=1 -rd offgrid=1] $dir] code log
    util::spit [file join $dir klayout_$top.log] $log
    # the deck may write its report beside the GDS
    if {![file exists $rep]} { set rep [file join [file dirname [file normalize $gds]] [file tail $rep]] }
    if {![file exists $rep]} { return NA }
    return [regexp -all {<item>} [util::slurp $rep]]
}

# Extract each {laycell schnetlist schcell} and compare in netgen.
# Returns dict clean (all) reports.
proc ::signoff::lvs {block laydir pairs} {
    set d [file join $laydir lvs]
    file mkdir $d
    set body "cd [file normalize $laydir]\n"
    foreach p $pairs { append body "odt::extract_lvs [lindex $p 0] [file normalize $d]\n" }
    magicflow::run $block $d $body
    set clean 1; set rep ""
    foreach p $pairs {
        lassign $p lc sn sc
        util::progress $block "lvs" "netgen $lc vs $sc"
        set r [lvs::run [file join $d ${lc}_lvs.spice] $lc $sn $sc [file join $d $lc]]
        if {![dict get $r clean]} { set clean 0 }
        append rep "$lc: [expr {[dict get $r clean] ? "clean" : "NOT clean"}]"
        foreach x [dict get $r reasons] { append rep "\n    $x" }
        append rep "\n"
    }
    util::spit [file join $d report.txt] $rep
    puts -nonewline $rep
    return [dict create clean $clean report $rep]
}

# C-only (cthresh 0) and R+C extraction of one cell into outdir.
proc ::signoff::pex {block laydir cell outdir {merge 0}} {
    file mkdir $outdir
    util::progress $block "pex" "extracting $cell (C and R+C)"
    set tmp [file join $outdir work]
    file delete -force $tmp
    magicflow::run $block $tmp "cd [file normalize $laydir]\nodt::extract_pex $cell [file normalize $tmp] $merge"
    foreach f [list ${cell}_pex.spice ${cell}_rc.spice] {
        if {![file exists [file join $tmp $f]]} { util::fail "pex: $f was not written" }
        file rename -force [file join $tmp $f] [file join $outdir $f]
        canon_parasitics [file join $outdir $f]
    }
    return [list [file join $outdir ${cell}_pex.spice] [file join $outdir ${cell}_rc.spice]]
}

# The kit devices of an extracted netlist per subckt: sorted {subckt {model count ...} ...}.  An
# extraction with parasitics holds the devices of the LVS-clean extraction of the same layout,
# nothing else (the check behind lay.pex of a block without benches of its own).
proc ::signoff::devcount {f} {
    set out {}; set sub ""; set cnt [dict create]
    foreach l [split [string map {"\n+" " "} [util::slurp $f]] \n] {
        if {[regexp {^\.subckt (\S+)} $l -> sub]} { set cnt [dict create]; continue }
        if {[regexp {^X\S*\s.*\s(sky130_fd_pr__\S+)} $l -> m]} { dict incr cnt $m }
        if {[regexp {^\.ends} $l]} { lappend out $sub [lsort -stride 2 -index 0 $cnt] }
    }
    return [lsort -stride 2 -index 0 $out]
}

# Magic writes the same parasitic elements in a different order from run to run (its hash
# order), and ngspice's node and matrix order follows the netlist's: the extracted benches then
# differed by a few 1e-4 between two runs of the same layout (issue 12: a datasheet's extracted
# figures must be reproducible).  Sort each subckt's parasitic R and C lines (by their nodes,
# terminals in order, then value) and number them afresh; devices and everything else in place.
proc ::signoff::canon_parasitics {path} {
    set out {}; set par {}
    set flush {apply {{par} {
        set lines {}
        foreach kind {C R} {
            set els {}
            foreach p $par {
                if {[string index $p 0] ne $kind} continue
                lassign $p - a b v
                if {[string compare $a $b] > 0} { lassign [list $b $a] a b }
                lappend els [list $a $b $v [lrange $p 4 end]]
            }
            set i 0
            foreach e [lsort -index 0 [lsort -index 1 [lsort -index 2 $els]]] {
                lassign $e a b v rest
                lappend lines [string trimright "$kind$i $a $b $v [join $rest { }]"]
                incr i
            }
        }
        return $lines
    }}}
    foreach line [split [util::slurp $path] \n] {
        if {[regexp {^[CR][0-9]+ \S+ \S+ \S+} $line]} { lappend par [regexp -inline -all {\S+} $line]; continue }
        if {[llength $par]} { lappend out {*}[{*}$flush $par]; set par {} }
        lappend out $line
    }
    if {[llength $par]} { lappend out {*}[{*}$flush $par] }
    util::spit $path [join $out \n]
}

# C-only extraction of a flattened copy of CELL (couplings between its subcells kept, named by
# instance: r1c0.sn) into outdir/CELL_flat_pex.spice.
proc ::signoff::pex_flat {block laydir cell outdir} {
    file mkdir $outdir
    util::progress $block "pex" "extracting $cell flattened (C)"
    set tmp [file join $outdir work_$cell]
    file delete -force $tmp
    magicflow::run $block $tmp "cd [file normalize $laydir]\nodt::extract_pex_flat $cell [file normalize $tmp]"
    set f ${cell}_flat_pex.spice
    if {![file exists [file join $tmp $f]]} { util::fail "pex: $f was not written" }
    file rename -force [file join $tmp $f] [file join $outdir $f]
    canon_parasitics [file join $outdir $f]
    return [file join $outdir $f]
}

# Ports of a LEF macro (name dir use), of a SPICE subckt, of a Verilog module.
proc ::signoff::lef_pins {lef} {
    set pins {}; set cur ""
    foreach line [split [util::slurp $lef] \n] {
        set w [string trim $line]
        if {[regexp {^PIN (\S+)} $w -> cur]} { set dir ""; set use ""; continue }
        if {$cur ne "" && [regexp {^DIRECTION (\S+)} $w -> dir]} continue
        if {$cur ne "" && [regexp {^USE (\S+)} $w -> use]} continue
        if {$cur ne "" && [regexp "^END $cur\$" $w]} { lappend pins [list $cur $dir $use]; set cur "" }
    }
    return $pins
}
proc ::signoff::spice_pins {file cell} {
    set txt [string map {"\n+" " "} [util::slurp $file]]
    foreach line [split $txt \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> rest]} {
            set out {}
            foreach w $rest { if {[string first = $w] < 0} { lappend out $w } }
            return $out
        }
    }
    return {}
}
proc ::signoff::verilog_pins {file module} {
    set txt [util::slurp $file]
    if {![regexp "module\\s+$module\\s*(#\\s*\\(\[^;\]*?\\)\\s*)?\\((\[^;\]*)\\);" $txt -> - body]} { return {} }
    set out {}
    foreach item [split $body ,] {
        set item [string trim $item]
        set w [lindex $item end]
        if {$w eq ""} continue
        # a bus [hi:lo] expands to name<i>, the layout's and SPICE's bit names
        if {[regexp {\[(\d+):(\d+)\]} $item -> hi lo]} {
            for {set i [expr {min($hi,$lo)}]} {$i <= max($hi,$lo)} {incr i} { lappend out "$w<$i>" }
        } else {
            lappend out $w
        }
    }
    return $out
}

# LEF from the layout, compared with the schematic's and the Verilog model's ports; the
# Verilog is compiled with Icarus.  Returns dict ok report.
# libs: further Verilog files the view needs to compile (a structural view: its cells' models),
# iverilog flags beside them in flags.
proc ::signoff::views {block laydir cell schnet verilog outdir {libs {}} {flags {}}} {
    file mkdir $outdir
    set lef [file join $laydir lef $cell.lef]
    if {![file exists $lef]} { util::fail "views: no LEF $lef (run layout first)" }
    file copy -force $lef [file join $outdir $cell.lef]
    set lp {}; foreach p [lef_pins $lef] { lappend lp [lindex $p 0] }
    set sp [spice_pins $schnet $cell]
    set vp [verilog_pins $verilog $cell]
    set ok 1; set rep ""
    if {[lsort $lp] ne [lsort $sp]} { set ok 0; append rep "LEF pins {$lp} differ from schematic {$sp}\n" }
    foreach p [lef_pins $lef] {
        lassign $p name dir use
        if {$dir eq "" || $use eq ""} { set ok 0; append rep "LEF pin $name lacks DIRECTION or USE\n" }
        if {$name in {vdd vccd1 vpwr} && $use ne "POWER"} { set ok 0; append rep "LEF pin $name is not USE POWER\n" }
        if {$name in {vss vssd1 vgnd} && $use ne "GROUND"} { set ok 0; append rep "LEF pin $name is not USE GROUND\n" }
    }
    if {[lsort $vp] ne [lsort $sp]} { set ok 0; append rep "Verilog ports {$vp} differ from schematic {$sp}\n" }
    util::need_tool iverilog
    lassign [util::run [list iverilog -g2012 {*}$flags -o [file join $outdir $cell.vvp] $verilog {*}$libs]] code log
    if {$code != 0} { set ok 0; append rep "iverilog: $log\n" }
    append rep "ports: schematic {$sp} LEF {$lp} Verilog {$vp}\n"
    util::spit [file join $outdir report.txt] $rep
    return [dict create ok $ok report $rep]
}

# Is a planted fault caught by its catcher?  drc: the error count; lvs: the dict of lvs::run.
# Returns {caught(0|1) what-LVS-said}.
proc ::signoff::fault_caught {exp drc lvs} {
    set clean [dict get $lvs clean]
    set rs [dict get $lvs reasons]
    set lv [expr {$clean ? "clean" : [lindex $rs 0]}]
    switch -- $exp {
        none           { set ok [expr {$drc == 0 && $clean}] }
        LVS            { set ok [expr {!$clean}] }
        DRC            { set ok [expr {$drc > 0}] }
        {LVS property} { set ok [expr {!$clean && [lsearch -glob $rs *propert*] >= 0}] }
        {LVS property only} {
            set other [lsearch -all -inline -not -regexp $rs {^(property errors|\S+: properties \([0-9]+\))$}]
            set ok [expr {$drc == 0 && !$clean && [lsearch -glob $rs *propert*] >= 0 && ![llength $other]}]
            if {!$clean} { set lv [join $rs {; }] }
        }
        default        { util::fail "layout_faults: unknown catcher '$exp'" }
    }
    return [list $ok $lv]
}

# Planted layout faults, the same for every block.  The block draws, in one Magic run, the good
# layout (the control) and a faulty copy per fault; each must be caught by its catcher.
#   dir:    fresh build folder (deleted first)
#   body:   Magic Tcl that draws every cell named in `faults` (the block's layout.tcl is sourced)
#   faults: list of {cell label catcher}; catcher is one of
#             none          the control: DRC 0 and LVS clean required
#             LVS           netgen must report the copy not clean
#             {LVS property} not clean with a property (device size) error
#             {LVS property only} a clean size fault: DRC 0, and LVS not clean with property
#                           (device size) errors and nothing else (no net, pin or device-count
#                           mismatch): the check names the size, not a side effect of drawing it
#             DRC           full Magic DRC must report errors
#   schnet, schcell: the schematic netlist every copy is compared with
# Returns rows {label catcher seen caught(yes|no)}.
proc ::signoff::layout_faults {block dir body faults schnet schcell} {
    file delete -force $dir
    file mkdir $dir
    set cells [lmap f $faults {lindex $f 0}]
    # every extraction before any DRC: after a drc(full) check of a cell (its CIF style loaded),
    # Magic 8.3 no longer extracts the devices it recognises from derived layers (native
    # nfet_03v3_nvt, poly resistors), and a later extraction of a parent re-extracts its subcells
    # (each cell loaded before its save: `save NAME` renames the edit cell, and when NAME is taken
    # Magic prompts on stdin for a file name, so a caller's stdin could rename one copy over another)
    append body "\nforeach c {$cells} {\n  load \$c\n  save \$c\n  odt::extract_lvs \$c [file normalize $dir]\n}\n"
    append body "foreach c {$cells} {\n"
    append body "  puts \"RESULT drc_\$c \[odt::drc_full \$c\]\"\n"
    append body "  flatten \${c}_fl\n  puts \"RESULT drcfl_\$c \[odt::drc_full \${c}_fl\]\"\n}\n"
    util::progress $block "faults" "drawing the control and [expr {[llength $faults] - 1}] faulty copies"
    set r [dict get [magicflow::run $block $dir $body] results]
    set rows {}
    foreach f $faults {
        lassign $f c label exp
        set drc [expr {max([dict get $r drc_$c], [dict get $r drcfl_$c])}]
        util::progress $block "faults" "lvs $c"
        set l [lvs::run [file join $dir ${c}_lvs.spice] $c $schnet $schcell [file join $dir lvs_$c]]
        lassign [fault_caught $exp $drc $l] ok lv
        if {$exp eq "none"} { set exp "none (control)" }
        lappend rows [list $label $exp "drc=$drc lvs=$lv" [expr {$ok ? "yes" : "no"}]]
    }
    return $rows
}
