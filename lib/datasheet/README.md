# lib/datasheet: datasheets a designer reads

`oddtap datasheet BLOCK` writes `build/datasheets/BLOCK.md` with its plots
(`build/datasheets/BLOCK/*.png`, matplotlib from `build/venv`) and a picture of its layout
(KLayout in batch, the kit's `sky130A.lyp`); `make datasheets` copies `build/datasheets/` to
`docs/datasheets/`, the committed pages, with `docs/datasheets/README.md` (one line per block: the
worst margin of each of its rows, and the area breakdown: each block's rows in um2, hand
estimate beside the drawn figure).  The page is built from what the block records; nothing on it
is typed by hand.

| file | what |
|---|---|
| `datasheet.tcl` | package `oddtap::datasheet`: the table, the page, the comparison, the index, publishing |
| `plot.py` | the plots (four generic kinds: `lines`, `hist`, `grid`, `bars`), driven by a JSON list of specs |
| `layout_png.py` | KLayout script: one GDS cell to PNG |

## What a page holds

1. Title and what the block is; pins; sizes (hand figure -> chosen, with the equation).
2. Conditions and definitions (how each figure is measured, e.g. how retention is defined).
3. **Specification, full form** (`make run`): every row of `spec/table.tsv` for the block at every
   corner and temperature it is held at: hand figure, schematic (or layout) figure, extracted
   figure, op, limit, brief figure, unit, worst margin, verdict, and the form of the run.
4. **Short form** (`make test`): the same table from the CI run.
5. The block's plots and sections (e.g. waveforms, a pattern table).
6. Monte Carlo summary (per group: runs, mean, sigma, worst, censored runs) and histograms.
7. Planted faults (`build/BLOCK/faults.tsv`), layout picture, area, DRC/LVS.

## The hook: `blocks/BLOCK/sheet.tcl`

A block gets its page by providing `blocks/BLOCK/sheet.tcl` (new file, nothing else to change:
the CLI's `datasheet` verb, `oddtap run`, the index and `make datasheets` find it).  It defines
namespace `::BLOCK::sheet` with

- `describe {}` -> dict:
  - `title`, `what` (markdown), `definitions` (markdown)
  - `pins`: list of `{name direction function}`
  - `sizes` (optional): list of `{quantity equation hand-figure chosen unit}`
  - `mc` (optional): `tsv FILE group {col ...} cols {{col label unit op limit lin|log} ...}
    notes {FILE ...} about TEXT` -- one TSV row per Monte Carlo run; a value written `>X` is
    right-censored at X (counted, not averaged); one histogram per column, one panel per group,
    the limit marked
  - `faults` (optional): `build/BLOCK/faults.tsv` (`fault, expected catcher, seen, caught`)
  - `layout` (optional): `gds FILE cell NAME about TEXT` (area, DRC/LVS summary)
- `hand {id corner temp}` (optional) -> the hand figure of a table row, `-` if none
- `data {dir opts}` (optional) -> dict `plots {...} sections {{title markdown} ...}`: writes the
  tables its plots are drawn from into `dir` (= `build/datasheets/BLOCK/`), from the block's logs
  or by running a bench (opts: `short`, `jobs`: keep the short form cheap); each plot is a dict
  `file BLOCK/NAME.png title T caption C spec JSON` where `spec` is built with
  `datasheet::jo/ja/js/jn` (object, array, string, number) and names `kind`, `out`, `data` and the
  kind's keys (see the header of `plot.py`).

Example (a minimal block with one bench table and one plot):

```tcl
namespace eval ::mdac::sheet {}
proc ::mdac::sheet::describe {} {
    return [dict create title "mdac: 8-bit binary-weighted MIM MDAC" what "..." definitions "- ..." \
        pins {{in in "held sample"} {out out "charge to the amplifier"}} \
        layout [dict create gds [util::build mdac layout gds mdac.gds] cell mdac about "..."]]
}
proc ::mdac::sheet::data {dir opts} {
    # write $dir/inl.tsv (code, err_lsb, corner) from the block's logs, then:
    set spec [datasheet::jo kind [datasheet::js lines] out [datasheet::js $dir/inl.png] \
        data [datasheet::js $dir/inl.tsv] x [datasheet::js code] color [datasheet::js corner] \
        panels [datasheet::ja [list [datasheet::jo cols [datasheet::ja [list [datasheet::js err_lsb]]] \
            ylabel [datasheet::js "weight error (LSB)"] hlines [datasheet::ja [list \
            [datasheet::jo y [datasheet::jn 1] label [datasheet::js limit]]]]]]]]
    return [dict create plots [list [dict create file mdac/inl.png title "Weight error against code" spec $spec]]]
}
```

Optional hooks beside these:

- `::BLOCK::sheet::index_md {}` -> `{title markdown}`: a section of the index
  (`docs/datasheets/README.md`) from the block's build products; the filter's is the area
  breakdown of the filter top (build/filter/top/area.txt and the recorded top.area, top.area_tap),
  or one sentence when the top has not been built.
- `::BLOCK::blk::short_plan {id source}` (in `block.tcl`, beside the benches) -> `all` or a list of
  `{corner temp}`: the points the block's short form measures by design, built from the same
  procs its benches take their points from (clkgen: `path_points`, `run_points`; filter:
  `sim_points`, `deck_sets`, `mc_seeds`; gcarray: `pattern_points` and the controller's
  `timer_points`, `energy_points`, `cells_points`).  Without it every point is expected in both
  forms.

Then: add the block to `make run`'s compare line and publish; `make test` holds its short-form table
(tests/t_80_datasheets.tcl loops over every block with a sheet: the short-form table against the
committed page, every short-form point measured, and a stale copy of the committed page with one
figure edited that the comparison must name; add its `oddtap datasheet BLOCK --short` call there if
no earlier test writes the page).  The index's area breakdown (`datasheet::index`,
`area_rows`/`area_md`) lists every row in um2 of each block's table beside its hand figure; the
filter top's breakdown by block follows it (the filter sheet's `index_md`).

