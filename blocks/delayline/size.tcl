# Analog delay line (8 held samples at 1 MS/s, each driving one tap's MDAC) -- hand analysis.
#
# Architecture (docs/hand-analysis.md sec. 7): a rotating bank.  Eight slots; in sample period n
# slot k = n mod 8 tracks the input and holds it; the sample then stays in its slot for eight
# periods and the tap weights rotate instead (MDAC k applies w_((n-k) mod 8)).  Each slot:
#   MS  nfet_01v8_lvt   sampling switch  d=vin g=s_k s=h_k        (gate driven 0 .. V_boost)
#   CH  cap_mim_m3_1    hold capacitor   c0=h_k c1=vss
#   MF  nfet_03v3_nvt   source follower  d=vdd g=h_k s=tap_k b=vss (native: the tap sits near vin)
#   MB  nfet_01v8       follower sink    d=tap_k g=nbias s=vss    (mirror of the ibias pin)
# and one diode MD (nfet_01v8, same as MB) takes the ibias pin current for the eight sinks.
# Timing in each 1 us period: phase s (slot n mod 8 tracks) t_tr; non-overlap t_nov; phase m (the
# MDACs' bottom plates on the taps) t_m; phase a (the charge amplifier's amplify phase) the rest.
#
# Equations (E-numbered D.., printed by `oddtap size delayline`):
#   (D0)  the choice of architecture (figures printed first):
#         a unbuffered bank: each use shares the held charge with the MDAC load; sharing <= LSB/2
#           per use needs C_h >= C_L V_FS / (LSB/2)
#         b shift register of follower-buffered S/Hs: tap k passes k followers: gain g^k (tap 7:
#           g^7, not a common factor) and k level shifts V_gs (all within the 0.6 V range?)
#         c rotating bank with fixed weights: a 9 x 8 analog crossbar between slots and MDACs, each
#           switch in the MDAC's path: R_on <= t_m / (ln(dV/(LSB/4)) C_L)
#         d rotating bank with rotating weights (chosen): no crossbar; the MDACs' weight latches
#           (needed anyway: a gain-cell read is not static) are reloaded every period, 8 row reads
#           of gc.read_time each
#   (D1)  kT/C:  sqrt(k T / C_h) <= LSB/4, LSB = V_FS/2^N       -> C_h >= k T (4/LSB)^2, T = 85 C
#   (D2)  droop: I_leak,h * t_hold / C_h <= LSB/4, t_hold = 7 T_s + (t_tr + t_nov + t_m) - t_tr,
#         I_leak,h = switch off-current at the worst corner and temperature (the bus at vdd, h at
#         either end of the range; the source junction included)   -> C_h >= I_leak t_hold / (LSB/4)
#   (D4)  input isolation: an input that moves while a sample is held would reach every held
#         sample through the off switch and its wiring and add alpha * sum(w) * x(n) to the output
#         (all eight taps, coherently); so the slots' switches hang on an internal bus that the
#         input switch MI connects to vin only while a slot samples (sin), and the shunt MP holds at
#         vdd otherwise: the coupling then acts once, at the hold instant, as a common gain
#   (D3)  C_h,min = max(D1, D2).  The MIM sits over the slot's devices, so it costs no area: it
#         fills the slot (D11: W_c = px - 1.30, L_c = from 0.30 up to capm.11 below the h island),
#         C_h = ca (W_c + dw)(L_c + dw) >= C_h,min (else the slot would have to grow); the larger
#         capacitance also divides the couplings of D13
#   (D5)  tracking: R_on(vin_hi, V_boost) (1 + 1/k_in) * C_tot * ln(V_FS/(LSB/8)) <= t_tr - t_fall at every
#         corner and temperature (the input switch MI is k_in slot switches wide, in series);
#         V_boost the least level of the candidates, <= the 01v8 oxide rating
#   (D6)  follower: tap = vin - V_gs(I_b); gain g = gm / (gm + gmb + gds_f) (from the
#         characterization at each corner); the sink keeps V_dsat + 50 mV below the lowest tap at
#         every corner; (D6b) the bow of the common transfer tap(mid) - (tap(lo) + tap(hi))/2
#   (D7)  settling into the MDAC load C_L = n_u C_u (1 + k_bp) through R_mdac in phase m:
#         t_slew + ln(dV/(LSB/4)) * C_L (1/gm + R_mdac) <= t_m,  t_slew = C_L dV / I_b (a falling
#         step; a rising one is pulled up by the follower), dV = max |tap - V_ref,mdac|
#   (D12) slot gain matching: sigma_g = sqrt((dg/dVt_f sigma_Vt,f)^2 + (dg/dVt_b sigma_Vt,b)^2) / g,
#         the sensitivities from a second characterization deck (follower + mirror sink with a
#         gate offset on one of them: a threshold shift), sigma_Vt from the kit's mismatch formulas
#         (sigma_vt); sigma_g <= the dl.mc_gain_sigma limit / mm_margin at every corner
#   The choice (D7, D6, D12): the candidates {I_b, follower W/L, sink W/L} in order of current, then
#   of stage area (D11); the first that settles (D7), keeps the sink saturated (D6) and matches (D12)
#   (D8)  supply current I = (taps + 1) I_b + taps * C_L dV_avg f_s (the MDAC charge per period)
#   (D9)  injection (common to all slots): pedestal <= (Q_g(V_boost) - Q_g(0)) / (2 C_tot) at the
#         ends of the range (the fast-edge bound) -> offset and gain error, tolerated (same in every
#         slot).  The sampling clock falls in t_fall = 20 ns: the channel charge then leaves mostly
#         through the input switch while the slot's switch still conducts, and what reaches h
#         depends less on the switch's own threshold (the slot gain mismatch of D12 is then the
#         follower's and the sink's; the Monte Carlo holds the whole)
#   (D10) offset pattern: sigma_os = sqrt((A_nat/sqrt(W_f L_f))^2 + (A_n/sqrt(W_b L_b) gm_b/gm_f)^2)
#         (a signal-independent offset per slot; with rotating weights a fixed pattern at k f_s/8)
#   (D11) stage area = pitch_x * pitch_y from the layout's pitch equations (blocks/delayline/layout.tcl)
#   (D13) crosstalk: a neighbour's new sample moves a held one by alpha = C_x / C_tot (C_x: the
#         coupling of h to the neighbour's h and tap); each weight w_j then picks up
#         alpha (w_j-1 + w_j+1): alpha <= 0.1 LSB / (2 x 255).  C_x is a layout figure: the slot
#         is shielded (vss in li, met2, met4 at its edges, the met3 plane under the top plate, a
#         poly strip on the mirror gate between the followers' gates) and the extracted netlist
#         is held against the row
package require oddtap::util
package require oddtap::sizing
package require oddtap::spec
package require oddtap::spice
source [file join [file dirname [info script]] .. mdac size.tcl]

