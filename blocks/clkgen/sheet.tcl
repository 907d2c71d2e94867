# Clock/phase generator: the description its datasheet is built from (lib/datasheet; the hook is
# explained in lib/datasheet/README.md).
package require oddtap::util
package require oddtap::spec
package require oddtap::datasheet
if {[info commands ::clkgen::blk::sizes] eq ""} { source [file join [util::root] blocks clkgen block.tcl] }

namespace eval ::clkgen::sheet {}

proc ::clkgen::sheet::describe {} {
    set s [clkgen::blk::sizes]; set h [clkgen::blk::sizes hand]; set p [clkgen::blk::sizes p]; set ph [clkgen::blk::sizes ph]
    set f {apply {{x s} { util::fmt $x $s }}}
    set o [dict create title "clkgen: clock and phase generator, one 50 MHz clock in, every phase of the filter out (sky130A, 1.2 V and V_boost)"]
    dict set o what "Generates every phase the filter's blocks take, from one clock input: the delay line's sampling clocks s0..s7 (1-of-8, one slot per sample period) and its input-switch phase sin at V_boost with a slow (>= 20 ns) falling edge, the MDACs' p1/p2, the charge amplifier's rst/az/amp, the weight-reload window wld and the slot number slot<2:0> for the rotating weights. A tick counter modulo N = [dict get $ph N] and a slot counter are sky130_fd_sc_hd cells (instanced by reference, placed and routed by ORFS from the RTL the phase table generates); every output is a flop, so phases one tick apart do not overlap by one tick less the skew of their paths. The nine sampling outputs go through our own level shifters (cross-coupled latch on vboost, output inverter whose pull-down is a long nfet into a MOS capacitor). V_boost is a supply pin (vboost), not a charge pump: see docs/hand-analysis.md sec. 10.\n\nTiming table (T = [format %.0f [expr {[dict get $ph T]*1e9}]] ns):\n\n```\n[clkgen::blk::timing_table $ph]```\n\nSized by the hand analysis (docs/hand-analysis.md sec. 10, equations E1..E11); every figure below is the tool's output."
    set pins [list [list clk in "clock, [{*}$f [expr {[dict get $h fclk]*1e-6}] 3] MHz (period T_tick = [{*}$f [expr {[dict get $ph T_tick]*1e9}] 3] ns), 0 / 1.2 V"] \
        [list rst_n in "synchronous reset, low for >= 1 clock: the next period after release is slot 0"] \
        [list p1 out "MDAC p1, 0 / 1.2 V"] [list p2 out "MDAC p2"] [list amp out "charge amplifier amplify phase"] \
        [list az out "charge amplifier reset (S1)"] [list rst out "charge amplifier C_f reset (S2)"] \
        [list wld out "weight reload window (the rows of the rotating weights are read while high)"] \
        [list slot0..slot2 out "slot number of the current period (binary)"] \
        [list s0..s7 out "sampling clocks, 0 / V_boost, slot k high in period k mod 8"] [list sin out "delay line input switch, 0 / V_boost"] \
        [list vdd inout "1.2 V (the logic; the level shifters take only vboost)"] [list vss inout "0 V (the logic and the level shifters: one p-substrate, joined by a met3 bar below clkdig)"] \
        [list vboost inout "V_boost [dict get $p vb] V -15 mV / +50 mV (E9); [{*}$f [expr {[dict get $h ib]*1e9}] 3] nA average by hand (E8)"] \
        ]
    dict set o pins $pins
    dict set o sizes [list \
        [list "clock" E1 "T_tick = largest divisor of the table's edges" "[{*}$f [expr {[dict get $h fclk]*1e-6}] 3] MHz" MHz] \
        [list "level shifter nfet" E4 "k_c [dict get $p k_c] x the pfet's current at the worst corner ([dict get $h worst])" "nfet_01v8_lvt [dict get $s wn]/[dict get $s ln]" um] \
        [list "fall device" E6 "fastest corner t_f >= 1.1 x 20 ns, least area with the MOS capacitor" "nfet_01v8 [dict get $s wo]/[dict get $s lo]" um] \
        [list "MOS capacitor" E5 "[{*}$f [expr {[dict get $h cmc]*1e15}] 3] fF" "nfet_01v8 [format %.2f [dict get $s wmc]]/[dict get $s lmc]" um]]
    dict set o definitions "- **Bench** (blocks/clkgen/block.tcl): the top's netlist with an ideal 50 MHz clock (100 ps edges, 100 ohm), reset for three clocks, vdd 1.2 V, vboost [dict get $p vb] V; loads [{*}$f [expr {[dict get $p c_ext]*1e15}] 3] fF on every sampling output and [{*}$f [expr {[dict get $p c_phase]*1e12}] 3] pF on each 1.2 V phase. Period 1 (slot 0) and the start of period 2 (short form), two periods (full form).
- **clk.nov**: the least of p2 rise - p1 fall, amp rise - az fall, az rise - amp fall, rst rise - amp fall, each between the 10 % points (0.12 V).
- **clk.order**: the least of p1 fall - az fall, az fall - rst fall, amp fall - p2 fall (50 % points).
- **clk.nov_s**: min(sin fall to 90 % of V_boost, p1 rise to 10 %) - s0 fall to 10 % of V_boost.
- **clk.s_fall**: s0 from 90 % to 10 % of V_boost; **clk.s_track**: s0 90 % rise to 90 % fall.
- **clk.s_low**: the highest level of s1 in period 1 and of s0 outside its window (the 1-of-8).
- **clk.ib, clk.idd**: average currents of the vboost and vdd sources over period 1."
    set ff [util::build clkgen faults.tsv]
    if {[file exists $ff]} { dict set o faults $ff }
    set af [util::build clkgen layout area.txt]
    set about [expr {[file exists $af] ? [string trim [util::slurp $af]] : ""}]
    dict set o layout [dict create gds [util::build clkgen layout gds clkgen.gds] cell clkgen about $about width 900 height 500]
    return $o
}

