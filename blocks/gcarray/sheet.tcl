# Gain-cell weight memory: the description its datasheet page is built from (lib/datasheet; the
# hook is explained in lib/datasheet/README.md).  The block is the 9 x 8 array with its periphery
# (blocks/gcarray) and its refresh timer and sequencer (blocks/gcarray/ctrl) in one top cell.
package require oddtap::util
package require oddtap::spec
package require oddtap::datasheet
if {[info commands ::gcarray::blk::sim] eq ""} { source [file join [util::root] blocks gcarray block.tcl] }

namespace eval ::gcarray::sheet {}

# the hand-analysis lines of build/gcarray/size.txt: {quantity equation hand chosen unit}
proc ::gcarray::sheet::sizes {} {
    set f [util::build gcarray size.txt]
    if {![file exists $f]} { return {} }
    set out {}
    foreach line [split [util::slurp $f] \n] {
        if {[regexp {^\s+(.*\S)\s{2,}(\S+(?:/\S+)?(?: x \S+)?(?: / \S+)?)\s+(\S*)\s+\((\w+)\)$} $line -> q v u eq]} {
            lappend out [list $q $eq $v - $u]
        }
    }
    return $out
}

proc ::gcarray::sheet::describe {} {
    set R $gcarray::blk::rows; set C $gcarray::blk::cols
    set o [dict create title "gcarray: ${R} x $C gain-cell weight memory with its refresh timer and sequencer"]
    set area [util::build gcarray layout area.txt]
    dict set o what "The tap weights' memory: $R rows (bit planes: 8 magnitude bits, LSB first, and the sign) x $C columns (taps) of 2T gain cells, with its periphery at transistor level (row drivers with the write level from the vneg pin, read-bitline precharge, one StrongARM sense latch per column against an on-chip reference, write-back drivers, weight outputs w<9t+b> held between refreshes), the refresh timer (transistor level, blocks/gcarray/ctrl) and the generated refresh sequencer (XSPICE for simulation; placed on sky130_fd_sc_hd cells by OpenROAD-flow-scripts for the layout).  The top cell `gcarray` holds all three; external writes and reads enter through the sequencer's ext_* port, which arbitrates them with the refreshes.  Interface and timing: blocks/gcarray/INTERFACE.md, blocks/gcarray/ctrl/README.md."
    set pins {}
    lappend pins [list ext_clk in "sequencer clock (T_c 19.5 ns), runs all the time"] [list ext_rst_n in "reset, active low"] \
        [list ext_req in "external request (held until ext_ack is seen at a rising clock edge)"] [list ext_we in "1: write din to the row, 0: read the row (a row cycle with write-back)"] \
        [list "ext_addr<3:0>" in "row (bit plane) of the request"] [list ext_ack out "request served (one clock, last state of its row cycle)"] \
        [list ext_busy out "a row cycle runs"] [list "din<[expr {$C-1}]:0>" in "write data, bit t to column t"] \
        [list "dout<[expr {$C-1}]:0>" out "read data, valid while the read cycle's sae is high (0 otherwise)"] \
        [list "w<[expr {$R*$C-1}]:0>" out "weight outputs w<9t+b> = bit b of tap t, full CMOS, held between refreshes"] \
        [list vneg inout "-0.45 V +-0.05 V write-wordline low level (supply pin)"] [list vdd inout "1.2 V"] [list vss inout "0 V"]
    dict set o pins $pins
    dict set o sizes [sizes]
    dict set o definitions "- **Read-back** (mem.readback): the pattern test with the controller in the loop.  The bench drives only ext_clk, ext_rst_n, din and the requests (a bench requester holds ext_req until ext_ack; requests spaced by the worst wait (2 S + 6) T_c).  Every row is written through the ext_* port (external write cycles), the memory then runs for one refresh period of its own timer (1.25 x the timer's hand T_ref at the point in the CI form, 1.0 x in the full form: at least 1.2 x the schematic timer's own period; at most the retention limit) while the timer and sequencer refresh the rows, then every row is read through the ext_* port (a row cycle: precharge, read wordline, sense latch, write-back) and dout is taken at the read wordline's end, the sense latch holding.  A point passes when every read word is the written one, every refresh of a written row sensed the written word, every request was acknowledged in its slot and every row was refreshed at least once between its write and its read.  The full form carries the six corner words (all zeros, all ones, checkerboard, inverse checkerboard, walking one, walking zero) in one transient per point: after the first word's writes, each pass reads row r and at once writes it with the next word, so every word of every row is held at least one refresh period while the other rows' traffic runs; each word gets its own verdict (the pattern table).  Walking one: row b holds a single 1 at bit (b mod 8), the 1 walking once over the eight columns across the nine rows; on the 9 x 2 slice (the array's columns 0 and 1) the words are the array's words as those two columns hold them.  Control forms: 'timer+seq (XSPICE)' = transistor-level timer (schematic or extracted) with the XSPICE sequencer; 'extracted top cell (kit cells)' = the extracted top cell, the sequencer as its placed kit cells at transistor level.
- **Sense margin** (mem.sense_margin): the least |V_rbl - V_ref| at the sense latch's clock edge (sae at VDD/4) over the row cycles after the writes.
- **Weight-output droop** (mem.wout_droop): the worst departure of a weight output from the rail of its bit at the end of the run.
- **Time to first error without refresh** (mem.t_fail_norefresh) and **disturb** (mem.disturb): bench sources for the control nets (refresh must be off, single rows steered), ideal sources, the rest as above.
- **Refresh period, energy, current** (mem.refresh_*): blocks/gcarray/ctrl, the timer with the sequencer (docs/hand-analysis.md sec. 6.1-6.3)."
    # the sense latch's offset Monte Carlo (mem.sa_offset): one row per seed, |offset| beside it
    set off [util::build gcarray offset.tsv]
    if {[file exists $off]} {
        set r [spec::row mem.sa_offset]
        set pt "[dict get $r corners]_mm [dict get $r temps] C"
        set t "point\tseed\tabs_offset_mV\toffset_mV\n"
        set note ""
        foreach l [split [string trim [util::slurp $off]] \n] {
            if {[string match "#*" $l]} { set note [string trim [string range $l 1 end]]; continue }
            lassign [split $l \t] seed v
            if {$seed eq "seed"} continue
            append t "$pt\t$seed\t[expr {[string is double -strict $v] ? [format %.4g [expr {abs($v)}]] : $v}]\t$v\n"
        }
        file mkdir [datasheet::outdir]
        util::spit [datasheet::outdir gcarray_mc_runs.tsv] $t
        set nf [datasheet::outdir gcarray_mc_note.txt]
        util::spit $nf "sense-latch offset, offset_mV column (signed): [expr {$note ne "" ? $note : "no summary (a run failed)"}]\n"
        set n [expr {[llength [split [string trim $t] \n]] - 1}]
        dict set o mc [dict create tsv [datasheet::outdir gcarray_mc_runs.tsv] group {point} \
            cols [list [list abs_offset_mV "|sense-latch offset|" mV <= [spec::limit mem.sa_offset] lin] [list offset_mV "sense-latch offset (signed)" mV <= [spec::limit mem.sa_offset] lin]] \
            notes [list $nf] \
            about "The sense latch's input-referred offset (mem.sa_offset) at [dict get $r corners], [dict get $r temps] C with process and mismatch (tt_mm), fixed seeds 1..$n (full form [gcarray::blk::offset_runs 0] runs, short form [gcarray::blk::offset_runs 1]): the read bitline is stepped in 2 mV steps about V_ref and the offset is where the latch's decision turns. The limit ([spec::limit mem.sa_offset] mV) holds |mean| + 3 sigma of the signed offset, not a single run: the line in the histograms marks it for scale."]
    }
    dict set o faults [util::build gcarray faults.tsv]
    set about "Top cell `gcarray`: the core, a routing channel, the sequencer (ORFS placement on sky130_fd_sc_hd cells, mirrored) and the timer above it."
    if {[file exists $area]} { append about " [string trim [util::slurp $area]]." }
    dict set o layout [dict create gds [util::build gcarray layout gds gcarray.gds] cell gcarray about $about texts 0]
    return $o
}

proc ::gcarray::sheet::hand {id c t} {
    if {[info commands ::gcarray::blk::hand_figure] eq ""} { return "-" }
    return [gcarray::blk::hand_figure $id $c $t]
}

proc ::gcarray::sheet::data {dir opts} {
    set secs {}
    foreach {f title} [list pattern_table.txt "Pattern table: word x corner/temperature x netlist" \
            pattern_schematic.txt "Pattern test, schematic (core and timer), with the timer and sequencer" \
            pattern_pex.txt "Pattern test, extracted" supply.txt "vneg pin" decay.txt "Without refresh" disturb.txt "Disturb" \
            {layout drc report.txt} "DRC" {layout lvs report.txt} "LVS" \
            {ctrl report.txt} "Refresh timer and sequencer (blocks/gcarray/ctrl)" \
            {layout area_analysis.txt} "Area: where it goes, how it scales, a latch per bit (docs/hand-analysis.md sec. 6.5)" \
            {views report.txt} "Views (LEF, behavioural Verilog of the core and of the top cell, Icarus tests)"] {
        set p [util::build gcarray {*}$f]
        if {[file exists $p]} { lappend secs [list $title "```\n[string trim [util::slurp $p]]\n```"] }
    }
    return [dict create sections $secs]
}
