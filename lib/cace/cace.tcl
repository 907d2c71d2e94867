# oddtap::cace -- CACE (Characterization and Circuit Evaluation, pip package `cace`) driver.
#
# Writes a CACE project folder for a block, runs the `cace` command from the venv that
# mk/cace.mk installs under build/venv, and parses what CACE wrote back into Tcl dicts.
#
# Project layout (PROJ = build/BLOCK/cace unless a caller picks another folder):
#   PROJ/cace/BLOCK.yaml        datasheet, cace_format 5.2, paths relative to root ".."
#   PROJ/cace/templates/*.sch   testbench templates (xschem; CACE substitutes CACE\{name\})
#   PROJ/xschem/BLOCK.sch .sym  the block, copied from build/BLOCK/xschem, plus an xschemrc
#   PROJ/netlist/schematic/     written by CACE (schematic netlist of the block)
#   PROJ/runs/RUN_*/            written by CACE: summary.md, parameters/P/simulation_summary.csv,
#                               parameters/P/run_N/{conditions.yaml, *.spice, *.data, logs}
#
# CACE facts this driver relies on (cace 2.13.0, read from the installed package):
#   - exit code 0 all parameters pass, 2 a spec fails, 1 an error, 3 unknown, 4 canceled; the
#     code is the LAST non-pass parameter's, so an error can hide behind a later fail: the
#     per-parameter status is taken from summary.md instead.
#   - a datasheet that does not load exits 0 without a summary: no summary.md = error here.
#   - ngspice templates must be .sch; each run writes TEMPLATE_N.data (N = run index),
#     one line, values in the order of the parameter's `variables`, SI units.
#   - the testbench netlister uses the PDK xschemrc (bespice port 2022 opened; a second
#     xschem at the same time only prints "couldn't open socket", the netlist is still made).
package provide oddtap::cace 0.1
package require oddtap::util

namespace eval ::cace {
    variable seq 0
}

# ---------------------------------------------------------------- venv
proc ::cace::venv {} { return [util::build venv] }
proc ::cace::exe {} { return [file join [venv] bin cace] }

# Is CACE usable?  Returns {1 VERSION} or {0 REASON}.
proc ::cace::available {} {
    set stamp [file join [venv] .cace-ok]
    if {![file exists $stamp]} {
        return [list 0 "CACE not installed (run: make -f mk/cace.mk build/venv/.cace-ok)"]
    }
    if {![file executable [exe]]} { return [list 0 "[exe] missing or not executable"] }
    lassign [util::run [list [exe] --version]] rc out
    if {$rc != 0} { return [list 0 "cace --version failed: [lindex [split $out \n] end]"] }
    foreach t {xschem ngspice} {
        if {[auto_execok $t] eq ""} { return [list 0 "'$t' is not on PATH"] }
    }
    if {[catch {util::pdk_root} e]} { return [list 0 $e] }
    return [list 1 [string trim $out]]
}

