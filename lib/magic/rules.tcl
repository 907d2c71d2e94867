# lib/magic/rules.tcl -- Magic-side half of the layout rule checks (namespace odtr).
# Source inside Magic (sky130A) after lib/magic/magic.tcl.  It only *reads* a layout:
# flattens the cell into a scratch copy, reads the flat copy's rectangles back from the
# saved .mag file, groups them into connected components (same as Magic's own
# connectivity for paint on the given layers: overlap or shared edge, not corners) and
# asks Magic (getnode) which net each component is on.  The geometry checks themselves
# run on the tclsh side (lib/signoff/rules.tcl).

namespace eval odtr {}

# Load CELL from LAYDIR, flatten it into CELL__rflat and save that in the current
# directory.  Returns the path of the flat .mag file.
proc odtr::flat {laydir cell} {
    odt::init
    addpath $laydir
    load $cell
    select top cell
    expand
    set f ${cell}__rflat
    if {[lsearch -exact [cellname list allcells] $f] >= 0} { cellname delete $f }
    flatten $f
    load $f
    select top cell
    save $f
    return [file join [pwd] $f.mag]
}

# Rectangles of a .mag file: dict canonical-layer -> list of {x1 y1 x2 y2} in um.
proc odtr::read_mag {path} {
    set fh [open $path r]; set txt [read $fh]; close $fh
    set unit 0.01 ;# one lambda = 0.01 um in sky130A; "magscale a b" scales it by a/b
    set out [dict create]
    set layer ""
    foreach line [split $txt \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set unit [expr {0.01*$a/$b}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend out $layer [list [expr {$x1*$unit}] [expr {$y1*$unit}] \
                                         [expr {$x2*$unit}] [expr {$y2*$unit}]]
        }
    }
    return $out
}

# union-find root of I in the caller's array ARR
proc odtr::_find {arr i} {
    upvar 1 $arr p
    while {$p($i) != $i} { set p($i) $p($p($i)); set i $p($i) }
    return $i
}
# Connected components of a list of {layer x1 y1 x2 y2}: rectangles that overlap or share
# an edge of positive length are connected (union-find).  Pairs are only compared within the
# cells of a 2 um grid that both rectangles reach (bounds inclusive, so touching rectangles share
# a cell): the same result as comparing every pair, in near-linear time for large layouts.
proc odtr::components {rects} {
    set n [llength $rects]
    set S 2.0
    for {set i 0} {$i < $n} {incr i} { set p($i) $i }
    set grid [dict create]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rects $i] - x1 y1 x2 y2
        for {set gx [expr {int(floor($x1/$S))}]} {$gx <= int(floor($x2/$S))} {incr gx} {
            for {set gy [expr {int(floor($y1/$S))}]} {$gy <= int(floor($y2/$S))} {incr gy} {
                dict lappend grid "$gx,$gy" $i
            }
        }
    }
    dict for {cell members} $grid {
        set m [llength $members]
        for {set a 0} {$a < $m} {incr a} {
            set i [lindex $members $a]
            lassign [lindex $rects $i] - ax1 ay1 ax2 ay2
            for {set b [expr {$a+1}]} {$b < $m} {incr b} {
                set j [lindex $members $b]
                lassign [lindex $rects $j] - bx1 by1 bx2 by2
                set ox [expr {min($ax2,$bx2) - max($ax1,$bx1)}]
                set oy [expr {min($ay2,$by2) - max($ay1,$by1)}]
                # overlap (both > 0) or shared edge (one == 0, other > 0)
                if {$ox >= -1e-9 && $oy >= -1e-9 && ($ox > 1e-9 || $oy > 1e-9)} {
                    set ri [_find p $i]; set rj [_find p $j]
                    if {$ri != $rj} { set p($ri) $rj }
                }
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $n} {incr i} { dict lappend groups [_find p $i] [lindex $rects $i] }
    return [dict values $groups]
}

# Net of the paint of LAYER inside rectangle {x1 y1 x2 y2} (um) of the loaded cell, via
# Magic's getnode ("" when there is no such paint there).
proc odtr::net_at {layer r} {
    lassign $r x1 y1 x2 y2
    select clear
    odt::box $x1 $y1 $x2 $y2
    select area $layer
    if {[catch {getnode} n]} { set n "" }
    select clear
    return [lindex $n 0]
}

# For each SET {name layers queries} (LAYERS: canonical names or glob patterns) print one line
#   RESULT comps_NAME {{rects {{layer x1 y1 x2 y2}..} nets {qname net ..}} ..}
# QUERIES is {qname layer ..}: the net of LAYER paint under the component's first
# rectangle ("*" = that rectangle's own layer).  Sets with no queries just list geometry.
proc odtr::dump {laydir cell sets} {
    set mag [odtr::flat $laydir $cell]
    set geo [odtr::read_mag $mag]
    puts "RESULT layers [dict keys $geo]"
    foreach set $sets {
        lassign $set name layers queries
        set rects {}
        # layer names may be glob patterns (e.g. *nmos*), matched against the layers present
        set seen {}
        foreach pat $layers {
            foreach l [dict keys $geo $pat] {
                if {$l in $seen} continue
                lappend seen $l
                foreach r [dict get $geo $l] { lappend rects [list $l {*}$r] }
            }
        }
        set comps {}
        foreach c [odtr::components $rects] {
            set nets {}
            set first [lindex $c 0]
            foreach {q ql} $queries {
                set l [expr {$ql eq "*" ? [lindex $first 0] : $ql}]
                lappend nets $q [odtr::net_at $l [lrange $first 1 4]]
            }
            lappend comps [list rects $c nets $nets]
        }
        puts "RESULT comps_$name $comps"
    }
}
