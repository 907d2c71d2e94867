# Charge amplifier benches (ngspice decks).  Bench-only elements: ideal supplies and references,
# the phase sources, the MDAC load (per instance 8 tap capacitors of 255 C_u with ideal bottom-
# plate switches, 1 kohm, to vref in phase 1 and to the held sample in phase 2), the summing-node
# parasitic C_p, the next stage C_next on out, and the loop-break elements of the AC deck.
#
#   tran   two instances A and B on the same phases, inputs of opposite sign alternating cycle by
#          cycle (+-V_FS/2 on all eight taps: the worst-case weight set); the last amplify phase is
#          held for t_ext more, and the settling error is |v(end of phase) - v(end of hold)|
#          relative to the full-scale step V_o,pk; supply current of A averaged over whole cycles;
#          slew rate = steepest output edge of A in the last amplify phase
#   ac     the loop broken at the gate of the input device on the summing node (M1; an exact
#          break: a gate), DC closed through a 1 GH inductor with a level shift so that out sits
#          at vref (or vref +- V_o,pk for the gain at the ends of the swing), AC through 1 F:
#          loop gain T = -v(sum)/v(ai) in the amplify-phase network (S3 on, C_f, taps, C_p,
#          C_next) and in the reset network (S1 on: unity feedback onto the summing node);
#          open-loop gain A = -v(vo)/v(ai) (DC gain, unity-gain frequency = GBW).  A second,
#          closed instance gives the sampled noise: amplify phase at out, reset phase at sum
#          (carried to the output by 1/beta), integrated from f_s/10 (CDS removes what is
#          slower) to 1 GHz
#   cds    zero input, a planted offset in series with vcm (instance B) against none (A), with
#          the CDS phases and with CDS off (S3 closed in both phases, S2 never: the conventional
#          reset of C_f by S1)
#   wave   (bench parameter, 0/1) the tran and ac decks also write their waveforms for the
#          datasheet: wave_tran_T.txt (out and vo of both instances), wave_ac_T.txt (|A|, |T|,
#          phase of T in the amplify phase, |T| and phase in the reset phase), T the temperature
#   mc     process + mismatch (the *_mm section, fixed seed): two cycles at zero input; raw
#          input offset v(sum) - vcm at the end of the reset phase, residual output offset
#          out - vref at the end of the amplify phase
namespace eval ::cabench {}

# Instance line of the block by port name (the port order is read from the netlist).
proc ::cabench::inst {name file cell nets} {
    set pins [signoff::spice_pins $file $cell]
    if {![llength $pins]} { util::fail "chargeamp bench: no .subckt $cell in $file" }
    set o "X$name"
    foreach p $pins {
        set p [string tolower $p]
        if {![dict exists $nets $p]} { util::fail "chargeamp bench: no net for port $p of $cell" }
        append o " [dict get $nets $p]"
    }
    return "$o $cell"
}

# The DUT netlist with the loop broken at the input device's gate: subckt CELL_brk with a first
# port ai that drives the gate of the nfet_01v8_lvt whose gate is the summing node.  Fails when
# there is not exactly one such device.
proc ::cabench::break_netlist {file cell out} {
    set txt [string map {"\n+" " "} [util::slurp $file]]
    set lines [split $txt \n]
    set o {}; set in 0; set hits 0
    foreach l $lines {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $l -> rest]} {
            set in 1
            lappend o ".subckt ${cell}_brk ai $rest"
            continue
        }
        if {$in && [regexp -nocase {^\.ends} $l]} { set in 0 }
        if {$in && [regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__nfet_01v8_lvt)(\s.*)?$} $l -> n d g s b m rest]} {
            if {[string tolower $g] eq "sum" && [string tolower $d] ne "sum" && [string tolower $s] ne "sum"} {
                incr hits
                set l "$n $d ai $s $b $m$rest"
            }
        }
        lappend o $l
    }
    if {$hits != 1} { util::fail "chargeamp bench: $hits input devices with their gate on sum in $file (want 1)" }
    util::spit $out [join $o \n]
    return $out
}

