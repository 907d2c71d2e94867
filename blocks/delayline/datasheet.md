# delayline datasheet (oddtap-sizer, generated)

Architecture: a rotating bank of eight slots; in sample period n slot n mod 8 tracks the input and holds it, the sample stays in its slot for eight periods and the tap weights rotate (the MDAC on tap k applies w_((n-k) mod 8)).  docs/hand-analysis.md sec. 7.

Slot: sampling switch nfet_01v8_lvt W=0.42 L=0.15; hold capacitor cap_mim_m3_1 2.02 x 4.69 um (21.0 fF, h on the top plate); follower nfet_03v3_nvt W=2.52 L=0.9 (two fingers); sink nfet_01v8 W=2.52 L=1.5 at 2.00 uA.  Line: mirror diode (the sink's device), input switch nfet_01v8_lvt W=1.68 and shunt pfet_01v8 0.42/0.15 on the internal bus.

Ports: vin (input, 0.35 .. 0.95 V), sin (input-switch phase: high while any slot samples, falling 3 ns after that slot's clock), s0..s7 (sampling phases, 0 / 1.75 V, falling in 20 ns; slot k holds at the end of the fall), tap0..tap7 (outputs, one per slot), ibias (2.00 uA into the pin), vdd (1.2 V), vss.

Benches ran: CACE cace 2.13.0 (parameter dl_hold: droop, tracking, settling, crosstalk, current, kT/C; status pass) for the figures under 'CACE' below, and the ngspice decks of blocks/delayline/bench.tcl for the table.

Benches: held value after 8 periods with each tap loaded by a lumped MDAC (255 x C_u + 10 %, 2 kohm, reset to V_ref = 0.531 V between uses); ngspice decks of blocks/delayline/bench.tcl, one per corner with the three temperatures inside; Monte Carlo on tt_mm.

| id | corner | T (C) | hand | schematic | extracted | op | limit | brief | unit | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| dl.held_err | tt | -40 | - | 0.007 | 0.3315 | <= | 1.17 | - | mV | PASS |
| dl.held_err | tt | 27 | - | 0.0095 | 0.3239 | <= | 1.17 | - | mV | PASS |
| dl.held_err | tt | 85 | - | 0.01125 | 0.3234 | <= | 1.17 | - | mV | PASS |
| dl.held_err | ss | -40 | - | 0.01462 | 0.3339 | <= | 1.17 | - | mV | PASS |
| dl.held_err | ss | 27 | - | 0.01187 | 0.3271 | <= | 1.17 | - | mV | PASS |
| dl.held_err | ss | 85 | - | 0.00625 | 0.3269 | <= | 1.17 | - | mV | PASS |
| dl.held_err | ff | -40 | - | 0.007875 | 0.3281 | <= | 1.17 | - | mV | PASS |
| dl.held_err | ff | 27 | - | 0.01475 | 0.3209 | <= | 1.17 | - | mV | PASS |
| dl.held_err | ff | 85 | - | 0.017 | 0.3219 | <= | 1.17 | - | mV | PASS |
| dl.held_err | fs | -40 | - | 0.00875 | 0.3331 | <= | 1.17 | - | mV | PASS |
| dl.held_err | fs | 27 | - | 0.00675 | 0.3271 | <= | 1.17 | - | mV | PASS |
| dl.held_err | fs | 85 | - | 0.01175 | 0.3280 | <= | 1.17 | - | mV | PASS |
| dl.held_err | sf | -40 | - | 0.01163 | 0.3287 | <= | 1.17 | - | mV | PASS |
| dl.held_err | sf | 27 | - | 0.01925 | 0.3192 | <= | 1.17 | - | mV | PASS |
| dl.held_err | sf | 85 | - | 0.02037 | 0.3204 | <= | 1.17 | - | mV | PASS |
| dl.droop | tt | -40 | <0.102 | 0.004 | 0.1020 | <= | 0.586 | - | mV | PASS |
| dl.droop | tt | 27 | <0.102 | 0.005 | 0.08800 | <= | 0.586 | - | mV | PASS |
| dl.droop | tt | 85 | <0.102 | 0.072 | 0.1260 | <= | 0.586 | - | mV | PASS |
| dl.droop | ss | -40 | <0.102 | 0.004 | 0.1060 | <= | 0.586 | - | mV | PASS |
| dl.droop | ss | 27 | <0.102 | 0.005 | 0.09600 | <= | 0.586 | - | mV | PASS |
| dl.droop | ss | 85 | <0.102 | 0.073 | 0.1280 | <= | 0.586 | - | mV | PASS |
| dl.droop | ff | -40 | <0.102 | 0.003 | 0.09600 | <= | 0.586 | - | mV | PASS |
| dl.droop | ff | 27 | <0.102 | 0.003 | 0.08000 | <= | 0.586 | - | mV | PASS |
| dl.droop | ff | 85 | <0.102 | 0.072 | 0.1250 | <= | 0.586 | - | mV | PASS |
| dl.droop | fs | -40 | <0.102 | 0.004 | 0.1070 | <= | 0.586 | - | mV | PASS |
| dl.droop | fs | 27 | <0.102 | 0.004 | 0.09700 | <= | 0.586 | - | mV | PASS |
| dl.droop | fs | 85 | <0.102 | 0.073 | 0.1280 | <= | 0.586 | - | mV | PASS |
| dl.droop | sf | -40 | <0.102 | 0.004 | 0.09400 | <= | 0.586 | - | mV | PASS |
| dl.droop | sf | 27 | <0.102 | 0.002 | 0.07900 | <= | 0.586 | - | mV | PASS |
| dl.droop | sf | 85 | <0.102 | 0.072 | 0.1240 | <= | 0.586 | - | mV | PASS |
| dl.track_err | tt | -40 | <0.293 | 0 | 0 | <= | 0.293 | - | mV | PASS |
| dl.track_err | tt | 27 | <0.293 | 0 | 0 | <= | 0.293 | - | mV | PASS |
| dl.track_err | tt | 85 | <0.293 | 0 | 0 | <= | 0.293 | - | mV | PASS |
| dl.track_err | ss | -40 | <0.293 | 0 | 0 | <= | 0.293 | - | mV | PASS |
| dl.track_err | ss | 27 | <0.293 | 0 | 0 | <= | 0.293 | - | mV | PASS |
| dl.track_err | ss | 85 | <0.293 | 0.0001 | 0.0001000 | <= | 0.293 | - | mV | PASS |
| dl.track_err | ff | -40 | <0.293 | 0 | 0 | <= | 0.293 | - | mV | PASS |
| dl.track_err | ff | 27 | <0.293 | 0 | 0 | <= | 0.293 | - | mV | PASS |
| dl.track_err | ff | 85 | <0.293 | 0 | 0 | <= | 0.293 | - | mV | PASS |
| dl.track_err | fs | -40 | <0.293 | 0 | 0 | <= | 0.293 | - | mV | PASS |
| dl.track_err | fs | 27 | <0.293 | 0 | 0 | <= | 0.293 | - | mV | PASS |
| dl.track_err | fs | 85 | <0.293 | 0.0001 | 0.0001000 | <= | 0.293 | - | mV | PASS |
| dl.track_err | sf | -40 | <0.293 | 0 | 0 | <= | 0.293 | - | mV | PASS |
| dl.track_err | sf | 27 | <0.293 | 0 | 0 | <= | 0.293 | - | mV | PASS |
| dl.track_err | sf | 85 | <0.293 | 0 | 0 | <= | 0.293 | - | mV | PASS |
| dl.settle_err | tt | -40 | <0.586 in 253 ns | 0.001 | 0.05300 | <= | 0.586 | - | mV | PASS |
| dl.settle_err | tt | 27 | <0.586 in 253 ns | 0.001 | 0.04400 | <= | 0.586 | - | mV | PASS |
| dl.settle_err | tt | 85 | <0.586 in 253 ns | 0.004 | 0.06000 | <= | 0.586 | - | mV | PASS |
| dl.settle_err | ss | -40 | <0.586 in 253 ns | 0.001 | 0.02100 | <= | 0.586 | - | mV | PASS |
| dl.settle_err | ss | 27 | <0.586 in 253 ns | 0.001 | 0.08200 | <= | 0.586 | - | mV | PASS |
| dl.settle_err | ss | 85 | <0.586 in 253 ns | 0.004 | 0.08700 | <= | 0.586 | - | mV | PASS |
| dl.settle_err | ff | -40 | <0.586 in 253 ns | 0.001 | 0.06500 | <= | 0.586 | - | mV | PASS |
| dl.settle_err | ff | 27 | <0.586 in 253 ns | 0.001 | 0.01700 | <= | 0.586 | - | mV | PASS |
| dl.settle_err | ff | 85 | <0.586 in 253 ns | 0.004 | 0.02500 | <= | 0.586 | - | mV | PASS |
| dl.settle_err | fs | -40 | <0.586 in 253 ns | 0.001 | 0.01500 | <= | 0.586 | - | mV | PASS |
| dl.settle_err | fs | 27 | <0.586 in 253 ns | 0.002 | 0.07100 | <= | 0.586 | - | mV | PASS |
| dl.settle_err | fs | 85 | <0.586 in 253 ns | 0.005 | 0.07700 | <= | 0.586 | - | mV | PASS |
| dl.settle_err | sf | -40 | <0.586 in 253 ns | 0.001 | 0.05500 | <= | 0.586 | - | mV | PASS |
| dl.settle_err | sf | 27 | <0.586 in 253 ns | 0.001 | 0.01600 | <= | 0.586 | - | mV | PASS |
| dl.settle_err | sf | 85 | <0.586 in 253 ns | 0.004 | 0.02200 | <= | 0.586 | - | mV | PASS |
| dl.ktc | tt | -40 | 0.485 | 0.3487 | 0.3108 | <= | 0.586 | - | mV | PASS |
| dl.ktc | tt | 27 | 0.485 | 0.4044 | 0.3624 | <= | 0.586 | - | mV | PASS |
| dl.ktc | tt | 85 | 0.485 | 0.4458 | 0.4005 | <= | 0.586 | - | mV | PASS |
| dl.ktc | ss | -40 | 0.485 | 0.3512 | 0.3154 | <= | 0.586 | - | mV | PASS |
| dl.ktc | ss | 27 | 0.485 | 0.4064 | 0.3663 | <= | 0.586 | - | mV | PASS |
| dl.ktc | ss | 85 | 0.485 | 0.4478 | 0.4043 | <= | 0.586 | - | mV | PASS |
| dl.ktc | ff | -40 | 0.485 | 0.3459 | 0.3052 | <= | 0.586 | - | mV | PASS |
| dl.ktc | ff | 27 | 0.485 | 0.4027 | 0.3584 | <= | 0.586 | - | mV | PASS |
| dl.ktc | ff | 85 | 0.485 | 0.4444 | 0.3969 | <= | 0.586 | - | mV | PASS |
| dl.ktc | fs | -40 | 0.485 | 0.3488 | 0.3135 | <= | 0.586 | - | mV | PASS |
| dl.ktc | fs | 27 | 0.485 | 0.4031 | 0.3635 | <= | 0.586 | - | mV | PASS |
| dl.ktc | fs | 85 | 0.485 | 0.444 | 0.4010 | <= | 0.586 | - | mV | PASS |
| dl.ktc | sf | -40 | 0.485 | 0.347 | 0.3059 | <= | 0.586 | - | mV | PASS |
| dl.ktc | sf | 27 | 0.485 | 0.4053 | 0.3604 | <= | 0.586 | - | mV | PASS |
| dl.ktc | sf | 85 | 0.485 | 0.4478 | 0.3996 | <= | 0.586 | - | mV | PASS |
| dl.xtalk | tt | -40 | - | 0.0002016 | 0.01415 | <= | 0.02 | - | % | PASS |
| dl.xtalk | tt | 27 | - | 0.0002027 | 0.01403 | <= | 0.02 | - | % | PASS |
| dl.xtalk | tt | 85 | - | 0.002037 | 0.01572 | <= | 0.02 | - | % | PASS |
| dl.xtalk | ss | -40 | - | 0.0002015 | 0.01394 | <= | 0.02 | - | % | PASS |
| dl.xtalk | ss | 27 | - | 0.0002026 | 0.01402 | <= | 0.02 | - | % | PASS |
| dl.xtalk | ss | 85 | - | 0.002239 | 0.01571 | <= | 0.02 | - | % | PASS |
| dl.xtalk | ff | -40 | - | 0 | 0.01415 | <= | 0.02 | - | % | PASS |
| dl.xtalk | ff | 27 | - | 0.0002028 | 0.01403 | <= | 0.02 | - | % | PASS |
| dl.xtalk | ff | 85 | - | 0.002241 | 0.01573 | <= | 0.02 | - | % | PASS |
| dl.xtalk | fs | -40 | - | 0.0002017 | 0.01416 | <= | 0.02 | - | % | PASS |
| dl.xtalk | fs | 27 | - | 0.0002028 | 0.01403 | <= | 0.02 | - | % | PASS |
| dl.xtalk | fs | 85 | - | 0.002037 | 0.01593 | <= | 0.02 | - | % | PASS |
| dl.xtalk | sf | -40 | - | 0.0002015 | 0.01414 | <= | 0.02 | - | % | PASS |
| dl.xtalk | sf | 27 | - | 0 | 0.01402 | <= | 0.02 | - | % | PASS |
| dl.xtalk | sf | 85 | - | 0.002239 | 0.01572 | <= | 0.02 | - | % | PASS |
| dl.gain | tt | -40 | 0.825..0.831 x 0.9935 | 0.8266 | 0.8241 | ~ | - | - | - | INFO |
| dl.gain | tt | 27 | 0.825..0.831 x 0.9935 | 0.8221 | 0.8196 | ~ | - | - | - | INFO |
| dl.gain | tt | 85 | 0.825..0.831 x 0.9935 | 0.8186 | 0.8161 | ~ | - | - | - | INFO |
| dl.gain | ss | -40 | 0.825..0.831 x 0.9935 | 0.8272 | 0.8246 | ~ | - | - | - | INFO |
| dl.gain | ss | 27 | 0.825..0.831 x 0.9935 | 0.8227 | 0.8202 | ~ | - | - | - | INFO |
| dl.gain | ss | 85 | 0.825..0.831 x 0.9935 | 0.8192 | 0.8166 | ~ | - | - | - | INFO |
| dl.gain | ff | -40 | 0.825..0.831 x 0.9935 | 0.8264 | 0.8239 | ~ | - | - | - | INFO |
| dl.gain | ff | 27 | 0.825..0.831 x 0.9935 | 0.822 | 0.8195 | ~ | - | - | - | INFO |
| dl.gain | ff | 85 | 0.825..0.831 x 0.9935 | 0.8184 | 0.8158 | ~ | - | - | - | INFO |
| dl.gain | fs | -40 | 0.825..0.831 x 0.9935 | 0.8264 | 0.8238 | ~ | - | - | - | INFO |
| dl.gain | fs | 27 | 0.825..0.831 x 0.9935 | 0.822 | 0.8194 | ~ | - | - | - | INFO |
| dl.gain | fs | 85 | 0.825..0.831 x 0.9935 | 0.8184 | 0.8159 | ~ | - | - | - | INFO |
| dl.gain | sf | -40 | 0.825..0.831 x 0.9935 | 0.8273 | 0.8247 | ~ | - | - | - | INFO |
| dl.gain | sf | 27 | 0.825..0.831 x 0.9935 | 0.8227 | 0.8201 | ~ | - | - | - | INFO |
| dl.gain | sf | 85 | 0.825..0.831 x 0.9935 | 0.819 | 0.8164 | ~ | - | - | - | INFO |
| dl.offset | tt | -40 | - | -171.5 | -171.4 | ~ | - | - | mV | INFO |
| dl.offset | tt | 27 | - | -123.8 | -123.8 | ~ | - | - | mV | INFO |
| dl.offset | tt | 85 | - | -84.34 | -84.31 | ~ | - | - | mV | INFO |
| dl.offset | ss | -40 | - | -198.1 | -201.1 | ~ | - | - | mV | INFO |
| dl.offset | ss | 27 | - | -150.7 | -153.9 | ~ | - | - | mV | INFO |
| dl.offset | ss | 85 | - | -111.5 | -114.8 | ~ | - | - | mV | INFO |
| dl.offset | ff | -40 | - | -144.8 | -141.6 | ~ | - | - | mV | INFO |
| dl.offset | ff | 27 | - | -96.75 | -93.53 | ~ | - | - | mV | INFO |
| dl.offset | ff | 85 | - | -57.07 | -53.75 | ~ | - | - | mV | INFO |
| dl.offset | fs | -40 | - | -224.9 | -230.0 | ~ | - | - | mV | INFO |
| dl.offset | fs | 27 | - | -177.5 | -182.6 | ~ | - | - | mV | INFO |
| dl.offset | fs | 85 | - | -138.2 | -143.3 | ~ | - | - | mV | INFO |
| dl.offset | sf | -40 | - | -117.7 | -112.4 | ~ | - | - | mV | INFO |
| dl.offset | sf | 27 | - | -69.79 | -64.56 | ~ | - | - | mV | INFO |
| dl.offset | sf | 85 | - | -30.17 | -24.94 | ~ | - | - | mV | INFO |
| dl.inl | tt | -40 | <0.763 | 0.8375 | 0.9191 | <= | 4.69 | - | mV | PASS |
| dl.inl | tt | 27 | <0.763 | 0.6036 | 0.6800 | <= | 4.69 | - | mV | PASS |
| dl.inl | tt | 85 | <0.763 | 0.4745 | 0.5465 | <= | 4.69 | - | mV | PASS |
| dl.inl | ss | -40 | <0.763 | 1.261 | 1.399 | <= | 4.69 | - | mV | PASS |
| dl.inl | ss | 27 | <0.763 | 0.9364 | 1.089 | <= | 4.69 | - | mV | PASS |
| dl.inl | ss | 85 | <0.763 | 0.7386 | 0.8962 | <= | 4.69 | - | mV | PASS |
| dl.inl | ff | -40 | <0.763 | 0.6086 | 0.6051 | <= | 4.69 | - | mV | PASS |
| dl.inl | ff | 27 | <0.763 | 0.4547 | 0.4448 | <= | 4.69 | - | mV | PASS |
| dl.inl | ff | 85 | <0.763 | 0.3598 | 0.3503 | <= | 4.69 | - | mV | PASS |
| dl.inl | fs | -40 | <0.763 | 1.515 | 1.663 | <= | 4.69 | - | mV | PASS |
| dl.inl | fs | 27 | <0.763 | 1.131 | 1.300 | <= | 4.69 | - | mV | PASS |
| dl.inl | fs | 85 | <0.763 | 0.8846 | 1.072 | <= | 4.69 | - | mV | PASS |
| dl.inl | sf | -40 | <0.763 | 0.5321 | 0.5115 | <= | 4.69 | - | mV | PASS |
| dl.inl | sf | 27 | <0.763 | 0.3723 | 0.3566 | <= | 4.69 | - | mV | PASS |
| dl.inl | sf | 85 | <0.763 | 0.2703 | 0.2541 | <= | 4.69 | - | mV | PASS |
| dl.supply_current | tt | -40 | 19.5 | 16.7 | 16.71 | <= | 24 | - | uA | PASS |
| dl.supply_current | tt | 27 | 19.5 | 17.62 | 17.62 | <= | 24 | - | uA | PASS |
| dl.supply_current | tt | 85 | 19.5 | 17.74 | 17.74 | <= | 24 | - | uA | PASS |
| dl.supply_current | ss | -40 | 19.5 | 16.19 | 16.17 | <= | 24 | - | uA | PASS |
| dl.supply_current | ss | 27 | 19.5 | 17.24 | 17.23 | <= | 24 | - | uA | PASS |
| dl.supply_current | ss | 85 | 19.5 | 17.35 | 17.34 | <= | 24 | - | uA | PASS |
| dl.supply_current | ff | -40 | 19.5 | 17.35 | 17.38 | <= | 24 | - | uA | PASS |
| dl.supply_current | ff | 27 | 19.5 | 17.76 | 17.77 | <= | 24 | - | uA | PASS |
| dl.supply_current | ff | 85 | 19.5 | 17.89 | 17.90 | <= | 24 | - | uA | PASS |
| dl.supply_current | fs | -40 | 19.5 | 15.99 | 15.97 | <= | 24 | - | uA | PASS |
| dl.supply_current | fs | 27 | 19.5 | 16.93 | 16.89 | <= | 24 | - | uA | PASS |
| dl.supply_current | fs | 85 | 19.5 | 17.08 | 17.04 | <= | 24 | - | uA | PASS |
| dl.supply_current | sf | -40 | 19.5 | 17.56 | 17.58 | <= | 24 | - | uA | PASS |
| dl.supply_current | sf | 27 | 19.5 | 17.85 | 17.87 | <= | 24 | - | uA | PASS |
| dl.supply_current | sf | 85 | 19.5 | 17.97 | 17.99 | <= | 24 | - | uA | PASS |
| dl.mc_gain_sigma | tt | 27 | 0.0247 | 0.02178 | - | <= | 0.039 | - | % | PASS |
| dl.mc_offset | tt | 27 | 6.14 | 5.174 | - | ~ | - | - | mV | INFO |
| dl.stage_area | - | - | 25.65 | 25.65 | - | <= | 26 | - | um2 | PASS |
| dl.line_area | - | - | 243.6 | 243.6 | - | ~ | - | - | um2 | INFO |
| lay.lvs | - | - | - | clean | - | == | clean | clean | - | PASS |
| lay.drc | - | - | - | 0 | - | == | 0 | 0 | count | PASS |
| lay.pex | - | - | - | - | pass | == | pass | pass | - | PASS |
| views.lef_verilog | - | - | - | present | - | == | present | present | - | PASS |

## CACE (parameter dl_hold, schematic)

```
result	condition	value
droop	tt/-40	0.0046
droop	ss/-40	0.0039
droop	ff/-40	0.0036
droop	fs/-40	0.0043
droop	sf/-40	0.0033
droop	tt/27	0.0054
droop	ss/27	0.0054
droop	ff/27	0.0031
droop	fs/27	0.0049
droop	sf/27	0.0022
droop	tt/85	0.0721
droop	ss/85	0.0731
droop	ff/85	0.0718
droop	fs/85	0.0731
droop	sf/85	0.0719
track	tt/-40	0
track	ss/-40	0
track	ff/-40	0
track	fs/-40	0
track	sf/-40	0
track	tt/27	0
track	ss/27	0
track	ff/27	0
track	fs/27	0
track	sf/27	0
track	tt/85	0
track	ss/85	0.0001
track	ff/85	0
track	fs/85	0.0001
track	sf/85	0
settle	tt/-40	0.0007
settle	ss/-40	0.0009
settle	ff/-40	0.0006
settle	fs/-40	0.0011
settle	sf/-40	0.0005
settle	tt/27	0.0008
settle	ss/27	0.001
settle	ff/27	0.0006
settle	fs/27	0.0013
settle	sf/27	0.0004
settle	tt/85	0.0036
settle	ss/85	0.0038
settle	ff/85	0.0035
settle	fs/85	0.0041
settle	sf/85	0.004
xtalk	tt/-40	0.0002016
xtalk	ss/-40	4.03e-5
xtalk	ff/-40	4.033e-5
xtalk	fs/-40	0.0001008
xtalk	sf/-40	0.0001007
xtalk	tt/27	0.0001216
xtalk	ss/27	6.077e-5
xtalk	ff/27	0.0001014
xtalk	fs/27	0.000223
xtalk	sf/27	6.077e-5
xtalk	tt/85	0.002098
xtalk	ss/85	0.002117
xtalk	ff/85	0.002098
xtalk	fs/85	0.002119
xtalk	sf/85	0.002076
idd	tt/-40	16.53
idd	ss/-40	15.93
idd	ff/-40	17.29
idd	fs/-40	15.71
idd	sf/-40	17.52
idd	tt/27	17.59
idd	ss/27	17.15
idd	ff/27	17.74
idd	fs/27	16.79
idd	sf/27	17.84
idd	tt/85	17.7
idd	ss/85	17.25
idd	ff/85	17.87
idd	fs/85	16.94
idd	sf/85	17.96
ktc	tt/-40	0.3487
ktc	ss/-40	0.3512
ktc	ff/-40	0.3459
ktc	fs/-40	0.3488
ktc	sf/-40	0.347
ktc	tt/27	0.4044
ktc	ss/27	0.4064
ktc	ff/27	0.4027
ktc	fs/27	0.4031
ktc	sf/27	0.4053
ktc	tt/85	0.4458
ktc	ss/85	0.4478
ktc	ff/85	0.4444
ktc	fs/85	0.444
ktc	sf/85	0.4478
```

## Hand analysis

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

## Layout

```
stage 3.320 x 7.725 um = 25.647 um2 (hand D11: 3.320 x 7.725 = 25.647 um2)
line 31.530 x 7.725 um = 243.57 um2 (bias section 4.570 um wide; hand D11: 243.57 um2)
```

## Monte Carlo

```
30 runs x 8 slots at tt_mm 27 C: slot gain sigma 0.0218 % (largest deviation 0.0697 %, hand D12 0.0247 %); slot offset sigma 5.17 mV (hand D10 6.14 mV)
```

## Planted faults

```
fault	expected catcher	seen	caught
good line (control)	none (control)	drc=0 lvs=clean	yes
net opened in layout (slot 3: switch to follower gate cut)	LVS	drc=0 lvs=f_open/delayline: badnets (1)	yes
net shorted in layout (slot 3: tap to vdd)	LVS	drc=0 lvs=f_short/delayline: badnets (1)	yes
spacing cut (slot 3: met1 at 0.10 um from the vss rail)	DRC	drc=2 lvs=clean	yes
key device mis-sized in layout (slot 3: sampling switch 2x wide)	LVS property	drc=2 lvs=f_wide/delayline: pin lists differ {vss sin tap3 tap1 tap2 tap0 tap4 tap5 tap6 tap7 vin s1 s2 s0 s4 s5 s6 s7 ibias vdd {(no matching pin)}} vs {vss sin {(no matching pin)} tap1 tap2 {(no matching pin)} tap4 tap5 tap6 tap7 vin s1 s2 {(no matching pin)} s4 s5 s6 s7 ibias vdd s0}	yes
```

## DRC

```
magic dlstage: 0 (flattened 0)
magic delayline: 0 (flattened 0)
klayout dlstage: 0
klayout delayline: 0
```

## LVS

```
dlstage: clean
delayline: clean
delayline_flat: clean
```

## Views

```
ports: schematic {vin sin s0 s1 s2 s3 s4 s5 s6 s7 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 ibias vdd vss} LEF {vin sin s0 s1 s2 s3 s4 s5 s6 s7 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 ibias vdd vss} Verilog {vin sin s0 s1 s2 s3 s4 s5 s6 s7 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 ibias vdd vss}
```