# ---------------------------------------------------------------- YAML writer
# A node is tagged: {map k NODE k NODE ...} | {list NODE ...} | {str TEXT} | {num X} | {raw X}.
# Plain (untagged) values are not accepted: tagging keeps numbers and words apart.
proc ::cace::_scalar {kind v} {
    switch $kind {
        num {
            if {![string is double -strict $v]} { util::fail "cace yaml: '$v' is not a number" }
            return $v
        }
        raw { return $v }
        str {
            if {$v eq "" || [regexp {^[-?:,\[\]\{\}#&*!|>'"%@`\s]|[:#]\s|\s$|^(true|false|null|yes|no|on|off|~)$} $v]
                || [string is double -strict $v]} {
                return '[string map {' ''} $v]'
            }
            return $v
        }
    }
}

proc ::cace::_yaml {node ind} {
    set kind [lindex $node 0]
    set pad [string repeat "  " $ind]
    set o ""
    switch $kind {
        map {
            foreach {k v} [lrange $node 1 end] {
                set vk [lindex $v 0]
                if {$vk in {map list}} {
                    if {[llength $v] == 1} {
                        append o "$pad$k: [expr {$vk eq "map" ? "{}" : "\[\]"}]\n"
                    } else {
                        append o "$pad$k:\n[_yaml $v [expr {$ind+1}]]"
                    }
                } else {
                    append o "$pad$k: [_scalar $vk [lindex $v 1]]\n"
                }
            }
        }
        list {
            foreach v [lrange $node 1 end] {
                set vk [lindex $v 0]
                if {$vk eq "map"} {
                    set sub [_yaml $v [expr {$ind+1}]]
                    # first line of the mapping goes after the dash
                    append o "$pad- [string trimleft [string range $sub 0 [string first \n $sub]]]"
                    append o [string range $sub [expr {[string first \n $sub]+1}] end]
                } elseif {$vk eq "list"} {
                    util::fail "cace yaml: nested list"
                } else {
                    append o "$pad- [_scalar $vk [lindex $v 1]]\n"
                }
            }
        }
        default { util::fail "cace yaml: unknown node kind '$kind'" }
    }
    return $o
}

proc ::cace::yaml {node} { return [_yaml $node 0] }

# ---------------------------------------------------------------- datasheet
# Build the datasheet node.
#   name, desc: block name and one-line description
#   pins: list of {name direction description}
#   conds: default conditions, list of {name display unit NODE-OF-VALUES}
#          where NODE-OF-VALUES is e.g. {map typical {num 27}} or {map enumerate {list {str tt}}}
#   params: list of parameter nodes (see ::cace::ngspice_param)
#   layout: 1 adds paths magic: mag (BLOCK.mag copied there by ::cace::project), which CACE
#           extracts for --source layout|pex|rcx
proc ::cace::datasheet {name desc pins conds params {layout 0}} {
    # cace_format 5.2: pins and default_conditions are maps keyed by name, like parameters
    set pl {map}
    foreach p $pins {
        lassign $p pn dir d
        lappend pl $pn [list map description [list str $d] type [list str signal] direction [list str $dir]]
    }
    set cl {map}
    foreach c $conds {
        lassign $c cn disp unit vals
        set m [list map display [list str $disp]]
        if {$unit ne ""} { lappend m unit [list str $unit] }
        lappend m {*}[lrange $vals 1 end]
        lappend cl $cn $m
    }
    set pm {map}
    foreach p $params { lappend pm {*}$p }
    return [list map \
        name [list str $name] \
        description [list str $desc] \
        PDK [list str sky130A] \
        cace_format [list num 5.2] \
        authorship [list map designer {str oddtap-sizer} company {str -} \
            creation_date [list str [clock format [clock seconds] -format %Y-%m-%d]] license {str -}] \
        paths [list map root {str ..} schematic {str xschem} netlist {str netlist} \
            templates {str cace/templates} runs {str runs} {*}[expr {$layout ? {magic {str mag} layout {str gds}} : {}}]] \
        pins $pl \
        default_conditions $cl \
        parameters $pm]
}

# One ngspice parameter: returns {NAME NODE} to splice into the parameters map.
#   variables: the columns of the template's .data line (use "-" for a column to ignore)
#   specs: list of {result display unit op limit}: op ">=" (minimum) or "<=" (maximum), limit
#          in UNIT (CACE scales it: the .data values are SI)
#   conds: list of {name NODE-OF-VALUES} overriding default conditions for this parameter
proc ::cace::ngspice_param {name display desc template variables specs conds {jobs max}} {
    set vl {list}
    foreach v $variables { lappend vl [expr {$v eq "-" ? {raw null} : [list str $v]}] }
    set spec {map}
    foreach sp $specs {
        lassign $sp result disp unit op limit
        if {$op ni {>= <=}} { util::fail "cace: spec op '$op' of $result (>= or <=)" }
        set side [dict get {>= minimum <= maximum} $op]
        lappend spec $result [list map display [list str $disp] unit [list str $unit] \
            $side [list map value [list num $limit]]]
    }
    set cm {map}
    foreach c $conds { lassign $c cn vals; lappend cm $cn $vals }
    set tool [list map ngspice [list map template [list str $template] format {str ascii} \
        suffix {str .data} variables $vl jobs [expr {$jobs eq "max" ? {str max} : [list num $jobs]}]]]
    set node [list map display [list str $display] description [list str $desc] spec $spec tool $tool]
    if {[llength $cm] > 1} { lappend node conditions $cm }
    return [list $name $node]
}

# ---------------------------------------------------------------- xschem template
# Pin names of a project symbol, in order (B 5 boxes with name=...).
proc ::cace::sym_pins {sym} {
    set pins {}
    foreach line [split [util::slurp $sym] \n] {
        if {[regexp {^B 5 .*\{name=(\S+)} $line -> n]} { lappend pins [string trimright $n \}] }
    }
    if {![llength $pins]} { util::fail "no pins in symbol $sym" }
    return $pins
}

# Escape text for an xschem attribute value in a .sch file.
proc ::cace::sch_escape {text} {
    if {[string first \" $text] >= 0} { util::fail "cace template: double quote in bench text (xschem quoting)" }
    return [string map [list \\ \\\\ \{ \\\{ \} \\\}] $text]
}

# Write a testbench template .sch.
#   sym: path of the block symbol (pin offsets: pin j at (-80, 20*j), as oddtap::xschem draws them)
#   insts: list of {instname {pin net ...}}
#   code: SPICE text (netlist lines + .control) put into a code block; write CACE{cond} for
#         CACE substitutions, braces are escaped here.
proc ::cace::sch_template {path sym insts code} {
    set pins [sym_pins $sym]
    set symname [file tail $sym]
    set o "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    set i 0
    foreach in $insts {
        lassign $in iname nets
        set x [expr {($i % 8) * 300}]
        set y [expr {($i / 8) * 200}]
        append o "C {$symname} $x $y 0 0 {name=$iname}\n"
        set j 0
        foreach p $pins {
            if {![dict exists $nets $p]} { util::fail "cace template: instance $iname has no net for pin $p" }
            append o "C {lab_pin.sym} [expr {$x-80}] [expr {$y+20*$j}] 0 0 {name=l_${iname}_$p sig_type=std_logic lab=[dict get $nets $p]}\n"
            incr j
        }
        incr i
    }
    append o "C {code.sym} -600 0 0 0 {name=BENCH only_toplevel=false value=\"[sch_escape $code]\"}\n"
    util::spit $path $o
    return $path
}

# ---------------------------------------------------------------- project
# Write a project folder.  xschemdir holds BLOCK.sch/.sym (copied); the templates are written
# by sch_template into PROJ/cace/templates.  magdir (optional): folder with BLOCK.mag and its
# subcells, copied to PROJ/mag (the datasheet must then be built with layout=1).
proc ::cace::project {proj block xschemdir datasheet_node {magdir ""}} {
    foreach f [list $block.sch $block.sym] {
        if {![file exists [file join $xschemdir $f]]} { util::fail "cace project: missing [file join $xschemdir $f] (run: oddtap schematic $block)" }
    }
    file mkdir [file join $proj xschem] [file join $proj cace templates]
    foreach f [list $block.sch $block.sym] {
        file copy -force [file join $xschemdir $f] [file join $proj xschem $f]
    }
    set rc [file join [util::pdk_root] sky130A libs.tech xschem xschemrc]
    util::spit [file join $proj xschem xschemrc] \
        "# oddtap-sizer: project xschemrc for CACE (generated)\nsource $rc\nset bespice_listen_port {}\nset spiceprefix 1\nset lvs_netlist 0\nappend XSCHEM_LIBRARY_PATH :[file normalize [file join $proj xschem]]\n"
    if {$magdir ne ""} {
        if {![file exists [file join $magdir $block.mag]]} { util::fail "cace project: no $block.mag in $magdir" }
        file delete -force [file join $proj mag]
        file mkdir [file join $proj mag]
        foreach f [glob -directory $magdir *.mag] { file copy -force $f [file join $proj mag] }
    }
    set ds [file join $proj cace $block.yaml]
    util::spit $ds "# CACE datasheet for $block (oddtap-sizer, generated; do not edit)\n[yaml $datasheet_node]"
    return $ds
}

# ---------------------------------------------------------------- run
# Simulation jobs for CACE: the given number, or the machine's cores.
proc ::cace::njobs {jobs} {
    if {$jobs > 0} { return $jobs }
    if {![catch {exec nproc} n] && [string is integer -strict $n]} { return $n }
    return 2
}

# Run CACE on a datasheet.  opts: source (schematic), jobs (0 = all cores), params (list, all),
# timeout (s, 900: a datasheet of long transients may ask for more).
# Returns dict rc, log (path), run_dir, out (text).
proc ::cace::run {proj block args} {
    array set o {source schematic jobs 0 params {} timeout 900}
    array set o $args
    lassign [available] ok why
    if {!$ok} { util::fail "CACE unavailable: $why" }
    set pdkroot [util::pdk_root]
    set ds [file join $proj cace $block.yaml]
    # one run folder per call, named by us (CACE's own RUN_<date> tag has 1 s resolution and a
    # clash ends CACE with a NameError): runs/<ours>/RUN_<date>/; keep the newest 5 of ours
    set runs [file normalize [file join $proj runs]]
    set tag $o(source)_[clock format [clock seconds] -format %Y%m%d-%H%M%S]_[pid]_[incr ::cace::seq]
    set rp [file join $runs $tag]
    file mkdir $rp
    set old [lsort [glob -nocomplain -type d -directory $runs *_*]]
    foreach d [lrange [lsort -command {apply {{a b} {expr {[file mtime $a] - [file mtime $b]}}}} $old] 0 end-5] {
        file delete -force $d
    }
    # a hung CACE must not hang the flow: coreutils timeout ends it (exit 124, reported as an error)
    set cmd [list timeout $o(timeout) env PDK_ROOT=$pdkroot PDK=sky130A COLUMNS=160 NO_COLOR=1 TERM=dumb \
        [exe] $ds --source $o(source) --no-progress-bar --run-path $rp]
    # CACE deadlocks when a parameter's `jobs` exceeds the -j pool (seen with jobs: max and
    # -j 2 or 4): the datasheet writer and this call use the same number, cace::njobs
    lappend cmd -j [njobs $o(jobs)]
    if {[llength $o(params)]} { lappend cmd -p {*}$o(params) }
    util::progress $block "cace" "running CACE ($o(source)) on $ds"
    set t0 [clock milliseconds]
    lassign [util::run $cmd $proj] rc out
    set dt [expr {([clock milliseconds] - $t0)/1000.0}]
    set dirs [lsort [glob -nocomplain -type d -directory $rp RUN_*]]
    set rd [expr {[llength $dirs] ? [lindex $dirs end] : ""}]
    set log [file join $rp cace.log]
    util::spit $log "# [join $cmd { }]\n# exit $rc after $dt s\n$out\n"
    util::progress $block "cace" "exit $rc after $dt s, log $log"
    return [dict create rc $rc log $log run_dir $rd out $out seconds $dt source $o(source)]
}

# Port order of the DUT netlist CACE made for SOURCE against the symbol pins: the testbench
# instantiates the symbol as a primitive, so the two orders must agree.  CACE reads the port
# order from the schematic netlist only for GDS layouts (readspice); a .mag layout keeps
# magic's own order.  Returns "" when they agree, else the problem.
proc ::cace::check_ports {proj block source} {
    set nl [file join $proj netlist $source $block.spice]
    if {![file exists $nl]} { return "no $source netlist $nl" }
    set pins [sym_pins [file join $proj xschem $block.sym]]
    set txt [string map {"\n+" " "} [util::slurp $nl]]
    foreach line [split $txt \n] {
        if {[regexp -nocase "^\\.subckt\\s+$block\\s+(.*)$" $line -> rest]} {
            set ports {}
            foreach w $rest { if {[string first = $w] < 0} { lappend ports [string tolower $w] } }
            if {$ports ne [string tolower $pins]} { return "$source netlist ports {$ports} differ from symbol pins {$pins}" }
            return ""
        }
    }
    return "no .subckt $block in $nl"
}

# ---------------------------------------------------------------- parse
# conditions.yaml of one run: flat "key: value" lines -> dict.
proc ::cace::_conditions {file} {
    set d [dict create]
    if {![file exists $file]} { return $d }
    foreach line [split [util::slurp $file] \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*):\s*(.*)$} $line -> k v]} {
            dict set d $k [string trim $v "' \""]
        }
    }
    return $d
}