namespace eval ::delayline {
    variable ms sky130_fd_pr__nfet_01v8
    # the sampling switch: lvt (the top of the range needs it; held, its gate is >= 0.35 V below both ends)
    variable mw sky130_fd_pr__nfet_01v8_lvt
    variable mf sky130_fd_pr__nfet_03v3_nvt
    # candidates (smallest first)
    variable boost_cand {1.50 1.55 1.60 1.65 1.70 1.75 1.80}
    variable ib_cand {1.5e-6 2.0e-6 2.5e-6}
    # follower {W L} and sink {W L} (um), smallest gate area first (the nvt bins end at L = 0.908)
    variable fgeo_cand {{1.26 0.5} {2.52 0.9} {5.04 0.9} {10.08 0.9}}
    variable sgeo_cand {{0.84 1.0} {1.68 1.0} {1.68 2.0} {2.52 1.5} {3.36 2.0}}
    # gate offset of the perturbed devices (D12), V
    variable delta 0.01
}

proc ::delayline::defaults {} {
    return [dict create \
        taps 8 bits 8 vfs 0.6 vdd 1.2 vin_lo 0.35 \
        fs [expr {[spec::limit amp.rate]*1e6}] \
        t_tr 300e-9 t_nov 20e-9 t_m 260e-9 t_edge 1e-9 t_fall 20e-9 \
        temps {-40 27 85} corners {tt ss ff fs sf} temp_ktc 85 \
        ws 0.42 ls 0.15 \
        ox_max 1.8 \
        n_units 255 k_bp 0.10 r_mdac 2e3 \
        v_margin 0.05 mm_margin 1.2 n_d12 8 k_in 4]
}

proc ::delayline::adpd {w} { return [list [expr {$w*0.29}] [expr {2*($w+0.29)}]] }

