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
