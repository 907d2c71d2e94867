# oddtap-sizer

A Tcl tool that goes from equations to layout for a sampled-data analog transversal filter whose
tap weights live in gain-cell eDRAM, on SkyWater SKY130 (`$PDK_ROOT/sky130A`) at 1.2 V.

## Two commands

    make run     # the whole default design, from the sizing equations to sign-off; ends with the summary
    make test    # the CI check (`.ci/run` calls only this); ends with "N passed, N failed"
    make datasheets  # after make test and make run: publish build/datasheets/ to docs/datasheets/

Both check for the tools and the kit first and install what they need themselves (CACE into a
venv under `build/venv`, from PyPI).  `PDK_ROOT` defaults to `/opt/pdk`.

`make run` is the designer's one command.  It runs every block through its verbs in the order the
blocks need each other: the gain cell (`run`), the memory (`sim`, `layout`, `drc`, `lvs`, `sim
--source pex`, `views`, `faults`, `datasheet`), the MDAC, delay line, charge amplifier and clock
generator (`run`), the tap slice (`size`, `layout`, `drc`, `lvs`, `pex`), then the filter (`run`:
its benches on the schematic and the blocks' extractions, the filter top's layout with the kit's
fill, DRC, LVS, C extraction, the top's behavioural Verilog, the bench fault and the top's planted
layout faults), each datasheet against its committed page, and ends with `bin/oddtap summary`.  Each
step prints a numbered progress line on stderr (`make run: step N: bin/oddtap VERB BLOCK`, and
FAILED when it fails); a failing step does not stop the run; the run exits 1 when any step or the
summary fails.  The wall time of each step is written to `build/run_times.tsv`.

The summary (`bin/oddtap summary`, lib/summary) is read from the recorded results
(`build/BLOCK/results.tsv`), not from logs: per block a line of counts and every row of the table as
`id s15/15 x15/15 +0.8LSB@ss/27` (points passing / points held on the schematic and on the
extracted netlist, the worst margin and where); a `FAIL` line for each row that fails, naming the
points, and a `NODATA` list of the rows that lack a figure; per layout DRC, LVS, extraction,
LEF/Verilog and the planted faults caught (the filter top with its density); the filter top's area
breakdown (`build/filter/top/area.txt`); where the datasheets, their plots and layout pictures,
the tile's GDS and the top's Verilog model are.

**How long `make run` takes on 2 cores: not timed in one piece; about 7 to 8 hours by the
pieces below** (the filter's four decks through the memory, about 50 min of one core each, and
the memory's pattern runs with its timer and sequencer, about 5.5 h of one core in all, are most
of it).  What was measured, each on this 8-core machine shared with other jobs (load 8 to 15),
`build/run_times.tsv` of a full run will replace this table:

| step | jobs | measured | note |
|---|---|---|---|
| `bin/oddtap run gaincell` | 3 | 29 min | 197 checks |
| `bin/oddtap run gcarray` (after its short form) | 6 | 83 min | the pattern runs at 10 points on both netlists, the 9 x 8 array, decay, disturb, 100 offset seeds, the controller's full run, CACE |
| `bin/oddtap run clkgen` | 2 | 28 min | 239 checks |
| filter: the memory-path decks (tt, ss, ff) and the fault through the memory | 4 | 51 min | about 3000 s of ngspice each |
| filter: the ideal-weight schematic decks (eight Hadamard rows, four arbitrary vectors at tt; ss, ff; two Monte Carlo seeds) | 3 | 18.5 min | 9 decks, 3050 s of ngspice in all |
| `bin/oddtap pex filter` | 3 | 9 min | the extractions, three extracted decks (1408 s of ngspice) |
| `bin/oddtap layout/drc/lvs/views/faults filter` (the top) | 2 | 2.5 min | the top with its fill, Magic and KLayout DRC, LVS, six planted layout faults |
| `bin/oddtap summary` | 1 | 0.2 s | |

Not timed: the full forms of the MDAC, delay line, charge amplifier and tap slice.

## The tool

    bin/oddtap VERB BLOCK [--corner tt|ss|ff|fs|sf] [--temp C] [--source schematic|layout|pex] [--short] [--jobs N]
    bin/oddtap help [VERB]
    bin/oddtap summary

