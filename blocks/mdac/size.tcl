# MDAC (one tap's 8-bit binary-weighted capacitor array on cap_mim_m3_1, plus a sign bit) --
# hand analysis.  Numbers from the loaded model files (libs.tech/combined: parameters_cap_nom
# sw_cap_mim_ca, sw_cap_mim_dw; models_global sw_mm_cmim), Magic's tech file (capm, via2 and
# met3 rules; the extraction style's area and fringe capacitances) and, for the switches, the
# native nfet_03v3_nvt characterized in ngspice at every corner (mdac::switches).
#
# Circuit (ports in docs/hand-analysis.md sec. 3; sizes below):
#   255 units C_u, bottom plates (met3) switched, top plates (capm -> via3 -> met4) all on `sum`,
#   the charge amplifier's virtual ground.  Bit k owns 2^k units, its plate net bp<k>:
#     S_b<k>   bp<k> -- X     gate b<k>     (static for the cycle: no charge injection)
#     S_n<k>   bp<k> -- vref  gate bn<k> = not b<k>
#   the shared node X is switched by the phases between rails A and B, which the static sign
#   switches tie to vin and vref:  sign = 0: A = vref, B = vin (reference then signal: +)
#                                  sign = 1: A = vin,  B = vref (signal then reference: -)
#     S_p1 A -- X gate p1;  S_p2 B -- X gate p2;  S_a1 vin -- A gate sign;  S_a0 vref -- A gate sn;
#     S_b1 vref -- B gate sign; S_b0 vin -- B gate sn
#   The charge into the virtual ground from the end of p1 to the end of p2 is
#     Q = (1 - 2 sign) * sum_k b_k 2^k C_u,eff * (vin - vref)
#   and depends only on the plate voltages at those two instants (the plates are driven, the
#   top plate is never switched here): the switches' charge injection leaves no residue (M15).
#
#   (M1) C_u = ca * (W + dw) * (L + dw)          unit capacitor, W = L = capm.1; the model's dw
#        is its fringe: C_fringe = ca*((W+dw)^2 - W^2)
#   (M2) sigma_u = A_c / sqrt((W + dw)(L + dw))  unit mismatch, A_c = sw_mm_cmim (the loaded model)
#   (M3) 3*sigma(weight 2^N-1) = 3*sigma_u*sqrt(2^N - 1) LSB <= e_mm
#        -> sigma_u,max = e_mm / (3*sqrt(2^N - 1)), e_mm = 0.5 LSB (half the weight budget)
#   (M4) W_min(matching) = A_c / sigma_u,max - dw ; the unit is max(capm.1, W_min)
#   (M2b) the libs.ref model (libs.ref/sky130_fd_pr/spice/...cap_mim_m3_1.model.spice) states
#        sigma = 0.01*2.8/sqrt(area): with the chosen unit its weight error 3*sigma_ref*sqrt(2^N-1),
#        and the unit side it would take, W = A_ref/sigma_u,max - dw
#   (M5) kT/C: the plates are sampled twice (CDS: end of p1, end of p2) through the switches;
#        q_n = sqrt(2 k T C_sel^2 / C_X) <= sqrt(2 k T C_tot), C_tot = (2^N - 1) C_u,eff;
#        in LSB of the product at full-scale input: q_n / (C_u,eff * V_pk), V_pk = V_FS / 2
#   (M7) pitch: plates of different nets keep capm.11 from a capm (Magic; KLayout capm.2b 1.2 um
#        between plates = capm.11 - capm.3), each plate reaches met2 through a via2 tab below its
#        capm (capm.8 + via2 + met3.4): P_x = W + capm.3 + capm.11, P_y = W + t_tab + capm.11
#   (M8) array: n_c x n_r weight units (odd x odd, n_c*n_r = 2^N - 1: the LSB at the centre, every
#        other bit in point-symmetric pairs) with a ring of dummies: (n_c+2)(n_r+2) sites;
#        area = (n_c+2) P_x * (n_r+2) P_y + the switch row (M16)
#   (M9) top-side parasitic of one unit, identical in every unit (so a gain term, no DNL): the
#        met4 strap over the plate margin, c_44_3*w4*2e + c_f43*2*(2e) + c_f34*2*w4;
#        C_u,eff = C_u + C_r
#   (M10) bottom-plate parasitic of one unit (met3 plate reaching down over the via2 tab's depth
#        to substrate, c_a3*A + c_p3*P, plus its via, stub and track share): on the driven plate,
#        it loads the switches, not the weight
#   (M11) settling: the charge error of a full-scale code from a plate step V_pk must stay below
#        eps_s LSB: N_tau = ln((2^N - 1)/eps_s); tau_max = t_s / N_tau, t_s = f_t * t_p2
#   (M12) Elmore: tau = (R_src + R_sg + R_ph) C_X + R_bk (2^k (C_u,eff + C_bp)),
#        C_X = (2^N - 1)(C_u,eff + C_bp) + C_jX; the shared path takes alpha of tau_max:
#        R_sg = R_ph = (alpha tau_max / C_X - R_src)/2 ; R_bk = (1-alpha) tau_max / C_k
#   (M13) W = R'_max / R, R'_max = max over the five corners, -40/27/85 C and the signal range of
#        R_on*W of the native nfet_03v3_nvt (L = 0.5 um, gate at VDD, body at vss); W >= W_min
#   (M14) leakage: an unselected plate held at vref by S_n<k> sees X = vin through the off S_b<k>
#        (gate 0 V, source at >= V_lo): charge error of the MSB = 2^(N-1) R'_on I'_off(V_lo) / V_pk
#        LSB (S_b and S_n of a bit have the same W, so W cancels)
#   (M15) charge injection of the phase switches at turn-off: Q_inj = W L C'_g (VDD - V_lo)/2;
#        dV_X = Q_inj / C_X,min during the gap; X is driven again in the next phase, so the
#        residue is dV_X exp(-N_tau) (inside M11); the bit switches are static (no injection).
#        Charge the vin source delivers per cycle: Q_vin = C_X V_pk + Q_inj
#   (M16) block outline: the array, then below it the via2 row, the channel (one met2 bus per bit
#        and x, vref, vin, ra, rb), row A (native pairs), row B (inverters, taps, rails); the sum
#        spine on the left (numbers of blocks/mdac/layout.tcl's frame)
package require oddtap::util
package require oddtap::sizing
namespace eval ::mdac {}

