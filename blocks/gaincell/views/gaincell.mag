magic
tech sky130A
magscale 1 2
timestamp 1797400152
<< checkpaint >>
rect -1275 1391 1413 1696
rect -1275 1372 1423 1391
rect -1275 1366 1427 1372
rect -1275 -1046 1431 1366
rect -1260 -1188 1431 -1046
rect -1260 -1194 1427 -1188
rect -1246 -1213 1423 -1194
rect -1246 -1260 1382 -1213
rect -1246 -1277 1329 -1260
rect -1246 -1292 1326 -1277
<< nwell >>
rect -15 214 153 436
<< pwell >>
rect 27 47 138 131
<< pmoshvt >>
rect 27 303 111 347
<< nmoslvt >>
rect 80 47 110 131
<< ndiff >>
rect 27 106 80 131
rect 27 72 35 106
rect 69 72 80 106
rect 27 47 80 72
rect 110 106 163 131
rect 110 72 121 106
rect 155 72 163 106
rect 110 47 163 72
<< pdiff >>
rect 27 392 111 400
rect 27 358 65 392
rect 99 358 111 392
rect 27 347 111 358
rect 27 292 111 303
rect 27 258 65 292
rect 99 258 111 292
rect 27 250 111 258
<< ndiffc >>
rect 35 72 69 106
rect 121 72 155 106
<< pdiffc >>
rect 65 358 99 392
rect 65 258 99 292
<< poly >>
rect 0 303 27 347
rect 111 303 138 347
rect 56 203 110 219
rect 56 169 66 203
rect 100 169 110 203
rect 56 153 110 169
rect 80 131 110 153
rect 80 21 110 47
<< polycont >>
rect 66 169 100 203
<< locali >>
rect 49 358 65 392
rect 110 358 115 392
rect 49 258 65 292
rect 99 258 115 292
rect 65 203 100 258
rect 50 169 66 203
rect 100 169 116 203
rect 35 106 69 122
rect 23 72 35 89
rect 105 72 121 106
rect 155 72 171 106
rect 23 17 69 72
rect 57 -17 69 17
<< viali >>
rect 76 358 99 392
rect 99 358 110 392
rect 121 72 155 106
rect 23 -17 57 17
<< metal1 >>
rect 70 401 122 407
rect 70 343 122 349
rect 0 106 167 112
rect 0 72 121 106
rect 155 72 167 106
rect 0 66 167 72
rect 14 26 66 32
rect 14 -32 66 -26
<< via1 >>
rect 70 392 122 401
rect 70 358 76 392
rect 76 358 110 392
rect 110 358 122 392
rect 70 349 122 358
rect 14 17 66 26
rect 14 -17 23 17
rect 23 -17 57 17
rect 57 -17 66 17
rect 14 -26 66 -17
<< metal2 >>
rect 70 401 122 407
rect 14 32 42 375
rect 70 343 122 349
rect 14 26 66 32
rect 94 0 122 343
rect 14 -32 66 -26
<< labels >>
rlabel poly 0 303 27 347 0 wwl
port 1 nsew signal input
rlabel metal2 94 60 122 100 0 wbl
port 2 nsew signal bidirectional
rlabel metal1 0 66 28 112 0 rwl
port 3 nsew signal input
rlabel metal2 14 60 42 100 0 rbl
port 4 nsew signal output
rlabel nwell -15 335 20 355 0 vdd
port 5 nsew power bidirectional
rlabel pwell 27 47 47 131 0 vss
port 6 nsew ground bidirectional
rlabel locali 72 265 92 285 0 sn
<< properties >>
string FIXED_BBOX 0 0 138 375
<< end >>
