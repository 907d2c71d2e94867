# Charge amplifier (two-stage Miller op-amp with its own bias reference, feedback capacitor and
# correlated double sampling) -- hand analysis.  Every size below comes from an equation; device
# numbers from one characterization deck at tt, 27 C (libs.tech/combined), the capacitor and
# resistor numbers from the loaded model files (parameters_cap_nom, parameters_res_nom,
# models_resistors).
#
# Circuit (ports: sum out vcm vref rst az amp vdd vss):
#   stage 1  M1/M2 nfet_01v8_lvt pair (M1 gate = sum, M2 gate = vcm), M3/M4 pfet_01v8_lvt mirror,
#            M5 tail (n5 units of the reference's nfet);
#   stage 2  M6 pfet_01v8_lvt common source (gate x), M7 sink (n7 units); Miller C_c in series
#            with R_z from vo to x;
#   bias     constant-gm reference: MRA (1 unit, diode), MRB (K units) with R_B in its source,
#            MRC/MRD pfet mirror, start-up MS1..MS3 (no ideal source, no bias pin);
#   CDS      phase 1 (rst, az): S1 (T-switch S1A/S1B, S1C clamps its middle in phase 2) closes
#            vo to sum, the amplifier in unity feedback stores its offset on the summing node,
#            S2 (native) holds the feedback capacitor's output plate at vref; rst opens first;
#            phase 2 (amp): S3 (native + pfet) joins that plate to vo: the charge of the taps
#            moves onto C_f and out = vref - Q/C_f, the offset cancelled (stored on C_f in
#            phase 1).  pfet_01v8 (standard Vt) is not used: |V_GS| = 1.0..1.13 V at 1 uA for
#            W/L = 4 leaves nothing at 1.2 V; the lvt pfet is the analog pfet here.
#   (A1)  C_in = n_taps (2^N - 1) C_u; worst-case weight set (all eight weights 255, one sign, full
#         input) gives the largest charge Q_max = C_in V_FS/2 (input +-V_FS/2 around vref)
#   (A2)  output swing between V_edge,n = 0.2 V (M7 saturated) and VDD - V_edge,p, V_edge,p = 0.3 V
#         (M6 saturated, and M4, whose V_SD equals V_SG6, keeps its output resistance; at fs,
#         85 C the lvt pfet's |Vt| is near 0.1 V): vref = (V_edge,n + VDD - V_edge,p)/2,
#         V_o,pk = vref - V_edge,n;
#         C_f = Q_max / V_o,pk, drawn as n_f square MIM units of side <= 30 um
#   (A3)  C_p = 10 % of C_in; beta = C_f/(C_f + C_in + C_p); phase-1 load C_L1 = C_in + C_f + C_p;
#         phase-2 load C_L2 = C_next + C_f (1 - beta)
#   (A4)  eps = 2^-(N+1) of the full-scale step, half to each phase: N_tau = ln(2/eps)
#   (A5)  t_ph = 1/(2 f_s) - t_nov; linear settling in half of it: tau_2 = 0.5 t_ph / N_tau;
#         loop crossover f_c2 = 1/(2 pi tau_2); GBW = f_c2 / beta
#   (A6)  sampled output noise (phase 2, plus phase-1 sample carried by 1/beta):
#         v_n^2 = 2 k T gamma (1 + g_m3/g_m1)/C_c (1/beta + 1/beta^2) <= (LSB_out/4)^2,
#         LSB_out = 2 V_o,pk / 2^N; C_c = 1.6 x the minimum (switch and bias noise)
#   (A6b) the same through the loop gains of A9 (the zero of R_z widens both loops): input
#         density 8 k T gamma (1 + r)/gm_1, r = gm_4/gm_1 at the operating point, times the
#         integral of |T/(1+T)|^2 from f_s/10 (CDS removes slower noise) to 1 GHz, phase 2 / beta^2;
#         C_c grows by (v_n/target)^2 until v_n <= target = limit/1.7 (A7..A10, A14 redone each
#         time); the factor covers what the model leaves out: tail, reference, R_z and switch
#         noise (with them the noise analysis of the circuit gives up to 1.6 times the model at 85 C)
#   (A7)  slewing in a tenth of the phase over the largest output move dV = vcm - (vref - V_o,pk):
#         I_tail >= SR C_c; gm_1 = 2 pi GBW C_c; I_tail >= 2 gm_1/(gm/Id)_1; n5 units
#   (A8)  second pole at the phase-2 crossover with the phase-1 load:
#         gm_6 = 2 pi f_c2 C_L1,eff, C_L1,eff = C_L1 + C_1 + C_1 C_L1/C_c (C_1 = gate of M6);
#         I_7 = max(gm_6/(gm/Id)_6, SR (C_L2 + C_c)) (M7 alone pulls vo down by dV in phase 2),
#         n7 units; W_6 from the pfet's current density at (gm/Id)_6
#   (A9)  R_z puts the zero on the phase-1 second pole p_2 = gm_6/(2 pi C_L1,eff):
#         R_z = (1 + C_L1,eff/C_c)/gm_6; remaining pole p_3 = 1/(2 pi R_z C_1); loop gain
#         f0/f (1 + jf/z)/((1 + jf/p_2)(1 + jf/p_3)), f0 = f_u (phase 1) or beta f_u (phase 2,
#         p_2 = gm_6/(2 pi C_L2,eff)): crossover and phase margin
#   (A10) no systematic offset: (W/L)_4 = (W/L)_6 (I_tail/2)/I_7
#   (A11) constant-gm reference in weak inversion: R_B = n vT ln K / I_u
#   (A12) switches: S1 (two halves in series) and S3 R <= 2/gm_6 (each adds to the output
#         resistance the load sees); S2 R <= tau_2 / C_f; widths from the characterized
#         on-conductance (lvt pfet at V_SG = vcm; native at the low end of the output)
#   (A16) charge injection: S1B gives W L C_ox (vcm - |Vt|)/2 to the summing node when rst ends
#         (an output offset of that over C_f); a half-width dummy on sum, clocked by rst, takes it
#         back.  The finite gain leaves (vref - vcm)/(beta A_0)
#         at the output as well (the amplifier output sits at vcm in the reset phase).  With CDS a planted input offset V_os leaves V_os/(1 + beta A_0) plus the change of
#         that charge, V_os W L C_ox/(2 C_f)
#   (A13) supply current = 2 I_u (reference) + I_start + I_tail + I_7 <= amp.supply_current
#   (A14) DC gain A_0 = gm_1/(gds_2 + gds_4) x gm_6/(gds_6 + gds_7) at the operating points;
#         required 1/(beta e_gain) for a 1 % common gain error (the table holds 50 dB)
#   (A15) slew rate SR = min(I_tail/C_c, I_7/(C_L2 + C_c)); area of C_f (MIM plus capm.2a spacing)
package require oddtap::util
package require oddtap::sizing
package require oddtap::spec
source [file join [file dirname [info script]] .. mdac size.tcl]
namespace eval ::chargeamp {}

