# blocks/gcarray/ctrl -- refresh timer and refresh sequencer of the weight memory (issue 8)

The controller the array periphery (blocks/gcarray, `INTERFACE.md` on the gcarray branch) is
driven by: a transistor-level refresh **timer** (`gctimer`) and a generated refresh
**sequencer** (`gcseq`).  The hand analysis is docs/hand-analysis.md sec. 6.1 to 6.3.

| file | what |
|---|---|
| `ctrl.tcl` | the API below and the whole check (`::gcarray::ctrl::run`) |
| `seq.tcl` | the generator: phase table (S1-S4) -> XSPICE gate netlist, RTL Verilog, Icarus testbench |
| `timer.tcl` | timer hand analysis (T0-T9), xschem schematic, co-simulation bench |
| `timer_geom.tcl` | timer floor plan, shared by the sizing (area, T6) and the layout |
| `layout_timer.tcl` | Magic Tcl: the hand-painted timer (the MIM from the kit's generator) |
| `flow.tcl` | OpenROAD-flow-scripts run of the RTL (not in CI), the gate netlist as SPICE |
| `signoff.tcl` | layout, DRC, LVS, extraction and planted faults of timer and sequencer |
| `energy.tcl` | refresh energy and current: hand (Q1-Q5) and transistor-level measurement |
| `views/` | committed flow results: `gcseq.def` (placed and routed), `gcseq_cells.v` (gate netlist), `gcseq.flow` (hash of the RTL they came from) |

## Circuit

* **Timer**: a stack of `pfet_01v8` (W 0.42, gates at vss; device, count and length chosen by
  T6/T10: 8 x 10 um) charges node x (a MIM `cap_mim_m3_1` drawn over the devices, plus the gates
  and wiring on x) from 0 V; a detector (hvt-p/n inverter in weak
  inversion, a second inverter and a feedback pair that makes it snap) raises `tick`; the
  sequencer answers with `tclr`, which clears the capacitor through an nfet.  One tick per row:
  the refresh period of a row is `rows x T_tick`.
* **Sequencer**: a Johnson counter of `S/2` flops walks one row cycle (`S` states, from the
  periphery's timing: S1-S4); every control output is high on one interval of states, decoded
  from two bits (no glitch); a two-flop synchronizer takes `tick`; arbitration at idle gives an
  external request the cycle unless the last cycle was external and a refresh waits (round
  robin); the row counter advances at each refresh grant.  The clocks are OR-gated (kit `or2`
  cells, idling high): nothing toggles between row cycles, the synchronizer is clocked only
  while tick passes through it, the mode and row counter only at a grant.
* Sequencer layout: the RTL is synthesized, placed and routed by OpenROAD-flow-scripts
  (sky130hd, `sky130_fd_sc_hd` cells instanced by reference): 100 cells (11 `dfrtp_1`, 716 um2
  of cells) on a 35.2 x 35.2 um die; why in docs/hand-analysis.md sec. 6.2.  librelane is not installed here; ORFS is and runs it in a
  few minutes.  CI does not run the flow: the routed DEF and the gate netlist are committed in
  `views/` with the hash of the RTL; a test fails when the generator's RTL no longer matches
  (`::gcarray::ctrl::flow_run` refreshes them).

## Pins (`::gcarray::ctrl::ports`)

`ext_clk ext_rst_n ext_req ext_we ext_addr<3:0>` in; `row<8:0> pre_n rd sae wr wbsel` out to the
periphery (INTERFACE.md names); `ext_ack ext_busy` out; `vdd vss`.  An external request holds
`ext_req`, `ext_we`, `ext_addr` (and `din`) until it sees `ext_ack` at a rising edge, drops
`ext_req` then and may change the rest one clock later.  `ext_clk`: period T_c (S4, default
19.5 ns); it runs all the time, only the gated clocks stop.

## API (Tcl, `source blocks/gcarray/ctrl/ctrl.tcl`)

| proc | returns |
|---|---|
| `::gcarray::ctrl::netlist ?xspice\|cells? ?schematic\|pex?` | SPICE text: `.include` of the timer and the sequencer, instances `Xctrl_t` (gctimer) and `Xctrl_s` (gcseq) on the INTERFACE.md net names (`row<0>`.. `pre_n rd sae wr wbsel`), `ext_*` pins as bench inputs; the XSPICE outputs through 100 ohm |
| `::gcarray::ctrl::ports` | `{name dir}` of the controller |
| `::gcarray::ctrl::seq_xspice ?over?` | XSPICE subckt `gcseq` (pins: `seq::ports`, then `vdd vss`) |
| `::gcarray::ctrl::seq_verilog ?over?` | the RTL (module `gcseq`) |
| `::gcarray::ctrl::timer_subckt ?schematic\|lvs\|pex?` | path of the `gctimer` netlist (`vdd vss tclr tick`) |
| `::gcarray::ctrl::layout` | Magic cells `gctimer` and `gcseq` (+ GDS, LEF) in `build/gcarray/ctrl/layout/`; `dict dir timer {w h} seq {w h}` |
| `::gcarray::ctrl::seq_lvs_netlist` | LVS netlist of `gcseq` (DEF pin names `row[0]`.., `VDD VSS`) with the kit cells it uses |
| `::gcarray::ctrl::run {short 0/1 jobs N}` | the whole check; records mem.* rows in `build/gcarray/results.tsv`; report in `build/gcarray/ctrl/report.txt` |

`over` changes the phase-table parameters (`rows t_c t_s t_smax t_wp t_m vdd`), e.g. after the
periphery's timing changes in INTERFACE.md.  Layout integration (done, blocks/gcarray/top.tcl):
the gcarray top cell places `gcseq` (mirrored) and `gctimer` (above it) from
`build/gcarray/ctrl/layout` and wires them to the core; `ensure_timer` sizes the timer (T4b,
T4c) for the gcarray benches when `run` has not yet.

## Tests

`tests/t_46_refresh.tcl` (short form, 3.4 min on 2 loaded cores (`JOBS=2 taskset -c 0,1`) after t_45, which now sizes
the timer first (`ensure_timer`) because the gcarray pattern test instances it): timer period at tt and the two
extreme corners on the schematic and the extracted timer, XSPICE vs Icarus vs ngspice, the
sequencer's cells at transistor level at ss/-40 C, DRC and LVS of both, planted faults.