# ---------------------------------------------------------------- characterization deck
# One DC/AC deck per corner and temperature (a designer's device datasheet, not a circuit bench).
proc ::delayline::char_body {p} {
    variable ms; variable mw; variable mf; variable boost_cand; variable ib_cand; variable fgeo_cand; variable sgeo_cand; variable delta
    set lo [dict get $p vin_lo]; set hi [expr {$lo + [dict get $p vfs]}]; set mid [expr {$lo + [dict get $p vfs]/2.0}]
    set ws [dict get $p ws]; set ls [dict get $p ls]
    lassign [adpd $ws] as ps
    set sw "W=$ws L=$ls nf=1 ad=$as as=$as pd=$ps ps=$ps"
    set b "* delay-line device characterization\nVdd vdd 0 [dict get $p vdd]\nVlo lo 0 $lo\nVhi hi 0 $hi\nVmid mid 0 $mid\n"
    set out {}
    # (D5) switch on-resistance at the top (and bottom) of the range, 10 mV across, per boost level
    set i 0
    foreach vb $boost_cand {
        foreach v [list $hi $lo] tag {h l} {
            append b "Vg$tag$i g$tag$i 0 $vb\nVp$tag$i p$tag$i 0 [expr {$v + 0.005}]\nVq$tag$i q$tag$i 0 [expr {$v - 0.005}]\n"
            append b "XR$tag$i p$tag$i g$tag$i q$tag$i 0 $mw $sw\n"
            lappend out "r_${tag}_$i" "0.01/(abs(i(Vq$tag$i))+1e-18)"
        }
        # (D9) gate charge with the gate at V_boost and at 0, source = drain = the input level
        foreach v [list $hi $lo] tag {h l} {
            append b "XQ$tag$i vq$tag$i gq$i vq$tag$i 0 $mw $sw\nVvq$tag$i vq$tag$i 0 $v\n"
        }
        append b "Vgq$i gq$i 0 $vb\n"
        lappend out "qon_h_$i" "@m.xqh$i.m$mw\[qg\]" "qon_l_$i" "@m.xql$i.m$mw\[qg\]"
        incr i
    }
    foreach v [list $hi $lo] tag {h l} {
        append b "XQ0$tag vz$tag 0 vz$tag 0 $mw $sw\nVz$tag vz$tag 0 $v\n"
        lappend out "qoff_$tag" "@m.xq0$tag.m$mw\[qg\]"
    }
    # (D2) off-current into the hold node (gate 0, the bus at vdd as the shunt holds it): h low, h high
    append b "XL1 vdd 0 hl1 0 $mw $sw\nVhl1 hl1 lo 0\nXL2 vdd 0 hl2 0 $mw $sw\nVhl2 hl2 hi 0\n"
    lappend out ileak_lo "i(Vhl1)" ileak_hi "i(Vhl2)"
    # (D6, D7) followers: each geometry at each current, input at lo / mid / hi; the sink an ideal current
    set k 0
    foreach fg $fgeo_cand {
        lassign $fg w l
        lassign [adpd $w] a pp
        set j 0
        foreach ib $ib_cand {
            foreach v {lo mid hi} {
                set n f${k}_${j}_$v
                append b "X$n vdd $v t$n 0 $mf W=$w L=$l nf=1 ad=$a as=$a pd=$pp ps=$pp\nI$n t$n 0 $ib\n"
                foreach q {gm gmbs gds cgs cgd cgb} { lappend out "${q}_$n" "@m.x$n.m$mf\[$q\]" }
                lappend out "vt_$n" "v(t$n)"
            }
            incr j
        }
        incr k
    }
    # (D6) sink: the diode takes I_b; its saturation voltage is the sink's (same device, same current)
    set m 0
    foreach sg $sgeo_cand {
        lassign $sg w l
        lassign [adpd $w] a pp
        set j 0
        foreach ib $ib_cand {
            set n b${m}_$j
            append b "I$n vdd d$n $ib\nXD$n d$n d$n 0 0 $ms W=$w L=$l nf=1 ad=$a as=$a pd=$pp ps=$pp\n"
            append b "Vo$n do$n d$n $delta\n"
            lappend out "gm_$n" "@m.xd$n.m$ms\[gm\]" "vdsat_$n" "@m.xd$n.m$ms\[vdsat\]"
            incr j
        }
        incr m
    }
    append b [char_control $p $out]
    return $b
}

# The control section of a characterization deck: every temperature in one deck (the model library
# loads once); figure names carry the temperature.
proc ::delayline::char_control {p out {ac 0}} {
    set b ".control\n"
    foreach t [dict get $p temps] {
        set tg [ttag $t]
        append b "option temp=$t\nop\n"
        foreach {n e} $out { append b "let $n$tg = $e\necho \"@@ $n$tg \$&$n$tg\"\n" }
        if {$ac} { append b "ac lin 1 1e6 1e6\nlet cds$tg = abs(imag(i(Vacs)))/(2*pi*1e6)\necho \"@@ cds$tg \$&cds$tg\"\n" }
    }
    append b ".endc\n"
    return $b
}