Verbs: `size` (hand analysis), `schematic`, `sim`, `layout`, `drc`, `lvs`, `pex`, `views`,
`faults`, `datasheet`, `check`, `run` (all in order); `summary` (no block: what `make run` ends with).  Blocks: `gaincell`, `gcarray`, `mdac`,
`delayline`, `chargeamp`, `tapslice`, `filter`, `clkgen`.  Today `gaincell`, `mdac`, `delayline`, `chargeamp` and
`clkgen` (the clock/phase generator, issue 11: blocks/clkgen/, docs/hand-analysis.md sec. 10) go through every verb (`oddtap size mdac --bits 8`: the tap MDAC's unit capacitor, pitch and switches); the
other blocks have their hand analysis (`oddtap size BLOCK`) and their rows in the table.
`tapslice` has `size`, `layout`, `drc`, `lvs`, `pex`, `views`, `datasheet` and `check` (the slice: one MDAC, its nine weight flops,
its share of the weight ring and of the tap bus).  `filter` is also a bench block: `size`, `schematic` (the filter composed from the
delay line's, the eight MDACs' and the amplifier's own netlists, and the filter through the memory:
the tap slices, wsel and the gain-cell core), `sim` (nulls, Hadamard and arbitrary
weights, Monte Carlo; at tt, ss and ff with the weights written into the gain-cell memory through
its write port and held by refresh, the refresh timer and sequencer in the loop; `--short`: the
nulls through the memory at tt, the rest on ideal weight sources), `pex` (the same on the blocks'
extracted netlists; the full form also on the extracted filter top when it holds the memory), `faults`, `datasheet`, `check`.
The filter top's layout and sign-off
(`blocks/filter/top.tcl`: `::filter::top::layout fill drc lvs pex faults views`; floor plan with
the tap slices, the delay line, the amplifier, the weight memory with its controller, the weight
selector wsel and the clock generator; fill and density, hierarchical LVS, C extraction, planted
faults, area breakdown, the LEF against the top's port list) are procs for the filter's verbs;
`tests/t_79_top.tcl` runs them in CI (before the datasheet test, t_80).  The weight selector (`blocks/filter/wsel/wsel.tcl`: RTL, the
installed ORFS flow, its gate netlist for benches `::wsel::sim_netlist`) feeds the slices' weight
flops from the memory every sample period (docs/hand-analysis.md sec. 8.1).
`oddtap views filter` writes `build/filter/views/filter_top.v` (committed copy:
`blocks/filter/views/filter_top.v`, `make views`), the top's behavioural model with the ports of the
integrated top (clk, rst_n, the memory's ext_* port, din, dout, the analog pins and supplies),
composed from the clock generator's and the sequencer's RTL and the memory's model
(blocks/filter/views.tcl); `tests/t_84_topviews.tcl` writes weights into it through the memory port
and holds its response against the transistor-level filter's.
`oddtap summary` (no block) prints the summary `make run` ends with.
Bad input (unknown block, verb or corner, temperature out of range, missing tool or kit, an
impossible specification) gives one line naming the cause and exit 2.

Examples:

    bin/oddtap size gaincell --refresh 20us --vdd 1.2 --temp -40:85
    bin/oddtap sim gaincell --corner ff --temp 85
    bin/oddtap check gaincell

## Layout of the repository

| path | what |
|---|---|
| `bin/oddtap` | the command (tclsh 8.6, no compiled code) |
| `lib/` | one Tcl package per concern: `util`, `spec` (table, results, check), `sizing` (device characterization, constants), `xschem` (schematic writer, netlister), `spice` (deck writer, parallel runner, measurement parser), `cace` (CACE datasheets), `magic` (Magic runs; `magic.tcl` is the Magic-side helper set), `signoff` (DRC, LVS, PEX, views, layout faults), `cli`, `datasheet` (the datasheet pages, plots and layout pictures), `orfs` (the installed OpenROAD flow for the small digital blocks: their flow inputs and committed views, their gate netlists as SPICE on the kit's cells), `summary` (the summary `make run` ends with, from the recorded results) |
| `blocks/BLOCK/` | the block's sizing equations (`size.tcl`), benches, layout generator, flow (`block.tcl`) |
| `spec/table.tsv` | the specification table: every brief row, the brief's figure beside the project's limit, where it is held, the reason where they differ |
| `docs/hand-analysis.md` | the hand analysis; its figures are the tool's output (tested) |
| `docs/datasheets/` | the datasheets (one page per block with plots and a layout picture, `README.md` the index), written by `oddtap datasheet BLOCK` and `make datasheets` from each block's `blocks/BLOCK/sheet.tcl` (lib/datasheet/README.md); tests/t_80_datasheets.tcl fails when a committed page disagrees with what the code measures |
| `tests/` | `run.tcl` (make test), `t_*.tcl`, `cases/` (inputs the project writes), `fixtures/` (copied from elsewhere: the brief) |
| `build/` | everything generated (netlists, layouts, GDS, extraction, waveforms, results); git-ignored |

## Tools and packages

ngspice 45, xschem 3.4, Magic 8.3, netgen 1.5, KLayout 0.30 (DRC second opinion), Icarus
Verilog (views), tclsh 8.6, Python 3.11 for the CACE venv.  From PyPI: `cace` 2.13.0 (the
package the brief names; it is served).  Models: `libs.tech/combined/sky130.lib.spice`.