# Parse summary.md: rows -> dict param-display -> {result R min_limit .. min .. max_limit .. max .. status S}
proc ::cace::_summary {file} {
    set rows [dict create]
    if {![file exists $file]} { return $rows }
    foreach line [split [util::slurp $file] \n] {
        if {![string match "|*" $line] || [string match "*:---*" $line] || [string match "*Parameter*Tool*" $line]} continue
        set cells {}
        foreach c [lrange [split $line |] 1 end-1] {
            lappend cells [string trim [string map [list \u200b ""] $c]]
        }
        lassign $cells p tool res minl minv typl typv maxl maxv st
        set s [lindex [split $st] 0]
        dict set rows $p [dict create tool $tool result $res min_limit $minl min $minv \
            typ_target $typl typ $typv max_limit $maxl max $maxv status [string tolower $s]]
    }
    return $rows
}

# Per-run values of one parameter from its run folders: conditions.yaml + TEMPLATE_N.data.
# keyconds: condition names forming the key (e.g. {corner temperature}); vars: the data columns.
# Returns dict "c1/c2" -> {var value ...}.
proc ::cace::_runs {pdir template vars keyconds} {
    set out [dict create]
    set base [file rootname $template]
    foreach rd [lsort -dictionary [glob -nocomplain -type d -directory $pdir run_*]] {
        regexp {run_0*(\d+)$} $rd -> n
        if {$n eq ""} { set n 0 }
        set c [_conditions [file join $rd conditions.yaml]]
        set key {}
        foreach k $keyconds { lappend key [expr {[dict exists $c $k] ? [dict get $c $k] : "?"}] }
        set key [join $key /]
        set df [file join $rd ${base}_$n.data]
        set vals [dict create]
        if {[file exists $df]} {
            set w [regexp -all -inline {\S+} [lindex [split [string trim [util::slurp $df]] \n] 0]]
            foreach v $vars x $w {
                if {$v ne "-" && $v ne ""} { dict set vals $v [expr {[string is double -strict $x] ? $x : "NA"}] }
            }
        } else {
            foreach v $vars { if {$v ne "-"} { dict set vals $v NA } }
        }
        dict set out $key $vals
    }
    return $out
}