# PWL of the phases over ncyc cycles of period T; the last amplify phase held until tend.
proc ::cabench::phases {T ncyc tn te tend vdd {cds 1}} {
    set tr 1e-9
    set az [list 0 $vdd]; set rst [list 0 $vdd]; set amp [list 0 0]
    for {set k 0} {$k < $ncyc} {incr k} {
        set t0 [expr {$k*$T}]
        if {$k > 0} {
            lappend az $t0 0 [expr {$t0+$tr}] $vdd
            lappend rst $t0 0 [expr {$t0+$tr}] $vdd
        }
        lappend rst [expr {$t0 + $T/2 - $tn - $te}] $vdd [expr {$t0 + $T/2 - $tn - $te + $tr}] 0
        lappend az [expr {$t0 + $T/2 - $tn}] $vdd [expr {$t0 + $T/2 - $tn + $tr}] 0
        lappend amp [expr {$t0 + $T/2}] 0 [expr {$t0 + $T/2 + $tr}] $vdd
        if {$k < $ncyc - 1} {
            lappend amp [expr {$t0 + $T - $tn}] $vdd [expr {$t0 + $T - $tn + $tr}] 0
        }
    }
    if {!$cds} {
        # CDS off: S2 never closes, S3 closed in both phases (C_f reset by S1 across it)
        set az [list 0 0 $tend 0]
        set amp [list 0 $vdd $tend $vdd]
    }
    return [list $az $rst $amp]
}

# The MDAC load of one instance: taps capacitors of nu*C_u, bottom plates switched to vref (az)
# and to the held sample (amp); C_p on the summing node, C_next on out.
proc ::cabench::mdac_load {tag sum out vin b} {
    set ct [expr {[dict get $b nu]*[dict get $b cu]}]
    set o ""
    for {set k 0} {$k < [dict get $b taps]} {incr k} {
        append o "C${tag}t$k $sum bp${tag}$k $ct\n"
        append o "S${tag}r$k bp${tag}$k vref az 0 swm\nS${tag}i$k bp${tag}$k $vin amp 0 swm\n"
    }
    append o "C${tag}p $sum 0 [dict get $b cp]\nC${tag}n $out 0 [dict get $b cnext]\n"
    return $o
}

proc ::cabench::supplies {b} {
    return "Vss vss 0 0\nVcm vcm 0 [dict get $b vcm]\nVref vref 0 [dict get $b vref]\n.model swm sw vt=[expr {[dict get $b vdd]/2}] vh=0.05 ron=1k roff=1e13\n"
}

# Transient settling / current / slew deck.  b: bench parameters (see block.tcl bench_params).
proc ::cabench::tran {dut cell b} {
    set T [dict get $b T]; set n [dict get $b ncyc]; set vdd [dict get $b vdd]
    set tn [dict get $b tn]; set te [dict get $b te]
    set tnom [expr {$n*$T - $tn - 2e-9}]
    set tend [expr {$tnom + [dict get $b text]}]
    lassign [phases $T $n $tn $te [expr {$tend + 1e-9}] $vdd] az rst amp
    set o "* chargeamp settling bench: f_s [util::fmt [expr {1e-6/$T}] 4] MS/s, $n cycles, last amplify phase held [util::fmt [expr {[dict get $b text]*1e9}] 3] ns more\n"
    append o ".include $dut\n[supplies $b]"
    append o "Vdda vdda 0 $vdd\nVddb vddb 0 $vdd\n"
    append o "Vaz az 0 PWL([join $az { }])\nVrst rst 0 PWL([join $rst { }])\nVamp amp 0 PWL([join $amp { }])\n"
    # inputs: A starts at +V_pk (output low), B at -V_pk; each changes sign in every reset phase
    foreach tag {a b} s0 {1 -1} {
        set pw [list 0 [expr {[dict get $b vref] + $s0*[dict get $b vpk]}]]
        for {set k 1} {$k < $n} {incr k} {
            set s [expr {($k % 2) ? -$s0 : $s0}]
            set t [expr {$k*$T + $T/4}]
            lappend pw $t [lindex $pw end] [expr {$t + 1e-9}] [expr {[dict get $b vref] + $s*[dict get $b vpk]}]
        }
        append o "Vin$tag in$tag 0 PWL([join $pw { }])\n"
        append o "[inst $tag $dut $cell [dict create sum sum$tag out out$tag vcm vcm vref vref rst rst az az amp amp vdd vdd$tag vss vss]]\n"
        append o [mdac_load $tag sum$tag out$tag in$tag $b]
    }
    append o ".option method=gear reltol=1e-5 abstol=1e-12 chgtol=1e-16\n.control\n"
    set wave [expr {[dict exists $b wave] && [dict get $b wave]}]
    if {$wave} { append o "set wr_singlescale\nset wr_vecnames\n" }
    # slew: vo falls from vcm to vref - V_o,pk in the last amplify phase; 80 % to 20 %
    set vh [expr {[dict get $b vcm] - 0.2*([dict get $b vcm] - [dict get $b vref] + [dict get $b vopk])}]
    set vl [expr {[dict get $b vcm] - 0.8*([dict get $b vcm] - [dict get $b vref] + [dict get $b vopk])}]
    set t2 [expr {($n-1)*$T + $T/2}]
    # the instance whose last input is +V_pk (output at the low end): A when n-1 is even
    set lo [expr {(($n - 1) % 2) ? "b" : "a"}]
    set names {ia anom aext aprev bnom bext bprev slew}
    set k 0
    foreach t [dict get $b temps] {
        append o "option temp=$t\n"
        append o "tran [expr {$T/double([dict get $b div])}] $tend\n"
        append o "meas tran iavg avg i(vdda) from=$T to=[expr {$n*$T - $tn}]\n"
        append o "let ia = -iavg\n"
        foreach tag {a b} {
            append o "meas tran ${tag}nom find v(out$tag) at=$tnom\nmeas tran ${tag}ext find v(out$tag) at=$tend\n"
            append o "meas tran ${tag}prev find v(out$tag) at=[expr {$tnom - $T}]\n"
        }
        # sentinels: a failed crossing leaves a negative rate (recorded as no data)
        append o "let t80 = 1\nlet t20 = 0\n"
        append o "meas tran t80 when v(x$lo.vo)=$vh fall=1 from=$t2\nmeas tran t20 when v(x$lo.vo)=$vl fall=1 from=$t2\n"
        append o "let slew = [expr {$vh - $vl}]/(t20 - t80)\n"
        append o [keep $names $k]
        # the waveforms the datasheet draws (wave 1): outputs and the op-amp outputs vo
        if {$wave} { append o "wrdata wave_tran_$t.txt v(outa) v(outb) v(xa.vo) v(xb.vo)\n" }
        incr k
    }
    append o [show $names [llength [dict get $b temps]]]
    append o ".endc\n"
    return $o
}

