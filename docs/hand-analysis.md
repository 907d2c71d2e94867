# Hand analysis (milestone 1: the specification table fixed)

Every size the tool picks comes from the equations below, which live in `blocks/BLOCK/size.tcl`
with the same numbers (E1.., M1.., A1.., F1.., R1.., D1.., T1..).  The fenced blocks after an
HTML comment naming `oddtap size` and a block are that command's own output, pasted here; `make test` re-runs
`oddtap size` for each and fails if the text differs, so this page and the tool cannot drift.

## 1. Sources of the numbers

All benches and all hand figures use one model library, `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`
(sections `tt`, `ss`, `ff`, `fs`, `sf`; `fs_mm` etc. for mismatch):

| quantity | file (under libs.tech/combined/) | how the tool reads it |
|---|---|---|
| BSIM4 bin parameters of the selected bin (`toxe`, `cgdo`, `cgso`, `cjs`, `cjsws`, `cjswgs`, `mjs..`, `pbs..`) | `continuous/models_fet.spice` | ngspice `showmod` on the characterization deck |
| drain, junction and threshold quantities at a bias (`id`, `ibd`, `vth`, `cgg`) | same | ngspice `show`/`save @m[...]`, DC sweeps of a single device |
| Vt mismatch `sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt` = 5.5 mV um, `..nfet_01v8_lvt` = 5.456 mV um | `continuous/models_global.spice` | text |
| MIM capacitance `sw_cap_mim_ca` = 2 fF/um2, edge growth `sw_cap_mim_dw` = 0.15 um | `continuous/parameters_cap_nom.spice` | text |
| MIM mismatch `sw_mm_cmim` = 4.7e-3 um (sigma = 0.47 % for 1 um2) | `continuous/models_global.spice` | text |
| MIM rules capm.1 (1.0 um width), capm.2a (0.84 um spacing) | `libs.tech/magic/sky130A.tech` | text |

The MIM mismatch of the model we simulate with (`combined`) is 0.47 %·um; `libs.ref`'s
`sky130_fd_pr__cap_mim_m3_1.model.spice` states 2.8 %·um. The sizing uses the loaded one and
prints what the other would cost (M2b).

The device characterization is one ngspice deck per corner and temperature
(`build/char/gaincell/gc_CORNER_TEMP/`), cached; a designer's device-datasheet reading, not a
circuit simulation: every circuit figure is then an equation of these device numbers.

## 2. Gain cell

Cell: write device MW `pfet_01v8_hvt` (gate = WWL, one terminal the storage node sn, the other
the write bitline WBL, body = n-well at VDD); read device MR `nfet_01v8_lvt` (gate = sn, drain =
RBL, source = RWL).  Hold: WWL = VDD, RWL = VDD, RBL precharged to VDD.  Write: WWL to
V_wwl_lo < 0 (a PMOS passes a 0 only with its gate below ground).  Read: RWL falls to 0; a
stored 1 pulls RBL down towards its floor; RBL is compared with a fixed reference V_ref at the
sense instant t_s.  Signed off at tt, ss, ff, fs and sf, -40/27/85 C, 125 C reported.

### 2.1 Leakage of the storage node (E4, E5, E9)

* **A 0 rises.**  With the write bitline at VDD (another row's 1 on it) MW leaks by subthreshold
  conduction into sn, 0.86 pA at fs/85 C, 0.23 pA at ff, 0.04 pA at tt for W/L = 0.42/0.22
  (`Isub` in the table below, at sn = 0.8 V).  The sn diffusion's junction to the n-well adds
  0.30 pA at 85 C in every corner (`Ij`; BSIM4 sidewall term), 0.6 fA at 27 C.
* **A 1 falls.**  With the write bitline at 0 the same device leaks sn down to WBL, and the
  junction charges it back (E4, second line); above VDD (just after a write, E3b) the junction is
  forward biased and the device conducts with Vsg > 0, so a fresh 1 at 1.5 V settles to about
  1.2 V within microseconds and then decays slowly (V1(T) column: 1.18 V at fs/85 C after 20 us).
  The fs corner leaks most at 85 C (the hvt PMOS is fast there), which is why it, and not ff,
  is the worst corner of this cell.
* **Mismatch** (E5): sigma_Vt = 5.5 mV um / sqrt(0.42 x 0.22) = 18 mV on MW; with the slope factor
  n = 1.3 (from a 50 mV gate step in the characterization) the current is multiplied by
  k_mm = exp(N_sigma sigma_Vt / (n vT)) = 6.5 at 85 C for N_sigma = 4.19 (sec. 2.6).
* E9 integrates the charge budget of each level: t_0(V) = integral C_sn dV / I_in(V) from the
  written 0 upwards, t_1(V) = integral C_sn dV / I_out(V) from the written 1 downwards.

### 2.2 Storage node (E1, E2) and what the layout adds (E1b)

C_sn = Cgg of MR in hold bias (channel off, ~0.10 fF) + junction of the sn diffusion (E2 with the
xschem geometry AD = 0.29 W, PD = 2(W + 0.29)) + the overlap of MW = 0.32 to 0.37 fF (`Csn`).  No
capacitance is added at 20 us (sec. 2.11).

The extracted cell carries 0.145 fF more from sn to the substrate and 0.02 fF to the n-well.
Cause: the route of sn itself, which the schematic does not have.  From the layout's geometry
(blocks/gaincell/layout.tcl) the read gate's poly over field is about 0.125 um2 with 1.8 um of
edge and the li strip from the write device's contact to the poly contact about 0.15 um2 with
1.6 um of edge; with the kit's extraction coefficients (sky130A.tech: poly 106 aF/um2 + 55 aF/um,
li 37 aF/um2 + 41 aF/um) that is 0.19 fF, of which Magic puts 0.145 fF to the substrate and the
rest to the lines next to it (sn-wbl 0.036, sn-rbl 0.020, sn-rwl 0.017 fF): the fringe of the
poly dominates.  A larger node leaks down more slowly, so the extracted retention is longer
(404 against 295 us at fs/85 C).  The sizing keeps the schematic's smaller node (conservative
for retention); the extracted figures are held against the same table.

### 2.3 Writing (E3, E3b, E15) and the wordline level

* **A 0** (E3): sn discharges through MW with its gate at V_wwl_lo; the PMOS stops near
  V_wwl_lo + |Vth,p| (body effect: n-well at VDD), so a 0 is written at 0.29 to 0.71 V (`Vsn0`;
  highest at sf/-40 C).  When WWL returns to VDD the drain overlap lifts it (E3, second term).
  Write time (E15): the discharge to within 10 % of where the 5 ns pulse leaves it, 0.7 to 1.4 ns.
* **A 1** (E3b): MW turns off with its channel charged; the charge it injects, and the part that
  flows back before it is off, leave a fresh 1 at 1.49 to 1.53 V (`Vsn1`).  E3b takes this from a
  short transient of the cell's own node in the characterization deck (wordline from -0.6 and
  from -0.2 V, linear between), a device figure like a switch's charge injection; the bench
  measures 1.50 V at tt/-40 C.  The fresh 1 matters twice: it sets the floor a read 1 of a
  neighbour sees (2.4), and the kick sets the oxide stress.
* **The wordline level** is a sizing variable: the least negative level that passes costs least
  (charge pump, oxide stress).  The oxide limit VDD - V_wwl_lo <= 1.8 V (01v8 rating) bounds it
  at -0.6 V; the sizing picks -0.45 V (1.65 V of stress, row gc.oxide_stress, measured on the
  schematic and on the extracted tile: 1.650 V at every corner and temperature on both).

### 2.4 Reading: the bitline, its floor, the coupling (E6, E6b, E8, E11, E16)

* C_rbl = 16 x (MR drain junction + overlap) + wire (0.08 fF/um) + 5 fF of periphery, about
  11 fF for 16 cells (E6).
* **The floor of a read 1** (E6b): the other 15 cells of the column storing 1 have RWL at VDD and
  source current into a bitline that falls below their gate minus Vth, so a read 1 settles at
  V_fl, 0.50 to 0.81 V (`Vfl`).  A freshly written neighbour at 1.5 V (E3b) raises it: the benches
  rewrite the neighbours 25 ns before every read as well as letting them age with the cell, and
  keep the worse figure.
* **The read coupling** (E8): the falling RWL pulls sn down through MR's source overlap and, once
  MR conducts, its channel; the falling bitline pulls it down further through the drain overlap.
  E8 takes the first from the characterization (a cell holding V, RWL falling in 100 ps: 0.22 V
  for a 0, 0.33 to 0.37 V for a 1) and the second as k_d = Cgd,ov / (C_sn + 2/3 Cox W L).  A 0
  is helped (0.38 V is read as 0.16 V), a decayed 1 hurt (1.18 V is read as 0.85 V).
* E11 integrates C_rbl dV/dt = -I_MR(V_x, V_rbl) + 15 I_nb(V_rbl) for a 1 (and without the
  neighbour term for a 0) on the read device's drain-current table (16 gate levels x drain
  sweep), from the RWL edge to t_s.

### 2.5 The reference and the sense instant (E6c, E7): why not a tracking reference

The old design sensed 0.5 ns after the RWL edge against 0.85 V.  At fs/85 C a 1 that has lost its
kick (1.12 V) and is pulled down to 0.79 V by the RWL edge discharges the bitline at only
~3 uA: it was still at 1.02 V at the sense instant (retention 1.5 us).  The options, weighed by
area:

| option | area | what it does at fs/85 C |
|---|---|---|
| reference column pair per array (a 1 and a 0 per row, bitlines joined) | +2 columns, +22 % of a 9-column array, plus one more sense input per column for balance | does not work: the joined pair settles at the same floor as a 1 (both have 15 neighbours storing 1 on them): measured 0.549 against 0.546 V at tt/85 C; averaging holds only before the floor |
| a replica bitline with a half-strength cell | +1 column | the same floor problem; and it tracks neither the 0's rise nor the neighbours' level |
| a different hold level (WWL above VDD) | a charge pump and a level shifter per row | less leakage out of a 1; costs more than the cell array |
| **a later sense instant and a reference placed by equation** | **none** | the slow 1 reaches its floor; the window is kept open by the two below |
| **a longer write device** | +0.06 um x 0.69 um per bit vs the old cell | less leakage both ways; picked by E10 |

The chosen design senses at t_s and compares with V_ref, both from the worst read window after
one refresh period with the mismatch of sec. 2.6: for each candidate t_s (0.5 to 4 ns), over
every corner at -40 and 85 C, the lowest 0-bitline and the highest 1-bitline (E11, E5c); E7 takes
the t_s with the widest window, E6c puts V_ref in its middle.  Result: t_s = 2.5 ns, V_ref = 0.96 V,
window 150 mV with 4.19 sigma of mismatch (2 x 75 mV, each side at least half the 100 mV swing
limit).  The memory generates V_ref on chip (issue 8).  Retention is defined from this margin:
2 min(V_rbl(0) - V_ref, V_ref - V_rbl(1)) at t_s >= the read-swing limit (100 mV), E12/E13.

**The fs case, by the equations:** at fs/85 C the 1 side limits: V1(T) = 1.18 V, read as
0.85 V, and the bitline is at 0.71 V at 2.5 ns (`rbl1`), against V_ref - 50 mV = 0.91 V; with
mismatch (E5c) the 1 side keeps 75 mV.  The hand retention at fs/85 C is 192 us nominal and 38 us
with 4.19 sigma, the shortest of the five corners: fs is the corner of the yield rows.

### 2.6 Mismatch the sizing covers (Y1, E5, E5b, E5c)

A 72-bit memory at 99.9 % yield needs p_bit <= 1 - 0.999^(1/72) = 1.39e-5 (Y1), a one-sided
N_sigma = 4.19.  Two independent threshold shifts move a read: MW's (leakage x k_mm, E5) and MR's
(dV_R = N_sigma x 5.456 mV um / sqrt(W L) = 91 mV, E5b, weakening a 1 and strengthening a 0).
E5c combines them as a root sum of squares of the two level shifts (a 4.19-sigma point of the
two-variable distribution, not two 4.19-sigma events at once).

### 2.7 Sizing (E10)

The tool takes the shortest L_MW of 0.15, 0.16, ... um and for it the least negative V_wwl_lo of
-0.20 ... -0.60 V for which the window (E7) exceeds the swing limit and the margin after
1.25 x 20 us stays above it at every corner at 85 C (E5c mismatch); W is the minimum (0.42 um) for
both devices and L_MR the minimum (0.15 um).  Result: L_MW = 0.22 um, V_wwl_lo = -0.45 V; cell area
(E14, the layout's pitch equations) 1.690 um2, drawn 1.749 um2 per bit in the 8x8 tile (row gc.area).

<!-- oddtap size gaincell -->
```
gaincell sizing (refresh 20.00 us, VDD 1.2 V, guard 1.25, mismatch 4.19 sigma = 0.999 yield of 72 bits, p_bit 1.39e-05)
  MW pfet_01v8_hvt W=0.42 L=0.22   MR nfet_01v8_lvt W=0.42 L=0.15   added storage capacitance: none (shortest write device that meets retention)
  WWL write -0.45 V hold 1.20 V; RWL read 0.00 V hold 1.20 V; RBL precharge 1.20 V; sense at 2.50 ns against 0.96 V (window 150 mV)
  cell area 1.690 um2 (E14); refresh: 64.68 fJ per row, 0.5 pJ per period, 0.022 uA average at 20.00 us
  corner    T Csn/fF   Vsn0   Vsn1  V0(T)  V1(T)    Vfl Isub/fA   Ij/fA  k_mm   tret/us   tnom/us   rbl0   rbl1 mrg/mV trd/ns twr/ns
  tt   -40  0.348  0.619  1.514  0.619  1.510  0.707    0.00    0.00 17.82    >20000    >20000  1.200  0.724    472   0.05  1.108
  tt    27  0.342  0.486  1.522  0.486  1.388  0.737    0.15    0.56  9.37    >20000    >20000  1.200  0.771    379    0.1  1.115
  tt    85  0.338  0.382  1.520  0.403  1.234  0.702   38.34  296.63  6.51       305       512  1.200  0.783    353   0.15  1.051
  tt   125  0.336  0.318  1.512  0.832  1.192  0.625  684.28 8092.74  5.37      15.2      21.3  1.068  0.745    216    0.2  0.910
  ss   -40  0.365  0.660  1.511  0.660  1.510  0.649    0.00    0.00 17.82    >20000    >20000  1.200  0.664    480    0.1  1.307
  ss    27  0.359  0.536  1.528  0.536  1.416  0.692    0.02    0.56  9.37    >20000    >20000  1.200  0.720    479    0.1  1.229
  ss    85  0.354  0.438  1.534  0.455  1.242  0.677    6.64  296.63  6.52       463       606  1.200  0.757    407   0.25  1.181
  ss   125  0.352  0.373  1.529  0.830  1.199  0.587  125.55 8092.74  5.39      19.2      24.0  1.135  0.703    349    0.3  1.174
  ff   -40  0.329  0.576  1.515  0.576  1.490  0.761    0.00    0.00 17.82    >20000    >20000  1.200  0.780    359   0.05  0.846
  ff    27  0.323  0.438  1.514  0.438  1.344  0.773    1.06    0.56  9.36     12472    >20000  1.200  0.815    290    0.1  0.958
  ff    85  0.320  0.329  1.505  0.366  1.209  0.710  231.09  296.63  6.49      84.7       298  1.200  0.808    304   0.15  0.845
  ff   125  0.318  0.300  1.494  1.024  1.184  0.644 3768.12 8092.74  5.33      5.51      13.7  0.411  0.770  -1098   0.15  0.491
  fs   -40  0.326  0.516  1.529  0.516  1.445  0.636    0.00    0.00 17.82    >20000    >20000  1.200  0.663    480    0.1  0.748
  fs    27  0.322  0.383  1.533  0.383  1.301  0.631    6.34    0.56  9.35      1541    >20000  1.200  0.706    480   0.25  0.913
  fs    85  0.320  0.293  1.524  0.376  1.179  0.550  857.38  296.63  6.45      37.7       192  1.200  0.706    480   0.55  0.707
  fs   125  0.318  0.294  1.510  1.175  1.160  0.499 10829.03 8092.74  5.27      3.29      11.6  0.459  0.682  -1002     NA  0.308
  sf   -40  0.371  0.708  1.497  0.708  1.497  0.775    0.00    0.00 17.82    >20000    >20000  1.178  0.792    336   0.05  1.308
  sf    27  0.363  0.575  1.506  0.575  1.424  0.806    0.01    0.56  9.37    >20000    >20000  1.195  0.833    255   0.05  1.375
  sf    85  0.358  0.471  1.507  0.488  1.246  0.797    2.65  296.63  6.52       223       357  1.196  0.856    207    0.1  1.247
  sf   125  0.354  0.402  1.504  0.848  1.204  0.717   63.09 8092.74  5.39      10.5      15.3  0.767  0.807   -386    0.1  1.142
```

### 2.8 Hand against simulation

Retention at 85 C, nominal models (hand `tnom`; `oddtap run gaincell`, 16 cells, worse of aged and
fresh neighbours, schematic / extracted):

| corner | hand | schematic | extracted |
|---|---|---|---|
| tt | 512 us | 732 us | 988 us |
| ss | 606 us | 828 us | 1111 us |
| ff | 298 us | 449 us | 607 us |
| fs | 192 us | 295 us | 405 us |
| sf | 357 us | 472 us | 583 us |

The hand analysis is conservative by 1.3 to 1.5x.  After one refresh period it reads the
1-bitline 0.10 to 0.16 V higher than the bench at every corner (the floor: E11 holds every
neighbour at the level of a fresh 1 20 ns after its write for the whole read), while its
0-bitline agrees within 20 mV (sf/-40 C: 1.178 V hand, 1.160 V simulated); so its window, and the
margins it sizes for, are smaller than the simulated ones.
At -40 and 27 C nothing leaks: retention outlasts the 2 ms bench horizon (`>=2000`).  At 125 C
(information, row gc.retention_125) retention is 19 to 33 us: the cell is signed off to 85 C.

### 2.9 Yield (Monte Carlo, not a sample count)

Method: 200 fixed-seed runs at fs_mm/85 C (process corner plus mismatch of every device; the 15
neighbours of each column are one instance with `m=15` whose devices carry `mult=15`, which the
kit's mismatch term divides by, so they vary as the sum of 15 independent cells), each held for
100 refresh periods with reads in 15 % steps (fresh neighbours).  Each run gives its retention or,
past the horizon, a right-censored value; a log-normal maximum-likelihood fit (lib/stats,
Nelder-Mead) gives mu and sigma of ln t_ret; sigma is taken at its upper 95 % bound
(sigma (1 + 1.645/sqrt(2n))).  Per-bit failure probability p = Phi((ln T - mu)/sigma); the
refresh period for yield Y of N bits solves p = 1 - Y^(1/N).

Result (`oddtap sim gaincell`): median 296 us, sigma(ln) 0.313 (bound 0.338), shortest of 200 runs
84 us; p_bit(20 us) = 8.8e-16 against the 1.39e-5 row limit; the refresh period for 99.9 % yield is
72 us for the 72-bit memory (row gc.refresh_yield >= 20 us, the timer's limit) and 61 us for 576
bits (the 64-tap release, gc.refresh_yield576).  The brief's 30-run row: 0 failing cells at ff and
at fs (worst margin after 20 us 0.455 V).  The short form in `make test` fits 40 runs (the brief's
row: the first 10), which widens the sigma bound.

### 2.10 Numerical hygiene

Femtoamp currents on a 0.35 fF node: the hold decks set gmin = 1e-15, abstol = 1e-16 A and
chgtol = 1e-18 C (1e-19 stalls the solver at cold corners where nothing moves; the ideal bench
drivers also get 10 ohm so their branch currents do not).  Tightening abstol and chgtol by 10x
moves retention at fs/85 C from 294.8 to 294.8 us (0 %, row gc.num_tol <= 2 %).

### 2.11 The sizer over the whole range (E14) and the area sweep

When no write-device length up to 1 um meets the target at the deepest wordline level, the sizer
adds storage capacitance rather than giving up.  Options by area (E14): a longer read gate adds
only the off-channel's ~1.6 fF/um2 and slows the read (not used); an nfet MOS capacitor (gate on
sn, source/drain on vss) adds Cox ~8 fF/um2 once inverted, in a strip of the cell's width
(A = px (py + l_c + 0.48 um)); a MIM capacitor over the cell (2 fF/um2) needs a pitch of
side + 0.84 um both ways, at least 1.84 x 1.84 um.  The sizer finds, for L_MW = 0.30 and 0.60 um,
the shortest MOS capacitor that passes (re-deriving t_s and V_ref at each step: a larger node
couples less of the falling RWL into a 0) and compares the MIM of the same capacitance by area.
It refuses only what no cell within 15 um2 (a latch per bit, sky130_fd_sc_hd__dlxtp_1) meets, and
says why; `--refresh 1ms` gives L_MW = 0.30 um with a 0.75 um MOS capacitor, 2.87 um2.

`oddtap size gaincell --sweep` (build/gaincell_sweep/: sweep.txt, sweep.tsv, sweep.png; about
4 minutes on 6 jobs).  Up to 200 us a longer write device (and a deeper wordline) is the cheaper
way; from 500 us a MOS capacitor, always smaller than a MIM one of the same capacitance.  The
hand retention at the worst corner stays below the simulated one (54 against 90 us at 5 us,
390 against 424 us at 200 us, 5.7 against 6.7 ms at 2 ms).  5 and 10 ms are refused: no cell
within 15 um2 holds them at 4.19 sigma (a 5 ns write pulse also leaves a 0 at 0.71 V on the
largest node tried at -40 C).  Refresh power falls as 1/T; the cell area rises slowly to 200 us
and steeply after it: a refresh period of a few tens of us is the area optimum for this memory.

```
gaincell area sweep (hand analysis E10/E14/P1; retention at the worst corner, 85 C, nominal models; sim: hold bench, fresh neighbours)
 T_ref/us L_MW/um  C_add/fF  V_wwl/V  area/um2 array/um2   P_ref/nW   I_ref/nA  corner hand_ret/us sim_ret/us
     5.00    0.18      0.00    -0.45     1.654     119.1        104       86.5      fs        54.5      90.13
     10.0    0.20      0.00    -0.45     1.672     120.4       51.8       43.2      fs         114          -
     20.0    0.22      0.00    -0.45     1.690     121.7       25.9       21.6      fs         192          -
     50.0    0.25      0.00     -0.5     1.717     123.6       10.3       8.62      fs         321          -
      100    0.30      0.00     -0.5     1.762     126.9        5.2       4.34      sf         350          -
      200    0.35      0.00     -0.6     1.807     130.1       2.64        2.2      sf         390      424.5
      500    0.30      1.02     -0.6     2.510     180.7        1.4       1.17      fs        1617          -
     1000    0.30      2.18     -0.6     2.870     206.7       0.72        0.6      fs        2794          -
     2000    0.30      4.93     -0.6     3.727     268.3      0.364      0.304      fs        5716       6747
     5000   refused (the sizer says why)
    10000   refused (the sizer says why)
added capacitor, MOS against MIM of the same capacitance (E14):
  T 500 us, L_MW 0.30: MOS 0.35 um (1.02 fF) -> 2.510 um2; MIM 1.00 um side -> 4.010 um2
  T 500 us, L_MW 0.60: MOS 0.35 um (1.02 fF) -> 2.780 um2; MIM 1.00 um side -> 4.626 um2
  T 1000 us, L_MW 0.30: MOS 0.75 um (2.18 fF) -> 2.870 um2; MIM 1.00 um side -> 4.010 um2
  T 1000 us, L_MW 0.60: MOS 0.90 um (2.61 fF) -> 3.276 um2; MIM 1.00 um side -> 4.626 um2
  T 2000 us, L_MW 0.30: MOS 1.70 um (4.93 fF) -> 3.727 um2; MIM 1.42 um side -> 5.586 um2
```

### 2.12 Extraction: why the extracted read swing is larger, and the tile

The extracted swing is larger than the schematic's at every corner (720 against 590 mV at fs/85 C).
Measured by taking the extracted netlist apart (fs/85 C, fresh neighbours, 1-bitline at t_s; on
the L_MW = 0.22 um cell at V_wwl_lo = -0.40 V, an earlier step of this sizing):
schematic 0.608 V; extracted devices without any parasitic capacitor 0.604 V (the devices
agree); 16 lone extracted cells with their capacitors 0.551 V; the bench tile below 0.461 V.  So
the cause is the parasitic capacitance: the larger node (2.2) takes a smaller kick when a
neighbour is rewritten (its 1 sits ~25 mV lower, 1.264 against 1.291 V 25 ns later) and couples
less of the falling RWL into the cell being read, and the floor of a read 1 is steep in the
neighbours' level; inside the tile the cells also couple to each other (0.07 fF between the
storage nodes of the two cells of a row, which store opposite data in the bench).

The extracted benches therefore use a 4 x 2 tile extracted flat (row 1, inside the tile, is the
cell under test, so its couplings to the cells around it count; `gcb4x2_flat_pex.spice`) and the
lone extracted cell (`m=12`) for the rest of each 16-cell bitline.

### 2.13 The planted fault "write device 4x wide"

Off-current at ff/85 C, sn = 0.5 V, WBL = VDD (`oddtap faults gaincell`): W = 0.42 um 0.27 pA;
4x as four fingers 0.57 pA (2.1x); 4x as one finger 0.09 pA (0.35x).  The row stays revised to
"caught by LVS" (milestone 1); at this design point the fault also fails the cell's read at sf:
its larger node and kick leave the written levels outside the window (retention 0 at sf/-40 and
sf/27 C for both variants), and at fs/85 C the four-finger copy holds 225 us against the design's
295 us.

### 2.14 Refresh period

The array's refresh timer must run at <= 20 us (mem.refresh_period); the yield analysis (2.9)
shows the 72-bit array holds its data for up to 72 us at 99.9 %, so 20 us leaves a factor 3.6.

## 3. MDAC (8 bits + sign on cap_mim_m3_1; issue 9)

### 3.1 The block and its ports (what the charge amplifier and the filter connect to)

One tap's multiplying DAC: 255 unit capacitors, binary weighted by count (bit k owns 2^k units,
each its own instance), top plates common, bottom plates switched.  The charge it delivers into
the virtual ground from the end of p1 to the end of p2 is

    Q = (1 - 2 sign) * code * C_u,eff * (vin - vref)

