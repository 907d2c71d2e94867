section "hand analysis: docs/hand-analysis.md against oddtap size"
set doc [util::slurp [file join $root docs hand-analysis.md]]
set n 0
# blocks: "<!-- oddtap size BLOCK -->", then a fenced block holding the tool's output
set parts {}
set i 0
while {[set a [string first "<!-- oddtap size " $doc $i]] >= 0} {
    set e [string first " -->" $doc $a]
    set blk [string range $doc [expr {$a + 17}] [expr {$e - 1}]]
    set f0 [expr {[string first "```\n" $doc $e] + 4}]
    set f1 [string first "```" $doc $f0]
    lappend parts $blk [string range $doc $f0 [expr {$f1 - 1}]]
    set i $f1
}
foreach {blk body} $parts {
    incr n
    lassign [oddtap size $blk] rc out
    set a [string trim $out]; set b [string trim $body]
    if {$a ne $b} {
        set al [split $a \n]; set bl [split $b \n]; set why ""
        foreach x $al y $bl { if {$x ne $y} { set why "tool: '$x' doc: '$y'"; break } }
    } else { set why "" }
    ok "hand analysis of $blk matches the tool" [expr {$rc == 0 && $a eq $b}] $why
}
set missing {}
foreach b $util::blocks { if {[lsearch -exact $parts $b] < 0} { lappend missing $b } }
ok "hand analysis covers every block" [expr {[llength $missing] == 0}] "missing: $missing"
