# gcarray circuit: the leaf cells of the weight memory as device lists (one list feeds the xschem
# schematic and, through xschem's netlister, every bench and the LVS reference), and the core
# (ROWS x COLS bits, a row driver per row, a column slice per column, one global cell).
#
# Leaf cells and ports (INTERFACE.md for the timing):
#   gcbit  wwl wwlp rwl wbl rbl w vdd vss         gain cell (MW, MR) + weight-output pass gate (MOp, MOn)
#   gcrow  row rd a wwl wwlp rwl vneg vdd vss      RWL = NAND(row, rd); WWL = NOT(row AND a) to vneg; WWLP = NOT WWL
#   gccol  rbl wbl pre_n sae wbsel wbseln din dout vref vdd vss
#                                                   precharge, StrongARM latch, write-back tristate, din pass gate
#   gcglob wr rd pre_n wbsel a wbseln vref vneg vdd vss
#                                                   level shifter wr -> a, reference, wbsel inverter
# Bodies: nfets on vss (p-substrate) except the vneg-domain nfets (body vneg: isolated p-well in
# deep n-well); pfets on vdd.
package require oddtap::util
package require oddtap::xschem

namespace eval ::gcarray::ckt {
    variable ports
    array set ports {
        gcbit  {{wwl in} {wwlp in} {rwl in} {wbl inout} {rbl inout} {w out} {vdd inout} {vss inout}}
        gcrow  {{row in} {rd in} {a in} {wwl out} {wwlp out} {rwl out} {vneg inout} {vdd inout} {vss inout}}
        gccol  {{rbl inout} {wbl inout} {pre_n in} {sae in} {wbsel in} {wbseln in} {din in} {dout out} {vref in} {vdd inout} {vss inout}}
        gcglob {{wr in} {rd in} {pre_n in} {wbsel in} {a out} {wbseln out} {vref out} {vneg inout} {vdd inout} {vss inout}}
    }
}

# one MOS device for xschem: TYPE n|p|nl|ph (nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_hvt)
proc ::gcarray::ckt::mos {type name d g s b w l} {
    set model [dict get {n nfet_01v8 p pfet_01v8 nl nfet_01v8_lvt ph pfet_01v8_hvt} $type]
    return [list sky130_fd_pr/$model.sym $name "W=$w L=$l nf=1 mult=1 model=$model spiceprefix=X" [list D $d G $g S $s B $b]]
}
proc ::gcarray::ckt::mim {name a b side} {
    return [list sky130_fd_pr/cap_mim_m3_1.sym $name "W=$side L=$side MF=1 model=cap_mim_m3_1 spiceprefix=X" [list c0 $a c1 $b]]
}