proc ::clkgen::sheet::hand {id c t} { return [clkgen::blk::hand_figure $id $c $t] }

# The phase timing plot's table: bench A's waveforms (wave_path.txt beside each path deck: p1's
# path (its flop and driver into C_phase), s0 and sin through their level shifters into C_ext,
# s1 idle), time in ns from the bench's first edge t0; the schematic at the short form's points
# (tt/27 C and the extremes, which the full form runs as well) and the extracted column at tt/27 C.
# Returns the number of runs drawn.
proc ::clkgen::sheet::wave_table {path} {
    set sc [clkgen::blk::path_sched]
    set t0 [dict get $sc t0]
    set vb [dict get [clkgen::blk::sizes p] vb]
    set runs {}
    foreach pt [clkgen::blk::short_points] { lappend runs [list schematic {*}$pt] }
    lappend runs {pex tt 27}
    set o "t_ns\trun\tph\ts0\tsin\ts1_mV\n"
    set n 0
    foreach r $runs {
        lassign $r src c t
        set f [clkgen::blk::dir sim ${src}_path_${c}_$t wave_path.txt]
        if {![file exists $f]} continue
        set lines [split [string trim [util::slurp $f]] \n]
        set hdr [regexp -all -inline {\S+} [lindex $lines 0]]
        if {$hdr ne {time v(ph) v(s0) v(s1) v(sin)}} { util::progress clkgen "datasheet" "unexpected columns in $f: $hdr"; continue }
        set lab "[expr {$src eq "pex" ? "extracted" : $src}] $c ${t}C"
        set kept ""
        foreach l [lrange $lines 1 end] {
            lassign [regexp -all -inline {\S+} $l] tm ph s0 s1 si
            # one point per 0.5 ns, and every point where a signal moved by more than 1 % of V_boost
            if {$kept ne ""} {
                lassign $kept tk pk sk ik
                if {$tm - $tk < 0.5e-9 && abs($ph - $pk) < 0.01*$vb && abs($s0 - $sk) < 0.01*$vb && abs($si - $ik) < 0.01*$vb} continue
            }
            set kept [list $tm $ph $s0 $si]
            append o "[format %.3f [expr {($tm - $t0)*1e9}]]\t$lab\t[format %.4f $ph]\t[format %.4f $s0]\t[format %.4f $si]\t[format %.4f [expr {$s1*1e3}]]\n"
        }
        incr n
    }
    if {$n} { util::spit $path $o }
    return $n
}