# Capacitance coefficients of the default extraction style of Magic's tech file (aF/um2, aF/um):
# defaultareacap / defaultperimeter / defaultoverlap / defaultsideoverlap lines.
proc ::mdac::extcap {kind a {b ""}} {
    set f [file join [util::pdk_root] sky130A libs.tech magic sky130A.tech]
    foreach line [split [util::slurp $f] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[lindex $w 0] ne $kind} continue
        switch $kind {
            defaultareacap - defaultperimeter { if {[lindex $w 1] eq $a} { return [lindex $w 3] } }
            defaultoverlap - defaultsideoverlap { if {[lindex $w 1] eq $a && [lindex $w 3] eq $b} { return [lindex $w 5] } }
        }
    }
    util::fail "extraction coefficient $kind $a $b not found in $f"
}

# Odd x odd factorization n_c x n_r of n closest to square (n_c <= n_r), aspect <= 3, or "".
proc ::mdac::array_shape {n} {
    set best ""
    for {set a 1} {$a*$a <= $n} {incr a 2} {
        if {$n % $a == 0 && ($n / $a) % 2 == 1} { set best [list $a [expr {$n / $a}]] }
    }
    if {$best eq "" || [lindex $best 1] > 3*[lindex $best 0]} { return "" }
    return $best
}