# Device list of a leaf cell from the sizes (gaincell sizes g, periphery sizes s).
proc ::gcarray::ckt::devices {leaf g s} {
    set d {}
    switch $leaf {
        gcbit {
            lappend d [mos ph MW wbl wwl sn vdd [dict get $g ww] [dict get $g lw]]
            lappend d [mos nl MR rbl sn rwl vss [dict get $g wr] [dict get $g lr]]
            lappend d [mos ph MOP wbl wwl w vdd [dict get $s w_op] [dict get $s l_op]]
            lappend d [mos n MON wbl wwlp w vss [dict get $s w_on] [dict get $s l_on]]
        }
        gcrow {
            # RWL = NAND(row, rd): it carries the read current of every column (size.tcl G3)
            lappend d [mos p MRP1 rwl row vdd vdd [dict get $s w_rwl_p] 0.15]
            lappend d [mos p MRP2 rwl rd vdd vdd [dict get $s w_rwl_p] 0.15]
            lappend d [mos n MRN1 rwl row rn vss [dict get $s w_rwl_n] 0.15]
            lappend d [mos n MRN2 rn rd vss vss [dict get $s w_rwl_n] 0.15]
            # WWL = NOT(row AND a): pull-ups to vdd, series vneg-domain pull-downs
            lappend d [mos p MWP1 wwl row vdd vdd [dict get $s w_wg_p] 0.15]
            lappend d [mos p MWP2 wwl a vdd vdd [dict get $s w_wg_p] 0.15]
            lappend d [mos n MWN1 wwl row wn vneg [dict get $s w_wg_n] 0.15]
            lappend d [mos n MWN2 wn a vneg vneg [dict get $s w_wg_n] 0.15]
            # WWLP = NOT(WWL) (vdd..vss; its input swings vneg..vdd)
            lappend d [mos p MPP wwlp wwl vdd vdd [dict get $s w_wp_p] 0.15]
            lappend d [mos n MPN wwlp wwl vss vss [dict get $s w_wp_n] 0.15]
        }
        gccol {
            lappend d [mos p MPRE rbl pre_n vdd vdd [dict get $s w_pre] 0.15]
            # StrongARM latch: rbl on the left input, vref on the right; o1 = stored bit when sae is high
            lappend d [mos n MT tail sae vss vss [dict get $s w_tail] 0.15]
            lappend d [mos n MI1 x1 rbl tail vss [dict get $s w_in] [dict get $s l_in]]
            lappend d [mos n MI2 x2 vref tail vss [dict get $s w_in] [dict get $s l_in]]
            lappend d [mos n ML1 o1 o2 x1 vss [dict get $s w_lat_n] [dict get $s l_lat]]
            lappend d [mos n ML2 o2 o1 x2 vss [dict get $s w_lat_n] [dict get $s l_lat]]
            lappend d [mos p MP1 o1 o2 vdd vdd [dict get $s w_lat_p] [dict get $s l_lat_p]]
            lappend d [mos p MP2 o2 o1 vdd vdd [dict get $s w_lat_p] [dict get $s l_lat_p]]
            lappend d [mos p MR1 o1 sae vdd vdd [dict get $s w_rst_o] [dict get $s l_rst_o]]
            lappend d [mos p MR2 o2 sae vdd vdd [dict get $s w_rst_o] [dict get $s l_rst_o]]
            lappend d [mos p MR3 x1 sae vdd vdd [dict get $s w_rst] 0.15]
            lappend d [mos p MR4 x2 sae vdd vdd [dict get $s w_rst] 0.15]
            # output inverters (equal loads on both latch nodes): qn = NOT o1, dout = NOT o2 = bit
            lappend d [mos p MO1P qn o1 vdd vdd [dict get $s w_oi] 0.15]
            lappend d [mos n MO1N qn o1 vss vss [dict get $s w_oi] 0.15]
            lappend d [mos p MO2P dout o2 vdd vdd [dict get $s w_oi] 0.15]
            lappend d [mos n MO2N dout o2 vss vss [dict get $s w_oi] 0.15]
            # write back: tristate inverter qn -> wbl, enabled by wbsel
            lappend d [mos p MTP1 tp qn vdd vdd [dict get $s w_tri_p] 0.15]
            lappend d [mos p MTP2 wbl wbseln tp vdd [dict get $s w_tri_p] 0.15]
            lappend d [mos n MTN2 wbl wbsel tn vss [dict get $s w_tri_n] 0.15]
            lappend d [mos n MTN1 tn qn vss vss [dict get $s w_tri_n] 0.15]
            # external data: din -> wbl through a pass gate open when wbsel is low
            lappend d [mos n MGN wbl wbseln din vss [dict get $s w_tg] 0.15]
            lappend d [mos p MGP wbl wbsel din vdd [dict get $s w_tg] 0.15]
        }
        gcglob {
            # level shifter: x = NOT wr (vdd domain); a = vdd while writing, vneg otherwise
            lappend d [mos p MXP x wr vdd vdd 0.42 0.15]
            lappend d [mos n MXN x wr vss vss 0.42 0.15]
            lappend d [mos p MLP1 la x vdd vdd [dict get $s w_ls_p] 0.15]
            lappend d [mos p MLP2 lb wr vdd vdd [dict get $s w_ls_p] 0.15]
            lappend d [mos n MLN1 la lb ma vneg [dict get $s w_ls_n] 0.15]
            lappend d [mos n MLS1 ma x vneg vneg [dict get $s w_ls_n] 0.15]
            lappend d [mos n MLN2 lb la mb vneg [dict get $s w_ls_n] 0.15]
            lappend d [mos n MLS2 mb wr vneg vneg [dict get $s w_ls_n] 0.15]
            # buffer: a = NOT lb (vneg..vdd)
            lappend d [mos p MAP a lb vdd vdd [dict get $s w_ab_p] 0.15]
            lappend d [mos n MAN a lb vneg vneg [dict get $s w_ab_n] 0.15]
            # reference: vref precharged with pre_n, stepped down through Cc when rd rises (pk falls)
            lappend d [mos p MPR vref pre_n vdd vdd [dict get $s w_pr] 0.15]
            lappend d [mos p MKP pk rd vdd vdd 0.42 0.15]
            lappend d [mos n MKN pk rd vss vss 0.42 0.15]
            lappend d [mim CC vref pk [dict get $s cc_side]]
            lappend d [mim CS vref vss [dict get $s cs_side]]
            # wbseln = NOT wbsel
            lappend d [mos p MSP wbseln wbsel vdd vdd 0.42 0.15]
            lappend d [mos n MSN wbseln wbsel vss vss 0.42 0.15]
        }
        default { util::fail "gcarray: unknown leaf cell '$leaf'" }
    }
    return $d
}