proc ::clkgen::sheet::data {dir opts} {
    set plots {}
    set tsv [file join $dir phases.tsv]
    if {[wave_table $tsv]} {
        set sc [clkgen::blk::path_sched]; set tt [expr {[dict get $sc tt]*1e9}]
        set p [clkgen::blk::sizes p]; set vb [dict get $p vb]; set vdd [dict get $p vdd]
        set J {apply {{y lab} { datasheet::jo y [datasheet::jn $y] label [datasheet::js $lab] }}}
        set vl {}
        foreach {k lab} [list kp "launching clock edges (p1 and s0 rise, s0 falls, p1 falls, sin falls)" kse "" kpe "" kie ""] {
            lappend vl [datasheet::jo x [datasheet::jn [expr {[dict get $sc $k]*$tt}]] label [datasheet::js $lab]]
        }
        set sl [spec::limit clk.s_low]
        set spec [datasheet::jo kind [datasheet::js lines] out [datasheet::js [file join $dir phases.png]] data [datasheet::js $tsv] \
            x [datasheet::js t_ns] xlabel [datasheet::js "time from the bench's first clock edge (ns; one tick = [util::fmt $tt 3] ns)"] \
            color [datasheet::js run] labels [datasheet::jo run [datasheet::js ""]] vlines [datasheet::ja $vl] size [datasheet::ja {10 8}] \
            panels [datasheet::ja [list \
                [datasheet::jo cols [datasheet::ja [list [datasheet::js ph]]] ylabel [datasheet::js "p1 path (V)"] \
                    hlines [datasheet::ja [list [{*}$J [expr {0.1*$vdd}] "10 % / 90 % of VDD (clk.nov, clk.edge)"] [{*}$J [expr {0.9*$vdd}] ""]]]] \
                [datasheet::jo cols [datasheet::ja [list [datasheet::js s0]]] ylabel [datasheet::js "s0 (V)"] \
                    hlines [datasheet::ja [list [{*}$J [expr {0.1*$vb}] "10 % / 90 % of V_boost (clk.s_fall, clk.nov_s)"] [{*}$J [expr {0.9*$vb}] ""]]]] \
                [datasheet::jo cols [datasheet::ja [list [datasheet::js sin]]] ylabel [datasheet::js "sin (V)"]] \
                [datasheet::jo cols [datasheet::ja [list [datasheet::js s1_mV]]] ylabel [datasheet::js "s1, idle (mV)"] \
                    hlines [datasheet::ja [list [{*}$J $sl "limit clk.s_low $sl mV"]]]]]] \
            title [datasheet::js "clkgen: phase timing, bench A (p1's path, s0 and sin through their level shifters, s1 idle)"]]
        lappend plots [dict create file clkgen/phases.png title "Phase timing (bench A waveforms)" spec $spec \
            caption "The waveforms of bench A (see the definitions): the p1 path (the phase flop and its kit driver into C_phase), the sampling clock s0 and the input-switch phase sin through their level shifters into C_ext at V_boost = $vb V, and s1 (idle: slot 1 is not selected), on the schematic at the short form's points and on the extracted column at tt, 27 C. Vertical lines: the clock edges that launch p1's and s0's rise (edge [dict get $sc kp]), s0's fall (edge [dict get $sc kse]), p1's fall (edge [dict get $sc kpe]) and sin's fall (edge [dict get $sc kie]); before the first of them the outputs settle from the simulator's initial state. Bench A launches each path at edges of its own schedule, not at the path's window in the period: the rows add each path's measured delays to the phase table's edges (definitions; the windows are in the timing table above)."]
    }
    return [dict create plots $plots]
}