# SI value -> UNIT factor for the prefixed units the datasheets use (mV, ns, uA ...).
proc ::cace::_scale {unit} {
    # CACE shows a '%' result as 100 x the value in the .data file
    if {$unit eq "%"} { return 100.0 }
    set pre [dict create m 1e3 u 1e6 \u00b5 1e6 n 1e9 p 1e12 f 1e15 k 1e-3 M 1e-6]
    if {[string length $unit] > 1 && [dict exists $pre [string index $unit 0]]} {
        return [dict get $pre [string index $unit 0]]
    }
    return 1.0
}

# Parse a finished run.
#   res: the dict from ::cace::run
#   params: list of {param template variables specs} as given to ::cace::ngspice_param
#   keyconds: the condition names that key the figures, e.g. {corner temperature}
# Returns dict:
#   status   pass | fail | error       (from the summary rows, not only the exit code)
#   results  RESULT -> {param P status S unit U limit {min|max L} worst W
#                       values {"tt/85" value-in-UNIT ...}}
#   summary  summary.md text; run_dir; rc
proc ::cace::parse {res params keyconds} {
    set rd [dict get $res run_dir]
    set sumf [file join $rd summary.md]
    set sum [expr {$rd ne "" && [file exists $sumf] ? [util::slurp $sumf] : ""}]
    set rows [_summary $sumf]
    set out [dict create rc [dict get $res rc] run_dir $rd summary $sum results {}]
    set overall [expr {$sum eq "" ? "error" : "pass"}]
    foreach p $params {
        lassign $p pname template vars specs
        set runs [_runs [file join $rd parameters $pname] $template $vars $keyconds]
        foreach sp $specs {
            lassign $sp result disp unit op limit
            set scale [_scale $unit]
            set vals [dict create]
            dict for {k v} $runs {
                set x [expr {[dict exists $v $result] ? [dict get $v $result] : "NA"}]
                dict set vals $k [expr {$x eq "NA" ? "NA" : [format %.4g [expr {$x*$scale}]]}]
            }
            set row [expr {[dict exists $rows $disp] ? [dict get $rows $disp] : {}}]
            set st [expr {[dict exists $row status] ? [dict get $row status] : "error"}]
            set st [expr {[dict exists {pass 1 fail 1 error 1 skip 1} $st] ? [dict get {pass pass fail fail error error skip skipped} $st] : "error"}]
            if {![dict size $vals] || "NA" in [dict values $vals]} { set st error }
            if {$st ne "pass"} {
                if {$st eq "fail" && $overall eq "pass"} { set overall fail } elseif {$st ne "fail"} { set overall error }
            }
            set side [expr {$op eq ">=" ? "min" : "max"}]
            set w [expr {[dict exists $row $side] ? [lindex [dict get $row $side] 0] : "NA"}]
            dict set out results $result [dict create param $pname status $st unit $unit \
                limit [list $side $limit] worst $w values $vals]
        }
    }
    dict set out status $overall
    return $out
}

# A plain-text report of a parsed run.
proc ::cace::report {block parsed} {
    set o "$block: ran: CACE ([dict get $parsed status], exit [dict get $parsed rc])\n"
    dict for {name p} [dict get $parsed results] {
        lassign [dict get $p limit] side l
        set ls "[expr {$side eq "min" ? ">=" : "<="}] $l"
        append o [format "  %-12s %-6s limit %-8s %-3s worst %-8s |" $name [dict get $p status] $ls [dict get $p unit] [dict get $p worst]]
        dict for {k v} [dict get $p values] { append o " $k=$v" }
        append o "\n"
    }
    append o "  run folder: [dict get $parsed run_dir]\n"
    return $o
}
