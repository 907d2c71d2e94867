magic
tech sky130A
magscale 1 2
timestamp 1797411940
<< checkpaint >>
rect -1260 2748 1924 2805
rect -1265 162 1924 2748
rect -1260 -1260 1924 162
<< nmos >>
rect 80 174 584 474
<< nnmos >>
rect 200 943 452 1123
rect 200 705 452 885
<< nmoslvt >>
rect 284 1354 368 1384
<< ndiff >>
rect 284 1429 368 1437
rect 284 1395 309 1429
rect 343 1395 368 1429
rect 284 1384 368 1395
rect 284 1343 368 1354
rect 284 1309 309 1343
rect 343 1309 368 1343
rect 284 1301 368 1309
rect 80 519 584 527
rect 80 485 111 519
rect 145 485 179 519
rect 213 485 247 519
rect 281 485 315 519
rect 349 485 383 519
rect 417 485 451 519
rect 485 485 519 519
rect 553 485 584 519
rect 80 474 584 485
rect 80 163 584 174
rect 80 129 111 163
rect 145 129 179 163
rect 213 129 247 163
rect 281 129 315 163
rect 349 129 383 163
rect 417 129 451 163
rect 485 129 519 163
rect 553 129 584 163
rect 80 121 584 129
<< mvndiff >>
rect 200 1169 452 1181
rect 200 1135 241 1169
rect 275 1135 309 1169
rect 343 1135 377 1169
rect 411 1135 452 1169
rect 200 1123 452 1135
rect 200 931 452 943
rect 200 897 241 931
rect 275 897 309 931
rect 343 897 377 931
rect 411 897 452 931
rect 200 885 452 897
rect 200 693 452 705
rect 200 659 241 693
rect 275 659 309 693
rect 343 659 377 693
rect 411 659 452 693
rect 200 647 452 659
<< ndiffc >>
rect 309 1395 343 1429
rect 309 1309 343 1343
rect 111 485 145 519
rect 179 485 213 519
rect 247 485 281 519
rect 315 485 349 519
rect 383 485 417 519
rect 451 485 485 519
rect 519 485 553 519
rect 111 129 145 163
rect 179 129 213 163
rect 247 129 281 163
rect 315 129 349 163
rect 383 129 417 163
rect 451 129 485 163
rect 519 129 553 163
<< mvndiffc >>
rect 241 1135 275 1169
rect 309 1135 343 1169
rect 377 1135 411 1169
rect 241 897 275 931
rect 309 897 343 931
rect 377 897 411 931
rect 241 659 275 693
rect 309 659 343 693
rect 377 659 411 693
<< psubdiff >>
rect 0 57 664 67
rect 0 23 77 57
rect 111 23 145 57
rect 179 23 213 57
rect 247 23 281 57
rect 315 23 349 57
rect 383 23 417 57
rect 451 23 485 57
rect 519 23 553 57
rect 587 23 664 57
rect 0 13 664 23
<< psubdiffcont >>
rect 77 23 111 57
rect 145 23 179 57
rect 213 23 247 57
rect 281 23 315 57
rect 349 23 383 57
rect 417 23 451 57
rect 485 23 519 57
rect 553 23 587 57
<< poly >>
rect 434 1386 514 1402
rect 434 1384 457 1386
rect 258 1354 284 1384
rect 368 1354 457 1384
rect 434 1352 457 1354
rect 491 1352 514 1386
rect 434 1336 514 1352
rect 4 474 34 1241
rect 94 943 200 1123
rect 452 943 478 1123
rect 94 885 174 943
rect 94 812 200 885
rect 94 778 117 812
rect 151 778 200 812
rect 94 705 200 778
rect 452 705 478 885
rect 0 174 80 474
rect 584 174 664 474
<< polycont >>
rect 457 1352 491 1386
rect 117 778 151 812
<< locali >>
rect 0 57 34 1545
rect 309 1429 343 1478
rect 293 1395 309 1429
rect 343 1395 359 1429
rect 457 1386 491 1402
rect 117 1309 193 1343
rect 227 1309 309 1343
rect 343 1309 359 1343
rect 457 1336 491 1352
rect 117 812 151 1309
rect 225 1135 241 1169
rect 275 1135 309 1169
rect 343 1135 377 1169
rect 411 1135 552 1169
rect 225 897 241 931
rect 275 897 309 931
rect 343 897 377 931
rect 411 897 427 931
rect 117 762 151 778
rect 492 693 552 1135
rect 225 659 241 693
rect 275 659 309 693
rect 343 659 377 693
rect 411 659 552 693
rect 492 606 552 659
rect 492 572 505 606
rect 539 572 552 606
rect 492 519 552 572
rect 95 485 111 519
rect 145 485 179 519
rect 213 485 247 519
rect 281 485 315 519
rect 349 485 383 519
rect 417 485 451 519
rect 485 485 519 519
rect 553 485 569 519
rect 95 129 111 163
rect 145 129 179 163
rect 213 129 247 163
rect 281 129 315 163
rect 349 129 383 163
rect 417 129 451 163
rect 485 129 519 163
rect 553 129 569 163
rect 111 57 553 129
rect 0 23 77 57
rect 111 23 145 57
rect 179 23 213 57
rect 247 23 281 57
rect 315 23 349 57
rect 383 23 417 57
rect 451 23 485 57
rect 519 23 553 57
rect 587 23 664 57
<< viali >>
rect 309 1478 343 1512
rect 457 1352 491 1386
rect 193 1309 227 1343
rect 241 897 275 931
rect 377 897 411 931
rect 505 572 539 606
rect 77 23 111 57
rect 553 23 587 57
<< metal1 >>
rect 0 1512 664 1525
rect 0 1478 309 1512
rect 343 1478 664 1512
rect 0 1465 664 1478
rect 448 1395 500 1401
rect 184 1352 236 1358
rect 448 1337 500 1343
rect 184 1294 236 1300
rect 0 931 664 944
rect 0 897 241 931
rect 275 897 377 931
rect 411 897 664 931
rect 0 884 664 897
rect 496 615 548 621
rect 496 557 548 563
rect 0 66 664 80
rect 52 57 664 66
rect 52 23 77 57
rect 111 23 553 57
rect 587 23 664 57
rect 52 14 664 23
rect 0 0 664 14
<< via1 >>
rect 448 1386 500 1395
rect 184 1343 236 1352
rect 184 1309 193 1343
rect 193 1309 227 1343
rect 227 1309 236 1343
rect 448 1352 457 1386
rect 457 1352 491 1386
rect 491 1352 500 1386
rect 448 1343 500 1352
rect 184 1300 236 1309
rect 496 606 548 615
rect 496 572 505 606
rect 505 572 539 606
rect 539 572 548 606
rect 496 563 548 572
rect 0 14 52 66
<< metal2 >>
rect 0 1492 28 1545
rect 0 1483 56 1492
rect 0 1418 56 1427
rect 0 72 28 1418
rect 460 1401 488 1545
rect 448 1395 500 1401
rect 182 1354 238 1363
rect 448 1337 500 1343
rect 182 1289 238 1298
rect 496 615 548 621
rect 496 557 548 563
rect 0 66 52 72
rect 0 8 52 14
rect 0 0 28 8
rect 508 0 536 557
<< via2 >>
rect 0 1427 56 1483
rect 182 1352 238 1354
rect 182 1300 184 1352
rect 184 1300 236 1352
rect 236 1300 238 1352
rect 182 1298 238 1300
<< metal3 >>
rect 0 1488 664 1545
rect -5 1483 664 1488
rect -5 1427 0 1483
rect 56 1476 664 1483
rect 56 1427 61 1476
rect -5 1422 61 1427
rect 0 1176 60 1422
rect 150 1358 270 1386
rect 150 1294 178 1358
rect 242 1294 270 1358
rect 150 1266 270 1294
rect 360 1176 664 1476
rect 0 152 664 1176
rect 0 88 8 152
rect 72 88 664 152
rect 0 0 664 88
<< via3 >>
rect 178 1354 242 1358
rect 178 1298 182 1354
rect 182 1298 238 1354
rect 238 1298 242 1354
rect 178 1294 242 1298
rect 8 88 72 152
<< mimcap >>
rect 130 958 534 998
rect 130 100 170 958
rect 494 100 534 958
rect 130 60 534 100
<< mimcapcontact >>
rect 170 100 494 958
<< metal4 >>
rect 0 152 80 1545
rect 0 88 8 152
rect 72 88 80 152
rect 160 1358 260 1359
rect 160 1294 178 1358
rect 242 1294 260 1358
rect 160 968 260 1294
rect 160 958 504 968
rect 160 100 170 958
rect 494 100 504 958
rect 160 90 504 100
rect 0 0 80 88
<< labels >>
rlabel via3 200 1316 220 1336 0 h
rlabel metal1 624 1465 664 1525 0 vin
port 1 nsew signal input
rlabel metal2 460 1505 488 1545 0 s
port 2 nsew signal input
rlabel metal2 508 0 536 40 0 tap
port 3 nsew signal output
rlabel poly 634 174 664 474 0 nb
port 4 nsew signal input
rlabel metal1 624 884 664 944 0 vdd
port 5 nsew power bidirectional
rlabel metal1 624 0 664 80 0 vss
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 664 1545
<< end >>