# Names of the core's ports, in order.
proc ::gcarray::ckt::core_ports {rows cols} {
    set p {}
    for {set r 0} {$r < $rows} {incr r} { lappend p [list "row<$r>" in] }
    foreach n {pre_n rd sae wr wbsel} { lappend p [list $n in] }
    for {set c 0} {$c < $cols} {incr c} { lappend p [list "din<$c>" in] }
    for {set c 0} {$c < $cols} {incr c} { lappend p [list "dout<$c>" out] }
    for {set c 0} {$c < $cols} {incr c} { for {set r 0} {$r < $rows} {incr r} { lappend p [list "w<[widx $r $c $rows]>" out] } }
    lappend p {vneg inout} {vdd inout} {vss inout}
    return $p
}
# weight output index of bit plane r of tap c
proc ::gcarray::ckt::widx {r c rows} { return [expr {$c*$rows + $r}] }

# Instances of the core: {sym name pins}.
proc ::gcarray::ckt::core_insts {rows cols} {
    variable ports
    set out {}
    set pm [dict create]
    lappend out [list gcglob.sym xglob [dict create wr wr rd rd pre_n pre_n wbsel wbsel a a wbseln wbseln vref vref vneg vneg vdd vdd vss vss]]
    for {set r 0} {$r < $rows} {incr r} {
        lappend out [list gcrow.sym xrow$r [dict create row "row<$r>" rd rd a a wwl wwl$r wwlp wwlp$r rwl rwl$r vneg vneg vdd vdd vss vss]]
    }
    for {set c 0} {$c < $cols} {incr c} {
        lappend out [list gccol.sym xcol$c [dict create rbl rbl$c wbl wbl$c pre_n pre_n sae sae wbsel wbsel wbseln wbseln \
            din "din<$c>" dout "dout<$c>" vref vref vdd vdd vss vss]]
        for {set r 0} {$r < $rows} {incr r} {
            lappend out [list gcbit.sym xb${r}_$c [dict create wwl wwl$r wwlp wwlp$r rwl rwl$r wbl wbl$c rbl rbl$c \
                w "w<[widx $r $c $rows]>" vdd vdd vss vss]]
        }
    }
    return $out
}

# Write every schematic and symbol into dir; the core is CORE (gcarray_core by default).
proc ::gcarray::ckt::write {dir g s rows cols {core gcarray_core}} {
    variable ports
    file mkdir $dir
    set subsyms [dict create]
    foreach leaf {gcbit gcrow gccol gcglob} {
        xschem::sch [file join $dir $leaf.sch] $ports($leaf) [devices $leaf $g $s]
        xschem::sym [file join $dir $leaf.sym] $ports($leaf)
        dict set subsyms $leaf.sym [lmap x $ports($leaf) {lindex $x 0}]
    }
    set devs {}
    foreach i [core_insts $rows $cols] {
        lassign $i sym name pins
        lappend devs [list $sym $name "" $pins]
    }
    xschem::sch [file join $dir $core.sch] [core_ports $rows $cols] $devs $subsyms
    xschem::sym [file join $dir $core.sym] [core_ports $rows $cols]
    return [file join $dir $core.sch]
}

# Device dict of a periphery leaf for the layout generator (layout.tcl, lib/magic/pr.tcl):
# NAME -> {name model d g s w l}; the vneg-body devices are recognised by the placer's row kind.
proc ::gcarray::ckt::leafdevs {leaf g s} {
    set out [dict create]
    foreach d [devices $leaf $g $s] {
        lassign $d sym name props pins
        if {![string match *fet* $sym]} continue
        regexp {W=(\S+) L=(\S+)} $props -> w l
        set model [file rootname [file tail $sym]]
        dict set out $name [list $name $model [dict get $pins D] [dict get $pins G] [dict get $pins S] $w $l]
    }
    return $out
}
