"""Datasheet plots of oddtap-sizer (lib/datasheet): matplotlib, no GUI.

usage: python plot.py plots.json | python plot.py --quantize PNG...
plots.json is a list of plot specs written by lib/datasheet/datasheet.tcl; each names its data (a
TSV with a header line) and its output PNG ("out").  Four kinds, generic over blocks:

  lines  x against one or more y columns.  Keys: data, x, xlabel, xscale (lin|log), facet
         (column: one subplot column per value; wrap N: with one panel, at most N per row), panels (list of {cols, ylabel, hlines, yscale
         (lin|log)}), color
         (column: one colour per value; with it each panel has one y column), style (column: one
         line style per value), vlines (list of {x, label}), title, labels (column -> legend text),
         legend ("figure": one legend beside the whole figure, for many curves).
  hist   histogram of one column.  Keys: data, value, group (columns: one subplot per group),
         xlabel, scale (lin|log), vlines, title.  Values written ">X" are right-censored (the
         bench's horizon ended first): counted in the subplot title, not binned.
  grid   a table of cells coloured by value and annotated.  Keys: data, row, col, value, text,
         facet, xlabel, ylabel, clabel (colour-bar label), title.
  bars   grouped bars: one group per value of the x column (in the order of the data), one bar
         per column of cols in each group.  Keys: data, x, cols, labels (column -> legend text),
         xlabel, ylabel, yscale (lin|log), hlines (list of {y, label, facet}: a line with a
         facet is drawn in that subplot only), facet (column: one subplot per value, each its own
         y axis unless sharey), rotate (x label angle), title, size.  Empty or non-numeric cells
         draw no bar.

Prints "WROTE path" for every file written; exit 1 if any plot failed (the others are drawn).
"""
import csv
import json
import math
import sys
import traceback

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

STYLES = ["-", "--", ":", "-."]
DPI = 80


def read(path):
    with open(path, newline="") as f:
        return list(csv.DictReader(f, delimiter="\t"))


def num(v):
    try:
        return float(v)
    except (TypeError, ValueError):
        return math.nan


def save(fig, out):
    """PNG at DPI, reduced to a 128-colour palette (a third of the size; the page is committed)."""
    fig.savefig(out, dpi=DPI, bbox_inches="tight")
    plt.close(fig)
    from PIL import Image  # matplotlib's own dependency

    Image.open(out).convert("RGB").quantize(colors=128).save(out, optimize=True)


def uniq(seq):
    out = []
    for s in seq:
        if s not in out:
            out.append(s)
    return out


def order(values):
    """Numeric order when every value is a number, else first-seen order."""
    vals = uniq(values)
    if all(not math.isnan(num(v)) for v in vals):
        return sorted(vals, key=num)
    return vals


def logx(ax):
    """Log x axis labelled at 1, 2, 5 x 10^n in plain numbers."""
    ax.set_xscale("log")
    lo, hi = ax.get_xlim()
    wide = lo > 0 and math.log10(hi / lo) > 2.2
    ax.xaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1.0,) if wide else (1.0, 2.0, 5.0)))
    ax.xaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda v, _: f"{v:g}"))
    ax.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())


def vlines(ax, spec, with_label):
    for v in spec.get("vlines", []):
        ax.axvline(num(v["x"]), color="k", lw=1.0, ls="-.", label=v.get("label") if with_label else None)