# Echo lines for figures stored as shell variables (set NAME = $&NAME right after each meas,
# since a later analysis changes the current plot).
proc ::cabench::keep {names {k ""}} {
    set o ""
    set sfx [expr {$k eq "" ? "" : "_k$k"}]
    foreach n $names { append o "set v_$n$sfx = \$&$n\n" }
    return $o
}
# Echo the kept values; with a count, NAME_k0 .. NAME_k(count-1).
proc ::cabench::show {names {count ""}} {
    set o ""
    set sfxs [list ""]
    if {$count ne ""} {
        set sfxs {}
        for {set i 0} {$i < $count} {incr i} { lappend sfxs "_k$i" }
    }
    foreach sfx $sfxs {
        foreach n $names { append o "echo \"@@ $n$sfx \$v_$n$sfx\"\n" }
    }
    return $o
}

# AC, gain and noise deck: instance 1 in the amplify-phase network, instance 2 in the reset-phase
# network, each broken at its input gate; instances 3 and 4 closed, for the noise.
proc ::cabench::ac {dut brk cell b} {
    set vdd [dict get $b vdd]; set vcm [dict get $b vcm]; set vref [dict get $b vref]; set vpk [dict get $b vopk]
    set o "* chargeamp AC bench: loop gain of the amplify and reset phases, DC gain over the swing\n"
    append o ".include $dut\n.include $brk\n[supplies $b]Vdd vdd 0 $vdd\n"
    set ct [expr {[dict get $b taps]*[dict get $b nu]*[dict get $b cu]}]
    # amplify phase: S3 on; DC through L from out (level shift: out at vref)
    append o "Vaz1 az1 0 0\nVrst1 rst1 0 0\nVamp1 amp1 0 $vdd\n"
    append o "X1 ai1 sum1 out1 vcm vref rst1 az1 amp1 vdd vss ${cell}_brk\n"
    append o "Ct1 sum1 vref $ct\nCp1 sum1 0 [dict get $b cp]\nCn1 out1 0 [dict get $b cnext]\nRdc1 sum1 vcm 1e13\n"
    append o "Vsh y1 out1 [expr {$vcm - $vref}]\nLb1 y1 ai1 1e9\nCbig1 ai1 inj 1\n"
    # reset phase: S1 closes vo onto sum, S2 holds out at vref; DC through L from sum
    append o "Vaz2 az2 0 $vdd\nVrst2 rst2 0 $vdd\nVamp2 amp2 0 0\n"
    append o "X2 ai2 sum2 out2 vcm vref rst2 az2 amp2 vdd vss ${cell}_brk\n"
    append o "Ct2 sum2 vref $ct\nCp2 sum2 0 [dict get $b cp]\nCn2 out2 0 [dict get $b cnext]\n"
    append o "Lb2 sum2 ai2 1e9\nCbig2 ai2 inj 1\nVac inj 0 dc 0 ac 1\n"
    append o [noise_part $dut $cell $b]
    append o ".option gmin=1e-15\n.control\n"
    set wave [expr {[dict exists $b wave] && [dict get $b wave]}]
    if {$wave} { append o "set wr_singlescale\nset wr_vecnames\n" }
    set k 0
    foreach t [dict get $b temps] {
        append o "option temp=$t\nalter vsh dc=[expr {$vcm - $vref}]\n"
        append o "ac dec 25 1 1e9\n"
        append o "let T = -v(sum1)/v(ai1)\nlet Adb = db(-v(x1.vo)/v(ai1))\nlet Tdb = db(T)\nlet Tph = 180/pi*cph(T)\n"
        append o "let T1 = -v(sum2)/v(ai2)\nlet T1db = db(T1)\nlet T1ph = 180/pi*cph(T1)\n"
        # the Bode plot of the datasheet (wave 1): open-loop gain, amplify- and reset-phase loop gain
        if {$wave} { append o "wrdata wave_ac_$t.txt Adb Tdb Tph T1db T1ph\n" }
        # sentinels: a crossing not found keeps an impossible value (recorded as no data)
        append o "let gbw = -1\nlet fc2 = -1\nlet ph2 = -999\nlet fc1 = -1\nlet ph1 = -999\n"
        append o "meas ac a0 find Adb at=10\nmeas ac gbw when Adb=0\nmeas ac fc2 when Tdb=0\nmeas ac ph2 find Tph when Tdb=0\n"
        append o "meas ac fc1 when T1db=0\nmeas ac ph1 find T1ph when T1db=0\n"
        append o [keep {a0 gbw fc2 ph2 fc1 ph1} $k]
        foreach {tag sh} [list hi [expr {$vcm - $vref - $vpk}] lo [expr {$vcm - $vref + $vpk}]] {
            append o "alter vsh dc=$sh\nac dec 10 1 100\nlet Adb_$tag = db(-v(x1.vo)/v(ai1))\nmeas ac a0_$tag find Adb_$tag at=10\n"
            append o [keep a0_$tag $k]
        }
        # the noise runs with Vsh back at the centre of the swing
        append o "alter vsh dc=[expr {$vcm - $vref}]\n[string map [list "= \$&vn2" "= \$&vn2" ] [noise_ctl $b $k]]"
        incr k
    }
    append o [show {a0 gbw fc2 ph2 fc1 ph1 a0_hi a0_lo vn2 vn1} [llength [dict get $b temps]]]
    append o ".endc\n"
    return $o
}