proc ::mdac::size {{over {}}} {
    set p [dict merge [dict create bits 8 vfs 0.6 v_lo 0.45 temp 85 e_mm 0.5 w4 0.4] $over]
    set N [dict get $p bits]
    if {![string is integer -strict $N] || $N < 2 || $N > 10} { util::fail "--bits must be an integer 2..10, not '$N'" }
    set ca [expr {[sizing::cap_param sw_cap_mim_ca]}]          ;# F/um2
    set dw [expr {[sizing::cap_param sw_cap_mim_dw]*1e6}]      ;# um
    set Ac [sizing::mm_coeff sw_mm_cmim]
    set wmin [sizing::rule capm.1]
    set e3 [sizing::rule capm.3]
    set s11 [sizing::rule capm.11]
    set tab [expr {[sizing::rule capm.8] + 0.28 + [sizing::rule met3.4]}]      ;# via2 (Magic 0.28 um) in a met3 tab
    set nu [expr {(1 << $N) - 1}]
    set smax [expr {[dict get $p e_mm]/(3.0*sqrt($nu))}]                       ;# (M3)
    set wmm [expr {$Ac/$smax - $dw}]                                            ;# (M4)
    set w [expr {max($wmin, ceil($wmm*200)/200.0)}]
    set cu [expr {$ca*($w+$dw)*($w+$dw)}]                                       ;# (M1)
    set cfr [expr {$ca*(($w+$dw)*($w+$dw) - $w*$w)}]
    set su [expr {$Ac/sqrt(($w+$dw)*($w+$dw))}]                                 ;# (M2)
    set e3s [expr {3*$su*sqrt($nu)}]
    # (M2b) the other model's coefficient
    set fref [file join [util::pdk_root] sky130A libs.ref sky130_fd_pr spice sky130_fd_pr__cap_mim_m3_1.model.spice]
    set aref NA; set wref NA; set e3ref NA; set suref NA
    if {[file exists $fref] && [regexp {AGAUSS\(0,1.0,1\)\*([0-9.]+)\*([0-9.]+)} [util::slurp $fref] -> f1 f2]} {
        set aref [expr {$f1*$f2}]
        set suref [expr {$aref/($w+$dw)}]
        set e3ref [expr {3*$suref*sqrt($nu)}]
        set wref [expr {max($wmin, ceil(($aref/$smax - $dw)*200)/200.0)}]
    }
    # (M7) pitch
    set px [expr {$w + $e3 + $s11}]
    set py [expr {$w + $tab + $s11}]
    # (M9) top-side parasitic per unit (aF -> F)
    set w4 [dict get $p w4]
    set c443 [extcap defaultoverlap allm4 allm3]
    set cf43 [extcap defaultsideoverlap allm4 allm3]
    set cf34 [extcap defaultsideoverlap allm3 allm4]
    set cr [expr {($c443*$w4*2*$e3 + $cf43*2*2*$e3 + $cf34*2*$w4)*1e-18}]
    set cue [expr {$cu + $cr}]
    # (M10) bottom-plate parasitic per unit: plate + tab to substrate, plus via/stub/track (met2 stub
    # of ~P_x/4 and a met1 track share of P_y, 0.14 um wide, to substrate)
    set ps [expr {$w + 2*$e3}]
    set ph [expr {$w + $e3 + $tab}]
    set ap [expr {$ps*$ph}]
    set pp [expr {2*($ps + $ph)}]
    set ca3 [extcap defaultareacap allm3]; set cp3 [extcap defaultperimeter allm3]
    set ca2 [extcap defaultareacap allm2]; set cp2 [extcap defaultperimeter allm2]
    set ca1 [extcap defaultareacap allm1]; set cp1 [extcap defaultperimeter allm1]
    set lstub [expr {$px/4.0}]
    set cbp [expr {($ca3*$ap + $cp3*$pp + $ca2*0.14*$lstub + $cp2*2*$lstub + $ca1*0.14*$py + $cp1*2*$py)*1e-18}]
    # (M5) kT/C, both sampling instants, all bits selected (C_sel = C_X: the bound)
    set vpk [expr {[dict get $p vfs]/2.0}]
    set kT [expr {$sizing::k*([dict get $p temp]+273.15)}]
    set ctot [expr {$nu*$cue}]
    set qn [expr {sqrt(2*$kT*$ctot)}]
    set ktc [expr {$qn/($cue*$vpk)}]                                           ;# (M5)
    # (M8) array
    set sh [array_shape $nu]
    if {$sh eq ""} { util::fail "mdac: 2^$N - 1 = $nu has no odd x odd factorization of aspect <= 3 for a point-symmetric array" }
    lassign $sh nc nr
    set cw [expr {($nc+2)*$px}]; set chh [expr {($nr+2)*$py}]
    set area [expr {$cw*$chh}]
    return [dict create p $p cu $cu cue $cue cr $cr cbp $cbp su $su e3 $e3s area $area w $w \
        px $px py $py nc $nc nr $nr vpk $vpk ktc $ktc array_w $cw array_h $chh aref $aref wref $wref e3ref $e3ref \
        figs [list \
        [list "unit capacitor side (capm.1 $wmin um; matching needs [format %.3f $wmm] um)" $w um M4] \
        [list "unit capacitance C_u (model: area and fringe)" [expr {$cu*1e15}] fF M1] \
        [list "  of which the model's fringe (dw = $dw um)" [expr {$cfr*1e15}] fF M1] \
        [list "unit mismatch sigma_u (libs.tech/combined A_c = $Ac um, simulated)" [expr {$su*100}] % M2] \
        [list "largest unit sigma for 3-sigma MSB error <= [dict get $p e_mm] LSB" [expr {$smax*100}] % M3] \
        [list "3-sigma error of the full-scale weight (combined)" $e3s LSB M3] \
        [list "unit sigma with the libs.ref coefficient ([util::fmt $aref 3] um)" [expr {$suref*100}] % M2b] \
        [list "3-sigma error of the full-scale weight with libs.ref" $e3ref LSB M2b] \
        [list "unit side if the libs.ref coefficient held" $wref um M2b] \
        [list "top-side parasitic per unit (met4 strap over the plate margin)" [expr {$cr*1e15}] fF M9] \
        [list "effective unit C_u,eff (the weight unit)" [expr {$cue*1e15}] fF M9] \
        [list "bottom-plate parasitic per unit (plate, tab, via, stub, track)" [expr {$cbp*1e15}] fF M10] \
        [list "kT/C noise of the transferred charge at [dict get $p temp] C (V_pk [util::fmt $vpk 3] V)" $ktc LSB M5] \
        [list "unit pitch x (capm.11 [util::fmt $s11 3], capm.3 [util::fmt $e3 3])" $px um M7] \
        [list "unit pitch y (via2 tab [util::fmt $tab 3] um)" $py um M7] \
        [list "array ($nu units ${nc}x$nr + dummy ring [expr {$nc+2}]x[expr {$nr+2}])" $area um2 M8]]]
}