def lines(spec):
    rows = read(spec["data"])
    facet = spec.get("facet")
    facets = order(r[facet] for r in rows) if facet else [None]
    panels = spec["panels"]
    ckey, skey = spec.get("color"), spec.get("style")
    cvals = order(r[ckey] for r in rows) if ckey else []
    svals = order(r[skey] for r in rows) if skey else []
    cmap = plt.get_cmap("viridis" if len(cvals) > 4 else "tab10")
    colour = {v: cmap(i / max(1, len(cvals) - 1)) if len(cvals) > 4 else cmap(i) for i, v in enumerate(cvals)}
    # wrap (one panel only): the facets in rows of at most `wrap` subplots
    wrap = int(spec.get("wrap", 0)) if len(panels) == 1 else 0
    if wrap and len(facets) > wrap:
        nr, nc = (len(facets) + wrap - 1) // wrap, wrap
    else:
        wrap, nr, nc = 0, len(panels), len(facets)
    fig, axes = plt.subplots(nr, nc, figsize=spec.get("size", [2.6 * nc + 1.2, 2.3 * nr + 0.8]),
                             sharex=True, sharey=True if wrap else "row", squeeze=False)
    for k in range(len(facets) if wrap else nr * nc, nr * nc):
        axes[k // nc][k % nc].set_visible(False)
    labels = spec.get("labels", {})
    for j, fv in enumerate(facets):
        sub = [r for r in rows if facet is None or r[facet] == fv]
        for i, p in enumerate(panels):
            ax = axes[j // nc][j % nc] if wrap else axes[i][j]
            col0 = (j % nc == 0) if wrap else (j == 0)
            bottom = True if wrap else (i == len(panels) - 1)
            first = i == 0 and j == 0
            groups = uniq((r[ckey] if ckey else None, r[skey] if skey else None) for r in sub)
            for (cv, sv) in groups:
                g = [r for r in sub if (not ckey or r[ckey] == cv) and (not skey or r[skey] == sv)]
                xs = [num(r[spec["x"]]) for r in g]
                for k, col in enumerate(p["cols"]):
                    ys = [num(r[col]) for r in g]
                    pts = sorted((x, y) for x, y in zip(xs, ys) if not (math.isnan(x) or math.isnan(y)))
                    if not pts:
                        continue
                    lab = None
                    if ckey:
                        lab = f"{labels.get(ckey, ckey)} {cv}" + (f", {sv}" if skey else "")
                    else:
                        lab = labels.get(col, col) + (f", {sv}" if skey else "")
                    ax.plot([a for a, _ in pts], [b for _, b in pts],
                            color=colour[cv] if ckey else f"C{k}",
                            ls=STYLES[svals.index(sv) % len(STYLES)] if skey else "-",
                            lw=1.3, marker="." if len(pts) < 40 else None, ms=3,
                            label=lab if j == 0 and i == 0 else None)
            for h in p.get("hlines", []):
                ax.axhline(num(h["y"]), color="r", lw=1.0, ls="--", label=h.get("label") if j == 0 else None)
            vlines(ax, spec, first)
            if p.get("yscale") == "log":
                ax.set_yscale("log")
            if spec.get("xscale") == "log":
                logx(ax)
            ax.grid(True, which="both", alpha=0.25)
            if col0:
                ax.set_ylabel(p.get("ylabel", ""))
            if i == 0 and facet:
                ax.set_title(f"{labels.get(facet, facet)} {fv}".strip(), fontsize=10)
            if bottom:
                ax.set_xlabel(spec.get("xlabel", spec["x"]))
                ax.xaxis.set_tick_params(labelbottom=True)
    # one legend for the figure, right of the first row
    handles, labs = [], []
    for ax in axes.flat:
        for hd, lb in zip(*ax.get_legend_handles_labels()):
            if lb not in labs:
                handles.append(hd)
                labs.append(lb)
    fig.suptitle(spec.get("title", ""), fontsize=11)
    if spec.get("legend") == "figure":
        # a long legend beside the whole figure (beside the first row it would stretch that row)
        fig.tight_layout(rect=[0, 0, 0.8, 1])
        if handles:
            fig.legend(handles, labs, fontsize=7, loc="upper left", bbox_to_anchor=(0.8, 0.95),
                       ncol=2 if len(labs) > 20 else 1)
    else:
        if handles:
            axes[0][-1].legend(handles, labs, fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0))
        fig.tight_layout()
    save(fig, spec["out"])


def hist(spec):
    rows = read(spec["data"])
    gcols = spec.get("group", [])
    groups = uniq(tuple(r[c] for c in gcols) for r in rows)
    fig, axes = plt.subplots(1, len(groups), figsize=[3.6 * len(groups) + 0.6, 3.0], squeeze=False)
    for j, g in enumerate(groups):
        ax = axes[0][j]
        vals, cens = [], 0
        for r in rows:
            if tuple(r[c] for c in gcols) != g:
                continue
            v = r[spec["value"]]
            if v.startswith(">"):
                cens += 1
                continue
            x = num(v)
            if not math.isnan(x):
                vals.append(x)
        if vals:
            # bins span the data and the marked limits, so a narrow spread far from its limit
            # shows as one or two bars (not as an invisible sliver)
            marks = [num(v["x"]) for v in spec.get("vlines", [])]
            lo, hi = min(vals + marks), max(vals + marks)
            if spec.get("scale") == "log" and lo > 0:
                a, b = math.log10(lo), math.log10(hi)
                bins = [10 ** (a + (b - a + 1e-9) * k / 40) for k in range(41)]
            else:
                bins = [lo + (hi - lo + 1e-12) * k / 40 for k in range(41)]
            ax.hist(vals, bins=bins, color="C0", alpha=0.8)
            if spec.get("scale") == "log" and lo > 0:
                logx(ax)
        vlines(ax, spec, True)
        t = " ".join(g) + f": {len(vals)} runs"
        if cens:
            t += f", {cens} beyond the horizon"
        ax.set_title(t, fontsize=9)
        ax.set_xlabel(spec.get("xlabel", spec["value"]))
        ax.set_ylabel("runs")
        ax.grid(True, alpha=0.25)
        ax.legend(fontsize=7)
    fig.suptitle(spec.get("title", ""), fontsize=11)
    fig.tight_layout()
    save(fig, spec["out"])


def grid(spec):
    rows = read(spec["data"])
    facet = spec.get("facet")
    facets = uniq(r[facet] for r in rows) if facet else [None]
    rvals = order(r[spec["row"]] for r in rows)
    cvals = order(r[spec["col"]] for r in rows)
    vals = [num(r[spec["value"]]) for r in rows if not math.isnan(num(r[spec["value"]]))]
    vmax = max([abs(v) for v in vals] + [1e-12])
    fig, axes = plt.subplots(1, len(facets), figsize=[max(6.0, 3.2 * len(facets) + 1.2), 3.6], squeeze=False)
    im = None
    for j, fv in enumerate(facets):
        ax = axes[0][j]
        m = [[math.nan] * len(cvals) for _ in rvals]
        for r in rows:
            if facet and r[facet] != fv:
                continue
            a, b = rvals.index(r[spec["row"]]), cvals.index(r[spec["col"]])
            m[a][b] = num(r[spec["value"]])
            ax.text(b, a, r.get(spec.get("text", ""), ""), ha="center", va="center", fontsize=8)
        im = ax.imshow(m, cmap="RdBu", vmin=-vmax, vmax=vmax)
        ax.set_xticks(range(len(cvals)), cvals)
        ax.set_yticks(range(len(rvals)), rvals)
        ax.set_xlabel(spec.get("xlabel", spec["col"]))
        if j == 0:
            ax.set_ylabel(spec.get("ylabel", spec["row"]))
        if facet:
            ax.set_title(str(fv), fontsize=9)
    fig.suptitle(spec.get("title", ""), fontsize=11)
    fig.tight_layout()
    if im is not None:
        fig.colorbar(im, ax=axes[0].tolist(), shrink=0.8, label=spec.get("clabel", spec["value"]))
    save(fig, spec["out"])


def bars(spec):
    rows = read(spec["data"])
    facet = spec.get("facet")
    facets = uniq(r[facet] for r in rows) if facet else [None]
    cols = spec["cols"]
    labels = spec.get("labels", {})
    fig, axes = plt.subplots(1, len(facets), squeeze=False, sharey=bool(spec.get("sharey", False)),
                             figsize=spec.get("size", [max(4.0, 0.55 * len(rows) * len(cols) / len(facets) + 1.5) * len(facets), 3.4]))
    width = 0.8 / len(cols)
    for j, fv in enumerate(facets):
        ax = axes[0][j]
        sub = [r for r in rows if facet is None or r[facet] == fv]
        cats = uniq(r[spec["x"]] for r in sub)
        for k, col in enumerate(cols):
            xs, ys = [], []
            for i, c in enumerate(cats):
                v = [num(r[col]) for r in sub if r[spec["x"]] == c]
                if v and not math.isnan(v[0]) and not (spec.get("yscale") == "log" and v[0] <= 0):
                    xs.append(i + (k - (len(cols) - 1) / 2.0) * width)
                    ys.append(v[0])
            ax.bar(xs, ys, width=width * 0.95, color=f"C{k}", label=labels.get(col, col) if j == 0 else None)
        for h in spec.get("hlines", []):
            if h.get("facet", fv) != fv:
                continue
            ax.axhline(num(h["y"]), color="r", lw=1.0, ls="--", label=h.get("label"))
        if spec.get("yscale") == "log":
            ax.set_yscale("log")
        ax.set_xticks(range(len(cats)), cats, rotation=spec.get("rotate", 0), ha="right" if spec.get("rotate") else "center", fontsize=8)
        ax.grid(True, axis="y", which="both", alpha=0.25)
        if j == 0:
            ax.set_ylabel(spec.get("ylabel", ""))
        if facet:
            ax.set_title(f"{labels.get(facet, facet)} {fv}".strip(), fontsize=10)
        ax.set_xlabel(spec.get("xlabel", ""))
    handles, labs = [], []
    for ax in axes.flat:
        for hd, lb in zip(*ax.get_legend_handles_labels()):
            if lb not in labs:
                handles.append(hd)
                labs.append(lb)
    if handles:
        axes[0][-1].legend(handles, labs, fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0))
    fig.suptitle(spec.get("title", ""), fontsize=11)
    fig.tight_layout()
    save(fig, spec["out"])


def main():
    if sys.argv[1] == "--quantize":  # a picture drawn elsewhere (the layout), to the same palette
        from PIL import Image

        for f in sys.argv[2:]:
            Image.open(f).convert("RGB").quantize(colors=128).save(f, optimize=True)
        return
    specs = json.load(open(sys.argv[1]))
    bad = 0
    for spec in specs:
        try:
            {"lines": lines, "hist": hist, "grid": grid, "bars": bars}[spec["kind"]](spec)
            print("WROTE " + spec["out"])
        except Exception:  # one bad plot does not stop the others; it is reported and fails the run
            bad += 1
            print(f"FAILED {spec.get('out')}:", file=sys.stderr)
            traceback.print_exc()
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
