magic
tech sky130A
magscale 1 2
timestamp 1797910897
<< nwell >>
rect 404 84 604 1092
<< nbase >>
rect 84 84 404 1092
rect 604 84 1468 1092
<< pdiff >>
rect 248 639 384 656
rect 248 537 265 639
rect 367 537 384 639
rect 248 520 384 537
rect 624 911 1304 928
rect 624 265 641 911
rect 1287 265 1304 911
rect 624 248 1304 265
<< pdiffc >>
rect 265 537 367 639
rect 641 265 1287 911
<< psubdiff >>
rect 0 1164 1552 1176
rect 0 1130 24 1164
rect 1528 1130 1552 1164
rect 0 1118 1552 1130
rect 0 1084 58 1118
rect 0 92 12 1084
rect 46 92 58 1084
rect 1494 1084 1552 1118
rect 0 58 58 92
rect 1494 92 1506 1084
rect 1540 92 1552 1084
rect 1494 58 1552 92
rect 0 46 1552 58
rect 0 12 24 46
rect 1528 12 1552 46
rect 0 0 1552 12
<< nsubdiff >>
rect 120 1044 1432 1056
rect 120 1010 144 1044
rect 1408 1010 1432 1044
rect 120 998 487 1010
rect 120 964 178 998
rect 120 212 132 964
rect 166 212 178 964
rect 120 178 178 212
rect 475 178 487 998
rect 120 166 487 178
rect 521 998 1432 1010
rect 521 178 533 998
rect 1374 964 1432 998
rect 1374 212 1386 964
rect 1420 212 1432 964
rect 1374 178 1432 212
rect 521 166 1432 178
rect 120 132 144 166
rect 1408 132 1432 166
rect 120 120 1432 132
<< psubdiffcont >>
rect 24 1130 1528 1164
rect 12 92 46 1084
rect 1506 92 1540 1084
rect 24 12 1528 46
<< nsubdiffcont >>
rect 144 1010 1408 1044
rect 132 212 166 964
rect 487 166 521 1010
rect 1386 212 1420 964
rect 144 132 1408 166
<< locali >>
rect 0 1164 1552 1176
rect 0 1130 24 1164
rect 1528 1130 1552 1164
rect 0 1084 1552 1130
rect 0 92 12 1084
rect 46 1044 1506 1084
rect 46 1010 144 1044
rect 1408 1010 1506 1044
rect 46 998 487 1010
rect 46 964 178 998
rect 46 212 132 964
rect 166 212 178 964
rect 249 537 265 639
rect 367 537 383 639
rect 46 178 178 212
rect 475 178 487 998
rect 46 166 487 178
rect 521 998 1506 1010
rect 521 178 533 998
rect 1374 964 1506 998
rect 625 265 641 911
rect 1287 265 1303 911
rect 1374 212 1386 964
rect 1420 212 1506 964
rect 1374 178 1506 212
rect 521 166 1506 178
rect 46 132 144 166
rect 1408 132 1506 166
rect 46 92 1506 132
rect 1540 92 1552 1084
rect 0 46 1552 92
rect 0 12 24 46
rect 1528 12 1552 46
rect 0 0 1552 12
<< viali >>
rect 265 537 367 639
rect 641 265 1287 911
rect 100 12 1452 46
<< metal1 >>
rect 266 651 366 1176
rect 884 923 1044 1176
rect 635 911 1293 923
rect 259 639 373 651
rect 259 537 265 639
rect 367 537 373 639
rect 259 525 373 537
rect 635 265 641 911
rect 1287 265 1293 911
rect 635 253 1293 265
rect 0 46 1552 58
rect 0 12 100 46
rect 1452 12 1552 46
rect 0 0 1552 12
<< labels >>
rlabel metal1 266 1136 366 1176 1 ES
port 1 n signal bidirectional
rlabel metal1 884 1136 1044 1176 1 ER
port 2 n signal bidirectional
rlabel metal1 0 0 1552 58 5 VSS
port 3 s ground bidirectional
<< end >>