# Noise part of the AC deck: two closed instances (3, 4), amplify phase (noise at out) and reset
# phase (noise at sum): the netlist here, the control lines from noise_ctl.
proc ::cabench::noise_part {dut cell b} {
    set vdd [dict get $b vdd]; set vcm [dict get $b vcm]; set vref [dict get $b vref]
    set fl [expr {[dict get $b fs]/10.0}]
    set ct [expr {[dict get $b taps]*[dict get $b nu]*[dict get $b cu]}]
    set o "Vn vcmn vcm dc 0 ac 1\n"
    append o "Vaz3 az3 0 0\nVrst3 rst3 0 0\nVamp3 amp3 0 $vdd\n"
    append o "[inst 3 $dut $cell [dict create sum sum3 out out3 vcm vcmn vref vref rst rst3 az az3 amp amp3 vdd vdd vss vss]]\n"
    append o "Ct3 sum3 vref $ct\nCp3 sum3 0 [dict get $b cp]\nCn3 out3 0 [dict get $b cnext]\n"
    # DC of the summing node in the amplify phase: through 1 GH from out (level shift)
    append o "Vsh3 y3 out3 [expr {$vcm - $vref}]\nLb3 y3 sum3 1e9\n"
    append o "Vaz4 az4 0 $vdd\nVrst4 rst4 0 $vdd\nVamp4 amp4 0 0\n"
    append o "[inst 4 $dut $cell [dict create sum sum4 out out4 vcm vcmn vref vref rst rst4 az az4 amp amp4 vdd vdd vss vss]]\n"
    append o "Ct4 sum4 vref $ct\nCp4 sum4 0 [dict get $b cp]\nCn4 out4 0 [dict get $b cnext]\n"
    return $o
}
proc ::cabench::noise_ctl {b k} {
    set fl [expr {[dict get $b fs]/10.0}]
    set c "noise v(out3) vn dec 10 $fl 1e9\nlet vn2 = onoise_total\n[keep vn2 $k]"
    append c "noise v(sum4) vn dec 10 $fl 1e9\nlet vn1 = onoise_total\n[keep vn1 $k]"
    return $c
}