proc ::chargeamp::defaults {} {
    return [dict create taps 8 bits 8 fs [expr {[spec::limit amp.rate]*1e6}] vdd 1.2 vfs 0.6 \
        vcm 0.85 v_edge_n 0.2 v_edge_p 0.3 cp_frac 0.1 c_next 0.5e-12 t_nov 10e-9 t_early 5e-9 \
        lin 0.5 slew 0.2 gamma [expr {2.0/3}] cc_margin 1.6 noise_margin 1.7 gmid6 12.0 temp_noise 85 \
        K 8 i_u 1.7e-6 wu 4.0 lu 2.0 w1 4.0 l1 2.0 l4 2.0 l6 0.7 ls 0.35 lnat 0.5 \
        e_gain 0.01 mim_max 30.0]
}

# Device numbers at tt, 27 C (one deck, cached): pfet current density at (gm/Id)_6, the nfet's
# weak-inversion slope factor, on-conductance per square of the lvt pfet at V_SG = vcm and of
# the native nfet at 1.2 V gate, V_S = vref (and at the low end of the output), the input
# device's gm/Id at its current.
proc ::chargeamp::char_body {p} {
    set vdd [dict get $p vdd]; set vcm [dict get $p vcm]
    set vref [expr {([dict get $p v_edge_n] + $vdd - [dict get $p v_edge_p])/2.0}]
    set lo [dict get $p v_edge_n]
    set b "Vdd vdd 0 $vdd\nVg6 g6 0 0\nXP6 d6 g6 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=[dict get $p l6] nf=1\nVd6 d6 0 [expr {$vdd-0.6}]\n"
    append b "Vgn gn 0 0\nXNU dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=[dict get $p wu] L=[dict get $p lu] nf=1\nVdn dn 0 0.6\n"
    append b "Vs1 s1 0 $vcm\nVd1 d1 0 [expr {$vcm - 0.01}]\nXS1 d1 0 s1 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=[dict get $p ls] nf=1\n"
    append b "Vg2 g2 0 $vdd\nVs2 s2 0 $vref\nVd2 d2 0 [expr {$vref + 0.01}]\nXS2 d2 g2 s2 0 sky130_fd_pr__nfet_03v3_nvt W=1 L=[dict get $p lnat] nf=1\n"
    append b "Vs3 s3 0 $lo\nVd3 d3 0 [expr {$lo + 0.01}]\nXS3 d3 g2 s3 0 sky130_fd_pr__nfet_03v3_nvt W=1 L=[dict get $p lnat] nf=1\n"
    append b ".control\nop\n"
    append b "let g1 = -i(vd1)/0.01\nlet g2 = -i(vd2)/0.01\nlet g3 = -i(vd3)/0.01\n"
    append b "echo \"@@ gp_sq \$&g1\"\necho \"@@ gn_mid \$&g2\"\necho \"@@ gn_lo \$&g3\"\n"
    append b "dc vg6 [expr {$vdd}] 0 -0.002\nlet id6 = i(vd6)\nlet gmid6 = -deriv(id6)/id6\n"
    append b "meas dc j6 find id6 when gmid6=[dict get $p gmid6]\necho \"@@ j6 \$&j6\"\n"
    append b "dc vgn 0 [expr {$vdd}] 0.002\nlet idn = -i(vdn)\nlet gmidn = deriv(idn)/idn\n"
    append b "meas dc gmidmax max gmidn\necho \"@@ gmid_max \$&gmidmax\"\n"
    append b ".endc\n"
    return $b
}