# ---------------------------------------------------------------- the switches (M11..M16)
# Characterization of the native switch (W = 1 um, L = l_sw): R_on over the signal range with the
# gate at VDD, off-current at V_lo with V_pk across it and the gate at 0, gate capacitance.
proc ::mdac::char_body {p} {
    set vdd [dict get $p vdd]; set lo [dict get $p v_lo]; set hi [expr {$lo + [dict get $p vfs]}]
    set l [dict get $p l_sw]
    set nv sky130_fd_pr__nfet_03v3_nvt
    set b "* native switch: R_on(V), I_off(V_lo), C_g\n"
    append b "Vg g 0 $vdd\nVx x 0 $lo\nEd e x a 0 1\nVa a 0 0.001\n"
    append b "XN e g x 0 $nv W=1 L=$l nf=1\n"
    append b "Vs s 0 $lo\nVd d 0 [expr {$lo + [dict get $p vfs]/2.0}]\nXO d 0 s 0 $nv W=1 L=$l nf=1\n"
    append b "Vc c 0 [expr {($lo + $hi)/2.0}]\nXC c g c 0 $nv W=1 L=$l nf=1\n"
    # one deck per corner: the three temperatures in a loop (the model library loads once)
    append b ".control\nset wr_singlescale\nset wr_vecnames\n"
    foreach t {-40 27 85} {
        set n [string map {- m} $t]
        append b "option temp=$t\nop\n"
        append b "echo \"@@ ioff_$n \$&i(Vd)\"\necho \"@@ cgg_$n \$&@m.xc.m$nv\[cgg\]\"\n"
        append b "dc Vx $lo [format %.4f $hi] 0.025\nlet ron = 0.001/(-i(Ed))\nwrdata ron_$n.txt ron\n"
    }
    append b ".endc\n"
    return $b
}

