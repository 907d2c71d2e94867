# gcarray: interface between the array periphery and the refresh sequencer / timer

The contract between the array's periphery (blocks/gcarray: core.tcl, circuit.tcl, size.tcl) and
the refresh timer and sequencer that drive it (blocks/gcarray/ctrl/).  Both sides are in this
repository and are integrated in the block's top cell `gcarray` (section "Integration" below).
Figures marked *(sim)* are confirmed by the periphery benches; the file is updated when a measured
figure changes, with the commit message saying so.

## Organisation

9 rows x 8 columns of gain cells. **Row b = bit plane b** (b = 0..7 magnitude, LSB first;
b = 8 the sign), **column t = tap t** (t = 0..7). A row is read, refreshed and written as one
8-bit word (bit b of the eight taps). The nine cells of column t hold tap t's weight and send
their outputs up the column to tap t's MDAC. The refresh visits the 9 rows once per refresh
period T_ref <= 20 us (row `mem.refresh_period`), i.e. one row cycle at least every 2.22 us.

## Supplies (pins of the block)

| pin | level | note |
|---|---|---|
| `vdd` | 1.2 V | everything, incl. the sequencer |
| `vss` | 0 V | substrate |
| `vneg` | -0.45 V +-0.05 V | write-wordline low level (gain cell sizing E10); only the wordline drivers' isolated (deep n-well) p-well nfets use it. Current: charge of one wordline per write, no static path (datasheet states average and peak). |

## Control inputs of the periphery (driven by the sequencer), CMOS 0 / 1.2 V

| net | width | active | function |
|---|---|---|---|
| `row<8:0>` | 9 | high | one-hot row select (the sequencer holds the row counter / external address and does the arbitration; there is no decoder in the periphery). All 0 when idle. Stable through a whole cycle. |
| `pre_n` | 1 | low | read-bitline precharge (all 8 columns) and sense-reference reset. 0 when idle. |
| `rd` | 1 | high | read wordline of the selected row: RWL<b> = NAND(row<b>, rd) falls to 0. |
| `sae` | 1 | high | sense-amplifier clock: rising edge decides, high holds the data (read port and write-back), low resets. |
| `wr` | 1 | high | write wordline of the selected row: WWL<b> = vneg while row<b> and wr. |
| `wbsel` | 1 | high | write-data select: 1 = the sensed data (refresh write-back), 0 = external data `din<7:0>`. |

## Data pins

| net | dir | function |
|---|---|---|
| `din<7:0>` | in | external write data, bit t goes to column t (tap t) of the selected row |
| `dout<7:0>` | out | external read data, valid from sae rise + 2 ns until sae falls (0 while sae is low) |
| `w<71:0>` | out | weight outputs, **w<9t+b>** = stored bit b of tap t (1 = 1.2 V), full CMOS levels. Each is a dynamic node written through a pass gate (pfet on WWL, nfet on NOT WWL) from WBL together with its cell, so it is rewritten by every refresh of row b and never sees a read; capacitive loads only (MDAC switch gates), at least C_out,min of the datasheet (hand G11: about 5 fF) for less than 0.2 V droop in one refresh period. The MDAC switch of a bit uses one control (an nfet/pfet pair on the same gate), or adds its own inverter. |

## One row cycle (refresh, external read = refresh of that row)

Times from the cycle start t0 (row<b> rises). Min/max are the periphery's requirements; the
sequencer may use any clock that meets them (e.g. a 4 ns tick).

| step | edge | requirement |
|---|---|---|
| 1 | row<b> rise, wbsel = 1 | t0 |
| 2 | pre_n rise (precharge off) | >= t0 + 0.5 ns |
| 3 | rd rise (RWL<b> falls) | >= pre_n rise + 0.2 ns |
| 4 | sae rise | >= rd rise + t_s,min (t_s,min = 3 ns: hand G4 asks 0.22 ns for the weakest decayed 1; the pattern benches sense at 3 ns at every corner *(sim)*), <= rd rise + 20 ns |
| 5 | rd fall | >= sae rise + 0.5 ns |
| 6 | pre_n fall (precharge on) | >= rd fall + 0.2 ns |
| 7 | wr rise | >= sae rise + 1 ns |
| 8 | wr fall | >= wr rise + t_wp (t_wp = 10 ns; the gain cell writes in about 1 ns, gc.write_time <= 5 ns) |
| 9 | sae fall | >= wr fall + 1 ns |
| 10 | row<b> fall (cycle end) | >= sae fall + 0.5 ns; wbsel may change after it |