# (D12) second deck: follower + mirror sink for the given combos {k m j} (indices into fgeo_cand,
# sgeo_cand, ib_cand), nominal and with a gate offset delta on the follower (a threshold shift) or
# on the sink: the sensitivity of the slot gain to each device's mismatch.
proc ::delayline::char_body_b {p combos} {
    variable ms; variable mf; variable ib_cand; variable fgeo_cand; variable sgeo_cand; variable delta
    set lo [dict get $p vin_lo]; set hi [expr {$lo + [dict get $p vfs]}]
    set b "* delay-line slot gain sensitivity\nVdd vdd 0 [dict get $p vdd]\nVlo lo 0 $lo\nVhi hi 0 $hi\n"
    append b "Vlod lod lo $delta\nVhid hid hi $delta\n"
    set out {}
    set diodes {}
    foreach cb $combos {
        lassign $cb k m j
        lassign [lindex $fgeo_cand $k] wf lf; lassign [adpd $wf] af pf
        lassign [lindex $sgeo_cand $m] wb lb; lassign [adpd $wb] ab pb
        set ib [lindex $ib_cand $j]
        if {"$m.$j" ni $diodes} {
            lappend diodes "$m.$j"
            append b "Ib${m}_$j vdd db${m}_$j $ib\nXDb${m}_$j db${m}_$j db${m}_$j 0 0 $ms W=$wb L=$lb nf=1 ad=$ab as=$ab pd=$pb ps=$pb\n"
            append b "Vob${m}_$j dob${m}_$j db${m}_$j $delta\n"
        }
        foreach var {n f b} {
            foreach v {lo hi} {
                set n g${k}_${m}_${j}_${var}_$v
                set gin [expr {$var eq "f" ? "${v}d" : $v}]
                set gb [expr {$var eq "b" ? "dob${m}_$j" : "db${m}_$j"}]
                append b "XF$n vdd $gin t$n 0 $mf W=$wf L=$lf nf=1 ad=$af as=$af pd=$pf ps=$pf\n"
                append b "XB$n t$n $gb 0 0 $ms W=$wb L=$lb nf=1 ad=$ab as=$ab pd=$pb ps=$pb\n"
                lappend out "vt_$n" "v(t$n)"
            }
        }
    }
    append b [char_control $p $out]
    return $b
}

# suffix of a figure name at temperature t (-40 -> __m40)
proc ::delayline::ttag {t} { return "__[string map {- m . p} $t]" }

proc ::delayline::characterize {p {njobs 0} {phase a} {combos {}}} {
    set body [expr {$phase eq "a" ? [char_body $p] : [char_body_b $p $combos]}]
    set specs {}
    foreach c [dict get $p corners] {
        lappend specs [dict create name dl${phase}_$c corner $c temp [lindex [dict get $p temps] 0] body $body \
            options ".option gmin=1e-18 abstol=1e-18 reltol=1e-5"]
    }
    set res [sizing::characterize delayline $specs $njobs]
    set out [dict create]
    foreach c [dict get $p corners] {
        set f [lindex [dict get $res dl${phase}_$c] 0]
        foreach t [dict get $p temps] {
            set tg [ttag $t]
            set d [dict create]
            dict for {k v} $f {
                if {![string match *$tg $k]} continue
                if {$v eq "NA"} { util::fail "delayline characterization $c/$t: figure $k not measured" }
                dict set d [string range $k 0 end-[string length $tg]] $v
            }
            if {![dict size $d]} { util::fail "delayline characterization $c/$t: no figures" }
            dict set out $c $t $d
        }
    }
    return $out
}

proc ::delayline::mim_cap {w l} {
    set ca [sizing::cap_param sw_cap_mim_ca]
    set dw [expr {[sizing::cap_param sw_cap_mim_dw]*1e6}]
    return [expr {$ca*($w + $dw)*($l + $dw)}]
}

# Stage pitch (um) from the layout's equations (blocks/delayline/layout.tcl, delayline::geom):
#   x: the follower finger (wf/2 from x = 1.00, past the edge shields and the gate strap) with its
#      tap strap (0.50) and li.3 (0.20) to the next slot's shield, or the sink (wb, 0.40 from the
#      poly shields on either side), whichever is wider;
#   y: tap row and rail 0.605, sink (2 x 0.265 + lb), 0.60, follower (3 x 0.29 + 2 lf), 0.60,
#      switch (2 x 0.265 + ls), bus 0.54.
#   The MIM: W_c = px - 1.30 (0.65 each side: the met4 plate 0.15 inside it, 0.40 to the met4
#   shield of 0.40), L_c from y = 0.30 to capm.11 (1.34) + 0.30 below the h island at the switch's
#   source row (y_i = 3.33 + lb + 2 lf): L_c = y_i - 1.64 - 0.30.
# The line adds the bias section (the diode, or the shunt and the input switch: 2.89 + wi) and the
# shields right of the last slot (0.40).
proc ::delayline::stage_pitch {wf lf wb lb ls wi} {
    set px [expr {max($wf/2.0 + 1.00 + 0.20 + 0.30 + 0.20, $wb + 2*0.40)}]
    set py [expr {0.605 + 2*0.265 + $lb + 0.60 + 3*0.29 + 2*$lf + 0.60 + 2*0.265 + $ls + 0.54}]
    set bw [expr {max(0.40 + $wb + 1.0, 0.40 + 0.42 + 0.18 + 0.34 + 0.55 + $wi + 1.0)}]
    set yi [expr {0.605 + 2*0.265 + $lb + 0.60 + 3*0.29 + 2*$lf + 0.60 + 0.125}]
    set cw [expr {$px - 1.30}]
    set cl [expr {$yi - 1.64 - 0.30}]
    return [list $px $py $bw $cw $cl]
}