# Operating-point gm and gds of the four gain devices at their currents (second deck).
proc ::chargeamp::op_body {p s} {
    set vdd [dict get $p vdd]
    set ih [expr {[dict get $s i_tail]/2.0}]; set i7 [dict get $s i7]
    set b "Vdd vdd 0 $vdd\n"
    # input device: diode copy carries I_tail/2, the device at V_DS = 0.35 V
    append b "I1 vdd g1 $ih\nXD1 g1 g1 0 0 sky130_fd_pr__nfet_01v8_lvt W=[dict get $p w1] L=[dict get $p l1] nf=1\n"
    append b "XM1 d1 g1 0 0 sky130_fd_pr__nfet_01v8_lvt W=[dict get $p w1] L=[dict get $p l1] nf=1\nV1 d1 0 0.35\n"
    append b "I4 g4 0 $ih\nXD4 g4 g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=[dict get $s w4] L=[dict get $p l4] nf=1\n"
    append b "XM4 d4 g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=[dict get $s w4] L=[dict get $p l4] nf=1\nV4 d4 0 0.7\n"
    append b "I6 g6 0 $i7\nXD6 g6 g6 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=[dict get $s w6] L=[dict get $p l6] nf=1\n"
    append b "XM6 d6 g6 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=[dict get $s w6] L=[dict get $p l6] nf=1\nV6 d6 0 [dict get $p vref]\n"
    set w7 [expr {[dict get $s n7]*[dict get $p wu]}]
    append b "I7 vdd g7 $i7\nXD7 g7 g7 0 0 sky130_fd_pr__nfet_01v8_lvt W=$w7 L=[dict get $p lu] nf=1\n"
    append b "XM7 d7 g7 0 0 sky130_fd_pr__nfet_01v8_lvt W=$w7 L=[dict get $p lu] nf=1\nV7 d7 0 [dict get $p vref]\n"
    append b ".control\nop\n"
    foreach {n m} {1 nfet_01v8_lvt 4 pfet_01v8_lvt 6 pfet_01v8_lvt 7 nfet_01v8_lvt} {
        foreach q {gm gds cgg} {
            append b "let x = @m.xm$n.msky130_fd_pr__$m\[$q\]\necho \"@@ ${q}$n \$&x\"\n"
        }
    }
    append b ".endc\n"
    return $b
}

