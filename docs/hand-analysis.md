# Hand analysis (milestone 1: the specification table fixed)

Every size the tool picks comes from the equations below, which live in `blocks/BLOCK/size.tcl`
with the same numbers (E1.., M1.., A1.., F1.., R1.., D1.., T1..).  The fenced blocks after an
HTML comment naming `oddtap size` and a block are that command's own output, pasted here; `make test` re-runs
`oddtap size` for each and fails if the text differs, so this page and the tool cannot drift.

## 1. Sources of the numbers

All benches and all hand figures use one model library, `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`
(sections `tt`, `ss`, `ff`; `ff_mm` etc. for mismatch):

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

Cell: write device MW `pfet_01v8_hvt` (drain = storage node sn, gate = WWL, source = WBL,
body = n-well at VDD); read device MR `nfet_01v8_lvt` (gate = sn, drain = RBL, source = RWL).
Hold: WWL = VDD, RWL = VDD, RBL precharged to VDD.  Write: WWL to V_wwl_lo < 0 (a PMOS passes
a 0 only with its gate below ground).  Read: RWL falls to 0; a stored 1 discharges RBL.

### 2.1 Leakage paths of the storage node (E4, E5)

* **Subthreshold through the write device.** With a 0 stored and the write bitline at VDD
  (another row's 1 on it) MW has Vgs = 0 and |Vds| = VDD - V_sn: the dominant path at 85 C,
  2.7 pA at ff/85 C for W/L = 0.42/0.16 (table below, `Isub`), 0.16 pA at tt, 0.01 pA at ss.
  It falls several-fold with each 10 to 20 nm of extra L near the minimum (short-channel
  roll-off; the reason L_MW is the first sizing variable) and grows with mismatch as
  exp(dVt/(n vT)): sigma_Vt = 5.5 mV um / sqrt(0.42*0.16) = 21 mV, n = 1.3 (from a 50 mV gate
  step in the characterization), so 2 sigma multiplies the current by k_mm = 2.83 at 85 C.
* **Junction of the sn diffusion** (p+ in the n-well at VDD): reverse current into sn,
  0.30 pA at 85 C in every corner (BSIM4 `jsws` = 8.2e-10 A/m sidewall term dominates, scaled
  from 27 C with `xtis`, `njs`); it charges a 0 upwards and holds a 1. At 27 C it is 0.6 fA.
* **Gate leakage** of MR: none in the model (`igcmod = 0`).
* **Coupling at wordline edges.** When WWL returns from V_wwl_lo to VDD the write device's
  drain overlap (`cgdo` x W = 0.025 fF) kicks sn up by 0.025 fF x 1.5 V / 0.35 fF = 0.1 V (E3);
  when RWL falls for a read the read device's source overlap (`cgso` x W = 0.10 fF, k_c = 0.3)
  pulls sn down until MR turns on, which helps a 0 during the read (E8).

### 2.2 Storage node (E1, E2)

C_sn = Cgg of MR in hold bias (its channel is off with S = D = VDD: ~0.10 fF) + junction of
the sn diffusion (E2 with the xschem geometry AD = 0.29 W, PD = 2(W+0.29)) + Cgd overlap of MW
= 0.33 to 0.38 fF.  It is the smallest node the two minimum devices give: the read margin is
met without adding capacitance (2.4), so none is added.

### 2.3 Read path (E6 to E8, E11, E12)

C_rbl = 16 x (MR drain junction + overlap) + wire (0.08 fF/um over 1.2 um per cell) + 5 fF of
periphery (sense amplifier and precharge) = 10.4 to 11.2 fF for 16 cells, 7.7 to 8.1 fF for 8.
A read 1 does not reach ground: the other 15 cells of the column storing 1 have RWL at VDD and
source current into a bitline that falls below sn - Vth, so RBL settles at the floor V_fl (E6b),
0.36 to 0.51 V.  The sense reference is the midpoint between a fresh 0 (VDD) and the highest
floor: V_ref = 0.85 V (E6c).  The sense instant t_s = t_edge + 4 C_rbl (VDD - V_ref + dV_lim/2)/I_on
= 0.5 ns (E7).  The highest 0 that still leaves RBL dV_lim/2 above V_ref at t_s is V_crit = 1.05
to 1.17 V (E8), high because the falling RWL pulls a 0 down by the source overlap before MR
turns on.  **Retention is defined from this read margin**:
2 min(V_rbl(0) - V_ref, V_ref - V_rbl(1)) at t_s must stay >= the read-swing limit (100 mV).

### 2.4 Writing a 0, the write wordline level, oxide stress (E3, E10, E13)

A PMOS pulls sn down only to about V_wwl_lo + |Vth,p|, with |Vth,p| of the hvt device raised by
body effect (n-well at VDD): E3 integrates C_sn dV / I_MW through the write pulse (5 ns) on the
device's DC current and adds the wordline kick.  The wordline level is a sizing variable: the
least negative level that meets retention costs least (charge pump, oxide stress), and the
oxide limit VDD - V_wwl_lo <= 1.8 V (01v8 rating) bounds it at -0.6 V.  A written 0 must stay
below the lowest V_crit by one swing limit: V_sn0 <= 1.05 - 0.1 = 0.9 V (row gc.sn0_level).

### 2.5 Sizing (E9, E10)

Retention integrates the charge budget from the written 0 to V_crit:
t_ret = integral C_sn(V) dV / (k_mm I_sub(V) + I_j(V)).  The tool takes the shortest L_MW of
0.15, 0.16, ... and for it the least negative V_wwl_lo of -0.20 ... -0.60 V with
t_ret(2 sigma) >= 1.25 x 20 us in every corner at 85 C.  W is the minimum (0.42 um) for both
devices and L_MR the minimum (0.15 um): the read needs no more.

<!-- oddtap size gaincell -->
```
gaincell sizing (refresh 20.0 us, VDD 1.2 V, guard 1.25, mismatch 2.0 sigma)
  MW pfet_01v8_hvt W=0.42 L=0.16   MR nfet_01v8_lvt W=0.42 L=0.15
  WWL write -0.30 V hold 1.20 V; RWL read 0.00 V hold 1.20 V; RBL precharge 1.20 V; sense at 0.50 ns against 0.85 V
  corner    T C_sn/fF  Vsn0/V Vcrit/V   Vfl/V  Isub/fA    Ij/fA   k_mm   tret/us   tnom/us swing/mV tread/ns  twr/ns
  tt   -40   0.363   0.698   1.135   0.411     0.00     0.00   5.01  3.22e+08  5.69e+08      753   0.064   1.270
  tt    27   0.357   0.565   1.104   0.441     0.74     0.56   3.50     62604    150276      754   0.064   1.292
  tt    85   0.353   0.461   1.076   0.465   164.07   296.64   2.85       288       476      733   0.065   1.149
  ss   -40   0.384   0.774   1.171   0.361     0.00     0.00   5.01  1.47e+11  1.91e+11      785   0.071   1.643
  ss    27   0.377   0.650   1.140   0.392     0.04     0.56   3.50    267003    311759      798   0.071   1.552
  ss    85   0.372   0.547   1.113   0.417    11.64   296.62   2.85       647       692      779   0.072   1.401
  ff   -40   0.341   0.614   1.108   0.457     0.00     0.00   5.01  1.41e+07  6.41e+07      727   0.060   0.969
  ff    27   0.335   0.475   1.076   0.487    18.03     0.56   3.49      3283     11202      711   0.060   1.029
  ff    85   0.334   0.461   1.045   0.510  2666.52   296.64   2.83      25.6      67.6      685   0.061   0.250
  read bitline of 16 cells (85 C): tt C_rbl 10.81 fF; ss C_rbl 11.15 fF; ff C_rbl 10.44 fF;
  read bitline of 8 cells instead of 16 (85 C): tt C_rbl 7.91 fF floor 0.412 V swing 786 mV t_read 0.061 ns; ss C_rbl 8.08 fF floor 0.368 V swing 829 mV t_read 0.066 ns; ff C_rbl 7.72 fF floor 0.452 V swing 743 mV t_read 0.058 ns;
```

Hand against simulation (ff, 85 C, `oddtap sim gaincell`, 200 us hold horizon): the bench reads
a 0 written at 0.31 V (hand 0.46 V), which reaches the read limit at about 1.0 V (hand 1.05 V)
after 120 us (hand 68 us nominal): the hand analysis is conservative by 1.8x, mostly because it
takes the leakage at VDD - V across the write device while the simulated 0 sees a smaller Vds
as it rises, and because the written 0 starts lower.  With the 2 sigma factor both stay above
20 us (hand 25.6 us, 1.28x the target; the simulated 120 us over the same k_mm would be
42 us, an estimate: the Monte Carlo row measures mismatch directly, 30 fixed-seed runs at
ff_mm/85 C with no failing cell and a worst read margin of 0.43 V after the 20 us hold).  Cold corners have no leakage to
speak of (retention beyond the benches' horizon).

### 2.6 Cell floor plan and area

Hand-painted (blocks/gaincell/layout.tcl), no kit cell: a vertical p-diff strip under the
horizontal WWL poly for MW, a horizontal n-diff with a vertical sn poly for MR, a poly contact
between them joined to MW's drain by li; RWL on met1, WBL/RBL on met2; rows mirrored so two rows
share an n-well and its WBL contact, and a p-sub line and its RBL contact; columns mirrored so a
pair shares the RWL contact.  Pitch from the rules: x = max(gate + licon spacing, p-diff +
difftap.3, two met2 lines with via pads) = 0.69 um; y = n-diff + poly contact (licon.14 0.19)
+ p-diff (psdm.5a) + sn drain (0.265: licon.5a + licon + licon.11) + L_MW + half contact = 1.8 um:
1.25 um2 per bit; with the edge column (p-taps, WWL pins) and tap columns (n-tap and p-tap
every 16 columns or 15 um, LU.2/LU.3) the 8x8 tile gives about 1.7 um2 per bit (row gc.area,
measured from the DRC-clean tile).

### 2.7 The planted fault "write device 4x wide", and why it cannot fail retention

DC currents at ff/85 C, sn = 0.5 V, WBL = VDD, L = 0.16 um (`oddtap faults gaincell` prints them; same model
library): W = 0.42 um one finger 3.27 pA; W = 1.68 um as four fingers (nf = 4) 5.33 pA (1.6x);
W = 1.68 um one finger 2.33 pA (0.7x: the narrow-width terms of `delvto` in models_fet.spice
make the narrow device leak more per um).  The wide device also adds junction and overlap
capacitance to sn and kicks the written 0 higher (0.31 to 0.46 V at ff/85 C).  Simulated at ff/85 C
(`oddtap sim gaincell`, `oddtap faults gaincell`): design 120 us, four-finger fault 74 us (0.62x), one-finger fault longer than
the design.  To pass the Monte Carlo row the design must carry nominal t_ret >= k_mm(2 sigma) x
20 us = 56 us; the fault then keeps at least 0.62 x 56 = 35 us > 20 us.  So no design that
passes Monte Carlo can fail retention with this fault: the row gc.fault_wide_write is revised
to be caught by the LVS device-size check (netgen property error on W), and its retention is
still simulated and reported by `oddtap faults gaincell`.

### 2.8 Refresh period

The array promises the brief's retention figure as its refresh period: T_ref = 20 us, eight
rows, one row every 2.5 us (sec. 6).

## 3. MDAC (unit capacitor: kT/C and matching)

Weight error budget per tap: 1 LSB = 0.5 LSB for capacitor mismatch (3 sigma at the full-scale
weight 255 units) + 0.5 LSB for settling (2^-9 of full scale, sec. 4) ... leaving the charge
injection within the mismatch share's unused part (sec. 5).  M3 asks sigma_u <= 1.04 %; the
model's 0.47 %·um needs 0.30 um of side, so the capm.1 minimum (1 um) sets the unit, 2.65 fF,
sigma_u = 0.41 %, 3 sigma = 0.20 LSB.  kT/C of the sampled charge is 0.036 LSB.

<!-- oddtap size mdac -->
```
mdac hand analysis
  unit capacitor side (capm.1 1.0 um; matching needs 0.300 um)              1.000 um   (M4)
  unit capacitance C_u                                                      2.645 fF   (M1)
  unit mismatch sigma_u (A_c = 4.700e-03)                                  0.4087 %    (M2)
  largest unit sigma for 3-sigma MSB error <= 0.5 LSB                       1.044 %    (M3)
  3-sigma error of the full-scale weight                                   0.1958 LSB  (M3)
  unit side if the libs.ref coefficient (0.0280) held                       2.533 um   (M2b)
  kT/C noise of the sampled charge at 85 C                                0.03639 LSB  (M5)
  array (255 units + dummy ring, 16x16 + ring)                               1097 um2  (M6)
```

## 4. Charge amplifier (gain, GBW, slew, current for 1 MS/s within 200 uA at 1.2 V)

C_f equals the sum of all eight taps at full scale (5.4 pF) so the output stays in the 0.6 V
swing; beta = 0.48 with the taps' own capacitance and 10 % parasitics.  Settling to 2^-9 takes
6.2 tau; with the amplify phase 0.4 us at 1 MS/s (CDS takes the other phase) and 3/4 of it
linear, tau <= 48 ns, GBW >= 7.0 MHz; C_L = 3.3 pF; gm = 145 uS, 9.7 uA per input device at
gm/Id = 15; slewing 0.6 V in 0.1 us needs 20 uA of tail; about 40 uA in all, well inside
200 uA.  Gain: 46 dB for a 1 % common gain error (common to all taps, so it scales the response
without moving the nulls); 50 dB in the table.

<!-- oddtap size chargeamp -->
```
chargeamp hand analysis
  feedback capacitor C_f                                                    5.396 pF   (A1)
  feedback factor beta                                                     0.4762 -    (A2)
  settling time constants for 2^-9                                          6.238 -    (A3)
  required GBW                                                              6.950 MHz  (A4)
  load capacitance C_L                                                      3.326 pF   (A5)
  input-pair gm                                                             145.3 uS   (A5)
  input-device current at gm/Id 15.0                                        9.684 uA   (A5)
  tail current for slewing                                                  19.96 uA   (A6)
  supply current estimate (limit 200 uA)                                    39.92 uA   (A7)
  open-loop DC gain needed                                                  46.44 dB   (A8)
```

## 5. Equal-tap response: nulls and their depth; the weight check

<!-- oddtap size filter -->
```
filter hand analysis
  null frequencies (x f_s)                                           0.125,0.250,0.375,0.500,0.625,0.750,0.875 -    (F1)
  weight sigma at mid-scale (128 units)                                   0.03612 %    (F2)
  mismatch-limited null depth                                               77.87 dB   (F3)
  weight error: mismatch 3 sigma                                           0.1958 LSB  (F4)
  weight error: settling                                                   0.5000 LSB  (F4)
  weight error left for charge injection and the rest                      0.3042 LSB  (F4)
```

With independent weight errors the residue at a null is sigma_w sqrt(8)/8 of the DC response;
mid-scale weights (128 units) have sigma_w = 0.036 %, a 78 dB null.  The table asks 40 dB,
leaving room for what the equation does not hold (switch charge injection and droop differing
between taps).  The reference's matrix multiplier reports +-1 % (compared, not a limit).

## 6. Memory array and refresh

<!-- oddtap size gcarray -->
```
gcarray hand analysis
  bits                                                                      64.00 -    (R1)
  refresh period T_ref                                                      20.00 us   (R1)
  row refresh interval                                                      2.500 us   (R2)
  refresh clock                                                             400.0 kHz  (R2)
  refresh occupancy of the array                                           0.8000 %    (R3)
```

## 7. Delay line

<!-- oddtap size delayline -->
```
delayline hand analysis
  LSB at V_FS 0.6 V                                                         2.344 mV   (D1)
  C_s for kT/C <= LSB/4                                                     14.40 fF   (D1)
  C_s for droop <= LSB/4 over 8 samples                                     13.65 fF   (D2)
  sampling capacitor (MIM side)                                             2.550 um   (D3)
  sampling capacitance                                                      14.58 fF   (D3)
```

## 8. Tap slice

<!-- oddtap size tapslice -->
```
tapslice hand analysis
  MDAC array                                                                 1097 um2  (T1)
  tap slice area estimate                                                    1218 um2  (T1)
```

## 9. Table revisions (this milestone, once)

| row | brief | project | reason |
|---|---|---|---|
| gc.fault_wide_write | fail (retention) | caught (LVS device size) | sec. 2.7: the equation t_ret(4W) >= 0.62 t_ret(W) with t_ret(W) >= 2.8 x 20 us forbids a retention failure at any design that passes Monte Carlo |
| gc.retention, read_swing, read_time, area, mc_fail and the rest | - | = brief | confirmed by sec. 2 to 8 |

Rows the project adds, each with its limit from the sections above: gc.write_time (5 ns),
gc.sn0_level (0.9 V), gc.oxide_stress (1.8 V), mem.refresh_period (20 us), tap.null_depth
(40 dB), mdac.unit_sigma (1.0 %), mdac.ktc_noise (0.25 LSB), amp.settle_err (0.195 %),
amp.dc_gain (50 dB).