# CDS deck: zero input; per mode (CDS on: instances a, b; off: c, d) one without and one with the
# planted offset in series with vcm.
proc ::cabench::cds {dut cell b} {
    set T [dict get $b T]; set n 3; set vdd [dict get $b vdd]
    set tn [dict get $b tn]; set te [dict get $b te]
    set tnom [expr {$n*$T - $tn - 2e-9}]
    set o "* chargeamp CDS bench: planted input offset [util::fmt [expr {[dict get $b vos]*1e3}] 3] mV, CDS on and off\n"
    append o ".include $dut\n[supplies $b]Vdd vdd 0 $vdd\nVos vcmb vcm [dict get $b vos]\n"
    foreach on {1 0} sfx {1 0} pair {{a b} {c d}} {
        lassign [phases $T $n $tn $te [expr {$tnom + 2e-9}] $vdd $on] az rst amp
        append o "Vaz$sfx az$sfx 0 PWL([join $az { }])\nVrst$sfx rst$sfx 0 PWL([join $rst { }])\nVamp$sfx amp$sfx 0 PWL([join $amp { }])\n"
        foreach tag $pair vc {vcm vcmb} {
            append o "[inst $tag $dut $cell [dict create sum sum$tag out out$tag vcm $vc vref vref rst rst$sfx az az$sfx amp amp$sfx vdd vdd vss vss]]\n"
            append o [string map [list " az 0 swm" " az$sfx 0 swm" " amp 0 swm" " amp$sfx 0 swm"] [mdac_load $tag sum$tag out$tag vref $b]]
        }
    }
    append o ".option method=gear reltol=1e-5 abstol=1e-12 chgtol=1e-16\n.control\n"
    # one transient per temperature of b(temps) (the model library loads once): NAME_k0, _k1, ...;
    # without temps, the deck's own temperature and plain names
    set names {va vb vc vd dv1 dv0}
    set ts [expr {[dict exists $b temps] ? [dict get $b temps] : {{}}}]
    set k 0
    foreach t $ts {
        if {$t ne ""} { append o "option temp=$t\n" }
        append o "tran [expr {$T/1000.0}] [expr {$tnom + 2e-9}]\n"
        foreach tag {a b c d} { append o "meas tran v$tag find v(out$tag) at=$tnom\n" }
        append o "let dv1 = vb - va\nlet dv0 = vd - vc\n"
        append o [keep $names [expr {$t eq "" ? "" : $k}]]
        incr k
    }
    append o [show $names [expr {[dict exists $b temps] ? [llength $ts] : ""}]]
    append o ".endc\n"
    return $o
}

# Monte Carlo deck (one seed): raw input offset at the end of the reset phase, residual output
# offset at the end of the amplify phase, zero input.
proc ::cabench::mc {dut cell b} {
    set T [dict get $b T]; set n 2; set vdd [dict get $b vdd]
    set tn [dict get $b tn]; set te [dict get $b te]
    set tnom [expr {$n*$T - $tn - 2e-9}]
    lassign [phases $T $n $tn $te [expr {$tnom + 2e-9}] $vdd] az rst amp
    set o "* chargeamp Monte Carlo offset bench\n.include $dut\n[supplies $b]Vdd vdd 0 $vdd\n"
    append o "Vaz az 0 PWL([join $az { }])\nVrst rst 0 PWL([join $rst { }])\nVamp amp 0 PWL([join $amp { }])\n"
    append o "[inst a $dut $cell [dict create sum suma out outa vcm vcm vref vref rst rst az az amp amp vdd vdd vss vss]]\n"
    append o [mdac_load a suma outa vref $b]
    append o ".option method=gear reltol=1e-5 abstol=1e-12 chgtol=1e-16\n.control\ntran [expr {$T/2000.0}] [expr {$tnom + 2e-9}]\n"
    append o "meas tran vs1 find v(suma) at=[expr {($n-1)*$T + $T/2 - $tn - $te - 2e-9}]\nlet raw = vs1 - [dict get $b vcm]\n"
    append o "meas tran vo2 find v(outa) at=$tnom\nlet res = vo2 - [dict get $b vref]\n"
    append o [spice::echo_figs {raw res}]
    append o ".endc\n"
    return $o
}