## Short and full form; the currency test

Each figure in `build/BLOCK/results.tsv` carries the form of the run that measured it (`form`
column: `short` for `--short`, else `full`).  The page holds two tables, marked
`<!-- oddtap:table full -->` and `<!-- oddtap:table short -->`; the snapshot of each lives in
`build/datasheets/BLOCK.{full,short}.tsv`, so a page built after `make test` and `make run` holds
both.  `tests/t_80_datasheets.tcl` regenerates the table from the results of the same `make test`
run (short form) and fails on any difference with the committed page's short-form table;
`make run` does the same for the full-form table (`oddtap datasheet BLOCK --compare`).  A table's
form is `short` when any of its figures came from a `--short` run.

A short-form table marks what the short form leaves to the full form by design (the block's
`short_plan`): a netlist not measured at a point shows `full only` in its cell (the verdict is that
of the netlists measured there), a point measured on no netlist shows `-` and the verdict
`full only`.  NO DATA is kept for a point the short form should have measured and did not (a
bench that did not run or did not record), and t_80 fails on it.  The short-form table shows only
what the short form measures: a figure an earlier full run left in the results at a `full only`
point is not shown.

Tolerance (stated, one rule for every row): text, counts, verdicts, bound markers (`>=`) and the
set of rows exactly; a number agrees when it differs by at most one unit in the last digit
printed (4 significant digits; margins 3): the page's own rounding, nothing more.  The benches
are deterministic (fixed seeds, one thread per ngspice, and the extracted netlists' parasitic
elements written in one canonical order by `signoff::canon_parasitics` -- Magic's own order
changes from run to run, and with it the extracted figures moved by up to 0.3 mV), so a
difference means the code, the models or the tools changed.  The tolerance does not cover another
ngspice build or CPU: a page published on one machine and tested on another with different
floating-point results fails, and is then republished, not loosened.

Refreshing the pages after a change: `make test`, then `make run`, then `make datasheets`; commit
`docs/datasheets/`.  One block alone: `make test`, then `bin/oddtap run BLOCK`, then
`bin/oddtap datasheet BLOCK --publish` (its page, and the index, where a block whose full run is not
in the build is summarised from its committed page).  `make datasheets` refuses a page built by a short-form run (its plots would
be short-form) or lacking either table.

Without the full run (after `make test` only): `bin/oddtap datasheet BLOCK --publish --short`.  A
committed page built by the full run, under the sheet's title of today and with no row in its
full-form table that is no longer a row of the block, keeps everything but its short-form section
(heading, text and table), which becomes the one this build made; rows added since show in the
short-form table and reach the full-form table with the next full run.  A superseded page (another
title, or rows that are no longer rows) or a missing one is replaced by the page this build made:
its full-form section then says that the full run is pending, and t_80 reports the page as not
built by the full run until `make run` and `make datasheets`.  The index is rewritten either way.