| port | direction | level / timing |
|---|---|---|
| `vin` | in | the held sample, 0.45 .. 1.05 V (V_FS 0.6 V around vref); driven, source resistance <= 500 ohm (R_src of M12): it delivers up to 0.21 pC per cycle (M15), so a bare 15 fF hold capacitor cannot drive it |
| `vref` | in | 0.75 V, the zero of the product (the delay line's mid-level); driven, <= 500 ohm |
| `sum` | inout | all top plates: the charge amplifier's virtual ground (any level; the benches hold it at 0.6 V). The amplifier must release its clamp no later than p1 falls (reference instant) and sample no later than p2 falls (sample instant), while the plates are still driven. Load on the amplifier: 255 x 2.81 fF of weights plus 32 fF to vss (extracted) |
| `b0`..`b7` | in | magnitude bits, 0 / 1.2 V (the weight memory's outputs), stable from 20 ns before p1 rises until p2 falls; each drives one native gate (0.45 .. 1.6 um x 0.5 um) and an inverter |
| `sign` | in | 0: positive weight (reference then signal), 1: negative (signal then reference); same timing as the bits |
| `p1`, `p2` | in | non-overlapping phases, 0 / 1.2 V, 1 ns edges; at 1 MS/s p1 = 0.01 .. 0.48 T, p2 = 0.50 .. 0.97 T; each drives two native gates of 3.7 um x 0.5 um |
| `vdd`, `vss` | inout | 1.2 V, ground (substrate of the native switches, dummy plates) |

The sign is the switching sequence, as in the reference's matrix multiplier: two rails A and B
are tied by four static switches (gates `sign` and its complement) to vin and vref — sign 0:
A = vref, B = vin; sign 1: A = vin, B = vref — and the shared node X follows A in p1 and B in p2.
Each bit's plates sit on X (switch S_b, gate b_k) or on vref (S_n, gate not b_k); the bit
switches are static for the cycle, so they inject nothing.  Because the plates are driven at
both instants and the top plate is never switched here, Q depends only on the two plate
voltages: the phase switches' injection (13 mV on X in the gap, M15) leaves no residue once X
is driven again.

### 3.2 Unit capacitor: the model we simulate, and the other one

The sizing uses the coefficient of the model the benches load, `sw_mm_cmim` = 0.47 %·um of
libs.tech/combined (M2): the matching bound needs only 0.30 um of side, so capm.1 (1 um) sets
the unit, 2.645 fF, sigma_u = 0.41 %, 3 sigma of the full-scale weight 0.20 LSB.  libs.ref's
model states 2.8 %·um: with the same unit that is sigma_u = 2.4 % and a 3-sigma full-scale
error of 1.17 LSB, more than the whole 0.5 LSB share; it would take a 2.54 um unit (6.4x the
area).  The risk is printed beside the choice (M2b) and by `oddtap check mdac`.  The Monte Carlo
(tt_mm, every unit its own draw) measures what the simulated model gives (row mdac.unit_sigma).

The model's dw (0.15 um) is its fringe: 0.645 fF of the 2.645 fF (M1).  What the layout adds
on top is counted separately: the met4 strap over each plate's margin (M9, 0.083 fF by hand;
the extraction finds 0.16 fF per unit, identical within +-2.5 % over the 255 units: Magic's
fringe model counts more of the strap than the margin) and the bottom-plate parasitic
(M10, 0.54 fF per unit on the driven plate: it loads the switches, not the weight).

### 3.3 Pitch, and why the top plates are the common node

Two plates of different nets must keep capm.11 (Magic, 1.34 um from a capm; KLayout's capm.2b
is the same 1.2 um between plates).  A common bottom plate (one met3 sheet for `sum`) would allow
the 1.84 um pitch of capm.2a, but every bit route would then run in met4 over `sum`: 0.17 fF per
um of 0.3 um wire, i.e. 0.06 LSB per um, far beyond any routing budget.  So the switched plates
are the bottom plates (one met3 plate per unit, each reached through a via2 in a tab below its
capm, capm.8) and `sum` is the top side (via3 and a met4 strap per row): pitch 2.48 x 2.745 um
(M7), 2199 um2 for the 17 x 19 array (M8) where the milestone-1 estimate, with capm.2a, had
1097 um2.  The plate reaches down over the tab's full width (as far as capm.11 allows), so the
plate above shields the tracks below it from `sum`.

Routing so that no weight is loaded more than another: every site is drawn alike (dummies too,
minus the via3); the tracks run in met1 under the plates (slots +-0.17 and +-0.51 um, never in
the gaps under a strap), met2 strips tied to vss cover the tracks where they cross the gaps
between rows, and no strap runs over the top and bottom dummy rows (the channel buses lie
below).  The extraction (row mdac.par_bit, `build/mdac/pex/par_bit.txt`) splits each bit's
coupling to `sum` into the per-unit part (a gain term) and the rest: 0.05 LSB at most (b6),
where before the shields the MSB bus picked up 1.2 fF (0.4 LSB) through the gaps.

Placement (common centroid, rule lay.common_centroid): the LSB at the centre of the 15 x 17
weight region, every other bit in point-symmetric pairs; the left half's pairs dealt to the
bits in proportion along the columns, bits with few pairs kept to one column each, so no column
needs more than 4 tracks.  Each bit's centroid is the array's (offset 0.0000 um, checked on the
drawn layout), 68 dummies close the ring.

### 3.4 Switches: why native devices, their size

At 1.2 V a transmission gate of nfet_01v8_lvt and pfet_01v8_lvt has a dead zone around
mid-supply: its R_on at 0.6 V is 766 kohm*um at ss -40 C (both devices barely on).  The native
nfet_03v3_nvt (L = 0.5 um, gate at VDD) passes the whole range: 1.7 .. 26 kohm*um over
0.45 .. 1.05 V at the five corners and three temperatures (table below, M13).  Its price is the
off state: with the gate at 0 V it leaks 21 nA/um at sf 85 C when its lower terminal sits at
0.45 V (M14), which sets the bottom of the signal range; an unselected MSB then moves by
0.047 LSB.  Longer devices leak less but their R_on at 1.05 V and fs -40 C grows 4x at
L = 0.55 um and 450x at 0.6 um (the native threshold rises steeply with length).

Settling (M11, M12): the full-scale charge must settle to 0.05 LSB within a quarter of p2
(117 ns): tau <= 13.8 ns; half of it for the shared path (R_src + sign switch + phase switch,
X loaded by 0.92 pF), half for each bit's switch into its own plates: 7.35 um for the sign and
phase switches (drawn as two halves), 1.6 um for the MSB, 0.8 um for b6, the minimum for the
rest.  The switch-path resistance is measured on the schematic at every corner (row
mdac.ron_path, limit 23.5 kohm from M12).  kT/C (M5): both sampling instants count;
the .noise bench gives 0.086 LSB against the 0.101 LSB bound.

<!-- oddtap size mdac -->
```
mdac hand analysis
  unit capacitor side (capm.1 1.0 um; matching needs 0.300 um)              1.000 um   (M4)
  unit capacitance C_u (model: area and fringe)                             2.645 fF   (M1)
    of which the model's fringe (dw = 0.15 um)                             0.6450 fF   (M1)
  unit mismatch sigma_u (libs.tech/combined A_c = 4.700e-03 um, simulated)       0.4087 %    (M2)
  largest unit sigma for 3-sigma MSB error <= 0.5 LSB                       1.044 %    (M3)
  3-sigma error of the full-scale weight (combined)                        0.1958 LSB  (M3)
  unit sigma with the libs.ref coefficient (0.0280 um)                      2.435 %    (M2b)
  3-sigma error of the full-scale weight with libs.ref                      1.166 LSB  (M2b)
  unit side if the libs.ref coefficient held                                2.535 um   (M2b)
  top-side parasitic per unit (met4 strap over the plate margin)          0.08301 fF   (M9)
  effective unit C_u,eff (the weight unit)                                  2.728 fF   (M9)
  bottom-plate parasitic per unit (plate, tab, via, stub, track)           0.5370 fF   (M10)
  kT/C noise of the transferred charge at 85 C (V_pk 0.300 V)              0.1013 LSB  (M5)
  unit pitch x (capm.11 1.34, capm.3 0.140)                                 2.480 um   (M7)
  unit pitch y (via2 tab 0.405 um)                                          2.745 um   (M7)
  array (255 units 15x17 + dummy ring 17x19)                                 2199 um2  (M8)
  settling window t_s = 0.25 of p2 (470 ns)                                 117.5 ns   (M11)
  time constants for 0.05 LSB at full scale                                 8.537 -    (M11)
  largest time constant tau_max                                             13.76 ns   (M11)
  load of X, all bits selected (C_u,eff + C_bp per unit, +10 % junctions)       0.9158 pF   (M12)
  R'_on of the native switch (L 0.5 um), worst: fs -40C                     25.74 kohm*um (M13)
  sign and phase switch width (R_src 500 ohm)                               7.350 um   (M12)
  bit switch widths S_b<0..7> = S_n                                  0.45,0.45,0.45,0.45,0.45,0.45,0.8,1.6 um   (M12)
  achieved tau, worst corner, all bits                                      13.60 ns   (M12)
  off-current of the native switch at V_lo 0.45 V, worst: sf 85C            20.62 nA/um (M14)
  leakage error of an unselected MSB                                      0.04730 LSB  (M14)
  phase-switch injection on X during the gap                                13.35 mV   (M15)
  charge from vin per cycle, full scale                                     211.7 fC   (M15)
  channel and switch rows below the array                                   17.12 um   (M16)
  MDAC area (43.42 x 67.17 um)                                               2917 um2  (M16)
native switch R_on*W (kohm*um, L 0.5 um, gate 1.2 V) over the signal range:
  corner     T    V=0.45   V=0.750    V=1.05       max
  tt     -40      1.98      2.95      9.61      9.61
  tt      27      2.69      3.81      8.85      8.85
  tt      85      3.32      4.50      8.76      8.76
  ss     -40      2.28      3.62     18.74     18.74
  ss      27      3.09      4.59     13.73     13.73
  ss      85      3.80      5.38     12.43     12.43
  ff     -40      1.72      2.44      5.90      5.90
  ff      27      2.36      3.19      6.19      6.19
  ff      85      2.91      3.80      6.48      6.48
  fs     -40      2.21      3.56     25.74     25.74
  fs      27      2.99      4.49     15.54     15.54
  fs      85      3.67      5.23     13.13     13.13
  sf     -40      1.78      2.51      5.62      5.62
  sf      27      2.44      3.29      6.13      6.13
  sf      85      3.02      3.93      6.54      6.54
```

### 3.5 Hand against simulation and extraction

The weights on the schematic are exact to 1e-3 LSB at all fifteen corner/temperature points
(DNL, INL <= 0.001 LSB, sign symmetry 0.0013 LSB): what the equations say is what the switches
do.  After extraction the weights move by what the routing adds unevenly (b6 +0.05, b7 -0.04
LSB): DNL 0.087, INL 0.061 LSB, the same at every corner (the extraction, not the switches, sets
them).  The effective unit is 2.81 fF extracted against 2.73 fF by hand (M9 counts half of what
Magic extracts over the plates).  The Monte Carlo (30 seeds, short form 8) gives the unit sigma
from all bit weights at its upper 95 % bound and states the DNL limit in sigma of the
largest-variance transition (row mdac.dnl_sigma, >= 3 from M3): with 30 seeds sigma_u = 0.411 %
(upper bound 0.442 %) against 0.409 % by hand, the worst DNL of the 30 runs 0.19 LSB, and the
0.5 LSB limit sits 7.1 sigma from the nominal DNL (a failure probability below 1e-11 per tap).  The drawn area, 43.4 x 67.2 um
= 2917 um2 (2199 um2 of it the capacitor array, the rest the channel, the switch rows and the
sum spine), is the frame equation M16 (its numbers are the layout's); the row mdac.area holds
it to M16 + 10 %.

Planted faults (`oddtap faults mdac`): the MSB's units at half capacitance fail the weight
check by 85 LSB of DNL (the MDAC-level data of tap.fault_half_msb, row mdac.fault_half_msb);
a single MSB unit halved moves the DNL by 0.5 LSB, just inside the limit, and is reported only.
In the layout: the MSB bus cut and two buses shorted (LVS), a met1 spacing cut (DRC), the MSB
switch drawn twice as wide (LVS property), two units of different bits swapped (the netlist is
unchanged, LVS clean; the common-centroid rule fails it).

New rows (issue 9), each limit from this section: mdac.dnl, mdac.inl (0.5 LSB, M3: the MDAC's
share e_mm), mdac.sign_sym (0.25 LSB), mdac.c_unit (information), mdac.mc_dnl, mdac.mc_inl
(0.5 LSB), mdac.dnl_sigma (>= 3 sigma, M3), mdac.ron_path (23.5 kohm, M12), mdac.par_bit
(0.1 LSB, M9), mdac.area (M16 + 10 %), mdac.fault_half_msb (fail).

## 4. Charge amplifier (gain, GBW, slew, current for 1 MS/s within 200 uA at 1.2 V)

Equations A1..A16 in `blocks/chargeamp/size.tcl`; device numbers from two cached decks at tt,
27 C (the lvt pfet's current density at (gm/Id) = 12, the lvt nfet's weak-inversion slope, the
switches' on-conductance; then the gain devices at their operating points for gm, gds and the
gate capacitance of M6).

**Ports** (the filter connects them): `sum` the summing node, the top plates of all tap
capacitors; `out` the feedback capacitor's output plate (vref in the reset phase, vref - Q/C_f at
the end of the amplify phase); `vcm` input common-mode reference, 0.85 V (gates and a clamp, no DC
current); `vref` the output reset level, 0.55 V (it recharges C_f each reset, at most
C_f V_o,pk f_s = 1.6 uA on average); `rst` (phase 1, falling 5 ns early), `az` (phase 1), `amp`
(phase 2), non-overlapping by 10 ns; `vdd` 1.2 V, `vss`.  The bias is made inside; there is no
bias pin.

**Topology.** At 1.2 V the standard-Vt pfet needs |V_GS| = 1.0 to 1.13 V for 1 uA at W/L = 4
(characterization), so every analog pfet is `pfet_01v8_lvt`.  The load seen in the two phases
decides the rest: in the reset phase the amplifier drives the whole summing node in unity
feedback (C_L1 = C_in + C_f + C_p = 10.6 pF), in the amplify phase C_L2 = 3.1 pF at beta = 0.44.
A *folded cascode* is stable into any capacitance and quiet (its noise bandwidth is set by the
large load, about 0.15 mV sampled), but its cascoded output swings only about +-0.3 V at 1.2 V:
C_f = 5.4 pF, and about 80 uA to give gm_1 = 320 uS into the 11 pF of the reset phase.  An
*inverter-based* amplifier is the most power-efficient but gives 20-30 dB per stage, and its
current follows V_t across the corners with nothing to hold it below 200 uA without a regulated
supply.  The *two-stage Miller* amplifier swings within 0.2 V of ground and 0.3 V of VDD (A2:
+-0.35 V, C_f = 4.63 pF, 14 % less than the folded cascode's) but needs C_c, and the quarter-LSB
noise limit (A6) sets
C_c = 0.8 pF; its second pole, pulled low by the 10.6 pF of the reset phase, gets a zero from
R_z (A9).  In capacitance the two end equal (C_f + C_c = 5.43 pF against 5.4 pF), and since the
transistors sit under the MIM plates the block is the capacitors' footprint either way: least
area does not separate them.  The two-stage was kept for its 0.05 V more swing per side and its
lower current (49 uA hand, 40 to 95 uA simulated); the folded cascode would have had the lower
noise.  `nfet_03v3_nvt`
(native, V_t -0.1..-0.3 V) is used where headroom is short: the switches that must pass the
mid-rail output (S3 with a pfet, S2 at vref), where an lvt nfet and pfet are both nearly off at
ss, -40 C.  It is not used as a switch that must stay off below 0.3 V: it conducts there.

**CDS.** Phase 1: S1 (a T-switch S1A/S1B, S1C clamping its middle to vcm in phase 2 so the
summing node sees no leakage from vo) closes vo onto sum: the amplifier in unity feedback holds
the summing node at vcm + V_os; S2 holds C_f's output plate at vref, so C_f stores vref - vcm -
V_os.  Phase 2: S3 joins that plate to vo; the taps' charge moves onto C_f and
out = vref - Q/C_f, the offset gone (and the low-frequency noise with it).  With CDS off (S3
closed in both phases, S2 never: C_f reset by S1), the same bench shows the planted offset 1:1.

**Sizing chain.**  A1/A2: the worst-case weight set (all eight weights 255 of one sign, full-scale
samples) puts Q_max = 1.62 pC on C_f; the swing +-0.35 V sets C_f.  A4/A5: half of the 2^-9
error to each phase, linear settling in half of the 490 ns phase (the other half for slewing and
margins): f_c2 = 4.5 MHz, GBW = 10.3 MHz.  A6/A6b: C_c from the sampled noise (amplify phase
plus the reset-phase sample carried by 1/beta) at a quarter of an 8-bit output LSB; the noise
integral uses the loop gains of A9, and a factor 1.7 covers the tail, reference, R_z and switch
noise the model leaves out (the circuit's noise analysis gives up to 1.6 times the model at
85 C).  A7: tail current for slewing; A8: the output stage from the second pole and from the
pull-down slew of M7; A10: no systematic offset; A11: the constant-gm reference in weak
inversion, I = n vT ln K / R_B; A12: switch widths from their resistance against 1/gm_6;
A16: the channel charge of S1B, taken back by a half-width dummy, and the CDS residual.

<!-- oddtap size chargeamp -->
```
chargeamp hand analysis
  largest tap charge Q_max (all 8 taps at 255, V_FS/2 = 0.3 V)              1.619 pC   (A1)
  output swing +-V_o,pk about vref 0.550 V                                 0.3500 V    (A2)
  feedback capacitor C_f (3 MIM units of 27.62 um)                          4.627 pF   (A2)
  feedback capacitor area (MIM + capm.2a spacing)                            2430 um2  (A15)
  feedback factor beta (C_p 0.54 pF)                                       0.4381 -    (A3)
  loads: phase 1 C_L1 / phase 2 C_L2                                   10.56/3.10 pF   (A3)
  settling time constants per phase (2^-9 split in two)                     6.931 -    (A4)
  phase length / loop crossover f_c2                                  490 ns/4.50 MHz  (A5)
  required GBW                                                              10.28 MHz  (A5)
  Miller C_c for sampled noise <= LSB_out/4 (211.5 fF min; 5 passes)        797.6 fF   (A6,A6b)
  output noise, sampled, single-pole loops (LSB_out 2.734 mV)              0.5403 mV   (A6)
  output noise with the loop bandwidths of A9, r = gm_4/gm_1 1.09          0.3979 mV   (A6b)
  tail current (8 units of 1.70 uA)                                         13.60 uA   (A7)
  output stage current (19 units), gm_6 at gm/Id 12.0                       32.30 uA   (A8)
  M6 W (L 0.7 um) / M3,M4 W (L 2.0 um)                                 52.2/31.44 um   (A8,A10)
  R_z on the second pole / remaining pole                            41.3 k/31.9 M ohm/Hz (A9)
  reference R_B (n = 1.23, K 8), xhigh_po L                          39.1 k/5.33 um ohm/um (A11)
  switch widths S1A, S1B, dummy / S2 / S3 native, pfet               6.5,6.5,3.25/1.0/1.0,3.25 um   (A12,A16)
  unity-gain frequency f_u (gm_1 74.7 uS)                                   14.91 MHz  (A14)
  loop crossover / phase margin, phase 2                             13.16 MHz/99 deg  (A9)
  loop crossover / phase margin, phase 1 (unity feedback)            13.72 MHz/67 deg  (A9)
  slew rate                                                                 8.287 V/us (A15)
  open-loop DC gain (needed 47.2 dB for 1 % gain error)                     61.80 dB   (A14)
  supply current estimate (limit 200 uA)                                    49.40 uA   (A13)
```

**Hand against simulation** (`bin/oddtap check chargeamp`, docs/datasheets/chargeamp.md; short
form of `make test`, five corners x -40/27/85 C on the schematic, tt/ss/ff x -40/27/85 C on the
extracted netlist): the settling error is far inside its limit everywhere (0.003 to 0.010 %,
limit 0.195 %), and the full form's rate sweep (`make run`) finds the limit met up to 1.7 to 2.4
MS/s (hand 2.9 MS/s), because the loops come out faster than the hand model needs: the open-loop
unity-gain frequency is 36 to 62 MHz against f_u = 15 MHz by hand (gm_1/C_c), the zero of R_z
holding the gain up between it and the remaining pole.  DC gain 57 to 64 dB mid-swing (hand 62
dB at tt, 27 C) and 47 to 60 dB at the ends of the swing (limit 46.2 dB); the hot fast-pfet
corners (ff, fs at 85 C) set the ends, which is why V_edge,p is 0.3 V and M6 is 0.7 um long.
Phase margins 76 to 92 deg (amplify phase, hand 99) and 59 to 72 deg (reset phase, hand 67).
Supply current 53 to 85 uA (hand 49 uA at tt, 27 C; the constant-gm reference's current rises
by 1.4x from 27 to 85 C).  Noise 0.36 to 0.53 mV against 0.68 mV (hand 0.40 mV before the 1.7
factor).  CDS (tt, ss, ff at -40, 27 and 85 C) leaves 0.0008 to 0.028 mV of a planted 10 mV
offset (the most at ss, -40 C; limit 0.25 mV); with CDS off the output moves by 9.96 to 9.98 mV.  Monte Carlo (tt, 27 C, 30 runs; 8 in the short form): raw offset 2.9 mV sigma;
after CDS the output offset is -0.18 mV mean, 0.05 mV sigma (the charge injection of S1 left by
the dummy, and the finite gain, both constant).

**Layout** (`blocks/chargeamp/layout.tcl`): one row of nfets and the two poly resistors in a
p-tap ring on vss, one row of pfets in an n-tap ring on vdd, a routing channel between them (one
met1 track per net, met2 stubs), and C_f (three 27.62 um MIM units on one bottom plate) and C_c
stacked over the rows; the top plates reach their tracks through met3 islands 1.34 um clear of
every capm.  Drawn area 3378 um2 against the hand estimate of the capacitors' footprint, 3146
um2 (120.1 x 28.1 um); C_f alone 2430 um2.  Guard-ring check, full Magic DRC and KLayout's deck pass; LVS clean
with sizes; the extracted netlist (fingers merged, every parasitic capacitance kept) meets the
same rows at tt, ss and ff at -40, 27 and 85 C.

## 5. Equal-tap response: nulls and their depth; the weight check

<!-- oddtap size filter -->
```
filter hand analysis
  null frequencies (x f_s)                                           0.125,0.250,0.375,0.500,0.625,0.750,0.875 -    (F1)
  weight sigma at mid-scale (128 units)                                   0.03612 %    (F2)
  mismatch-limited null depth                                               77.87 dB   (F3)
  rotating bank: DC term from a null tone (mismatch), below H(0)            77.87 dB   (F5)
  weight error: mismatch 3 sigma                                           0.1958 LSB  (F4)
  weight error: settling                                                   0.5000 LSB  (F4)
  weight error left for charge injection and the rest                      0.3042 LSB  (F4)
```

With independent weight errors the residue at a null is sigma_w sqrt(8)/8 of the DC response;
mid-scale weights (128 units) have sigma_w = 0.036 %, a 78 dB null.  The table asks 40 dB,
leaving room for what the equation does not hold (switch charge injection and droop differing
between taps).  The reference's matrix multiplier reports +-1 % (compared, not a limit).

**The rotating bank changes where mismatch goes (F5).**  F2/F3 describe a fixed-tap FIR.  In the
chosen delay line (sec. 7, D0) a sample stays in slot k and meets every weight in turn through
MDAC k, so a gain error of slot k or of MDAC k (c_k, the pair's realized gain for the equal code)
is periodic in n with period 8, not a tap error.  With every code equal the output is
y(n) = sum_i c_i x_i(n), x_i the sample slot i holds, and a tone at m f_s/8 gives the same
sum sum_i c_i cos(2 pi m i/8 + phi) in every period: a DC term of |C_m|/8 (C_m the m-th DFT
coefficient of c) and nothing at the tone.  The null at the tone's own bin is then left to errors
that depend on a sample's age (its droop over the 1..8 periods it is used), not on its slot;
what F3 computes (78 dB) reappears as a DC term below H(0).  The Monte Carlo confirms it: the
nulls keep their nominal depth (figures below).

**How the bench measures (blocks/filter/bench.tcl).**  One transient per point.  Weights: after 7
periods of warm-up at mid-range, a baseline of 8 periods with every slot at mid (the output of each
of the 8 rotations, with the slots' offsets: 5 mV sigma, sec. 7 D10, which with rotating weights
is a pattern, not a constant) and an impulse (mid -> V_in,hi, 0.3 V, for one sample); each of the
8 responses is taken against the baseline period of the same rotation.  The full form adds a
second impulse 9 periods later, so each vector is measured through two MDACs and a gain error of
one MDAC cannot hide in the common gain G (fitted over the deck; a gain common to every tap is
not a weight error).  Nulls: all taps at 128, an 8-period coherent record of four tones on FFT
bins 1..4 (f_s/8 .. f_s/2; 5..7 f_s/8 are their images for a sampled input), H(0) = 8 x 128 x G /
0.3 V from the same deck (an equal-tap filter also sums the slot offsets at DC, so DC cannot be
measured beside them).

**Resolution, and the simulator (F6).**  One LSB of one weight moves the output by
C_u,eff/C_f x g_dl x 0.3 V = 2.728 fF / 4.627 pF x 0.825 x 0.3 V = 0.146 mV (hand; the decks
measure 0.141 mV at tt).  That is an eighth of the amplifier's output LSB and a third of its sampled
noise (0.4 mV rms, sec. 4): on silicon a weight is measured by averaging; in the transient the
output must be right to about 10 uV.  ngspice's tolerances set that, measured on the tt deck:
reltol 1e-3: weight errors up to 2.1 LSB and nulls at 66 dB (numerical); reltol 1e-4 with the default
abstol/chgtol: 1.2 LSB; reltol 1e-4, abstol 1e-13, chgtol 1e-16: 0.05 LSB, nulls 85 to 108 dB
(the settings used).  The price is about 10 to 17 s of a shared core per 1 us period
(1000 timepoints per period, 400 BSIM4 devices, 2900 equations; `klu`).

**Weight error budget against simulation** (F4; sec. 3.2, 4, 7): mismatch 0.20 LSB (3 sigma, full
scale), amplifier settling 0.5 LSB (2^-9 of full scale: the transient shows 0.003 to 0.010 %),
charge injection and the rest 0.30 LSB; the nominal decks measure the systematic part (figures
below), the Monte Carlo the mismatch part of one Hadamard row.

**Hand against simulation** (`bin/oddtap check filter`, 27 C).  Which run measures what: the CI
short form (`make test`, t_76) runs Hadamard row 5 (one impulse) with the nulls at tt, ss and ff on the
schematic and at tt on the extracted blocks, and the planted fault; the extracted ss and ff points,
the other seven Hadamard rows, the arbitrary vector A0 and the Monte Carlo (seeds 1 and 2; seed
1's figures below, seed 2 gives 81.0 dB and 0.139 LSB) are the full form's (`make run`).  The
Hadamard figures below are row 5's (the short form's deck; the full form's worst over all eight
rows at tt is 0.116 LSB).  The extracted column is the filter composed from each block's own
extraction, not the filter top's: the top is drawn and extracted (blocks/filter/top.tcl, sec. 8),
but the benches do not use its extraction yet (issue 11), so the wiring between the blocks is not
in these figures.

| figure | hand | schematic tt / ss / ff | extracted tt / ss / ff | limit |
|---|---|---|---|---|
| null depth, smallest of f_s/8 .. f_s/2 (tap.null_depth) | 78 dB (F3, F5) | through the memory 88.2 / 86.2 / 92.4 dB (ideal weights 84.8 / 89.4 / 82.6) | 82.1 / 94.4 / 84.7 dB | >= 40 dB |
| Monte Carlo null depth, tt_mm seed 1 (tap.mc_null_depth) | 78 dB (F5: mismatch goes to DC) | 85.2 dB | - | >= 40 dB |
| largest weight error, Hadamard row 5 (tap.weight_err) | 0.70 LSB budget (F4: 0.20 mismatch + 0.50 settling) | through the memory (one impulse) 0.012 / 0.073 / 0.019 LSB (ideal weights, two impulses: 0.047 / 0.107 / 0.101) | 0.164 / 0.215 / 0.171 LSB | <= 1 LSB |
| largest weight error, arbitrary vector A0 (tap.weight_rand) | 0.70 LSB | 0.056 LSB (tt) | - | <= 1 LSB |
| Monte Carlo weight error, seed 1 | 0.20 LSB (3 sigma, F4) | 0.101 LSB | - | (printed) |
| output step per weight LSB, G (F6) | 0.146 mV | 0.141 mV | 0.143 mV | - |
| tap.weight_compare (reference: +-1 %) | - | 0.018 % of full scale (tt) | - | compared |
| planted fault: MSB units halved in MDAC 0 | fails by ~32 LSB (64 LSB split by the common gain) | largest error 36.6 LSB: fails | - | must fail |

The nulls sit 40 to 50 dB below what the row asks, at the simulator's floor (85 to 108 dB with
these tolerances, 66 dB with reltol 1e-3): nothing in the circuit limits them at the tone's
bin, as F5 says; a Monte Carlo seed does not move them.  The weights on the schematic are right to
0.05 to 0.11 LSB; the extracted blocks add 0.1 LSB (the MDAC's routing, sec. 3.5: b6 +0.05, b7
-0.04 LSB).  The common gain G is 3 % below the hand figure (the delay line's gain at the
impulse's level and the amplifier's finite loop gain), common to every tap.

### 5.1 The weights through the memory (issue 11): the memory-path benches and their forms

The decks above drive the MDACs' bits from ideal sources.  The memory-path decks run the same
plan and the same measurement (`figures`, `record`) with the weights **written into the gain-cell
memory through its write port, held there by refresh while the filter runs, and carried to the
MDACs by wsel and the slices' flops** (sec. 8.1).  The netlist (`filter::blk::netlist_mem`,
subckt `filter_mem`) is the filter above with its weight path: eight tap slices (the slice's own
subckt, `tapslice::blk::subckt`: its MDAC and its nine dfxtp_1 flops, D of slice k from Q of
slice k - 1, slice 0's D from wsel's q, every clock on rclk, the Q outputs on the MDAC's bits),
wsel (its ORFS gate netlist), the 9 x 8 core of blocks/gcarray (schematic, or its C-only
extraction); the core's control nets are driven by `gcarray::blk::ctrl_netlist`, the one place
that drives the core (form `seq`: the transistor-level refresh timer and the XSPICE sequencer,
the writes as requests of the bench's requester on ext_req / ext_we / ext_addr; form `bench`:
write and refresh cycles as PWL sources).  The clocks (delay line, MDAC and amplifier phases) and
slot<2:0> stay bench sources: clkgen is verified by its own benches (sec. 10.5).  Each instance
is wired by its ports' names (`spice::inst`, lib/spice: the blocks' netlists order their ports
their own way, an extracted MDAC differently from its schematic).

* (P1, the load) A weight vector is 9 words: row b = bit plane b of the eight magnitudes, row 8
  the signs (1: negative), bit t = tap t = memory column t.  Its nine writes take one load
  window starting 30 ns after a shift: bench form 9 x (t_w + 2 ns) = 9 x 15.5 ns = 140 ns, one
  period; sequencer form: requests spaced by the sequencer's worst wait (2 S + 6) T_c = 429 ns
  (R1, sec. 6.4), 9 x 429 ns + one clock = 3.88 us, four periods.  Every request must be
  acknowledged before the next (the deck checks the ext_ack edges).
* (P2, the fill) Slice k holds in period m the column wsel gave slice 0 at the shift of period
  m - k (az's rising edge at the period start; az starts high, so the first shift is at 1 us).
  A vector written in the window starting at period a reaches every MDAC from period a + L + 7
  (L the window's periods).  The plan (`filbench::plan` with load L) therefore starts with the
  first load and uses its 7 warm-up periods as the fill; a later vector gets L + 7 periods before
  its baseline; the null part its load window before the tones start (its 7 warm-up periods are
  the fill).  `filbench::pipeline_check` derives, for every measured period and every MDAC, the
  weight the pipeline delivers from the load windows and fails the deck before it runs if one
  differs from the plan (a deck never measures across a load).  In the run, the 72 bits the
  MDACs receive are compared with the plan at every measured period's sample instant.
* (P3, refresh) Full form: the timer's own (one row every T_ref / 9 at the point's timer speed,
  asynchronous to the filter).  Bench form: refresh cycles of the rows in turn, one every
  20 us / 9 = 2.22 us (mem.refresh_period's limit: the longest hold the memory may see), the first
  straddling a shift (8 ns before it) and the rest walking through the period (2.22 us is not a
  multiple of T).  The deck reports every weight output's worst departure from the rail of its bit
  between loads (all 72; INTERFACE.md asks within 200 mV with C_out,min ~ 5 fF; here the load is
  wsel's pin, 1.8 fF, W6, without the fan-out wire the schematic does not hold).
* (P4, the shift against p1) In this bench's timing az rises at the period start and p1 10 ns
  later (sec. 3.1's bench timing; clkgen's table puts p1 300 ns after az, sec. 10.1).  The bits
  settle after rclk (W4: 2.4 ns at the slowest corner) plus a flop's clock-to-Q (not
  characterized here at 1.2 V): that leaves less than the 20 ns of setup sec. 3.1 states.  The
  charge depends only on the plate voltages at the end of p1 and of p2 (sec. 3.1), so the weights
  measured through the memory are the check; the deck also reports when slice 0's sign bit has
  settled after the shift (none of the decks run through here had that measurement: the H5 deck
  predates it, the null part's signs do not change).

**What a deck costs** (tt, 27 C, ngspice with the options of F6, one core of the shared 8-core
machine at a load average of 6 to 13; the times vary with the load by a factor of up to 1.5):

| netlist | equations | per 1 us period | deck measured |
|---|---|---|---|
| filter alone (ideal weights) | 2 870 | 12 to 22 s | H5 + nulls, 48 periods: 576 s (load 6), 756 s (in t_76, load 12) |
| filter + 9 x 8 core (controls constant, 2 us) | 5 840 | about 30 s | - |
| + wsel and 72 flops on the kit cells' XSPICE models, bench control | ~6 000 | 60 to 100 s; each write or refresh cycle about 45 s | nulls alone, 17 periods: 1630 s (load 6), 2642 s (t_76); H5 (one impulse) + nulls, 41 periods: 5208 s |
| + wsel and 72 flops at transistor level (kit SPICE), bench control | 18 450 | about 100 s (2 us with constant controls: 214 s) | first 3 us: 893 s |
| the same with the refresh timer and the XSPICE sequencer (full form) | 18 500 | about 500 s (ext_clk's edges and the timer's ramp set the step) | H5 + nulls, 56 periods: started, stopped after 7.7 us (the 4-period load 77 min, then 9 min per period): about 10 h by extrapolation |
| extracted filter top (clkgen, memory with timer and sequencer, wsel, flops, all at transistor level, C-only) | - | the operating point took 35 min and the first 61 ns 12 min | not run through (stopped) |

The kit cells' 3 100 transistors (BSIM4 with their internal nodes) make each Newton iteration
13 times dearer (19 ms against 1.4 ms); a write or refresh cycle of the core (100 ps edges and
femtoamp nodes at reltol 1e-4) costs as much as a quiet period.  ngspice's device bypass
(`.option bypass=1`) saved a quarter of the time but moved the ideal deck's weights from 0.047 to
0.088 LSB and its shallowest null from 84.8 to 72.8 dB: not used.  Slower edges on the memory's
control (0.5 ns) and on the bench models' outputs (1 ns) gained nothing measurable.

**The forms** (`bin/oddtap sim filter [--short]`, `faults [--short]`; `mem_sets`, `mem_short`):

| form | memory control | wsel and the flops | decks through the memory | time |
|---|---|---|---|---|
| CI (t_76, `--short`) | bench write cycles through the write port, bench refresh cycles (20 us / 9) | the kit cells' XSPICE models (`orfs::xspice_cells`: function, Liberty input capacitance) | one: tt 27 C schematic, the null part alone (17 periods), added beside the ideal-weight deck at tt, whose G sets H(0); ss, ff and the extracted tt stay on ideal weights, the fault too | 1630 to 2642 s, about 3 ideal decks: with JOBS=2 t_76's sim step went from about 2 ideal-deck times to 2757 s (the memory deck on one core, the three ideal decks on the other) |
| full (`make run`, `bin/oddtap sim filter`, `bin/oddtap faults filter`) | as the CI form | as the CI form | tt, ss, ff schematic: Hadamard row 5 (one impulse) + the null part, 41 periods; the half-MSB fault through the memory (H5, two impulses, 34 periods) | about 5200 s per deck (measured at tt, above), the decks in parallel |
| kit cells (`ODDTAP_FILTER_KITCELLS=1 bin/oddtap sim filter`, `... faults filter`) | the refresh timer (transistor level) and the XSPICE sequencer; the writes as requests of the bench's requester | kit cells at transistor level | tt, ss, ff schematic: Hadamard row 5 (two impulses) + the null part, 56 periods; the half-MSB fault (H5, two impulses, bench control, 34 periods) | about 10 h per deck on this machine (the fault about 2 h), so about 16 h with JOBS=2: only when asked, not in `make run`; not run through |
| extracted filter top | inside the top (timer, sequencer's kit cells) and clkgen inside (the bench drives clk, rst_n, vboost, ext_*; the plan's instants on clkgen's timing table, `filbench::timing_clkgen`, clkgen held in reset through period 0) | inside the top | tt, ss, ff: H5 + nulls when the top holds the memory path (`top_ready`; ports by name, `top_bench_nets`) | deck generated against the top of branch top11 (C-only extraction with clkgen, the memory, timer, sequencer, wsel and flops) and started: the operating point took 35 min, the first 61 ns 12 min: days per corner; so it runs only when asked (`ODDTAP_FILTER_TOP=1 bin/oddtap sim filter --source pex`), not in `make run` |

The arbitrary vectors (tap.weight_rand), the other seven Hadamard rows and the Monte Carlo
(tap.mc_null_depth: mismatch of the analog path, which the weight path does not change) stay on
ideal weight sources in every form.

**Measured through the memory** (27 C, schematic; hand and ideal-weight figures beside them; the
tt rows before the full run were development decks, the ss and ff rows and the tt row marked
full are the full form's run, 4 decks at once on the shared machine):

| deck | control; wsel + flops | largest weight error | G | null depths f_s/8, f_s/4, 3f_s/8, f_s/2 | bits wrong | worst hold departure | time |
|---|---|---|---|---|---|---|---|
| ideal weights, H5 (two impulses) + nulls | - | 0.047 LSB | 0.14109 mV | 84.75, 94.73, 107.71, 295 dB | - | - | 576 s |
| nulls alone (CI form) | bench; XSPICE models | - (G of the ideal deck) | - | 91.53, 97.74, 87.81, 103.76 dB | 0 of 576 | 9.0 mV | 1630 s |
| H5 (one impulse) + nulls | bench; XSPICE models | 0.012 LSB (8 responses) | 0.14113 mV | 97.74, 88.20, 97.74, 94.22 dB | (deck before the bit check) | 43.3 mV | 5208 s |
| tt, full form: H5 (one impulse) + nulls | bench; XSPICE models | 0.012 LSB | 0.14113 mV | 97.74, 88.20, 97.74, 94.22 dB | 0 of 1728 | 43.3 mV | 2929 s |
| ss, full form: the same | bench; XSPICE models | 0.073 LSB | 0.14148 mV | 86.22, 87.76, 90.16, 91.74 dB | 0 of 1728 | 37.9 mV | 3003 s |
| ff, full form: the same | bench; XSPICE models | 0.019 LSB | 0.14093 mV | 100.05, 94.72, 92.39, 97.73 dB | 0 of 1728 | 49.8 mV | 3047 s |

The kit-cell form's deck (the timer and the XSPICE sequencer, the kit cells at transistor level,
ODDTAP_FILTER_KITCELLS=1) was not run through (above); neither was any deck through the memory on
extracted netlists: the extracted rows (pex) hold the ideal-weight decks on the blocks' own
extractions.  The half-MSB fault through the memory (full form, bench control, XSPICE models):
largest weight error 36.61 LSB, caught.

In the XSPICE-model form at tt, ss and ff the memory path changes neither the weights nor the nulls beyond
the simulator's floor (the nulls 86 to 104 dB against the ideal decks' 82 to 108 dB, F6); the held weight outputs stay within 50 mV of
their rails against the 200 mV INTERFACE.md allows, with wsel's 1.8 fF pin as their only load
(the schematic has no fan-out wire, W6).

## 6. Memory array and refresh

### 6.0 Organisation and the periphery's control interface (issue 8)

The weight memory is 9 rows x 8 columns: row b is bit plane b (b = 0..7 magnitude, 8 the sign),
column t is tap t, so the sign is stored in the array like the magnitude bits and tap t's nine
bits sit in one column and leave it at the top towards tap t's MDAC. The periphery takes a
one-hot row select and five phase signals from the refresh sequencer (`pre_n`, `rd`, `sae`,
`wr`, `wbsel`), the external data `din<7:0>`/`dout<7:0>`, and gives a static weight output
`wn<9t+b>` per bit. The contract, with the timing of each phase, is
`blocks/gcarray/INTERFACE.md`; the sections below size the parts behind it.

<!-- oddtap size gcarray -->
```
gcarray hand analysis
  refresh period T_ref (the brief's retention figure)                                      20.0 us   (R1)
  row refresh interval T_ref / rows                                                       2.222 us   (R2)
  organisation: rows (8 magnitude bits + sign) x columns (taps)                           9 x 8 -    (G1)
  read-bitline capacitance C_rbl (9 cells, precharge, latch input)                        2.446 fF   (G2)
  read current of a fresh 1 (max, ff -40C)                                                196.3 uA   (G3)
  floor current of a read 1 (8 fresh neighbours, max, ff -40C)                            177.5 uA   (G3)
  RWL NAND series nfets / pfets (8 columns at the floor, RWL within 500 / 500 mV)      2.53/1.07 um   (G3)
  read current of a decayed 1 read at 0.85 V (min, fs -40C)                               5.025 uA   (G4)
  sense instant after the RWL edge, t_s,min                                              0.1784 ns   (G4)
  sense instant used (interface t_s)                                                        3.0 ns   (G4)
  sense input pair W/L (A_vt 3.356e-03 V um)                                          0.75/0.30 um   (G5)
  sense latch nfet / pfet pairs W/L                                              0.42/0.30, 0.57/0.30 um   (G5)
  input pair's threshold mismatch alone, sigma (A_vt 3.356e-03 V um)                      10.01 mV   (G5)
  sense offset |mean| + 3 sigma (scaled from the reference), limit 80 mV                  79.64 mV   (G5)
  reference V_ref (the gain cell's E6c)                                                    0.96 V    (G6)
  reference C_ref = k N_cols C_rbl (k = 2.36: the 2.0 um MIM minimum)                     46.23 fF   (G6b)
  coupling / hold capacitors C_c, C_s (MIM sides 2.00, 3.60 um)                      9.2 / 28.1 fF   (G6)
  precharge pfet W=0.42: restore time from the floor                                     0.4301 ns   (G7)
  write-bitline load C_wbl                                                                1.351 fF   (G8)
  write-data driver nfet/pfet widths (tristate, 2 in series)                          0.42/0.42 um   (G8)
  write-wordline load C_wwl (MW + MOp gates at the write level)                            12.0 fF   (G9)
  WWL gate: vneg nfets / pull-up pfets                                                0.42/0.64 um   (G9)
  unselected-row WWL droop during a write (sf 85C)                                        2.875 mV   (G9)
  level shifter pfet / weak series nfet                                               0.42/0.42 um   (G10)
  weight-output leakage (worst, x k_mm 4.04)                                              49.72 pA   (G11)
  weight-output capacitance for < 200 mV droop in T_ref (own: 1.35 fF)                    4.972 fF   (G11)
  floor current's energy in one read (RWL low 4.50 ns)                                     1546 fJ   (G13)
  energy of one row cycle (read, sense, write back)                                        1606 fJ   (G13)
  refresh current (9 rows per 20.0 us)                                                    602.2 nA   (G13)
  bit pitch (3 output tracks per layer) x height                                   2.16 x 1.875 um   (G12)
  area per bit, hand (sum of the drawn leaves) / latch dlxtp_1                     26.44 / 15.0 um2  (G12)
```

### 6.1 Refresh timer (blocks/gcarray/ctrl/timer.tcl, T0..T10)

One tick per row: the sequencer refreshes one row per tick, so a row's refresh period is
T_ref = rows x T_tick (9 rows, INTERFACE.md).  The timer must hold T_ref <= 20 us
(mem.refresh_period; the yield analysis, sec. 2.9, allows 72 us, so 20 us is the binding figure)
at all five corners and -40/27/85 C, and should run as slowly as it can everywhere else: the
refresh energy is paid once per row and tick (sec. 6.3).

Circuit: a stack of N `pfet_01v8` (or `_lvt`) of W 0.42 um and length L_s, gates at vss, charges
node x (a MIM over the devices plus the gates and wiring on x) from 0 V; a detector inverter
(`pfet_01v8_hvt` over `nfet_01v8`: V_tn + |V_tp,hvt| is about VDD, so near its threshold both
devices are in weak inversion and the crossing costs nA, not uA) drives a second inverter whose
output is `tick`; a feedback pair (nfet gated by tick in series with one gated by x) pulls the
detector's output down once tick rises, so it snaps instead of dwelling at its threshold.  The
sequencer answers with `tclr` (states 2..3 of the row cycle), an nfet clears x, the ramp restarts
from 0 V.

* T1/T2: the stack's current against x and the detector's DC threshold, from one DC
  characterization deck per corner and temperature (build/char/gcarray_timer).
* T2b (why the DC threshold is not the trip point): near its threshold the detector's output node
  moves only with the difference of two weak-inversion currents, a few nA into ~1.5 fF; the trip
  is where the integral of that difference over the ramp has moved y to the next inverter's
  threshold.  The lag raises the trip by ~0.1 V and gives it a negative temperature coefficient
  (the pull-down's weak-inversion current rises with temperature): with the DC threshold the hand
  period was 13 to 25 % short of the simulation, with T2b it is within 7 %.
* T3/T4: T_tick = C_x * integral dV/I_s + t_lat; C_T by bisection so that the slowest corner
  meets 20 us / rows / g; g (T0) = MIM high-capacitance corner (+11.5 %, parameters_cap_high;
  the fet corners keep the MIM nominal) x (1 + 3 sigma) of the mismatch of the detector's
  threshold, the stack current and the MIM.
* T4b/T4c: the hand sizing is then corrected by simulation at the slowest hand corner, first on
  the schematic, then on the extracted layout: the wiring and gates on x add capacitance the
  schematic lacks (about half of C_x once the MIM is at its 2 x 2 um minimum), so C_T is set on the layout (the MIM is
  redrawn, the layout extracted again).  The schematic timer is then faster than the built one;
  the energy and current rows are taken with the extracted timer.
* T6/T10 (the choice of current source): every candidate (device, N, L_s) is sized by T4 and
  drawn by the same floor-plan equations as the layout (timer_geom.tcl); the least cell area wins
  among the candidates whose hand refresh current at their fastest corner (Q5, sec. 6.3) stays
  under mem.refresh_current / 1.15.  Short stacks have the least area (6 x 5 um: 65.5 um2) but
  the largest temperature coefficient (the stack's current rises 2.7x from -40 to 85 C at
  L = 5 um, 2.1x at 20 um): their fastest corner refreshes so often that the sequencer's energy
  per row breaks the current limit.  The lvt devices have the least spread (near their
  zero-temperature-coefficient bias at |V_GS| = 1.2 V) but need 5x the channel length for the same
  current.  T10 leaves 8 x 10 um `pfet_01v8` (111.8 um2).
* T8: the minimum nfet clears x in < 0.5 ns at ss/-40 C, far inside a clock.
* T9: the detector's length is the shortest of 0.5/1/2 um whose crossing current stays under
  I_s/2: 2 um with the 8-device stack.

<!-- gcarray ctrl timer -->
```
refresh timer hand analysis (T0..T10, docs/hand-analysis.md sec. 6.1)
  current source: 8 x pfet_01v8 W=0.42 L=10 in series (gates at vss); detector L_d = 2.0 um
  ramp capacitor: cap_mim_m3_1 W=2.00 L=4.01 -> 17.9 fF over the stack; guard g = 1.147 (MIM high corner +11.5 %, 3 sigma mismatch)
  candidates (T6, T10): device N  L_s  L_d  C/fF  MIM WxL/um  cell/um  area/um2  Tref,min/us  I_ref/uA
                   std  1   20  1.0  106.1  2.17x22.69  6.64x24.39    161.9     5.75      1.73
                   std  2   20  1.0   50.3  2.00x11.55  6.64x24.39    161.9     5.82      1.68
                   std  3   20  2.0   29.8  2.00x6.78   7.64x24.39    186.3     6.04      1.61
                   std  4   20  2.0   21.0  2.00x4.72   7.64x24.39    186.3     6.15      1.58
                   std  2   10  1.0   90.2  3.36x12.69  7.12x14.39    102.5     5.18      1.91  > limit/1.15
                   std  4   10  1.0   43.4  2.00x9.93   6.64x14.39     95.5     5.27      1.84  > limit/1.15
                   std  6   10  2.0   25.5  2.00x5.78   7.64x14.39    109.9     5.51      1.75  > limit/1.15
                   std  8   10  2.0   17.9  2.00x4.01   7.77x14.39    111.8     5.63      1.71
                   std  4    5  1.0   80.6  4.98x7.69   8.74x9.39      82.1     4.82      2.03  > limit/1.15
                   std  6    5  1.0   52.9  3.22x7.69   6.98x9.39      65.5     4.88      1.99  > limit/1.15
                   std  8    5  1.0   39.1  2.34x7.69   7.77x9.39      73.0     4.92      1.96  > limit/1.15
                   lvt  6   20  1.0   90.3  2.00x20.84  6.64x24.39    161.9     7.21      1.39
                   lvt  8   20  1.0   66.7  2.00x15.35  7.77x24.39    189.5     7.25      1.37
                   lvt 10   20  1.0   52.6  2.00x12.09  9.15x24.39    223.2     7.28      1.36
                   lvt 12   20  2.0   41.8  2.00x9.55  10.53x24.39    256.8     7.56      1.31
                   lvt 14   20  2.0   35.0  2.00x7.98  11.91x24.39    290.5     7.62      1.30
                   lvt 12   10  1.0   92.2  3.43x12.69 10.53x14.39    151.5     7.37      1.36
                   lvt 16   10  1.0   68.2  2.50x12.69 13.29x14.39    191.2     7.41      1.35
  timer area (T6) 111.8 um2; period spread (max/min over corners) 3.09
  corner    T xtrip/V    Is/nA  Ttick/us   Tref/us     Q/fC     E/pJ Iavg/nA  tclr/ns
  ff   -40  0.531    10.34     1.329     11.96     12.4    0.134     9.4     0.17
  ff    27  0.483    17.30     0.816      7.34     11.9    0.129    14.6     0.18
  ff    85  0.463    23.60     0.626      5.63     11.8    0.127    18.8     0.18
  fs   -40  0.603    14.94     1.086      9.77     14.3    0.155    13.2     0.45
  fs    27  0.549    20.85     0.778      7.00     13.6    0.147    17.5     0.42
  fs    85  0.522    26.14     0.634      5.71     13.3    0.143    20.9     0.40
  sf   -40  0.499     6.28     1.936     17.43     11.4    0.123     5.9     0.15
  sf    27  0.449    10.97     1.120     10.08     10.9    0.118     9.7     0.16
  sf    85  0.424    15.41     0.820      7.38     10.7    0.115    13.0     0.16
  ss   -40  0.575    10.02     1.445     13.01     13.2    0.143     9.1     0.38
  ss    27  0.517    13.85     1.034      9.31     12.6    0.136    12.2     0.37
  ss    85  0.483    17.42     0.825      7.42     12.2    0.131    14.7     0.37
  tt   -40  0.553    10.09     1.398     12.58     12.8    0.138     9.2     0.24
  tt    27  0.500    15.47     0.919      8.27     12.2    0.132    13.3     0.24
  tt    85  0.473    20.38     0.714      6.43     12.0    0.129    16.8     0.24
```

Simulation correction (T4b, T4c; build/gcarray/ctrl/timer/refine.txt):

```
refine 0 at sf -40: T_tick sim 2.145 us, target 1.937 us; C_T 17.89 -> 15.52 fF (MIM W 2.00 L 3.46)
refine 1 at sf -40: T_tick sim 1.95 us, target 1.937 us; C_T 15.52 -> 15.35 fF (MIM W 2.00 L 3.42)
refine on the layout 0 at sf -40: T_tick schematic 1.95 us, extracted 2.496 us, target 1.937 us; C_T 15.35 -> 9.25 fF (MIM W 2.00 L 2.00)
refine on the layout 1 at sf -40: T_tick schematic 1.463 us, extracted 1.969 us, target 1.937 us; C_T 9.25 -> 9.25 fF (MIM W 2.00 L 2.00)
```

The refresh period of a row (the timer with the generated sequencer, XSPICE, T_c = 19.5 ns; nine intervals after five settling ticks: the long stack's channels start charged to VDD and settle over ~4 ticks), from `::gcarray::ctrl::run` in its full form (us):

| corner | T (C) | T_ref hand | T_ref schematic | T_ref extracted | limit |
|---|---|---|---|---|---|
| tt | -40 | 12.58 | 9.83 | 12.46 | 20 |
| tt | 27 | 8.27 | 6.67 | 8.42 | 20 |
| tt | 85 | 6.43 | 5.27 | 6.49 | 20 |
| ss | -40 | 13.01 | 10.00 | 12.99 | 20 |
| ss | 27 | 9.31 | 7.55 | 9.48 | 20 |
| ss | 85 | 7.42 | 6.14 | 7.55 | 20 |
| ff | -40 | 11.96 | 9.30 | 11.93 | 20 |
| ff | 27 | 7.34 | 5.79 | 7.37 | 20 |
| ff | 85 | 5.63 | 4.56 | 5.44 | 20 |
| fs | -40 | 9.77 | 7.55 | 9.65 | 20 |
| fs | 27 | 7.00 | 5.62 | 7.02 | 20 |
| fs | 85 | 5.71 | 4.56 | 5.62 | 20 |
| sf | -40 | 17.43 | 13.16 | 17.63 | 20 |
| sf | 27 | 10.08 | 8.07 | 10.35 | 20 |
| sf | 85 | 7.38 | 5.97 | 7.55 | 20 |

CACE expresses this row too: the datasheet `gctimer` (blocks/gcarray/cace.tcl; the timer's xschem schematic as the DUT, the same bench with the XSPICE sequencer, conditions corner x temperature, spec: the largest period <= 20 us) runs in the full form's datasheet step.  Its 15 schematic periods (us): tt 9.828 / 6.669 / 5.265, ss 10.00 / 7.546 / 6.143, ff 9.302 / 5.792 / 4.563, fs 7.546 / 5.616 / 4.563, sf 13.16 / 8.073 / 5.967 at -40 / 27 / 85 C, the decks' schematic column above to its printed digits (one loaded run: 18 min with two jobs).  The extracted column stays with the ngspice decks (CACE's layout sources were not set up for the timer).

Spread (longest / shortest extracted period over the 15 points, mem.refresh_spread, information): 3.24.  Slowest point sf -40 with the MIM at its high-capacitance corner (+11.5 %): T_ref 18.43 us (nominal MIM 17.63 us; limit 20 us).  Layout: gctimer 7.770 x 14.390 um = 111.8 um2 (hand T6: 111.8 um2); gcseq 35.70 x 35.70 um = 1274.1 um2 (die of the ORFS run); DRC 0 (Magic drc(full)), LVS clean (netgen, sizes), planted faults (open, short, spacing cut, a stack device 4x wide) each caught.


### 6.2 Refresh sequencer (blocks/gcarray/ctrl/seq.tcl, S1..S4)

The periphery's timing (INTERFACE.md: rd to sae >= 3 ns and <= 20 ns, wr >= 10 ns, every other
edge at least a fraction of a ns after the one before) is a table of states:
(S1) n_s = ceil((t_s + t_m)/T_c) states from rd to sae, (S2) n_wp = ceil((t_wp + t_m)/T_c)
states of wr, (S3) S = 6 + n_s + n_wp states per row cycle (even: a Johnson counter of S/2
flops), (S4) the clock: the energy of a row cycle is about S gated clocks whatever T_c, so S is
made least (n_s = n_wp = 1) and, in the window t_wp + t_m <= T_c <= t_s,max - t_m that allows,
the slowest clock is taken, T_c = 19.5 ns: the most timing slack at 1.2 V (no Liberty there) and
the least power in the clock pin.  S = 8: row 1..7, pre_n 2..5, rd 3..4, sae 4..6, wr 5, tclr
2..3, ext_ack 7.

Every output is high on one interval [a, b] of the Johnson counter's states, decoded as
J(a-1) & ~J(b) from two bits of which only one changes per clock: no output glitches high.  The
row select is the decoded address AND busy; at the grant edge the address and busy change
together, so a stale row can pulse for a ns at the start of state 1, when pre_n, rd, wr and sae
are all low (the periphery ignores a row without rd or wr).

Clock gating by OR gates (kit cells instanced by reference so synthesis keeps them): the gated
clocks idle high and nothing toggles between row cycles.  A latch-based clock gate toggles its
latch every clock: with the kit's `dlclkp` the sequencer drew 0.23 uA idle at 1.2 V, with OR gating
4 nA (leakage).  Four domains: the root (ext_clk | ~en), the Johnson counter (not during the two
synchronizer clocks), the synchronizer (until tick has fallen through it) and the mode/row
counter (once per cycle, at the grant).  Why no glitch reaches a flop: the synchronous terms of
the enables are flop outputs and ext_req, which change after a rising edge and settle in the
clock's high half (< 6 ns at ss/-40 C of 9.75 ns), where an OR output is high whatever its other
input does; the asynchronous tick can cut at most one runt edge, at which every flop but the first
synchronizer flop has D = Q.

Synthesized and placed by OpenROAD-flow-scripts (sky130hd, the installed flow; librelane is not
on PATH): area-oriented ABC mapping, no clock tree (a virtual clock: a tree on ext_clk drew
1.8 uA idle in the transistor-level run), no timing repair (the flow's STA runs on the 1.8 V
Liberty and proves nothing at 1.2 V).  The result (blocks/gcarray/ctrl/views/, committed with the hash of the RTL it came from): 100
cells (11 `dfrtp_1`, 4 `or2_1` for the clock gating, 3 half adders, the rest one- and two-input
gates), 716 um2 of cells on a 35.7 x 35.7 um die (1274 um2, 68 % core utilization: the flow's
margins, tap cells and the met4 power stripes).  The well taps stand in columns, a tap in every
row every 14 um (lib/orfs `tap_columns`, in place of the platform's checkerboard), and the
utilization is 68 % rather than 70 % (35.2 um die): both for the implants Magic writes around
kit cells (sec. 8, Sign-off).  Magic reads the DEF with the kit's tech LEF and
the cells' own layouts; flattened, it is drc(full) clean and LVS clean against the gate netlist
with the kit's cell SPICE (788 devices).

Timing at 1.2 V: the placed cells' SPICE (libs.ref/sky130_fd_sc_hd/spice, special_nfet models
from the combined library) replays the Icarus stimulus; the outputs sampled 5 % of a clock before
each edge must equal the RTL's.  At ss/-40 C and
ff/-40 C, 200 clocks each with timer ticks and external reads and writes colliding, the cells
match the RTL at T_c = 19.5 ns and also at 0.75 and 0.6 T_c (11.7 ns): at least 40 % slack at
the slowest point; the fast point checks hold (the derived clocks lag by one OR gate).  The
RTL and the XSPICE netlist agree on 1000 clocks in Icarus, and the ngspice run of the XSPICE
netlist agrees with Icarus on all 999 sampled clocks (row mem.seq_models).

### 6.3 Refresh energy and current (blocks/gcarray/ctrl/energy.tcl, Q1..Q5)

* (Q1) a flop's clock costs E_ff = C_CLK VDD^2 + E_int (VDD/1.8 V)^2, E_int the Liberty's CLK
  internal power (tt, 1.8 V; a switched-capacitance energy scales with VDD^2): 20.9 fJ for
  `dfrtp_1` at 1.2 V.  (An earlier estimate of three times the pin capacitance gave half of the
  simulated energy.)
* (Q2) per row cycle: the Johnson counter S + 1 clocks, the synchronizer ~6, the mode/row counter
  once, 7 output edges into 10 fF.
* (Q3) the clock pin: C_A(or2) VDD^2 / T_c (ext_clk runs all the time into one OR gate).
* (Q4) leakage: the cells' Liberty leakage (an upper bound at 1.2 V).
* (Q5) E_ref = E_timer + rows E_row + (P_pin + P_leak) T_ref; I_ref = E_ref / (VDD T_ref).

Limits: mem.refresh_current <= 2 uA, 1 % of the filter's analog supply budget
(amp.supply_current 200 uA), so the refresh stays invisible in the filter's supply;
mem.refresh_energy <= 2 uA x 1.2 V x 20 us = 48 pJ, the energy that keeps the current at its
limit at the longest allowed period (the current row holds the shorter periods).  These rows
count the timer and the sequencer; the periphery's share of a row cycle (wordline drivers,
sense amplifiers, bitlines) is the gcarray benches'.

Measured (timer extracted; sequencer: the placed cells' SPICE on a stimulus with one refresh row cycle between idle stretches; the clock pin as the charge its driver delivers on rising edges x VDD):

| corner | T (C) | T_ref extracted (us) | E_timer (pJ) | E_row seq (pJ) | I_idle (nA) | P_clk pin (nW) | E_ref (pJ, limit 48) | I_ref (uA, limit 2) | I_ref with the schematic timer (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 12.46 | 0.287 | 1.087 | 3.22 | 94.57 | 11.30 | 0.756 | 0.930 |
| tt | 27 | 8.42 | 0.296 | 1.062 | 3.66 | 94.96 | 10.69 | 1.058 | 1.305 |
| tt | 85 | 6.49 | 0.317 | 1.218 | 4.64 | 93.77 | 11.92 | 1.530 | 1.856 |
| ss | -40 | 12.99 | 0.295 | 1.046 | 2.75 | 90.81 | 10.93 | 0.701 | 0.880 |
| ss | 27 | 9.48 | 0.297 | 1.081 | 3.04 | 92.65 | 10.94 | 0.962 | 1.179 |
| ss | 85 | 7.55 | 0.304 | 1.112 | 3.62 | 89.44 | 11.02 | 1.217 | 1.468 |
| ff | -40 | 11.93 | 0.282 | 1.115 | 3.66 | 99.68 | 11.56 | 0.807 | 1.004 |
| ff | 27 | 7.37 | 0.303 | 1.212 | 4.54 | 98.15 | 11.97 | 1.354 | 1.688 |
| ff | 85 | 5.44 | 0.362 | 1.152 | 8.16 | 99.42 | 11.32 | 1.734 | 2.034 |
| fs | -40 | 9.65 | 0.311 | 1.045 | 3.77 | 91.63 | 10.64 | 0.919 | 1.144 |
| fs | 27 | 7.02 | 0.318 | 1.294 | 4.85 | 91.76 | 12.65 | 1.501 | 1.845 |
| fs | 85 | 5.62 | 0.343 | 1.257 | 7.84 | 98.40 | 12.26 | 1.820 | 2.204 |
| sf | -40 | 17.63 | 0.267 | 1.017 | 2.59 | 96.87 | 11.18 | 0.529 | 0.675 |
| sf | 27 | 10.35 | 0.273 | 1.084 | 2.96 | 98.02 | 11.08 | 0.892 | 1.113 |
| sf | 85 | 7.55 | 0.296 | 1.079 | 4.64 | 97.35 | 10.78 | 1.191 | 1.473 |

Hand at tt/27 C (Q1-Q5): E_clk 0.229 pJ per gated edge, E_row 1.205 pJ, P_pin 108.63 nW, P_leak 0.36 nW (1.8 V Liberty), E 11.88 pJ, I 1.198 uA (Q1-Q5 against the measured 1.06 pJ per row and 1.06 uA).

### 6.4 The memory with its controller (integration, issue 8)

The pattern test now runs with the real refresh loop: the transistor-level timer (schematic, or
extracted) and the XSPICE sequencer drive the core; the bench supplies only ext_clk, ext_rst_n,
din and the external requests (blocks/gcarray/INTERFACE.md, "Integration").

* (R1, bench) request spacing: a request waits at most for the synchronizer (2 clocks), one
  refresh cycle that wins the round robin (S = 8 clocks) and its own cycle (S), so requests are
  issued (2 S + 6) T_c = 22 x 19.5 ns = 429 ns apart, and each must be acknowledged before the
  next (checked from the ext_ack edges; a late one fails the point).
* (R2, bench) the wait between the last write and the first read: one refresh period of the
  timer itself, 1.25 x its hand T_ref at the point (sec. 6.1: the schematic runs 15-25 % faster
  than hand, the extracted timer within 3 %), at most the 20 us the period must meet.  The judge
  requires every row refreshed at least once between its write and its read and every refresh
  of a written row to sense the written word, so a wait that is too short fails, never passes.
  The stress on a cell is then the timer's real interval (the longest hold without a write or
  refresh is printed per run), not the 20 us limit: the margin to the limit is what
  mem.t_fail_norefresh shows (bench sources, refresh off).
* Measured (checkerboard, ff/85 C; the CI short form and one 9 x 8 run; hand: sense margin
  sec. 6.0 G4-G6, hold = the timer's T_ref):

  | netlist | core | result | sense margin | row cycles sensed / refreshes of written rows | longest hold | run time |
  |---|---|---|---|---|---|---|
  | schematic core + schematic timer + XSPICE sequencer | 9 x 2 | pass | 233 mV | 39 / 18 | 4.64 us | 22 min (2 loaded cores) |
  | extracted core + extracted timer + XSPICE sequencer | 9 x 2 | pass | 179 mV | 34 / 17 | 5.58 us | 12 min |
  | schematic core + schematic timer + XSPICE sequencer | 9 x 8 | pass | 208 mV | 39 / 18 | 4.64 us | 45 min (one loaded core) |

  The longest hold is below the timer's full period (schematic 4.56 us, extracted 5.44 us at
  ff/85 C, sec. 6.1) plus one request slot, as it must be.
* Simulation cost: the controller forces the time step everywhere (the timer with the sequencer
  alone runs about 1700 points per us, most of them at the sequencer's clock edges: 410 per us
  with the clock as a digital oscillator), and every point evaluates the whole core.  A 9 x 2
  run of 15 us (ff/85 C) took 4 min of one lightly loaded core, 14.3 min of CPU on this machine
  under load (90 600 points; with the digital clock 71 000 points and 12.8 min: the core's row
  cycles dominate, so the benches keep the analog clock).  The CI therefore runs ff/85 C only
  (the leakiest point and the timer's fastest: the shortest period to simulate).

CI time.  With all three pattern runs carrying the timer and the sequencer, t_45 took 55 min on
two loaded cores, far beyond the CI budget.  The short form keeps the controller in the loop
once, on the schematic 9 x 2 core at ff/85 C with the checkerboard, and drives the extracted
core's pattern run and the open-refresh fault with the same operations as bench sources.  The
open-refresh fault holds its words one full refresh period like the pattern test (20 us with
bench sources, every row refreshed once by the bench; in the full form 1.25 x the hand T_ref
with the extracted timer and the sequencer), not half a period as before: the idle part of a
bench-source run costs little, the operations do: on this loaded machine that run took 1 min
54 s with half a period and 1 min 32 s with the full one (3 of 9 words read wrong, 2 with half).
`TESTS=t_45,t_46 JOBS=2 nice -n 5 tclsh tests/run.tcl`, same machine, load average 5 to 20:
before these changes t_45 946 s and t_46 679 s, after them t_45 877 s and t_46 265 s (101
passed, 0 failed); the load, not the code, makes the difference (t_46 changed only a variable
name).

The full form (`oddtap run gcarray`, `make run`) holds the six corner words at every point of
mem.readback on both netlists and prints the pattern table (word x corner/temperature x netlist
-> pass/fail, and the time to first error without refresh; build/gcarray/pattern_table.txt):

* The words (bench.tcl, images): all zeros, all ones, checkerboard, its inverse, walking one,
  walking zero.  Walking one on the 9-row x 8-column array: row b holds a single 1 at bit
  (b mod 8), so across the nine addresses the 1 walks once over the eight bit positions and
  wraps (row 8, the sign, has it at bit 0 like row 0); every word holds a lone 1 among zeros and
  every column (read bitline) a lone 1 at a different row (column 0 at rows 0 and 8).  Walking
  zero is its complement.  (A complete walk, the 1 at each of the 72 cells in turn, is eight
  such images; this one puts a lone 1 in every word and on every bitline at once.)  The 9 x 2
  slice is the array's columns 0 and 1, the same circuits: it holds the words' first two bits,
  so its walking one has 1s at rows 0 and 8 in column 0 and at row 1 in column 1, zeros
  elsewhere (not the checkerboard that b mod 2 would give).
* Several words in one transient (R3).  With the controller a word costs its hold: written,
  held one refresh period with the timer running, read (an external read is a row cycle with
  write-back).  Rows are independent, so the words are pipelined: after the first word's nine
  writes, each pass reads row r (word k) and at once writes it with word k+1; a row holds each
  word from its write in one pass to its read in the next, 17 request slots plus a closing wait
  W = max(0, T - 17 slots), never less than T.  Six words take seven passes: 49.7 us at ff/85 C
  instead of six runs of 14.9 us.  With bench sources the words run in turn (every row written,
  refreshed once by the bench 20 us after its write, read).  Each word gets its own verdict: a
  read or a refresh that senses a wrong word counts against the word last written to its row.
* The holds (R2b).  The CI form keeps R2 (1.25 x the hand T_ref: its figures are the committed
  short-form table); the full form's schematic runs hold each word one hand T_ref, which is
  1.21 to 1.32 x the schematic timer's own period (sec. 6.1 table), so every row is still
  refreshed between its write and its read (the judge requires it, a hold too short fails).
* The runs: (a) schematic: the 9 x 2 slice with the schematic timer and the XSPICE sequencer in
  the loop, the six words, one transient per point (10 runs, 666 us simulated in all, 48 us at
  ff/85 C to 111 us at sf/-40 C); (b) extracted: the extracted 9 x 2 slice with the same
  operations as bench sources (no timer: the bench refreshes every row once per word), 10 runs;
  (c) the whole 9 x 8 array, schematic, bench sources, the six words at ff/85 C: every column's
  walking bit and all ones loading the read wordlines with eight columns, which the slice
  cannot show.  (The earlier full form ran two images per point, and the 9 x 8 core with one.)
* Cost, measured at ff/85 C on this machine under load (load average 10 to 20 on 8 vCPUs; CPU
  time of one ngspice): (a) 27.7 min for 49.7 us (33 s per simulated us; all six words pass,
  148 row cycles sensed, 86 refreshes of written rows, sense margin 229 mV); (b) 14.8 min (all
  pass, margin 159 mV); (c) 25.9 min (all pass, margin 147 mV).  And one point of (a) as the
  full form runs it, fs/-40 C with the one-period hold (T = 9.77 us, 64.9 us simulated): all six
  words pass, 131 row cycles sensed, longest hold without a write or refresh 7.68 us (the
  schematic timer's period, 7.55 us, plus a request), sense margin 247 mV; 21.8 min of CPU at a
  lighter load (load average 6 to 8): 20 s per us.  Estimate of the whole pattern full form at
  that rate: (a) 666 us x 20 s = 3.7 h, (b) 10 x 9 min = 1.5 h (14.8 min scaled by the same
  20/33), (c) 0.3 h: about 5.5 h of one moderately loaded core, 2.8 h of wall time with
  --jobs 2; at the lightly loaded rate of the one-word run (16 s per us) about 4.4 h.  The rest
  of the full form is not in this figure: decay without refresh (9 x 2, 2 ms), disturb, 100
  offset seeds, the controller's full run (timer at 15 points on both netlists, energy, the
  sequencer's cells) and CACE (offset, 20 seeds; the timer period at 15 points).

**The full form as run (2026-12-16, `bin/oddtap run gcarray --jobs 6`, 83 min on the shared
machine; docs/datasheets/gcarray.md): mem.readback fails at -40 C on the schematic.**  (b) and
(c) pass at every point (extracted, bench sources: margins 142 to 171 mV; 9 x 8 at ff/85 C: 147
mV), and (a) passes at 85 C at all five corners and at ss and fs -40 C; it fails at tt, ff and sf
-40 C:

* sf/-40 C: 64 errors (all0, checker, ichecker, walk1).  Diagnosis (the deck rerun to 2.3 us with
  the column's nodes saved): in the first refresh of an all-zero row, RBL0 is 1.08 V and vref 0.99
  V when sae rises (the stored 0 is read right, +90 mV); as sae rises the latch's input pair
  kicks RBL0 down by 250 mV (to 0.83 V) and vref by only 40 mV (to 0.95 V), so RBL0 crosses vref
  during the regeneration and the latch resolves 1; the write-back then writes the 1.  The same
  latch alone at sf/-40 C with RBL driven by a source (the offset bench's staircase) switches at
  vref - 6 mV: the latch works, the undriven RBL does not hold against its kick.  G6b sizes vref
  for the kick balance "1/k of the RBL's kick"; the RBL's kick itself is not in the sizing, and
  at slow-n/fast-p cold it exceeds the read signal.  Fixes that fit the column: a per-column
  reference capacitor equal to C_rbl sampled from vref and isolated as sae rises (the kick then
  common mode), or an input stage that isolates RBL from the regenerating nodes; either changes
  the column slice, so the memory and the filter's memory-path decks must be rerun.  Not done.
  (Before sae the RBL of that stored 0 has already fallen 150 mV, from 1.23 V: not examined.)
* tt and ff -40 C: 3 errors each, all in walk0, row 0 column 0.  The tt deck rerun to 69.5 us
  with the column's nodes saved: the refresh of row 0 at 67.85 us finds RBL0 at 0.80 V at the
  sense instant although row 0 column 0 holds a 0 (its node at 0.28 V once RWL0 has fallen): the
  selected cell of column 1 reads a 1 and pulls RBL1 to 0.20 V, the stored 1s of column 1 feed
  that floor current from the unselected read wordlines (G3), and one of them, RWL2, sags from
  1.2 V to 0.66 V; column 0's stored 1 in row 2 (node 1.45 V) then conducts from RBL0 into the
  sagged RWL2 and pulls RBL0 from 1.24 V to 0.80 V, below vref: the 0 is read as a 1 and
  written back as one.  Not the 0 level: with the WWL low moved from -0.45 V to -0.55 and -0.65
  V the 0 sits at 0.49 and 0.41 V and RBL0 falls further (0.755, 0.726 V: the 1s sit higher).
  G3 spreads the floor current over the N_rows - 1 unselected pull-ups; here it is carried by
  one (why row 2 and not the others is not yet known).  The RWL pull-up (W_p) or a clamp of the
  unselected RWLs is the place to mend it.
* The CI's short form holds (a) at ff/85 C only (CI time, above): it does not see these points.

Layout of the top (blocks/gcarray/top.tcl): the sequencer's outputs are on one edge of its ORFS
die, so it is mirrored to face the core; a 17-track met2 channel (0.8 um pitch) joins them; the
even rows' pins are on the core's left edge and cross the core on met5 (unused in the core; met5
lines 1.6 um wide at the 3.75 um pitch of the even rows).  The track order follows three met3
clearance rules (a core-side met3 line must stop short of another net's via at nearly the same
height); the supplies come through two met4 straps and met5 lines under the sequencer's stripes.

### 6.5 Area: where it goes, how it scales, against a latch per bit (A1-A6)

The brief compares the memory with a latch per bit (`sky130_fd_sc_hd__dlxtp_1`, 15.0 um2).  The
drawn figures, from the layout's bounding boxes (`::gcarray::blk::area_analysis`, written by
`oddtap layout gcarray` to build/gcarray/layout/area_analysis.txt):

<!-- gcarray area -->
```
gcarray area analysis (drawn bounding boxes, um2; docs/hand-analysis.md sec. 6.5, A1-A6)
  (A1) top cell gcarray 6079.9 = 84.44 per bit (latch per bit, sky130_fd_sc_hd__dlxtp_1: 15.0)
       cells (72 x 2.16 x 1.875)                                         291.6    4.8 %    4.05 per bit
       column slices (8 x gccol: precharge, sense latch, write-back)     905.2   14.9 %   12.57 per bit
       row drivers (9 x gcrow: read and write wordlines)                 546.3    9.0 %    7.59 per bit
       global cell (reference, level shifter)                            196.5    3.2 %    2.73 per bit
       core floor plan (fan-out channel, edge columns, corners)          785.6   12.9 %   10.91 per bit
       sequencer (ORFS die)                                             1274.1   21.0 %   17.70 per bit
       refresh timer                                                     110.3    1.8 %    1.53 per bit
       controller slot and routing channel, unused                      1970.3   32.4 %   27.37 per bit
       core alone 2725.2 (37.85 per bit), controller region 3354.7 (55.2 % of the top cell)
  (A2) drawn cores 9x2 1870.4 and 9x8 2725.2: one more column (9 bits) adds a_c = 142.5 (15.83 per bit), intercept A_0 = 1585.4
  (A3) 64 taps, 9 x 64 = 576 bits: A_0 + 64 a_c + A_ctrl = 14058 = 24.41 per bit (latch per bit 8640); the core alone 18.58 per bit
  (A4) no crossover in this organisation: a column of 9 bits costs a_c = 142.5 > 9 x 15.0 = 135.0 for 9 latches, so the array stays larger at every size (by A_fix = 4940 plus 7.5 per column)
  (A5) R rows per sense latch: a(R) = (R/3) x 0.72 x 1.875 + 113.2/R; R = 9: 16.62; least at R* = 15.9: 14.27 per bit
       R = 16: a = 14.27 per bit; crossover N_x = A_fix(R)/(A_L1 - a) = 5365/(15.0 - 14.27) = 7370 bits
       R = 18: a = 14.39 per bit; crossover N_x = A_fix(R)/(A_L1 - a) = 5486/(15.0 - 14.39) = 8939 bits
```

* Where it goes (A1).  Of the top cell's 84.4 um2 per bit, the gain cells are 4.05 (5 %): the
  array is periphery-bound.  The column slices (precharge, StrongARM latch, write-back driver,
  din gate: 113 um2 each for nine bits) are 12.6 um2 per bit on their own, the row drivers 7.6,
  the floor plan of the core (the fan-out channel from the 5.2 um slices to the 2.16 um bit
  pitch, the edge columns, the corners under the row tiers) 10.9.  More than half the top cell is
  the controller's region: the sequencer's ORFS die (1274 um2, 716 um2 of cells), the timer
  (110 um2) and a slot and channel that are mostly empty (1970 um2).  The core alone is
  37.85 um2 per bit (mem.area_bit).
* How it scales (A2, A3).  The two drawn cores (9 x 2 and 9 x 8) give the cost of one more
  column of nine bits, 142.5 um2 (15.8 um2 per bit), and an intercept of 1585 um2.  Sixty-four
  taps as 9 x 64 cost 24.3 um2 per bit with the controller (18.6 without), against 15.0.  The
  extrapolation is kind to the array: beyond about 12 columns the 5.2 um slices no longer fit
  under the 2.16 um bit pitch and must be stacked two or three deep, and the read-wordline
  drivers (G3) and the reference (G6b, C_ref = k N_cols C_rbl) grow with the column count.
* The crossover (A4).  A column of nine bits costs more than nine latches (142.5 > 135 um2), so
  in this organisation the array never gets smaller than a latch per bit, at any size: the
  controller and the intercept (4940 um2) are never paid back.  A latch per bit also needs its
  row enables and data lines, which the 15.0 um2 leaves out; the comparison above is the brief's.
* What a memory designer would change (A5, A6).  DRAM wins by sharing one sense amplifier among
  many bits, and nine bits per latch is too few: the slice alone is 12.6 um2 per bit.  But this
  memory must hold every bit on its own output wire for the MDAC (the weight outputs w<9t+b>,
  held between refreshes, which feed the tap's weight selector), and those wires run up the
  column: three output tracks per metal layer on three layers fit nine rows in the 2.16 um
  pitch, so R rows per column need a pitch of (R/3) x 0.72 um.  The marginal area per bit
  a(R) = (R/3) p_t P_y + A_sl/R is least at R* = sqrt(3 A_sl/(p_t P_y)) = 16 rows (14.3 um2),
  5 % under the latch; with the fixed part (controller, intercept and the extra row drivers)
  the gain-cell array is smaller than a latch per bit only above about 7400 bits (16 rows per
  column) -- some 800 taps of nine bits.  Sixteen rows per read bitline is also what the gain
  cell's read analysis covers (gc.read_swing: 16 cells on the bitline).  For the 576 bits of
  the 64-tap release the latch per bit is the smaller store; the array's case is its refresh
  and read port sharing, not density, as long as every bit needs its own output wire.

## 7. Delay line

The line holds the last eight input samples for the eight MDACs (1 MS/s).  A 15 fF hold capacitor
switched onto a 0.74 pF MDAC array keeps 2 % of its voltage, so each held sample is buffered.

**Architecture (D0).**  (a) An unbuffered bank would need a 380 pF hold capacitor per slot to keep
the sharing under LSB/2 per use.  (b) A shift register of follower-buffered sample-and-holds passes
tap k through k native followers: tap 7 sees g^7 = 0.26 (not a common gain: every tap a different
one) and 1.5 V of level shifts, more than the supply.  (c) A rotating bank with fixed weights needs
a 9 x 8 crossbar between slots and MDACs: 72 switches of at most 56 kohm in the MDAC's path, their
select lines and the crossing of 8 tap lines over 9 slot lines.  (d) Chosen: a rotating bank whose
samples stay put while the weights rotate.  In period n slot n mod 8 tracks the input and holds
it; the MDAC on tap k applies w_((n-k) mod 8).  The rotation costs no analog area: the MDACs' weight
latches are needed anyway (a gain-cell read is not static) and are reloaded every period with eight
row reads (80 ns of the 1 us period at the 10 ns read time of gc.read_time).  Each slot is one
sampling switch, one hold capacitor, one native follower and its sink; 8 + 1 bias currents.

**Ports and timing** (the MDAC and the filter connect to these):

| port | dir | level / timing |
|---|---|---|
| vin | in | 0.35 .. 0.95 V (V_FS 0.6 V); sampled only while sin is high |
| sin | in | input-switch phase, 0 / V_boost: high while any slot samples, falling 3 ns after that slot's clock has fallen |
| s0..s7 | in | sampling phases, 0 / V_boost = 1.75 V (D5; the same charge-pumped level family as the gain cell's V_wwl_lo, within the 1.8 V oxide rating); slot k tracks 0 .. 300 ns of its period; the falling edge takes 20 ns and ends at 300 ns (the hold instant) |
| tap0..tap7 | out | the held sample of slot k: about 0.18 .. 0.87 V over corners (gain 0.82, offset -25 .. -230 mV), valid for the MDAC from 320 ns after slot k's hold until its next hold 8 periods later |
| ibias | in | 2 uA into the pin (the mirror's diode is in the block) |
| vdd, vss | | 1.2 V, 0 V |

Period of 1 us: phase s (one slot tracks) 0 .. 300 ns; 20 ns non-overlap; phase m (the MDACs'
bottom plates on the taps) 320 .. 580 ns; phase a (the amplifier's amplify phase, sec. 4) the rest.

**The MDAC load the benches assume** (the MDAC is built separately): per tap a summed array of
255 unit MIM capacitors of `oddtap size mdac`'s unit (2.645 fF), plus 10 % for its bottom plates and
routing, 0.742 pF, reached through 2 kohm (its switches together) in phase m and reset to the MDAC
reference V_ref = the tap at mid-range (tt, 27 C) otherwise: in the bench the kit's cap_mim_m3_1 with
MF = 255, an ideal capacitor for the 10 %, and ideal switches.

**Sizing.**  C_h,min = 14.4 fF from kT/C (D1); the switch's off-current (0.3 pA, its source junction:
held, its gate is 0.35 V or more below both terminals) needs only 3.7 fF (D2).  The MIM sits over the
slot's devices, so it fills the slot at no area: 2.02 x 4.69 um, 21 fF (D3).  The top of the range
needs the switch's gate at 1.75 V at fs/-40 C (D5: 145 ns of the 280 ns to track to LSB/8 through
the slot switch and the input switch in series).  The follower settles its MDAC load from V_ref
within phase m at 2 uA (D7: 253 ns of 260 ns by the conservative slew-then-exponential estimate; the
bench settles to 0.09 mV).  The follower and sink sizes come from slot matching (D12, below);
the sink stays saturated at the lowest tap (D6).

**Error budget of a held value** (LSB = 2.344 mV; limits in spec/table.tsv, dl.*):

| term | budget | hand | schematic (worst) | extracted (worst) |
|---|---|---|---|---|
| droop over the 7.3 us hold (D2) | LSB/4 = 0.586 mV | < 0.10 mV | 0.073 mV (fs/85) | 0.128 mV (fs/85) |
| tracking at the hold instant (D5) | LSB/8 | 7.6 tau in 145 ns | 0.0001 mV | 0.0001 mV |
| settling into the MDAC load (D7) | LSB/4 | 253 ns of 260 | 0.005 mV | 0.087 mV (ss/85) |
| kT/C (D1; noise analysis, switch on) | LSB/4 | 0.49 mV | 0.45 mV (sf/85) | 0.40 mV (ss/85) |
| slot-to-slot deviation after 8 periods | LSB/2 = 1.17 mV | - | 0.02 mV | 0.33 mV |
| crosstalk from a neighbour (D13) | 0.02 % | layout | 0.002 % | 0.016 % (fs/85) |
| slot gain sigma, Monte Carlo (D12) | 0.039 % | 0.025 % | 0.022 % (30 runs x 8 slots; 10 in the short form) | - |
| common gain, offset (D6, D9) | tolerated | 0.825..0.831 x 0.994 | 0.818..0.827 | 0.816..0.825 |
| common bow (D6b) | 2 LSB | 0.76 mV | 1.5 mV | 1.7 mV (fs/-40; 1.9 in the short form, one slot at mid-range) |

Injection (D9): the pedestal is 5 to 9 mV (fast-edge bound) and nearly the same in every slot: an
offset and a 0.6 % gain, common.  What is not common is its dependence on each switch's threshold:
with a 1 ns fall the Monte Carlo gave a slot gain sigma of 0.042 %, above the limit; with the
20 ns fall the channel charge leaves through the still-conducting switch and the input switch,
and the sigma is 0.022 % (0.016 % at 50 ns).  The sampling clocks' falling edge is therefore part of
the port specification.

Matching (D12): a slot's gain error scales every weight it meets, so its 3 sigma must stay within
the 0.30 LSB F4 leaves (0.118 %: sigma 0.039 %).  The follower's gain depends on its operating point
(body effect, output conductance), so threshold mismatch of the follower and of the sink moves it;
D12 takes each device's sensitivity from the characterization (a gate offset equals a threshold
shift) and the kit's mismatch formulas.  The smallest-area candidate within the limit (with a
1.2 margin for what the hand model leaves out) is a 2.52/0.9 follower (the 0.6 .. 0.9 um bin of the
native device matches five times better than the 0.5 um one) with a 2.52/1.5 sink.  The slot
offsets (sigma 5.2 mV, hand 6.1 mV) are signal-independent: with rotating weights they add a
pattern at k f_s/8 whose size the weights set (a DC offset when the weights are equal), and they
move no weight and no null.

The figures in the table are `oddtap run delayline` (full forms; docs/datasheets/delayline.md holds
that run's datasheet, CACE included); `make test` runs the short forms and holds the same rows.

Two layout effects the first drawing showed, and what the block does about them:

* Input feedthrough (D4).  A held sample couples to the input bus; if the input moved during the
  uses, every held sample would carry alpha x the present input and the output would gain
  alpha x sum(w) x x(n): 5 LSB on w_0 for the extracted 0.06 fF (alpha 0.25 %) with all weights at
  255.
  The slots therefore hang on an internal bus that the input switch connects to vin only while a
  slot samples (sin) and a pfet shunt holds at vdd otherwise; the coupling then acts once, at the
  hold instant, as a common gain.
* Crosstalk (D13).  With h on the MIM's bottom plate the met3 plates of neighbouring slots faced
  each other: 0.21 fF between them, 1.4 % of a neighbour's step (held value errors of 6 mV in the
  first extraction).  Now h is the top plate over a met3 vss plane that covers the slot, vss strips
  in li, met2 and met4 separate the slots, and a poly strip of the mirror's gate net runs between a
  follower's gate strap and the previous slot's gate ends: 0.004 fF, 0.016 % measured on the
  extracted line, within the 0.02 % (0.1 LSB per weight) of the row.

Current: 9 x 2 uA of bias plus 1.5 uA of MDAC charge (D8) = 19.5 uA by hand, 15.7 .. 18.0 uA in the
benches (the bias reference included); the row's limit is 24 uA (20 % over the hand figure).  The
200 uA row is the amplifier's.

Area (D11): one slot 3.32 x 7.72 um = 25.6 um2, the same drawn (the pitch equations are the layout's);
the line with its bias section (mirror diode, input switch, shunt) and the closing shields
31.5 x 7.72 um = 244 um2.  The MIM costs nothing: it is stacked over the devices.

Planted faults (`oddtap faults delayline`), each in slot 3 of a copy of the line: the switch-to-
follower-gate connection opened (LVS), the tap tied to vdd (LVS), a met1 bar 0.10 um from the vss
rail (DRC); and the sampling switch drawn 2x wide in every slot (grown to the left, so DRC stays
clean and every net connected): LVS must report the device size and nothing else (with one odd
slot netgen pairs the line's symmetric slots by property value before pin names and reports the
slots' pins swapped as well).

<!-- oddtap size delayline -->
```
delayline hand analysis
  a: unbuffered bank, C_h for sharing <= LSB/2 per use                      379.9 pF   (D0)
  b: follower shift register, gain of tap 7 (g^7) / level shift        0.261/1.55 -/V  (D0)
  c: 9 x 8 crossbar in the MDAC path, R_on of each of 72 switches           56.18 kohm (D0)
  d: rotating weights, weight reload time per period (8 reads)              80.00 ns   (D0)
  LSB at V_FS 0.6 V, 8 bits                                                 2.344 mV   (D1)
  C_h for kT/C <= LSB/4 at 85 C                                             14.40 fF   (D1)
  switch off-current into h, worst tt/85C                                  0.2941 pA   (D2)
  C_h for droop <= LSB/4 over the hold 7.28 us                              3.654 fF   (D2)
  C_h,min = max(D1, D2)                                                     14.40 fF   (D3)
  hold capacitor MIM W x L (fills the slot)                           2.020x4.690 um   (D3)
  hold capacitance C_h                                                      21.01 fF   (D3)
  hold node with the follower's gate C_tot                                  21.88 fF   (D3)
  kT/C noise of the held sample                                            0.4852 mV   (D1)
  sampling-clock high level V_boost (<= 1.8 V)                              1.750 V    (D5)
  slot + input switch R_on at vin 0.950 V, worst fs/-40C                    871.5 kohm (D5)
  input switch nfet_01v8_lvt W (k_in x the slot switch)                     1.680 um   (D5)
  tracking time to LSB/8 (7.62 tau; limit t_tr - t_fall 280 ns)             145.4 ns   (D5)
  MDAC load per tap C_L = 255 x 2.645 fF x (1 + 0.10)                      0.7419 pF   (D7)
  MDAC reference V_ref (tap at mid-range, tt 27 C)                         0.5313 V    (D7)
  follower sink current I_b                                                 2.000 uA   (D7)
  follower nfet_03v3_nvt W/L                                             2.52/0.9 um   (D12)
  sink nfet_01v8 W/L (worst V_dsat 0.118 V)                              2.52/1.5 um   (D6)
  settling into the MDAC load, worst fs/-40C (limit t_m 260 ns)             253.4 ns   (D7)
  tap range over corners (vin 0.350 .. 0.950 V)                      0.179..0.874 V    (D6)
  follower small-signal gain at vin lo / hi (worst)                   0.831/0.825 -    (D6)
  bow of the common transfer, worst fs/-40C                                0.7630 mV   (D6b)
  slot gain sigma from threshold mismatch, worst fs/-40C (limit 0.0390 %)      0.02467 %    (D12)
  injection pedestal at vin lo / hi (tt 27 C)                             8.9/5.0 mV   (D9)
  gain through the injection (common)                                      0.9935 -    (D9)
  supply current: bias (taps + 1) x I_b                                     18.00 uA   (D8)
  supply current: MDAC charge per period (average)                          1.478 uA   (D8)
  offset sigma of a slot (signal-independent pattern)                       6.142 mV   (D10)
  stage pitch x, y                                                      3.32x7.72 um   (D11)
  delay-stage area                                                          25.65 um2  (D11)
  line area (8 stages and the bias section)                                 243.6 um2  (D11)
```

## 8. Tap slice and the filter top (issue 11, layout)

**The slice** (blocks/tapslice): one MDAC (sec. 3), its nine weight bits as flops, its share of the
rotating weight ring and of the rotating tap bus.  Eight slices abut left to right at the MDAC's
width.

* Why flops in the slice.  The delay line is a rotating bank (sec. 7, D0 d): MDAC k applies
  w_((n-k) mod 8) in period n.  Each slice holds its nine bits (b0..b7, sign) in
  `sky130_fd_sc_hd__dfxtp_1` flops (the one kit-cell exception); D of slice k is Q of slice k-1, so
  the eight registers form a nine-bit, 8-stage pipeline, and one clock per sample period moves
  every weight one slice on.  The flops' Q drive the MDAC's bit inputs (its own inverters make the
  complements).  The pipeline is fed from the memory every period (sec. 8.1): slice 0's inputs
  take column `slot` of the memory's held outputs through the weight selector wsel, slice 7's
  outputs go nowhere (the ring is open), and the memory is the only store of the weights.
* T2, the register band.  Twelve met3 tracks (the nine ring nets, clk, p1, p2) at 0.65 um run over
  the flops; flop pins and MDAC pins reach them by met2 verticals.  The track band sets the band's
  height (T2), so a third row of flops costs no height and lets the placer keep every pin column
  clear of the others.
* T3, the delay line: split per slice or one strip.  A stage (3.32 x 7.72 um, D11) finds no free
  region of its height inside a slice, so a split costs a band of the MDAC's width per slice,
  335 um2, against 30 um2 per slice for the 8-stage strip (line area / 8).  The strip stays whole
  beside slice 0; its taps reach the slices on a rotating bus of eight met4 tracks inside the MDACs'
  channel (under the bottom dummy row, where the channel has no met4): in every slice track 0
  drops to the MDAC's vin and tracks 1..7 step down one place, so identical slices give slice k
  the tap that entered on track k.  The bus costs no area.  Its tracks pass over the channel's met2
  bit buses (the switched bottom plates); the taps are static while the charge moves (phase m), and
  the coupling is in the extracted netlist of the top.

<!-- oddtap size tapslice -->
```
tapslice hand analysis
  MDAC outline W_m x H_m                                              43.42x67.17 um   (T1)
  met3 tracks over the register (ring, clk, p1, p2)                         12.00 -    (T2)
  register rows in the band (two needed: 37.26 um per row)                  3.000 -    (T2)
  register band height h_band                                               9.450 um   (T2)
  delay line split per slice: band W_m x p_y per slice                      335.4 um2  (T3)
  delay line as one strip: line area / 8 per slice                          30.45 um2  (T3)
  delay line layout chosen (least area)                                     strip -    (T3)
  tap slice area W_m x (H_m + h_band)                                        3327 um2  (T4)
```

Drawn: the same figures (the layout uses the equations): 43.42 x 76.63 um = 3327 um2 (row
`slice.area`, limit the hand figure + 10 %); full DRC 0, LVS clean against the MDAC's netlist, the
kit's flop SPICE and the slice's own subckt.

**The filter top** (blocks/filter/top.tcl, toplayout.tcl).  Floor plan after the modular bar of the
CCD/MOS reference (Hewes et al., Fig. 10: analog and digital in separate bands of one bar): the
eight slices in one row; the left column holds the clock generator clkgen (mirrored: its level
shifters at the tile's edge, clkdig's outputs facing the slices) and the delay-line strip above
it (its taps through clkgen's empty corner and a channel into slice 0's tap bus; its sampling
clocks s<7:0>, sin from the level shifters up the tile's edge, 20..70 um each, inside the 100 um
of wire clkgen's E5 allowed for); the right column holds the charge amplifier (in its guard ring,
its pins on its left edge) at the slices' highest sum strap row, the memory's top cell gcarray
(core, refresh timer, sequencer) under it mirrored so that its core lies right of the
amplifier's width, and the weight selector wsel directly above the core's weight outputs
(sec. 8.1).  The amplifier (120 um wide) over the memory's controller (57 um) leaves a hole under
its left part: the memory's pins (ext_*, down to the bottom edge), the supply drops and wsel's
q/rclk bus use it.  Buses: q<8:0> on the nine met4 wrap tracks over the register band from the
right column to slice 0 (the ring opened at slice 7), rclk on the slices' clk track; clkgen's
rst az amp and slot<2:0> in a bottom channel over the rails (met3/met4) to the right column;
wsel's control pins through a planar met2/met4 channel above the memory's controller (no met3:
the amplifier's MIM capacitors lie within 1.34 um, capm.11).  Every column has its analog part
above and its digital part below (the slices' flops and tracks, the memory, clkgen, wsel face
the rails or the channel).  The top is the finished tile: the kit's fill (Magic's wafflefill
style, as `generate_fill.py`) and the kit's density check (`check_density.py`'s limits) are part
of its sign-off.

Area (`build/filter/top/area.txt`, drawn against hand; hand = the blocks' own hand areas):

| block | drawn um2 | hand um2 |
|---|---|---|
| 8 tap slices | 26733 | 26616 |
| delay line | 244 | 244 |
| charge amplifier | 3372 | 3146 |
| weight memory (gcarray: core, timer, sequencer) | 6080 | - |
| weight selector wsel (die; hand: its cells, W7) | 1366 | 583 |
| weight fan-out (memory pins -> wsel) | 539 | - |
| clock generator clkgen | 4789 | 4697 |
| hole under the amplifier (memory pins, q bus) | 4087 | - |
| rails, routing columns and channels, spaces | 8832 | - |
| total (633.3 x 88.5 um) | 56042 | 41365 (blocks) |

7005 um2 per tap.  The MDACs are 42 % of the tile (the slices 48 %).  Against the top with the bare core and two
reserved regions (43714 um2) the memory's controller added 1728 um2, clkgen 4450 um2, wsel and
its fan-out 1900 um2, and the floor plan's hole 4087 um2: the right column cannot stack the
amplifier (120 x 28 um), the memory (112 x 54 um) and wsel over the memory's core within the bar's
height, so wsel sits beside the amplifier and the memory shifts right by the amplifier's overhang.
The bar's height is set by the right column (the amplifier at the highest strap row), 10 um
taller than the slices.  Density of the finished tile with the kit's fill (the kit's limits):
FOM 38 %, li 43 %, met1 37 % (the vss rail is met1 for it), met2 40 %, met3 38 %, met4 40 %, met5
53 %.  Sign-off: Magic drc(full) 0 on the tile, hierarchical and flattened; LVS clean against the
composed netlist (every own cell at transistor level, the memory's sequencer, clkdig and wsel as
gate netlists on the kit's cell SPICE); KLayout's sky130A_mr deck as the second opinion: 0 items.
It found 5 while the sequencer gcseq and clkgen's clkdig had the platform's checkerboard of well
taps (4 in gcseq, nsdm.2/psdm.2 in the flattened memory, 1 in clkdig, psdm.1), each where a
logic cell sat across a row's rail from a tap: a cell abutting the tap on its left (dfrtp_1,
nand3_1) and an inv_1 over the tap in the next row.  The kit's cells placed so are clean (the
same placements assembled from the kit's own GDS: 0 items); the slivers are Magic's, which writes
a kit cell's implants and hvtp from its devices (sky130A.tech: diffusion grown 0.125 um, bridged
at 0.38 um, the tap's mask hints), in the placement's parent (hierarchical) or for the whole
cell (flattened, as the top places the memory).  The fix is in the flow inputs: taps in columns
(a tap in every row every 14 um, lib/orfs `tap_columns`: a tap meets only a tap across a rail)
for gcseq and clkdig, and the sequencer at 68 % utilization (at 70 % with columns two dfrtp_1
sat across a VPWR rail where Magic's flattened hvtp left a 0.375 um gap, hvtp.2); gcseq's die
35.2 -> 35.7 um, clkdig's unchanged, the gate netlists unchanged.  Both blocks' own sign-off now
holds KLayout at 0 (gcarray: gcarray_core, gcarray and the flattened gcarray_flat the top places;
clkgen: the slice, the column, clkgen).  wsel had the same kind of item (a tap cell and a mux2
0.365 um apart in nsdm) and is clean since its flow pads every cell by one site.  Magic's
flattened form of kit cells stays a risk for any new placement (in random neighbourhoods it also
gave hvtp and psdm items away from taps); the block checks catch it.

### 8.1 The weight path: memory -> wsel -> the slices' pipeline (W1..W10)

`blocks/filter/wsel/wsel.tcl` (equations W1..W10 in its header).  Memory column t holds tap weight
t: w<9t+b> = bit b of tap t (blocks/gcarray/INTERFACE.md), held full-CMOS dynamic outputs rewritten
by every refresh of row b.  Every sample period clkgen's slot<2:0> changes at tick 0 and wsel puts
column `slot` on slice 0's nine inputs, q[b] = w[9 slot + b]; the slices shift on the rising edge
of rclk, clkgen's az buffered in wsel (tick 1, 20 ns into the period).  In period m slice 0 then
holds column m mod 8 and slice k column (m - k) mod 8, the weight of age (m - k) mod 8: what the
rotating bank needs (D0).  Each weight is fetched afresh from the memory every 8 periods, so an
external write takes effect within 8 periods and the refresh timer keeps the memory, which is
the working store, not a backup.  Timing: the bits must be stable from 300 ns (20 ns before p1);
slot changed at 0 ns, the selector has settled by W5's figure, rclk's edge (W4) comes at 20 ns,
and the MDAC's sample instant (p2 falling) was 40 ns earlier: nothing moves near it.

* W1, the selector: per bit an 8:1 multiplexer, two `mux4_2` and one `mux2_1` (the smallest kit
  cells for it), instanced in the RTL.  The flow's own mapping of the same function (a one-hot
  decode into nand gates, its selects buffered) took 887 um2 against these 507 um2.
* W2..W4, the shift clock: rclk drives the 72 flops' clock pins (Liberty 1.79 fF each) and the
  slices' met3 clk track plus the line from wsel (537 um at 0.255 fF/um, the kit's extraction
  figures for a 0.3 um track between neighbours 0.35 um away).  A pair of kit clock inverters
  (inverters: the flow's buffer removal keeps them), each the smallest whose stage effort stays
  within 8 (two fan-out-4 edges of the kit inverter clkgen characterizes at 1.2 V): clkinv_2 ->
  clkinv_16; az -> rclk 2.4 ns at the slowest corner.
* W5, the selects: each slot bit comes across the bar from clkgen (a flop's Q) and sees one
  clkinv_1 at wsel; a second inverter sized as W3 drives its 9 or 18 select pins.  Slot change to
  settled q: 12 ns at the slowest corner, inside the 20 ns tick before rclk rises.
* W6, the load on a memory output: one mux4 data pin, a gate (1.74..1.80 fF, Liberty; every kit
  pin a weight reaches is checked to be a gate only, `::wsel::wload`: no charge sharing with a
  source or drain) plus the fan-out wire from the memory's pin (12 um): 4.9 fF.  INTERFACE.md's
  C_out,min (about 5 fF) is the least capacitance a held output needs for < 0.2 V droop in one
  refresh period: this load adds to the output's own node (the pass gate's leakage divides by more
  capacitance, so the droop of mem.wout_droop can only shrink) and the write through the pass gate
  charges 4.9 fF more in a 10 ns pulse, a few tens of ps.  The gate's own leakage (thin oxide at
  1.2 V) is far below the pass gate's junction leakage.
* W7..W10, the area of the weight path against the alternatives (kit LEF areas):

<!-- wsel hand analysis: ::wsel::report (blocks/filter/wsel/wsel.tcl) -->
```
wsel hand analysis
  selector cells: n_b (2 A_mux4 + A_mux2), mux4_2 22.52, mux2_1 11.26 um2        506.7 um2  (W1)
  met3 track capacitance c'_m3 (0.3 um, neighbours 0.35 um away)            254.8 aF/um (W2)
  rclk load: 72 flop clocks 129 fF + track 537 um                           266.1 fF   (W2)
  rclk driver: clkinv_2 -> clkinv_16 (f_1 7.3, f_2 7.0 <= 8.0)              16.00 -    (W3)
  az -> rclk delay at the slowest corner (t_FO4 0.72 ns)                    2.356 ns   (W4)
  select pairs (S0, S1, S): clkinv_1->clkinv_8 (98 fF), clkinv_1->clkinv_4 (57 fF), clkinv_1->clkinv_2 (31 fF)        3.000 -    (W5)
  slot line 118 fF; slot change -> q settled                                12.33 ns   (W5)
    against one tick (slot changes at tick 0, rclk rises at tick 1)         20.00 ns   (W5)
  load on a weight output: selector pin 1.80 fF + fan-out wire              4.860 fF   (W6)
    INTERFACE.md C_out,min (the droop needs at least this much)             5.000 fF   (W6)
  wsel cells (selector + inverter pairs)                                    583.1 um2  (W7)
  chosen path: wsel + 72 flops                                               2024 um2  (W7)
    per weight bit                                                          28.12 um2  (W7)
  (a) closed ring loaded once (memory redundant): 72 flops + 9 mux2          1543 um2  (W8)
  (b) latch per bit + rotator + row enables                                  1408 um2  (W9)
    (b) 9 row reads 153 ns, sequencer's worst wait                          429.0 ns   (W9)
    (b) against the read window                                             300.0 ns   (W9)
  (c) memory straight to the MDACs: 8 selectors, no flops                    4054 um2  (W10)
  a latch per bit alone (dlxtp_1)                                           15.01 um2  (W10)
```

  The chosen path costs 28.1 um2 per weight bit (wsel's cells and the 72 flops), against 15.0 um2
  for a latch per bit (`dlxtp_1`) alone, as issue 8 asks.  (a) The closed ring loaded once is
  smaller (1543 um2, 21.4 um2 per bit) but makes the memory a mere backup (the reviewer's
  objection): the flops are then the store and the memory's 6000 um2 buy nothing.  (b) A latch per
  bit loaded by row reads (1408 um2) needs a read of every row in every period: 9 x 17 ns = 153 ns
  fits the 300 ns window, but an external request or a refresh cycle in progress delays a read by
  up to the sequencer's worst wait, (2 S + 6) T_c = 429 ns > 300 ns, so it needs a different
  sequencer (reads with priority) and a rotator on the read word; not built.  (c) The memory's
  outputs straight to the MDACs need an 8:1 selection per bit per MDAC (4054 um2, 8 x the
  selector): the rotating weights forbid a fixed wiring.  The chosen path is the smallest in
  which the memory is the store.
* Drawn (ORFS, `::wsel::flow_run`, views committed in blocks/filter/wsel/views): 47.84 x 28.56 um
  = 1366 um2 die, 583 um2 of cells (the hand W7 figure exactly: the RTL instances the cells),
  43 % utilization: the die is set by its pin plan (86 pins on its bottom edge, the weights in
  the order and on the layers of the memory's pins) and one site of padding around every cell
  (without it the kit's implant layers of a tap cell and its neighbour came 0.365 um apart,
  nsdm.1 in KLayout's deck).  Magic drc(full) 0 and KLayout 0 on wsel, LVS (extracted, flattened,
  every transistor of its kit cells against the gate netlist on the kit's cell SPICE) clean;
  Icarus vectors on the RTL and on the gate netlist with the kit's models: every slot, 40
  random weight sets, rclk = az.

## 9. Table revisions (this milestone, once)

| row | brief | project | reason |
|---|---|---|---|
| gc.fault_wide_write | fail (retention) | caught (LVS device size) | sec. 2.7: the equation t_ret(4W) >= 0.62 t_ret(W) with t_ret(W) >= 2.8 x 20 us forbids a retention failure at any design that passes Monte Carlo |
| gc.retention, read_swing, read_time, area, mc_fail and the rest | - | = brief | confirmed by sec. 2 to 8 |

Issue 9 (delay line, sec. 7) adds dl.held_err (1.17 mV), dl.droop (0.586 mV), dl.track_err
(0.293 mV), dl.settle_err (0.586 mV), dl.ktc (0.586 mV), dl.xtalk (0.02 %), dl.inl (4.69 mV),
dl.supply_current (24 uA), dl.mc_gain_sigma (0.039 %), dl.stage_area (26 um2) and, for information,
dl.gain, dl.offset, dl.mc_offset, dl.line_area.

Rows the project adds, each with its limit from the sections above: gc.write_time (5 ns),
gc.sn0_level (0.9 V), gc.oxide_stress (1.8 V), mem.refresh_period (20 us), tap.null_depth
(40 dB), mdac.unit_sigma (1.0 %), mdac.ktc_noise (0.25 LSB), amp.settle_err (0.195 %),
amp.dc_gain (50 dB).

Issue 7 (all five corners): the gc.* rows held over temperature are held at tt, ss, ff, fs and sf
(a tightening; limits unchanged); gc.mc_fail at ff (as fixed) and fs (the worst by E13); new rows
gc.fail_prob (<= 1.39e-5, Y1), gc.refresh_yield (>= 20 us, the timer's limit), gc.num_tol
(<= 2 %), and for information gc.refresh_yield576 and gc.retention_125 (sec. 2.9, 2.10, 2.8).

## 10. Clock and phase generation (issue 11; blocks/clkgen, E1..E11)

The filter's blocks took their phases from ideal bench sources.  `clkgen` makes all of them from
one clock input.  Equations E1..E11 are in `blocks/clkgen/size.tcl`; device numbers from one
characterization deck per corner and temperature (the kit's `inv_1` in fan-out 4, the level
shifter's pair, the long nfet's I(V) per candidate length, a MOS capacitor, the delay line's slot
switch against its gate level).

### 10.1 What the blocks ask (the interface tables) and the timing table

| block, port | what its table asks | source |
|---|---|---|
| delay line s0..s7 | 0 / V_boost = 1.75 V (<= 1.8 V oxide); slot k tracks, then a falling edge of 20 ns; the slot holds at the end of the fall; tracking to LSB/8 needs 145.4 ns (D5); the fall >= 20 ns was assumed by the injection analysis and its Monte Carlo (D9) | sec. 7 ports, D5, D9 |
| delay line sin | 0 / V_boost, high while any slot samples, falling >= 3 ns after that slot's clock has fallen | sec. 7 ports |
| delay line phase m | the MDACs on the taps 320 .. 580 ns: the follower settles its MDAC load in 253.4 ns (D7) | sec. 7 |
| MDAC p1, p2 | non-overlapping, 0 / 1.2 V, 1 ns edges, each drives two native gates 3.7 x 0.5 um per tap; bits stable from 20 ns before p1 rises until p2 falls | sec. 3.1 |
| MDAC / amplifier | the amplifier releases its clamp no later than p1 falls (reference instant) and is in its amplify phase when p2 falls (sample instant) | sec. 3.1 |
| charge amplifier rst, az, amp | reset phase (rst falling 5 ns before az), amplify phase; az and amp non-overlapping by 10 ns; the amplifier settles up to 1.7 MS/s at its worst point (an amplify phase of 288 ns) | sec. 4 |
| weight memory | one row (bit plane b of the eight taps) per read cycle; a cycle takes >= 17 ns by the periphery's minimum steps (0.5 + 0.2 + 3 + 1 + 10 + 1 + 0.5 ns, write-back included); 9 rows (8 magnitude bits and the sign); the rotating bank needs the MDAC weights reloaded every period (delay line D0: w_((n-k) mod 8) on tap k in period n) | blocks/gcarray/INTERFACE.md, sec. 7 D0 |

Two tables disagreed and the generator takes one reading, stated here: the MDAC's bench used
p1 = 0.01 .. 0.48 T, the delay line's phase m is 320 .. 580 ns.  p1 is the delay line's phase m
(320 .. 580 ns: the taps are valid from 320 ns and need 253 ns to settle into the MDAC load),
p2 follows 20 ns later (600 .. 980 ns, 380 ns: the MDAC settles in 117 ns, M11).  The amplifier's
amplify phase holds from p2's rise until 20 ns after p2 falls, its reset phase runs from 20 ns
after that until 20 ns (az) and 40 ns (rst) before p1 falls.  The slot clock's fall starts at
240 ns (tracking 240 ns against the 145.4 ns D5 needs) so that its slowest corner has fallen
before sin falls at 320 ns.

Timing table (one sample period T = 1 us, ticks of 20 ns; windows high for a <= tick < b):

<!-- timing table: the end of `oddtap size clkgen` -->
| output | ticks | ns | level | load (bench) | for |
|---|---|---|---|---|---|
| s<k> | 0 .. 12, k = period mod 8 | 0 .. 240, then the fall (E6) | 0 / vboost | 11 fF | delay line slot k |
| sin | 0 .. 16 | 0 .. 320 (+ the fall) | 0 / vboost | 11 fF | delay line input switch |
| p1 | 16 .. 29 | 320 .. 580 | 0 / 1.2 V | 0.25 pF | MDAC p1 (= phase m) |
| p2 | 30 .. 49 | 600 .. 980 | 0 / 1.2 V | 0.25 pF | MDAC p2 |
| amp | 30 .. 50 | 600 .. 1000 | 0 / 1.2 V | 0.25 pF | amplifier, amplify phase |
| az | 1 .. 28 | 20 .. 560 | 0 / 1.2 V | 0.25 pF | amplifier S1 (reset phase) |
| rst | 1 .. 27 | 20 .. 540 | 0 / 1.2 V | 0.25 pF | amplifier S2 (C_f reset) |
| wld | 49 .. 14 | 980 .. 280 | 0 / 1.2 V | - | weight reload window |
| slot<2:0> | changes at tick 0 | - | 0 / 1.2 V | - | the slot number (the rotation) |

**The weight reload.**  What this section planned (below) was not built: the top feeds the
slices' flops from the memory's held outputs through the weight selector wsel instead (sec. 8.1:
no row reads, slot<2:0> selects the memory column, rclk = az buffered), so clkgen's `wld` output
is left open in the filter top.  The plan as first written: the bits must be stable from 280 ns (20 ns before p1, with
a tick to spare) through p2's fall at 980 ns, so the rows are read in the 300 ns window `wld`
(980 .. 280 ns): 9 rows, 33 ns each, against the >= 17 ns a row cycle takes.  The delay line's D0
counted 8 reads of 10 ns (80 ns); with the sign row and the write-back of INTERFACE.md's cycle it
is 9 x 17 ns = 153 ns, which still fits.  A read is a refresh of its row, so while the filter runs
every row is refreshed every period and the refresh timer only matters when the filter stops.
The MDACs' weight latches and the rotation (row b's eight bits to tap k's latch from column
(n - k) mod 8, i.e. each row's 8-bit word rotated by the slot number) are the tap slice's and the
sequencer's part: clkgen gives them `wld` and `slot<2:0>`.  Note that the array's outputs
`w<9t+b>` (INTERFACE.md) are static per column (tap), so with rotating weights a tap's MDAC cannot
take them directly: it needs the row-read path and latches (or a 8:1 selection per bit).

### 10.2 The clock (E1, E2) and the non-overlap (E3)

E1: the tick is the largest time that divides every edge of the table: 20 ns, so the clock input is
**50 MHz** (N = 50 ticks per period).  Every gap the tables ask (20 ns, >= 10 ns, >= 5 ns, >= 3 ns)
is one tick or more, so every gap is set by the clock, not by an analog delay that moves with the
corner.  A slower clock (25 MHz) would put p1 on 320 .. 560 ns, 240 ns, less than the delay line's
253 ns (D7); a faster one buys nothing.  E2: a 6-bit tick counter, a 3-bit slot counter, every
output a flop loaded from the counter's next state (15 outputs): 24 flops.  Because every phase
leaves a flop on the same clock edge, two phases one tick apart are apart by the tick minus the
difference of their output paths' delays (E3, the sized "non-overlap delay" of this design is the
tick itself: T_tick - (t_d,max - t_d,min) = 16.6 ns by hand with clk->Q + buffer = 6 inverter
delays, 0.16 .. 0.72 ns per FO4 inverter over the corners).  The 1.2 V phases are driven by a kit
clock inverter (clkinv_8, the flop holds the complement) for the 1 ns edges into 0.25 pF
(8 MDACs x 2 native gates 3.7 x 0.5 um and the wiring).

**Digital part: kit cells, by area.**  The logic is 24 flops and ~95 gates.  The kit's `dfxtp_1`
is 7.36 x 2.72 = 20 um2; a static flop of our own drawn by the project's leaf router
(lib/magic/pr.tcl: one device per tile, 0.46 um grid, no shared diffusion) takes ~24 tiles of about
1 x 3.7 um, ~90 um2.  So the digital part is sky130_fd_sc_hd cells instanced by reference, placed
and routed by ORFS from the RTL that `blocks/clkgen/rtl.tcl` writes from the phase table (routed
DEF and gate netlist committed in blocks/clkgen/views/ with the RTL's hash; the layout verb fails
when they no longer belong to today's RTL).  The kit has no Liberty at 1.2 V: the 1.2 V timing is
the cells' own SPICE at the corners (bench B below).

### 10.3 Level shifters and the slow fall (E4..E7)

Each sampling output (s0..s7, sin) is a slice of our own transistors: a cross-coupled level
shifter on vboost (MN1, MN2 `nfet_01v8_lvt` driven by the flop's Q and its inverter, MP1, MP2
`pfet_01v8`) and an output inverter whose pull-up MPO is a `pfet_01v8` and whose pull-down MO is a
long `nfet_01v8` (gate at V_boost) into a MOS capacitor MC (`nfet_01v8`, gate on the output).
E4: the nfet must overpower the pfet at the worst corner (fs/85 C, I'_P/I'_N = 0.97) by k_c = 3:
W_N = 1.23 um, drawn as two 0.76 um fingers.  E5..E6: the fall 90 -> 10 % is
t_f = C_L integral dV/I_MO(V); the falls at the fastest corner must stay >= 20 ns (D9) with a
margin k_f; for each candidate length of MO the MOS capacitor that gives it (as long as MO: the two
rows of the slice have the same length) and the pair's area; the least area is L_MO = 12 um with
W_MC = 0.89 um (83 fF; C_L = 104 fF with the 11 fF of the delay line's switch gate and wire).
k_f was 1.1 first: the extracted fall at ff/-40 C came out 19.4 ns; then 1.25: the schematic gave
20.3 ns and 19.7 ns at vboost 1.80 V; the equation overestimates the fall at ff/-40 C by 20 %
(C'_ox at tt/27 C from a 2 x 3 um device), so k_f = 1.35.  E7: the fall starts at tick 12 (240 ns)
and must end (10 %) >= 3 ns before sin falls (tick 16): 10.9 ns left at the slowest corner by hand.

### 10.4 V_boost: a supply pin, not a pump (E8, E9)

E8: per period one s<k> and sin rise and fall: I_b = f_s 2 (C_L + C_int) V_b + the level
shifters' contention (taken at its peak for the whole delay, an upper bound): 625 nA.
**Pin or pump, by area.**  A charge pump that holds V_boost within the tolerance below needs a
reservoir that takes one edge's charge (C_L V_b = 0.18 pC) with < 10 mV ripple: 18 pF, 9000 um2 of
MIM (twice the block), and a regulator: a doubler from 1.2 V gives 2.4 V, above the 1.8 V oxide
rating, so a reference and a comparator besides.  A bootstrapped driver per output (a boost
capacitor per slice, C_b >= C_L) costs ~9 x 50 um2 of MIM, but its level is V_DD (1 + C_b/(C_b +
C_L)) less the switches' drops: it moves with VDD, the corner and the load, and cannot hold the
-15 mV below.  So V_boost is the stated supply pin `vboost`: 1.75 V, 625 nA average by hand (0.47 to
0.59 uA measured), peak the charge of one C_L in the rise (~0.1 mA for ~2 ns).

E9, the tolerance: upward 1.80 V (the 01v8 oxide rating: +50 mV).  Downward the delay line sets it:
at the top of the input range (0.95 V) and fs/-40 C its slot switch tracks in weak inversion (its
conductance changes 4.7x per 50 mV of gate level: 1.22 uS at 1.75 V), and D5's 145.4 ns of
tracking fit into the 240 ns the timing table leaves only while the conductance stays >= 145.4/240
of its 1.75 V value: V_boost >= 1.735 V.  **The pin's tolerance is therefore 1.75 V -15 mV / +50 mV**
(a tight figure for an external source; the datasheet states it).  Both ends are simulated (the
path bench at 1.735 V, ss/85 C and at 1.80 V, ff/-40 C: the fall and nov_s still meet their rows).
A designer who wants a looser pin should move the nominal level to 1.77 V (+-30 mV) or start the
sampling clock's fall later, which the delay line's tables allow (D5 then sees a longer track).

### 10.5 Benches and what they measure

A transistor-level run of the whole top (118 kit cells, the nine slices) costs about 7 s of ngspice
per clock cycle, 6 minutes per sample period: too slow for 15 points.  So:

* **Bench A (paths)**: the kit cells of the output paths as the gate netlist instances them (the
  `dfxtp_1` and the `clkinv_8` of a 1.2 V phase; the `dfxtp_1` and the `inv_1` of a sampling
  output), driven by ideal D patterns on the 50 MHz clock, with the whole level-shifter column
  (schematic, or extracted for `--source pex`), slot 0 and sin toggling and seven slices idle.  Each
  edge's delay from its clock edge; each row is the tick of the edge (the phase table, proved tick by
  tick on the gate netlist by Icarus, ten periods) plus the delay.
* **Bench B (whole top)**: the top's netlist (schematic, or the extracted flat top) from reset for 4
  (CI) or 8 clock cycles: the first edge after reset is the counter's wrap 49 -> 0 and the slot
  increment into the s decode, the longest logic path; the run must reach tick 3 with s0, sin and
  az high, p1, s1 and slot0 low (row clk.run) at every corner, and gives the logic's vdd current.

### 10.6 Hand against simulation and the limits

Full form (`oddtap run clkgen`: bench A at the five corners x -40/27/85 C on the schematic and at
tt/27, ss/85, ff/-40 on the extracted column; bench B 8 cycles at the 15 points on the schematic and
the three on the extracted flat top); the short form of `make test` holds the same rows at tt/27,
ss/85, ff/-40, sf/-40 (bench B: tt/27, ss/85, ff/-40; extracted: the three, bench B at tt/27).

| row | hand | schematic: least .. most (corner/T) | extracted | op limit | unit |
|---|---|---|---|---|---|
| clk.nov | >=16.6 (E3) | 16.88 (ss/-40) .. 19.17 (ff/85) | 18.38 (ss/85) .. 18.93 (ff/-40) | >= 10 | ns |
| clk.order | 20 (ticks) | 20 (ff/-40) .. 20 (tt/85) | 20 (ff/-40) .. 20 (tt/27) | >= 5 | ns |
| clk.nov_s | 10.9 (E7) | 20.53 (ss/85) .. 53.2 (ff/-40) | 16.79 (ss/85) .. 51.48 (ff/-40) | >= 3 | ns |
| clk.s_fall | 27.1..59.9 (E6) | 21.57 (ff/-40) .. 48.94 (ss/85) | 22.97 (ff/-40) .. 52.15 (ss/85) | >= 20 | ns |
| clk.s_track | 240 - t_LS | 243.3 (sf/-40) .. 249 (ss/85) | 243.9 (ff/-40) .. 249.5 (ss/85) | >= 145.4 | ns |
| clk.p1_width | 260 | 260.3 (ff/-40) .. 260.9 (ss/-40) | 260.3 (ff/-40) .. 260.6 (ss/85) | >= 253.4 | ns |
| clk.amp_width | 400 | 400.3 (ff/-40) .. 400.9 (ss/-40) | 400.3 (ff/-40) .. 400.6 (ss/85) | >= 288 | ns |
| clk.edge | - | 0.645 (ff/85) .. 4.802 (sf/-40) | 1.084 (tt/27) .. 1.152 (ff/-40) | <= 5 | ns |
| clk.vb_high | 1.75 | 1.75 (ff/-40) .. 1.75 (tt/85) | 1.75 (ff/-40) .. 1.75 (tt/27) | >= 1.74 | V |
| clk.s_low | 0 | 0.0002217 (sf/-40) .. 3.267 (ff/85) | 1.492 (ss/85) .. 2.194 (ff/-40) | <= 10 | mV |
| clk.ib | 625 (E8) | 427.9 (ss/85) .. 590.9 (ff/85) | 473.8 (ss/85) .. 576 (ff/-40) | <= 625 | nA |
| clk.idd | 23.6 (E10) | 10.18 (tt/-40) .. 11.01 (ff/85) | 24.8 (ff/-40) .. 25.8 (ss/85) | <= 31 | uA |
| clk.run | pass | pass (15 points) | pass (3 points) | == pass | - |
| clk.area | 4697 (E11) | 4702 (-/-) .. 4702 (-/-) | - | <= 5170 | um2 |

At the pin's tolerance (bench A): vboost 1.735 V at ss/85 C: fall 49.4 ns, nov_s 20.0 ns; 1.80 V at
ff/-40 C: fall 20.9 ns (limit 20), nov_s 54.1 ns.

Where hand and simulation part: E6 puts the fastest fall at 27.1 ns, the schematic gives 21.6 ns
(ff/-40 C; C'_ox and the MOS capacitor's depletion below its threshold make the load smaller than
E5 says at the end of the fall): k_f = 1.35 covers it with 8 % to spare, and 4 % at vboost 1.80 V.
E7 is conservative (10.9 ns against 20.5 ns: the hand takes the slowest fall and the longest
delays together).  E10 counts the flops' clock energy from the 1.8 V Liberty (extracted cells):
the schematic, whose kit cell SPICE has no wiring, draws 10 to 11 uA, the extracted top 24.8 to
25.8 uA against 23.6 uA by hand.  The slowest 1.2 V edge is p1's fall at sf/-40 C, 4.8 ns against
the 5 ns of clk.edge (the clkinv_8 into 0.25 pF with the slow nfet cold); a clkinv_16 would halve it.

<!-- oddtap size clkgen -->
```
clkgen hand analysis
  tick T_tick (largest divisor of the table's edges)                        20.00 ns   (E1)
  clock input f_clk, ticks per period N                               50.0 MHz/50 -    (E1)
  counter bits / flops (counter, slot, outputs)                              6/24 -    (E2)
  inverter delay (kit inv_1, FO4) min..max over corners                  159..721 ps   (E3)
  output path delay clk->Q + buffer, max (6 t_inv)                          4.324 ns   (E3)
  non-overlap of phases one tick apart, worst (T_tick - skew)               16.63 ns   (E3)
  level shifter I'_P/I'_N worst (fs/85)                                    0.9707 -    (E4)
  level shifter nfet W (k_c 3.0, pfet 0.42/0.15)                            1.230 um   (E4)
  level shifter delay, worst                                               0.3208 ns   (E4)
  fall device and MOS capacitor by least area (35.8 um2 each slice)  L_MO 12, W_MC 0.89 um   (E6,E11)
  MOS capacitor C_MC (0.89 x 12 um, C'_ox 7.78 fF/um2)                      83.07 fF   (E5)
  load of a sampling output C_L (C_ext 11.0 fF)                             103.5 fF   (E5)
  fall device nfet_01v8 W/L                                               0.42/12 um   (E6)
  fall time 90-10 % (k_f 1.35): tt 27 C / fastest (ff/-40) / slowest (ss/85) 42.2/27.1/59.9 ns   (E6)
  end of the fall before sin falls (limit 3.0 ns)                           10.92 ns   (E7)
  vboost current (charge 383.2 nA, crowbar 241.6 nA)                        624.8 nA   (E8)
  vboost lowest level (switch conductance at vin 0.95 V, fs -40 C)          1.735 V    (E9)
  vboost tolerance (+: 1.8 V oxide rating)                                  15.00 mV   (E9)
  vdd current estimate (C_ff 14.3 fF per flop)                              23.60 uA   (E10)
  area: clkdig 43.6 um square (cells 1071 um2), channel 11.8 um, slice 20.24 x 6.90 um         4697 um2  (E11)
timing table (T = 1000 ns, N = 50 ticks of 20 ns)
  output ticks      ns             level      for
  s      0..12      0..240         0/V_boost  delay line s<k>, slot k = period mod 8; slow fall (E6)
  sin    0..16      0..320         0/V_boost  delay line input switch
  p1     16..29     320..580       0/VDD      MDAC p1 (plates on the taps)
  p2     30..49     600..980       0/VDD      MDAC p2 (transfer)
  amp    30..0      600..1000      0/VDD      charge amplifier amplify phase
  az     1..28      20..560        0/VDD      charge amplifier reset phase (S1)
  rst    1..27      20..540        0/VDD      charge amplifier reset of C_f (S2)
  wld    49..14     980..280       0/VDD      weight reload window (row reads)
```

### 10.7 Layout, sign-off, faults

`blocks/clkgen/layout.tcl`: the slice is placed and routed by the project's leaf router from the
sizes (three device rows: MN1, MN2 and MO; MP1, MP2 and MPO in the vboost n-well; MC), 20.24 x 6.90
um; nine slices stack into the column (their vss and vboost rails join by abutment); the top puts
clkdig (the ORFS DEF on kit cells) at the left, a channel of 18 tracks (met3 from clkdig's pins, met2
along the track, met1 into the slices) and the column at the right; the slices' ground joins
clkdig's VSS stripe through a met3 bar below the die (the p-substrate is one net: a separate
level-shifter ground would need a deep n-well).  Drawn 75.72 x 62.10 um = 4703 um2 against E11's
4697 um2 (clkdig 43.69 um square, 1071 um2 of cells at the flow's 65 %; the channel 11.8 um; the
column 20.24 x 62.10 um).  The column is 18 um taller than clkdig and the channel is 11.8 um wide:
pins of clkdig placed at the slices' inputs would remove the channel (~730 um2) and a column of two
slices per row would square the block; neither is done.

Full Magic DRC (drc(full)) 0 on the slice, the column and the flattened top (kit cells included);
KLayout's deck 0 on the slice, the column and the top (t_78 holds it; with the platform's
checkerboard of well taps the top had a psdm.1 edge pair inside clkdig, Magic's implants around a
tap with a nand3_1 beside it and an inv_1 over it, sec. 8; clkdig's taps now stand in columns).  LVS (netgen, pins and
sizes) clean: the slice and the column against the xschem netlist, the flattened top (1302
transistors: every kit cell's transistors against the kit's cell SPICE, and the slices) against the
top netlist (the ORFS gate netlist with the kit SPICE, and the column).  Planted faults, each in
slice 4 of a copy of the column: out cut from its pin (LVS), out tied to vss (LVS), a met2 bar
0.10 um from the in pin (DRC); and the fall device drawn at half its length in every slice (on
the sized slice's grid, so DRC stays clean and every net connected): LVS must report the device
size and nothing else (with one odd slice netgen pairs the column's symmetric slices by property
value before pin names and reports two slices' pins swapped as well) — each caught.

Views: LEF of the top from the layout; a behavioural Verilog model (the phase table's RTL under the
top's ports); Icarus runs the table's vectors (ten periods, every output at every tick, the 1-of-8
sequence) on the model and on the ORFS gate netlist with the kit's cell models: both pass.

New rows (issue 11), each limit from this section: clk.nov (10 ns), clk.order (5 ns), clk.nov_s
(3 ns), clk.s_fall (20 ns), clk.s_track (145.4 ns), clk.p1_width (253.4 ns), clk.amp_width
(288 ns), clk.edge (5 ns), clk.vb_high (1.74 V), clk.s_low (10 mV), clk.ib (625 nA), clk.idd
(31 uA), clk.run (pass), clk.area (5170 um2).