## External write of row b

row<b> rise, wbsel = 0, `din` valid from >= 1 ns before wr rise until >= 1 ns after wr fall; wr
pulse >= t_wp; pre_n stays 0, rd and sae stay 0. No two cycles overlap (the sequencer
arbitrates; an external request waits for a running refresh cycle to end).

## Integration (done: the block is the core with its controller)

* SPICE: `::gcarray::blk::ctrl_netlist OPS S ROWS COLS FORM TIMER` (block.tcl) is the one place
  that drives the core in a bench.  Form `seq` (the pattern test, mem.readback): it includes
  `::gcarray::ctrl::netlist xspice TIMER` (the transistor-level timer, schematic or extracted,
  and the XSPICE sequencer, its outputs on the net names above through 100 ohm) and the bench
  drives only `ext_clk`, `ext_rst_n`, `din<7:0>` and the requests: a bench requester (XSPICE flop)
  raises `ext_req` with `ext_we`/`ext_addr` and holds it until it sees `ext_ack` at a rising
  clock edge; requests are spaced by the worst wait (2 S + 6) T_c and each must be acknowledged
  in its slot.  An external read is a row cycle with write-back; `dout` is sampled when `rd`
  falls (sae high).  Form `cells`: the sequencer as its ORFS kit cells at transistor level.
  Form `top`: the extracted top cell `gcarray` (controller inside); the bench instances it by
  its ports.  Form `bench`: PWL sources on the nets above (kept for the decay bench, where
  refresh must be off, and the disturb bench, which steers single rows).
* Layout: the top cell `gcarray` (and `gcarray_c2`, the 9 x 2 core with the same controller, for
  the CI's extracted tests) = the core at the origin, a routing channel right of its edge, the
  sequencer `gcseq` (the committed ORFS DEF on sky130_fd_sc_hd cells, by reference) mirrored so
  that its outputs face the core, the timer `gctimer` above the sequencer.  `gca::place_ctrl`
  / `gca::ctrl_top` (core.tcl, top.tcl) place and wire them: one met2 track per net in the
  channel; odd rows to the right-edge met1 pins, `pre_n sae wbsel rd wr` on met3 + via3 to the
  met4 pins, even rows on met5 over the core to the left-edge pins (the core has no met5), the
  supplies through two met4 straps (met3 stubs to the core's met4 pins, met5 lines to the
  sequencer's stripes), tick/tclr and the timer's supplies in the gap above the sequencer.
  The block's pins: `ext_clk ext_rst_n ext_req ext_we ext_addr<3:0>` (met3, the sequencer's
  outer edge), `ext_ack ext_busy` (met2, bottom edge of the channel), `din dout w` (as the
  core's), `vdd vss vneg` (the core's met4 pins, inside the block's outline, right edge of the
  core).  The core's control pins are internal nets of the top (labels `row0`.. `rd sae` ...).
* Behavioural Verilog (`oddtap views gcarray`, build/gcarray/views/gcarray.v): the core
  (`gcarray_core`, the nets above) and the top cell (`gcarray`: the ports of its LEF and LVS
  netlist; inside, the refresh timer as a tick TICK_NS after tclr falls, the sequencer's phase
  table as a state number with its round robin and row counter, and the core model).  Its Icarus
  test writes the six corner words through the ext_* port, waits 1.2 x the retention time with
  the timer running, reads them back and checks the weight outputs, runs a burst of reads that
  collide with refreshes, and compares the model's controls with the sequencer's RTL (gcseq) on
  the same inputs 1 ns before every rising clock edge; with the timer stopped every word must be
  lost.  At the ext_* port a read's word is on `dout` in the clock before `ext_ack` (sae high).
* Sign-off of the top (block.tcl: drc, lvs, pex_top): Magic drc(full) 0 on the hierarchy and
  flattened; netgen LVS of the flattened top against core + timer + sequencer netlist on the
  kit's cell SPICE (every kit transistor compared); C-only extraction of the whole top.
