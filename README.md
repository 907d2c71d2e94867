# oddtap-sizer

A Tcl tool that goes from equations to layout for a sampled-data analog transversal filter whose
tap weights live in gain-cell eDRAM, on SkyWater SKY130 (`$PDK_ROOT/sky130A`) at 1.2 V.

## Two commands

    make run     # sizes, simulates, lays out and signs off the default design; prints its datasheet
    make test    # the CI check (`.ci/run` calls only this); ends with "N passed, N failed"
    make datasheets  # after make test and make run: publish build/datasheets/ to docs/datasheets/

Both check for the tools and the kit first and install what they need themselves (CACE into a
venv under `build/venv`, from PyPI).  `PDK_ROOT` defaults to `/opt/pdk`.

## The tool

    bin/oddtap VERB BLOCK [--corner tt|ss|ff|fs|sf] [--temp C] [--source schematic|layout|pex] [--short] [--jobs N]
    bin/oddtap help [VERB]

Verbs: `size` (hand analysis), `schematic`, `sim`, `layout`, `drc`, `lvs`, `pex`, `views`,
`faults`, `datasheet`, `check`, `run` (all in order).  Blocks: `gaincell`, `gcarray`, `mdac`,
`delayline`, `chargeamp`, `tapslice`, `filter`, `clkgen`.  Today `gaincell`, `mdac`, `delayline`, `chargeamp` and
`clkgen` (the clock/phase generator, issue 11: blocks/clkgen/, docs/hand-analysis.md sec. 10) go through every verb (`oddtap size mdac --bits 8`: the tap MDAC's unit capacitor, pitch and switches); the
other blocks have their hand analysis (`oddtap size BLOCK`) and their rows in the table.
`tapslice` has `size`, `layout`, `drc`, `lvs` and `pex` (the slice: one MDAC, its nine weight flops,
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
`tests/t_82_top.tcl` runs them.  The weight selector (`blocks/filter/wsel/wsel.tcl`: RTL, the
installed ORFS flow, its gate netlist for benches `::wsel::sim_netlist`) feeds the slices' weight
flops from the memory every sample period (docs/hand-analysis.md sec. 8.1).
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
| `lib/` | one Tcl package per concern: `util`, `spec` (table, results, check), `sizing` (device characterization, constants), `xschem` (schematic writer, netlister), `spice` (deck writer, parallel runner, measurement parser), `cace` (CACE datasheets), `magic` (Magic runs; `magic.tcl` is the Magic-side helper set), `signoff` (DRC, LVS, PEX, views, layout faults), `orfs` (the installed OpenROAD flow for the small digital blocks: their flow inputs and committed views, their gate netlists as SPICE on the kit's cells), `cli`, `datasheet` (the datasheet pages, plots and layout pictures) |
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
