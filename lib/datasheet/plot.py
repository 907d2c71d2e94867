"""Datasheet plots of oddtap-sizer (lib/datasheet): matplotlib, no GUI.

usage: python plot.py plots.json
plots.json is a list of plot specs written by lib/datasheet/datasheet.tcl; each names its data (a
TSV with a header line) and its output PNG ("out").  Three kinds, generic over blocks:

  lines  x against one or more y columns.  Keys: data, x, xlabel, xscale (lin|log), facet
         (column: one subplot column per value), panels (list of {cols, ylabel, hlines}), color
         (column: one colour per value; with it each panel has one y column), style (column: one
         line style per value), vlines (list of {x, label}), title, labels (column -> legend text).
  hist   histogram of one column.  Keys: data, value, group (columns: one subplot per group),
         xlabel, scale (lin|log), vlines, title.  Values written ">X" are right-censored (the
         bench's horizon ended first): counted in the subplot title, not binned.
  grid   a table of cells coloured by value and annotated.  Keys: data, row, col, value, text,
         facet, xlabel, ylabel, clabel (colour-bar label), title.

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
    fig, axes = plt.subplots(len(panels), len(facets), figsize=spec.get("size", [2.6 * len(facets) + 1.2, 2.3 * len(panels) + 0.8]),
                             sharex=True, sharey="row", squeeze=False)
    labels = spec.get("labels", {})
    for j, fv in enumerate(facets):
        sub = [r for r in rows if facet is None or r[facet] == fv]
        for i, p in enumerate(panels):
            ax = axes[i][j]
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
            if spec.get("xscale") == "log":
                ax.set_xscale("log")
            ax.grid(True, which="both", alpha=0.25)
            if j == 0:
                ax.set_ylabel(p.get("ylabel", ""))
            if i == 0 and facet:
                ax.set_title(f"{labels.get(facet, facet)} {fv}", fontsize=10)
            if i == len(panels) - 1:
                ax.set_xlabel(spec.get("xlabel", spec["x"]))
            if j == 0 and p.get("hlines"):
                ax.legend(fontsize=7, loc="best")
    handles, labs = axes[0][0].get_legend_handles_labels()
    if handles:
        axes[0][0].legend(handles, labs, fontsize=7, loc=spec.get("legend", "best"))
    fig.suptitle(spec.get("title", ""), fontsize=11)
    fig.tight_layout()
    fig.savefig(spec["out"], dpi=DPI)
    plt.close(fig)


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
            if spec.get("scale") == "log" and min(vals) > 0:
                lo, hi = math.log10(min(vals)), math.log10(max(vals))
                bins = [10 ** (lo + (hi - lo + 1e-9) * k / 20) for k in range(21)]
                ax.set_xscale("log")
            else:
                bins = 20
            ax.hist(vals, bins=bins, color="C0", alpha=0.8)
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
    fig.savefig(spec["out"], dpi=DPI)
    plt.close(fig)


def grid(spec):
    rows = read(spec["data"])
    facet = spec.get("facet")
    facets = uniq(r[facet] for r in rows) if facet else [None]
    rvals = order(r[spec["row"]] for r in rows)
    cvals = order(r[spec["col"]] for r in rows)
    vals = [num(r[spec["value"]]) for r in rows if not math.isnan(num(r[spec["value"]]))]
    vmax = max([abs(v) for v in vals] + [1e-12])
    fig, axes = plt.subplots(1, len(facets), figsize=[3.2 * len(facets) + 1.2, 3.4], squeeze=False)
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
    fig.savefig(spec["out"], dpi=DPI)
    plt.close(fig)


def main():
    specs = json.load(open(sys.argv[1]))
    bad = 0
    for spec in specs:
        try:
            {"lines": lines, "hist": hist, "grid": grid}[spec["kind"]](spec)
            print("WROTE " + spec["out"])
        except Exception:  # one bad plot does not stop the others; it is reported and fails the run
            bad += 1
            print(f"FAILED {spec.get('out')}:", file=sys.stderr)
            traceback.print_exc()
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