# res_xhigh_po_0p35 resistance of body length L (models_resistors.spice, parameters_res_nom):
# R = 2 rhead + rs (L - 0.0592)/weff', weff' = w - 0.056 - 0.0672 (0.69 - w), rhead = 188.2/(weff' + 1.41)
proc ::chargeamp::res_len {r} {
    set rs [sizing::res_param sw_sky130_fd_pr__res_xhigh_po_rs]
    set w 0.35
    set we [expr {$w - 0.056 - 0.0672*(0.69 - $w)}]
    set rh [expr {188.2/($we + 1.41)}]
    return [expr {ceil((($r - 2*$rh)*$we/$rs + 0.0592)*100)/100.0}]
}
proc ::chargeamp::res_val {l} {
    set rs [sizing::res_param sw_sky130_fd_pr__res_xhigh_po_rs]
    set w 0.35
    set we [expr {$w - 0.056 - 0.0672*(0.69 - $w)}]
    return [expr {2*188.2/($we + 1.41) + $rs*($l - 0.0592)/$we}]
}

# Loop crossover and phase margin of f0/f (1 + j f/z)/((1 + j f/p2)(1 + j f/p3)): {f_c PM}.
proc ::chargeamp::pm_model {f0 z p2 p3} {
    set lo [expr {$f0*1e-3}]; set hi [expr {$f0*1e3}]
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($lo*$hi)}]
        set m [expr {$f0/$f*sqrt(1 + pow($f/$z, 2))/sqrt(1 + pow($f/$p2, 2))/sqrt(1 + pow($f/$p3, 2))}]
        if {$m > 1} { set lo $f } else { set hi $f }
    }
    set d [expr {180/acos(-1)}]
    set pm [expr {90 + atan($f/$z)*$d - atan($f/$p2)*$d - atan($f/$p3)*$d}]
    return [list $f $pm]
}

# Noise bandwidth (Hz) of the closed loop T/(1 + T), T = f0/(jf) (1 + jf/z)/((1 + jf/p2)(1 + jf/p3)),
# integrated on a log grid from flo to fhi.
proc ::chargeamp::noise_bw {f0 z p2 p3 flo fhi} {
    set n 2000
    set sum 0.0
    set r [expr {pow($fhi/$flo, 1.0/$n)}]
    set f $flo
    for {set i 0} {$i < $n} {incr i} {
        set f2 [expr {$f*$r}]
        set fm [expr {sqrt($f*$f2)}]
        # complex T at fm
        set nr 1.0; set ni [expr {$fm/$z}]
        set d1r 1.0; set d1i [expr {$fm/$p2}]
        set d2r 1.0; set d2i [expr {$fm/$p3}]
        set dr [expr {$d1r*$d2r - $d1i*$d2i}]; set di [expr {$d1r*$d2i + $d1i*$d2r}]
        # f0/(j fm) = -j f0/fm
        set ar [expr {0.0}]; set ai [expr {-$f0/$fm}]
        set tr [expr {$ar*$nr - $ai*$ni}]; set ti [expr {$ar*$ni + $ai*$nr}]
        set den [expr {$dr*$dr + $di*$di}]
        set Tr [expr {($tr*$dr + $ti*$di)/$den}]; set Ti [expr {($ti*$dr - $tr*$di)/$den}]
        # H = T/(1+T)
        set hr [expr {1 + $Tr}]; set hi $Ti
        set m2 [expr {($Tr*$Tr + $Ti*$Ti)/($hr*$hr + $hi*$hi)}]
        set sum [expr {$sum + $m2*($f2 - $f)}]
        set f $f2
    }
    return $sum
}