proc ::mdac::switches {{over {}} {njobs 0}} {
    package require oddtap::spec
    set c [size $over]
    set p [dict merge [dict get $c p] [dict create vdd 1.2 l_sw 0.5 w_min 0.42 fs [expr {[spec::limit amp.rate]*1e6}] \
        f_p2 0.47 f_t 0.25 eps_s 0.05 alpha 0.5 r_src 500.0] $over]
    set N [dict get $p bits]; set nu [expr {(1 << $N) - 1}]
    set lo [dict get $p v_lo]; set vpk [dict get $c vpk]
    # (M13) characterization at every corner and temperature
    set specs {}
    foreach cr {tt ss ff fs sf} {
        lappend specs [dict create name sw_$cr corner $cr temp 27 body [char_body $p] options ".option gmin=1e-15 reltol=1e-5"]
    }
    set res [sizing::characterize mdac $specs $njobs]
    set rmax 0; set rwhere ""; set ioff 0; set iwhere ""; set cg 0
    set ronrows {}
    foreach cr {tt ss ff fs sf} { foreach t {-40 27 85} {
        set n [string map {- m} $t]
        lassign [dict get $res sw_$cr] figs dir
        set tab [sizing::table [sizing::read_wrdata [file join $dir ron_$n.txt]] v-sweep ron]
        set rs [lmap x $tab {lindex $x 1}]
        set r0 [lindex $rs 0]; set rm [expr {[lindex $rs [expr {[llength $rs]/2}]]}]; set r1 [lindex $rs end]
        set mx [tcl::mathfunc::max {*}$rs]
        lappend ronrows [list $cr $t $r0 $rm $r1 $mx]
        if {$mx > $rmax} { set rmax $mx; set rwhere "$cr ${t}C" }
        set io [expr {abs([dict get $figs ioff_$n])}]
        if {$io > $ioff} { set ioff $io; set iwhere "$cr ${t}C" }
        set cg [expr {max($cg, [dict get $figs cgg_$n])}]
    } }
    # (M11) settling
    set tp2 [expr {[dict get $p f_p2]/[dict get $p fs]}]
    set ts [expr {[dict get $p f_t]*$tp2}]
    set ntau [expr {log($nu/[dict get $p eps_s])}]
    set taumax [expr {$ts/$ntau}]
    # (M12) Elmore split; junction capacitance on X: the 2N+2 switch drains at ~1 fF/um of W, taken as 10 % of C_X
    set cunit [expr {[dict get $c cue] + [dict get $c cbp]}]
    set cx [expr {1.1*$nu*$cunit}]
    set al [dict get $p alpha]
    set rpath [expr {$al*$taumax/$cx}]
    set rsw [expr {($rpath - [dict get $p r_src])/2.0}]
    if {$rsw <= 0} { util::fail "mdac: the vin source resistance [dict get $p r_src] ohm alone exceeds the settling budget ($rpath ohm)" }
    set wmin [dict get $p w_min]
    set round {apply {{x} {expr {ceil($x*20)/20.0}}}}
    set wsh [{*}$round [expr {max($wmin, $rmax/$rsw)}]]                          ;# (M13)
    set wb {}
    for {set k 0} {$k < $N} {incr k} {
        set ck [expr {(1 << $k)*$cunit}]
        set rk [expr {(1.0-$al)*$taumax/$ck}]
        lappend wb [{*}$round [expr {max($wmin, $rmax/$rk)}]]
    }
    # achieved time constant, worst corner, all bits selected
    set tau [expr {([dict get $p r_src] + 2*$rmax/$wsh)*$cx + $rmax/[lindex $wb end]*(1 << ($N-1))*$cunit}]
    # (M14) leakage of an unselected MSB plate
    set ron_ref 0
    foreach r $ronrows { set ron_ref [expr {max($ron_ref, [lindex $r 3])}] }
    set eleak [expr {(1 << ($N-1))*$ron_ref*$ioff/$vpk}]
    # (M15) injection of a phase switch
    set qinj [expr {$wsh*$cg*([dict get $p vdd] - $lo)/2.0}]
    set cxmin [expr {$nu*[dict get $c cbp] + 0.1*$cx}]
    set dvx [expr {$qinj/$cxmin}]
    set qvin [expr {$nu*[dict get $c cue]*$vpk + $qinj}]
    # (M16) below the array (blocks/mdac/layout.tcl's frame, from the bottom row's centre): the
    # via2 row 0.74, the channel of N bit buses and x, vref, vin, ra, rb at 0.5 um pitch (first
    # 0.75 down), 0.7 to row A, its tallest pair (the shared switches drawn as two halves), gate
    # contacts and the thick-to-thin oxide gap 1.66, row B (p-tap to n-tap 3.0) and the n-well
    # edge with the pins 0.6; width: the array, the vss tracks 0.9 beyond the outer column
    # centres on the right and the met4 sum spine (0.6 gap + 1.0) on the left
    set wmax [tcl::mathfunc::max [expr {$wsh/2.0}] {*}$wb]
    set hsw [expr {0.74 + 0.75 + ($N + 4)*0.5 + 0.7 + $wmax + 1.66 + 3.0 + 0.6}]
    set C [expr {[dict get $c nc] + 2}]; set R [expr {[dict get $c nr] + 2}]
    set aw [expr {($C - 1)*[dict get $c px] + 0.9 + [dict get $c px]/2.0 + 1.6}]
    set ah [expr {$hsw + ($R - 1)*[dict get $c py] + [dict get $c w]/2.0 + [sizing::rule capm.3]}]
    set area [expr {$aw*$ah}]
    set figs [dict get $c figs]
    lappend figs \
        [list "settling window t_s = [dict get $p f_t] of p2 ([util::fmt [expr {$tp2*1e9}] 3] ns)" [expr {$ts*1e9}] ns M11] \
        [list "time constants for [dict get $p eps_s] LSB at full scale" $ntau - M11] \
        [list "largest time constant tau_max" [expr {$taumax*1e9}] ns M11] \
        [list "load of X, all bits selected (C_u,eff + C_bp per unit, +10 % junctions)" [expr {$cx*1e12}] pF M12] \
        [list "R'_on of the native switch (L [dict get $p l_sw] um), worst: $rwhere" [expr {$rmax/1e3}] kohm*um M13] \
        [list "sign and phase switch width (R_src [util::fmt [dict get $p r_src] 3] ohm)" $wsh um M12] \
        [list "bit switch widths S_b<0..[expr {$N-1}]> = S_n" [join $wb ,] um M12] \
        [list "achieved tau, worst corner, all bits" [expr {$tau*1e9}] ns M12] \
        [list "off-current of the native switch at V_lo $lo V, worst: $iwhere" [expr {$ioff*1e9}] nA/um M14] \
        [list "leakage error of an unselected MSB" $eleak LSB M14] \
        [list "phase-switch injection on X during the gap" [expr {$dvx*1e3}] mV M15] \
        [list "charge from vin per cycle, full scale" [expr {$qvin*1e15}] fC M15] \
        [list "channel and switch rows below the array" $hsw um M16] \
        [list "MDAC area ([format %.2f $aw] x [format %.2f $ah] um)" $area um2 M16]
    return [dict merge $c [dict create p $p figs $figs ronrows $ronrows rmax $rmax wsh $wsh wb $wb tau $tau \
        ioff $ioff eleak $eleak dvx $dvx qvin $qvin cx $cx taumax $taumax ntau $ntau ts $ts tp2 $tp2 cg $cg \
        hsw $hsw area_total $area]]
}

# The R_on table over the signal range (the issue's "at each corner"), for the report.
proc ::mdac::ron_report {s} {
    set lo [dict get $s p v_lo]; set hi [expr {$lo + [dict get $s p vfs]}]
    set o "native switch R_on*W (kohm*um, L [dict get $s p l_sw] um, gate [dict get $s p vdd] V) over the signal range:\n"
    append o [format "  %-4s %5s %9s %9s %9s %9s\n" corner T "V=$lo" "V=[util::fmt [expr {($lo+$hi)/2}] 3]" "V=[util::fmt $hi 3]" max]
    foreach r [dict get $s ronrows] {
        lassign $r c t a b d m
        append o [format "  %-4s %5s %9.2f %9.2f %9.2f %9.2f\n" $c $t [expr {$a/1e3}] [expr {$b/1e3}] [expr {$d/1e3}] [expr {$m/1e3}]]
    }
    return $o
}
