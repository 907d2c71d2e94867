"""Plot of the gain-cell area sweep (oddtap size gaincell --sweep): refresh period against
write-device length, added storage capacitance, cell area and refresh power.
usage: python plot_sweep.py sweep.tsv sweep.png"""
import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

rows = list(csv.DictReader(open(sys.argv[1]), delimiter="\t"))
t = [float(r["T_ref_us"]) for r in rows]
series = [
    ("L_MW_um", "write-device length (um)"),
    ("C_add_fF", "added storage capacitance (fF)"),
    ("cell_um2", "cell area (um2)"),
    ("P_ref_nW", "refresh power, 72-bit array (nW)"),
]
fig, axes = plt.subplots(2, 2, figsize=(9, 6.5), sharex=True)
for ax, (key, label) in zip(axes.flat, series):
    ax.plot(t, [float(r[key]) for r in rows], "o-")
    ax.set_xscale("log")
    if key == "P_ref_nW":
        ax.set_yscale("log")
    ax.set_ylabel(label)
    ax.grid(True, which="both", alpha=0.3)
for ax in axes[1]:
    ax.set_xlabel("refresh period (us)")
fig.suptitle("gain cell: refresh period against area (hand analysis, worst corner 85 C)")
fig.tight_layout()
fig.savefig(sys.argv[2], dpi=110)