proc ::chargeamp::size {{over {}} {njobs 0}} {
    set p [dict merge [defaults] $over]
    set pi [expr {acos(-1)}]
    set k $sizing::k
    set N [dict get $p bits]
    set m [mdac::size]
    set cu [dict get $m cu]
    set ca [sizing::cap_param sw_cap_mim_ca]
    set dw [expr {[sizing::cap_param sw_cap_mim_dw]*1e6}]
    # (A1)
    set nu [expr {(1 << $N) - 1}]
    set cin [expr {[dict get $p taps]*$nu*$cu}]
    set qmax [expr {$cin*[dict get $p vfs]/2.0}]
    # (A2)
    set vdd [dict get $p vdd]
    set vref [expr {([dict get $p v_edge_n] + $vdd - [dict get $p v_edge_p])/2.0}]
    dict set p vref $vref
    set vopk [expr {$vref - [dict get $p v_edge_n]}]
    if {$vopk <= 0} { util::fail "chargeamp: no output swing left (edges [dict get $p v_edge_n] and [dict get $p v_edge_p] V)" }
    set cf0 [expr {$qmax/$vopk}]
    set amax [dict get $p mim_max]
    set nf [expr {int(ceil($cf0/($ca*1e12*pow($amax + $dw, 2))*1e12))}]
    set af [expr {ceil((sqrt($cf0/$nf/($ca*1e12)*1e12) - $dw)*100)/100.0}]
    set cf [expr {$nf*$ca*1e12*pow($af + $dw, 2)*1e-12}]
    # (A3)
    set cp [expr {[dict get $p cp_frac]*$cin}]
    set beta [expr {$cf/($cf + $cin + $cp)}]
    set cl1 [expr {$cin + $cf + $cp}]
    set cl2 [expr {[dict get $p c_next] + $cf*(1 - $beta)}]
    set cser [expr {$cf*($cin + $cp)/($cf + $cin + $cp)}]
    # (A4)
    set eps [expr {pow(2.0, -($N + 1))}]
    set ntau [expr {log(2.0/$eps)}]
    # (A5)
    set tph [expr {1.0/(2*[dict get $p fs]) - [dict get $p t_nov]}]
    set tau2 [expr {[dict get $p lin]*$tph/$ntau}]
    set fc2 [expr {1.0/(2*$pi*$tau2)}]
    set gbw [expr {$fc2/$beta}]
    # (A6)
    set kT [expr {$k*([dict get $p temp_noise] + 273.15)}]
    set lsbo [expr {2*$vopk/(1 << $N)}]
    set vnmax [expr {$lsbo/4.0}]
    set nfac [expr {2*$kT*[dict get $p gamma]*2*(1.0/$beta + 1.0/($beta*$beta))}]
    set ccmin [expr {$nfac/($vnmax*$vnmax)}]
    set ac [expr {ceil((sqrt([dict get $p cc_margin]*$ccmin/$ca) - $dw)*100)/100.0}]
    set ac [expr {max($ac, [sizing::rule capm.1])}]
    set cc [expr {$ca*pow($ac + $dw, 2)}]
    set vn0 [expr {sqrt($nfac/$cc)}]
    # device numbers
    util::progress chargeamp "size" "characterizing devices at tt 27 C"
    set ch [lindex [dict get [sizing::characterize chargeamp [list [dict create name ca_dev corner tt temp 27 body [char_body $p] \
        options ".option gmin=1e-15"]] $njobs] ca_dev] 0]
    foreach q {j6 gmid_max gp_sq gn_mid gn_lo} {
        if {![dict exists $ch $q] || ![string is double -strict [dict get $ch $q]]} { util::fail "chargeamp: characterization gave no $q" }
    }
    set vt [sizing::vT 27]
    set nslope [expr {1.0/([dict get $ch gmid_max]*$vt)}]
    set j6 [expr {abs([dict get $ch j6])/(10.0/[dict get $p l6])}]   ;# A per square at (gm/Id)_6
    # (A11) reference unit current and resistor
    set iu [dict get $p i_u]
    set rb [expr {$nslope*$vt*log([dict get $p K])/$iu}]
    set lrb [res_len $rb]
    # (A7)..(A10), (A12), (A14) and the noise of the loop as built (A6b); C_c grows until the
    # sampled noise meets its limit with the loop bandwidths of the hand model
    set cox [expr {3.9*$sizing::eps0/4.1e-9}]
    set iu [dict get $p i_u]
    for {set iter 1} {1} {incr iter} {
        # (A7) tail
        set dvmax [expr {[dict get $p vcm] - ($vref - $vopk)}]
        set sr [expr {$dvmax/([dict get $p slew]*$tph)}]
        set gm1 [expr {2*$pi*$gbw*$cc}]
        set gmid1 8.0
        set itail [expr {max($sr*$cc, 2*$gm1/$gmid1)}]
        set n5 [expr {int(ceil($itail/$iu))}]
        set itail [expr {$n5*$iu}]
        # (A8) output stage, with C_1 from M6's own gate (two passes)
        set c1 0.1e-12
        foreach pass {1 2} {
            set cl1e [expr {$cl1 + $c1 + $c1*$cl1/$cc}]
            set gm6 [expr {2*$pi*$fc2*$cl1e}]
            set i7 [expr {max($gm6/[dict get $p gmid6], $sr*($cl2 + $cc))}]
            set n7 [expr {int(ceil($i7/$iu))}]
            set i7 [expr {$n7*$iu}]
            set w6 [expr {$i7/$j6*[dict get $p l6]}]
            set nf6 [expr {2*int(ceil($w6/12.0))}]
            set w6 [expr {$nf6*ceil($w6/$nf6*100)/100.0}]
            set c1 [expr {2.0/3*$cox*$w6*1e-6*[dict get $p l6]*1e-6}]
        }
        # (A10)
        set w4 [expr {$w6/[dict get $p l6]*($itail/2.0)/$i7*[dict get $p l4]}]
        set nf4 [expr {int(ceil($w4/6.0))}]
        set w4 [expr {$nf4*ceil($w4/$nf4*100)/100.0}]
        set sizes [dict create cf $cf nf $nf af $af cc $cc ac $ac rb $rb lrb $lrb \
            n5 $n5 n7 $n7 itail $itail i_tail $itail i7 $i7 w6 $w6 nf6 $nf6 w4 $w4 nf4 $nf4 \
            vopk $vopk beta $beta cin $cin cp $cp cl1 $cl1 cl2 $cl2 cu $cu tph $tph]
        # (A14) gain at the operating points
        util::progress chargeamp "size" "operating points of the gain devices at tt 27 C (C_c [format %.0f [expr {$cc*1e15}]] fF)"
        set op [lindex [dict get [sizing::characterize chargeamp [list [dict create name ca_op corner tt temp 27 \
            body [op_body $p $sizes] options ".option gmin=1e-15"]] $njobs] ca_op] 0]
        foreach q {gm1 gds1 gm4 gds4 gm6 gds6 gds7} {
            if {![dict exists $op $q] || ![string is double -strict [dict get $op $q]]} { util::fail "chargeamp: operating point gave no $q" }
        }
        set a1 [expr {[dict get $op gm1]/([dict get $op gds1] + [dict get $op gds4])}]
        set a2 [expr {[dict get $op gm6]/([dict get $op gds6] + [dict get $op gds7])}]
        set a0 [expr {20*log10($a1*$a2)}]
        set a0req [expr {20*log10(1.0/($beta*[dict get $p e_gain]))}]
        set gm1op [dict get $op gm1]
        set gm6op [dict get $op gm6]
        if {[dict exists $op cgg6] && [string is double -strict [dict get $op cgg6]]} {
            # the gate of M6 at its operating point replaces the 2/3 Cox W L estimate
            set c1 [expr {abs([dict get $op cgg6])}]
            set cl1e [expr {$cl1 + $c1 + $c1*$cl1/$cc}]
        }
        # (A12) switches: the two halves of S1 together, and S3, no more than 2/gm_6 (they add to the
        # output resistance the load sees, and S1's channel charge ends on the summing node: A16);
        # S2 charges C_f within tau_2
        set ron1 [expr {2.0/$gm6op}]
        set ws1 [expr {ceil(2.0/($ron1*abs([dict get $ch gp_sq])*[dict get $p ls])*[dict get $p ls]*4)/4.0}]
        set ws3 [expr {max(1.0, ceil(1.0/($ron1*abs([dict get $ch gn_lo]))*4)/4.0)}]
        set ws3p [expr {max(1.0, ceil(1.0/($ron1*abs([dict get $ch gp_sq]))*4)/4.0)}]
        set rs2 [expr {$tau2/$cf}]
        set ws2 [expr {max(1.0, ceil(1.0/($rs2*abs([dict get $ch gn_mid]))*4)/4.0)}]
        # (A16) S1B gives half its channel charge to the summing node when it opens: a dummy of half
    # its width on sum, clocked in antiphase, takes it back
    set ws1a $ws1; set ws1b $ws1
    set ws1d [expr {ceil($ws1b/2.0*4)/4.0}]
    foreach k {ws1 ws1a ws1b ws2 ws3 ws3p ws1d} { dict set sizes $k [set $k] }
        # (A9) R_z puts the zero on the second pole of phase 1, p_2 = gm_6/(2 pi C_L1,eff):
        # R_z = (1 + C_L1,eff/C_c)/gm_6; remaining pole p_3 = 1/(2 pi R_z C_1); phase 2 has its
        # second pole at gm_6/(2 pi C_L2,eff), above the zero
        set rz [expr {(1 + $cl1e/$cc)/$gm6op}]
        set lrz [res_len $rz]
        set rz [res_val $lrz]
        set z [expr {1.0/(2*$pi*$cc*($rz - 1.0/$gm6op))}]
        set p3 [expr {1.0/(2*$pi*$rz*$c1)}]
        set p2a [expr {$gm6op/(2*$pi*$cl1e)}]
        set cl2e [expr {$cl2 + $c1 + $c1*$cl2/$cc}]
        set p2b [expr {$gm6op/(2*$pi*$cl2e)}]
        dict set sizes rz $rz
        dict set sizes lrz $lrz
        set fu [expr {$gm1op/(2*$pi*$cc)}]
        lassign [pm_model $fu $z $p2a $p3] fc1 pm1
        lassign [pm_model [expr {$beta*$fu}] $z $p2b $p3] fc2s pm2
        # (A6b) sampled noise: input density 8 k T gamma (1 + r)/gm_1 through the closed loops of
        # the model (|T/(1+T)|^2 integrated from f_s/10 to 1 GHz), r = gm_4/gm_1
        set r [expr {abs([dict get $op gm4])/$gm1op}]
        set sin [expr {2*4*$kT*[dict get $p gamma]*(1 + $r)/$gm1op}]
        set flo [expr {[dict get $p fs]/10.0}]
        set v22 [expr {$sin/($beta*$beta)*[noise_bw [expr {$beta*$fu}] $z $p2b $p3 $flo 1e9]}]
        set v21 [expr {$sin*[noise_bw $fu $z $p2a $p3 $flo 1e9]}]
        set vn [expr {sqrt($v22 + $v21/($beta*$beta))}]
        set vtarget [expr {$vnmax/[dict get $p noise_margin]}]
        if {$vn <= $vtarget || $iter >= 6} break
        set ac [expr {ceil((sqrt($cc*pow($vn/$vtarget, 2)*1.02/$ca) - $dw)*100)/100.0}]
        set cc [expr {$ca*pow($ac + $dw, 2)}]
    }
    # (A13) current: reference (two branches), start-up (bounded by its long pfet), tail, output
    set istart 0.1e-6
    set itot [expr {2*$iu + $istart + $itail + $i7}]
    # (A15)
    set slew_rate [expr {min($itail/$cc, $i7/($cl2 + $cc))}]
    set sp [sizing::rule capm.2a]
    set cf_area [expr {$nf*pow($af + $sp, 2)}]
    set hand [dict create gbw $gbw fu $fu fc2 $fc2 fc2s $fc2s fc1 $fc1 pm1 $pm1 pm2 $pm2 sr $slew_rate vopk $vopk vn $vn \
        itot $itot a0 $a0 a0req $a0req ntau $ntau eps $eps cf_area $cf_area]
    dict set sizes gm1 $gm1op
    set fmt {apply {{x d} {expr {$x*$d}}}}
    set figs [list \
        [list "largest tap charge Q_max (all 8 taps at 255, V_FS/2 = [expr {[dict get $p vfs]/2}] V)" [expr {$qmax*1e12}] pC A1] \
        [list "output swing +-V_o,pk about vref [format %.3f $vref] V" $vopk V A2] \
        [list "feedback capacitor C_f ($nf MIM units of $af um)" [expr {$cf*1e12}] pF A2] \
        [list "feedback capacitor area (MIM + capm.2a spacing)" $cf_area um2 A15] \
        [list "feedback factor beta (C_p [format %.2f [expr {$cp*1e12}]] pF)" $beta - A3] \
        [list "loads: phase 1 C_L1 / phase 2 C_L2" "[format %.2f [expr {$cl1*1e12}]]/[format %.2f [expr {$cl2*1e12}]]" pF A3] \
        [list "settling time constants per phase (2^-[expr {$N+1}] split in two)" $ntau - A4] \
        [list "phase length / loop crossover f_c2" "[format %.0f [expr {$tph*1e9}]] ns/[format %.2f [expr {$fc2*1e-6}]]" MHz A5] \
        [list "required GBW" [expr {$gbw*1e-6}] MHz A5] \
        [list "Miller C_c for sampled noise <= LSB_out/4 ([format %.1f [expr {$ccmin*1e15}]] fF min; $iter passes)" [expr {$cc*1e15}] fF "A6,A6b"] \
        [list "output noise, sampled, single-pole loops (LSB_out [format %.3f [expr {$lsbo*1e3}]] mV)" [expr {$vn0*1e3}] mV A6] \
        [list "output noise with the loop bandwidths of A9, r = gm_4/gm_1 [format %.2f $r]" [expr {$vn*1e3}] mV A6b] \
        [list "tail current ($n5 units of [format %.2f [expr {$iu*1e6}]] uA)" [expr {$itail*1e6}] uA A7] \
        [list "output stage current ($n7 units), gm_6 at gm/Id [dict get $p gmid6]" [expr {$i7*1e6}] uA A8] \
        [list "M6 W (L [dict get $p l6] um) / M3,M4 W (L [dict get $p l4] um)" "$w6/$w4" um "A8,A10"] \
        [list "R_z on the second pole / remaining pole" "[format %.1f [expr {$rz*1e-3}]] k/[format %.1f [expr {$p3*1e-6}]] M" "ohm/Hz" A9] \
        [list "reference R_B (n = [format %.2f $nslope], K [dict get $p K]), xhigh_po L" "[format %.1f [expr {$rb*1e-3}]] k/$lrb um" "ohm/um" A11] \
        [list "switch widths S1A, S1B, dummy / S2 / S3 native, pfet" "$ws1a,$ws1b,$ws1d/$ws2/$ws3,$ws3p" um "A12,A16"] \
        [list "unity-gain frequency f_u (gm_1 [format %.1f [expr {$gm1op*1e6}]] uS)" [expr {$fu*1e-6}] MHz A14] \
        [list "loop crossover / phase margin, phase 2" "[format %.2f [expr {$fc2s*1e-6}]] MHz/[format %.0f $pm2]" deg A9] \
        [list "loop crossover / phase margin, phase 1 (unity feedback)" "[format %.2f [expr {$fc1*1e-6}]] MHz/[format %.0f $pm1]" deg A9] \
        [list "slew rate" [expr {$slew_rate*1e-6}] V/us A15] \
        [list "open-loop DC gain (needed [format %.1f $a0req] dB for 1 % gain error)" $a0 dB A14] \
        [list "supply current estimate (limit [spec::limit amp.supply_current] uA)" [expr {$itot*1e6}] uA A13]]
    return [dict create p $p sizes $sizes hand $hand figs $figs]
}