# Threshold mismatch sigma (V) of one device as the kit's mismatch model applies it
# (continuous/models_fet.spice: delvto of nfet_03v3_nvt and of nfet_01v8, A_vt from models_global).
proc ::delayline::sigma_vt {kind w l} {
    switch $kind {
        nvt { return [expr {1.37*(0.026*10/$w + 0.974)*[sizing::mm_coeff sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat]/sqrt($w*$l)}] }
        n   { return [expr {(0.008*8/$l + 0.992)*(0.035*7/$w + 0.965)*(0.001*56/($w*$l) + 0.999)*[sizing::mm_coeff sw_mm_vth0_sky130_fd_pr__nfet_01v8]/sqrt($w*$l)}] }
    }
}

# Worst over every corner and temperature of {script} evaluated with f = that point's figures;
# returns {value "corner/tempC"}.
proc ::delayline::worst {p ch script {op max}} {
    set best ""; set at ""
    foreach c [dict get $p corners] {
        foreach t [dict get $p temps] {
            set f [dict get $ch $c $t]
            set v [apply [list f $script] $f]
            if {$best eq "" || ($op eq "max" ? $v > $best : $v < $best)} { set best $v; set at "$c/${t}C" }
        }
    }
    return [list $best $at]
}

proc ::delayline::size {{over {}} {njobs 0}} {
    variable boost_cand; variable ib_cand; variable fgeo_cand; variable sgeo_cand; variable delta
    set p [dict merge [defaults] $over]
    set ch [characterize $p $njobs]
    set N [dict get $p bits]; set vfs [dict get $p vfs]
    set lsb [expr {$vfs/(1 << $N)}]
    set lo [dict get $p vin_lo]; set hi [expr {$lo + $vfs}]
    set Ts [expr {1.0/[dict get $p fs]}]
    # (D1)
    set kT [expr {$sizing::k*([dict get $p temp_ktc] + 273.15)}]
    set c1 [expr {$kT*pow(4.0/$lsb, 2)}]
    # (D2)
    set thold [expr {7*$Ts + [dict get $p t_nov] + [dict get $p t_m]}]
    lassign [worst $p $ch {expr {max(abs([dict get $f ileak_lo]), abs([dict get $f ileak_hi]))}}] ileak lc
    set c2 [expr {$ileak*$thold/($lsb/4.0)}]
    # (D3)
    set ch_min [expr {max($c1, $c2)}]
    set ca [sizing::cap_param sw_cap_mim_ca]
    set dw [expr {[sizing::cap_param sw_cap_mim_dw]*1e6}]
    # the MDAC load (D7): the reference at the middle of the tap range (tt, 27 C)
    set mres [mdac::size]
    set cu [dict get $mres cu]
    set cl [expr {[dict get $p n_units]*$cu*(1.0 + [dict get $p k_bp])}]
    set rm [dict get $p r_mdac]
    set sg_lim [expr {[spec::limit dl.mc_gain_sigma]/100.0/[dict get $p mm_margin]}]
    # (D7, D6, D12): candidates in order of current, then of stage area (D11)
    set combos {}
    for {set j 0} {$j < [llength $ib_cand]} {incr j} {
        for {set k 0} {$k < [llength $fgeo_cand]} {incr k} {
            for {set m 0} {$m < [llength $sgeo_cand]} {incr m} {
                lassign [lindex $fgeo_cand $k] wf lf; lassign [lindex $sgeo_cand $m] wb lb
                lassign [stage_pitch $wf $lf $wb $lb [dict get $p ls] [expr {[dict get $p k_in]*[dict get $p ws]}]] px_ py_
                lappend combos [list $j $k $m [expr {$px_*$py_}]]
            }
        }
    }
    set combos [lsort -command {apply {{a b} {
        if {[lindex $a 0] != [lindex $b 0]} { return [expr {[lindex $a 0] - [lindex $b 0]}] }
        return [expr {[lindex $a 3] < [lindex $b 3] ? -1 : ([lindex $a 3] > [lindex $b 3] ? 1 : 0)}] }}} $combos]
    set pass {}; set why {}
    foreach cb $combos {
        lassign $cb j k m
        set ib [lindex $ib_cand $j]
        lassign [lindex $fgeo_cand $k] wf lf; lassign [lindex $sgeo_cand $m] wb lb
        set vref [dict get $ch tt 27 vt_f${k}_${j}_mid]
        # (D7) settling into the MDAC load from V_ref
        lassign [worst $p $ch [format {
            set w 0
            foreach v {lo hi} {
                set vt [dict get $f vt_f%1$s_%2$s_$v]
                set dv [expr {abs($vt - %3$s)}]
                set tsl [expr {$vt < %3$s ? %4$s*$dv/%5$s : 0.0}]
                set w [expr {max($w, $tsl + log(max($dv, %6$s)/%6$s)*%4$s*(1.0/[dict get $f gm_f%1$s_%2$s_$v] + %7$s))}]
            }
            return $w} $k $j $vref $cl $ib [expr {$lsb/4.0}] $rm]] tset tsetc
        set tag "I_b [util::fmt [expr {$ib*1e6}] 2] uA, follower $wf/$lf, sink $wb/$lb"
        if {$tset > [dict get $p t_m]} { lappend why "$tag: settles in [util::fmt [expr {$tset*1e9}] 3] ns"; continue }
        # (D6) the sink saturated at the lowest tap
        lassign [worst $p $ch "dict get \$f vt_f${k}_${j}_lo" min] tapmin -
        lassign [worst $p $ch "dict get \$f vdsat_b${m}_$j"] vdsat -
        if {$vdsat + [dict get $p v_margin] > $tapmin} { lappend why "$tag: V_dsat [util::fmt $vdsat 3] V, lowest tap [util::fmt $tapmin 3] V"; continue }
        lappend pass [list $j $k $m $tset $tsetc $vref $vdsat $tapmin]
        if {[llength $pass] >= [dict get $p n_d12]} break
    }
    # (D12) slot gain sigma from the sensitivities to each device's threshold (second deck, the
    # first n_d12 combos that settle and saturate)
    set pick ""
    if {[llength $pass]} {
        set chb [characterize $p $njobs b [lmap x $pass {list [lindex $x 1] [lindex $x 2] [lindex $x 0]}]]
    }
    foreach x $pass {
        lassign $x j k m tset tsetc vref vdsat tapmin
        set ib [lindex $ib_cand $j]
        lassign [lindex $fgeo_cand $k] wf lf; lassign [lindex $sgeo_cand $m] wb lb
        set sf [sigma_vt nvt $wf $lf]; set sb [sigma_vt n $wb $lb]
        lassign [worst $p $chb [format {
            set g {}
            foreach var {n f b} {
                lappend g [expr {([dict get $f vt_g%1$s_%2$s_%3$s_${var}_hi] - [dict get $f vt_g%1$s_%2$s_%3$s_${var}_lo])/%4$s}]
            }
            lassign $g gn gf gb
            return [expr {sqrt(pow(($gf - $gn)/%5$s*%6$s, 2) + pow(($gb - $gn)/%5$s*%7$s, 2))/$gn}]} $k $m $j $vfs $delta $sf $sb]] sgain sgc
        if {$sgain > $sg_lim} { lappend why "I_b [util::fmt [expr {$ib*1e6}] 2] uA, follower $wf/$lf, sink $wb/$lb: gain sigma [util::fmt [expr {$sgain*100}] 3] %"; continue }
        set pick [list $j $k $m $tset $tsetc $vref $sgain $sgc $vdsat $tapmin]
        break
    }
    if {$pick eq ""} { puts stderr [join $why \n]; util::fail "delayline: no follower/sink/current of the candidates meets settling (D7), saturation (D6) and slot gain matching (D12)" }
    lassign $pick jb kf kb tset tsetc vref sgain sgc vds_w tapmin
    set ib [lindex $ib_cand $jb]
    lassign [lindex $fgeo_cand $kf] wf lf; lassign [lindex $sgeo_cand $kb] wb lb
    # taps, gain and steps at every corner (D6)
    lassign [worst $p $ch "dict get \$f vt_f${kf}_${jb}_hi"] tapmax -
    set gexpr "expr {\[dict get \$f gm_f${kf}_${jb}_\$v\]/(\[dict get \$f gm_f${kf}_${jb}_\$v\] + \[dict get \$f gmbs_f${kf}_${jb}_\$v\] + \[dict get \$f gds_f${kf}_${jb}_\$v\])}"
    lassign [worst $p $ch "set v lo; $gexpr"] glo -
    lassign [worst $p $ch "set v hi; $gexpr" min] ghi -
    # (D6b) bow of the common transfer: tap(mid) - (tap(lo) + tap(hi))/2 with the mirror sink
    lassign [worst $p $ch "expr {abs(\[dict get \$f vt_f${kf}_${jb}_mid\] - (\[dict get \$f vt_f${kf}_${jb}_lo\] + \[dict get \$f vt_f${kf}_${jb}_hi\])/2.0)}"] inl inlc
    set dvsum 0.0; set ndv 0
    foreach c [dict get $p corners] {
        foreach t [dict get $p temps] {
            foreach v {lo hi} { set dvsum [expr {$dvsum + abs([dict get $ch $c $t vt_f${kf}_${jb}_$v] - $vref)}]; incr ndv }
        }
    }
    # (D11, D3) the slot's pitch; the MIM fills it
    set wi [expr {[dict get $p k_in]*[dict get $p ws]}]
    lassign [stage_pitch $wf $lf $wb $lb [dict get $p ls] $wi] px py bw cw clen
    set cw [expr {floor($cw*200 + 1e-6)/200.0}]; set clen [expr {floor($clen*200 + 1e-6)/200.0}]
    set chold [mim_cap $cw $clen]
    if {$chold < $ch_min} { util::fail "delayline: the MIM that fits the slot ([util::fmt [expr {$chold*1e15}] 3] fF) is below C_h,min ([util::fmt [expr {$ch_min*1e15}] 3] fF)" }
    # hold-node capacitance with the follower's gate (D5 uses the total)
    lassign [worst $p $ch "set n f${kf}_${jb}_mid; set g \[expr {\[dict get \$f gm_\$n\]/(\[dict get \$f gm_\$n\] + \[dict get \$f gmbs_\$n\] + \[dict get \$f gds_\$n\])}\]; expr {abs(\[dict get \$f cgd_\$n\]) + abs(\[dict get \$f cgb_\$n\]) + (1.0 - \$g)*abs(\[dict get \$f cgs_\$n\])}"] cpar -
    set ctot [expr {$chold + $cpar}]
    # (D5) boost level: the least candidate that tracks the top of the range in t_tr everywhere
    set ntr [expr {log($vfs/($lsb/8.0))}]
    set vb ""
    for {set i 0} {$i < [llength $boost_cand] && $vb eq ""} {incr i} {
        lassign [worst $p $ch "dict get \$f r_h_$i"] r rc
        set r [expr {$r*(1.0 + [dict get $p ws]/([dict get $p k_in]*[dict get $p ws]))}]
        if {$r*$ctot*$ntr <= [dict get $p t_tr] - [dict get $p t_fall] && [lindex $boost_cand $i] <= [dict get $p ox_max]} {
            set vb [lindex $boost_cand $i]; set ib_i $i; set rworst [list $r $rc]
        }
    }
    if {$vb eq ""} { util::fail "delayline: no sampling-clock level up to [lindex $boost_cand end] V tracks the top of the range within t_tr" }
    # (D9) pedestal at tt/27 C
    set f [dict get $ch tt 27]
    set ped_hi [expr {([dict get $f qon_h_$ib_i] - [dict get $f qoff_h])/(2.0*$ctot)}]
    set ped_lo [expr {([dict get $f qon_l_$ib_i] - [dict get $f qoff_l])/(2.0*$ctot)}]
    set ginj [expr {1.0 - ($ped_lo - $ped_hi)/$vfs}]
    # (D8)
    set itot [expr {([dict get $p taps] + 1)*$ib}]
    set idyn [expr {[dict get $p taps]*$cl*($dvsum/$ndv)*[dict get $p fs]}]
    # (D10)
    set gmf [dict get $f gm_f${kf}_${jb}_mid]; set gmb [dict get $f gm_b${kb}_$jb]
    set sos [expr {sqrt(pow([sigma_vt nvt $wf $lf], 2) + pow([sigma_vt n $wb $lb]*$gmb/$gmf, 2))}]
    # (D11)
    set area [expr {$px*$py}]
    set larea [expr {($bw + [dict get $p taps]*$px + 0.40)*$py}]
    set sizes [dict create ws [dict get $p ws] ls [dict get $p ls] wf $wf lf $lf wb $wb lb $lb \
        wi [expr {[dict get $p k_in]*[dict get $p ws]}] \
        cap_w $cw cap_l $clen chold $chold ctot $ctot v_boost $vb ib $ib v_ref $vref vin_lo $lo vin_hi $hi \
        c_load $cl r_mdac $rm px $px py $py area $area line_area $larea]
    set hand [dict create lsb $lsb ktc [expr {sqrt($kT/$chold)}] droop [expr {$ileak*$thold/$chold}] \
        ileak $ileak thold $thold tset $tset \
        track [expr {[lindex $rworst 0]*$ctot}] ntr $ntr inl $inl \
        tapmin $tapmin tapmax $tapmax glo $glo ghi $ghi ped_lo $ped_lo ped_hi $ped_hi ginj $ginj \
        itot $itot idyn $idyn sos $sos sgain $sgain area $area line_area $larea]
    # (D0) the alternatives, with this design's numbers
    lassign [worst $p $ch "expr {abs(\[dict get \$f vt_f${kf}_${jb}_mid\] - [expr {$lo + $vfs/2.0}])}"] vgsmax -
    set g7 [expr {pow($ghi, 7)}]
    set rx [expr {[dict get $p t_m]/(log(($vfs/2.0)/($lsb/4.0))*$cl)}]
    set figs [list \
        [list "a: unbuffered bank, C_h for sharing <= LSB/2 per use" [expr {$cl*$vfs/($lsb/2.0)*1e12}] pF D0] \
        [list "b: follower shift register, gain of tap 7 (g^7) / level shift" "[format %.3f $g7]/[format %.2f [expr {7*$vgsmax}]]" -/V D0] \
        [list "c: 9 x 8 crossbar in the MDAC path, R_on of each of 72 switches" [expr {$rx/1e3}] kohm D0] \
        [list "d: rotating weights, weight reload time per period (8 reads)" [expr {8*[spec::limit gc.read_time]}] ns D0] \
        [list "LSB at V_FS $vfs V, $N bits" [expr {$lsb*1e3}] mV D1] \
        [list "C_h for kT/C <= LSB/4 at [dict get $p temp_ktc] C" [expr {$c1*1e15}] fF D1] \
        [list "switch off-current into h, worst $lc" [expr {$ileak*1e12}] pA D2] \
        [list "C_h for droop <= LSB/4 over the hold [util::fmt [expr {$thold*1e6}] 3] us" [expr {$c2*1e15}] fF D2] \
        [list "C_h,min = max(D1, D2)" [expr {$ch_min*1e15}] fF D3] \
        [list "hold capacitor MIM W x L (fills the slot)" "[format %.3f $cw]x[format %.3f $clen]" um D3] \
        [list "hold capacitance C_h" [expr {$chold*1e15}] fF D3] \
        [list "hold node with the follower's gate C_tot" [expr {$ctot*1e15}] fF D3] \
        [list "kT/C noise of the held sample" [expr {sqrt($kT/$chold)*1e3}] mV D1] \
        [list "sampling-clock high level V_boost (<= [dict get $p ox_max] V)" $vb V D5] \
        [list "slot + input switch R_on at vin [util::fmt $hi 3] V, worst [lindex $rworst 1]" [expr {[lindex $rworst 0]/1e3}] kohm D5] \
        [list "input switch nfet_01v8_lvt W (k_in x the slot switch)" [expr {[dict get $p k_in]*[dict get $p ws]}] um D5] \
        [list "tracking time to LSB/8 ([util::fmt $ntr 3] tau; limit t_tr - t_fall [util::fmt [expr {([dict get $p t_tr] - [dict get $p t_fall])*1e9}] 3] ns)" [expr {[lindex $rworst 0]*$ctot*$ntr*1e9}] ns D5] \
        [list "MDAC load per tap C_L = [dict get $p n_units] x [util::fmt [expr {$cu*1e15}] 4] fF x (1 + [dict get $p k_bp])" [expr {$cl*1e12}] pF D7] \
        [list "MDAC reference V_ref (tap at mid-range, tt 27 C)" $vref V D7] \
        [list "follower sink current I_b" [expr {$ib*1e6}] uA D7] \
        [list "follower nfet_03v3_nvt W/L" "$wf/$lf" um D12] \
        [list "sink nfet_01v8 W/L (worst V_dsat [format %.3f $vds_w] V)" "$wb/$lb" um D6] \
        [list "settling into the MDAC load, worst $tsetc (limit t_m [util::fmt [expr {[dict get $p t_m]*1e9}] 3] ns)" [expr {$tset*1e9}] ns D7] \
        [list "tap range over corners (vin [util::fmt $lo 3] .. [util::fmt $hi 3] V)" "[format %.3f $tapmin]..[format %.3f $tapmax]" V D6] \
        [list "follower small-signal gain at vin lo / hi (worst)" "[format %.3f $glo]/[format %.3f $ghi]" - D6] \
        [list "bow of the common transfer, worst $inlc" [expr {$inl*1e3}] mV D6b] \
        [list "slot gain sigma from threshold mismatch, worst $sgc (limit [util::fmt [spec::limit dl.mc_gain_sigma] 3] %)" [expr {$sgain*100}] % D12] \
        [list "injection pedestal at vin lo / hi (tt 27 C)" "[format %.1f [expr {$ped_lo*1e3}]]/[format %.1f [expr {$ped_hi*1e3}]]" mV D9] \
        [list "gain through the injection (common)" $ginj - D9] \
        [list "supply current: bias (taps + 1) x I_b" [expr {$itot*1e6}] uA D8] \
        [list "supply current: MDAC charge per period (average)" [expr {$idyn*1e6}] uA D8] \
        [list "offset sigma of a slot (signal-independent pattern)" [expr {$sos*1e3}] mV D10] \
        [list "stage pitch x, y" "[format %.2f $px]x[format %.2f $py]" um D11] \
        [list "delay-stage area" $area um2 D11] \
        [list "line area (8 stages and the bias section)" $larea um2 D11]]
    return [dict create p $p sizes $sizes hand $hand figs $figs]
}
