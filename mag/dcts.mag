magic
tech sky130A
magscale 1 2
timestamp 1797910573
<< nwell >>
rect 0 133 554 1405
<< pmoslvt >>
rect 108 169 308 1369
<< pdiff >>
rect 36 1357 108 1369
rect 36 181 48 1357
rect 82 181 108 1357
rect 36 169 108 181
rect 308 1357 380 1369
rect 308 181 334 1357
rect 368 181 380 1357
rect 308 169 380 181
<< pdiffc >>
rect 48 181 82 1357
rect 334 181 368 1357
<< psubdiff >>
rect 25 83 529 107
rect 25 49 50 83
rect 504 49 529 83
rect 25 25 529 49
<< nsubdiff >>
rect 436 1345 518 1369
rect 436 193 460 1345
rect 494 193 518 1345
rect 436 169 518 193
<< psubdiffcont >>
rect 50 49 504 83
<< nsubdiffcont >>
rect 460 193 494 1345
<< poly >>
rect 108 1463 308 1479
rect 108 1429 124 1463
rect 292 1429 308 1463
rect 108 1369 308 1429
rect 108 143 308 169
<< polycont >>
rect 124 1429 292 1463
<< locali >>
rect 108 1429 124 1463
rect 292 1429 308 1463
rect 48 1357 82 1373
rect 48 165 82 181
rect 334 1357 494 1373
rect 368 1349 494 1357
rect 368 189 460 1349
rect 368 181 494 189
rect 334 165 494 181
rect 34 49 50 83
rect 504 49 520 83
<< viali >>
rect 191 1429 225 1463
rect 48 189 82 1349
rect 334 189 368 1349
rect 460 1345 494 1349
rect 460 193 494 1345
rect 460 189 494 193
rect 56 49 498 83
<< metal1 >>
rect 148 1463 268 1509
rect 148 1429 191 1463
rect 225 1429 268 1463
rect 148 1417 268 1429
rect 0 1349 94 1369
rect 0 189 48 1349
rect 82 189 94 1349
rect 0 169 94 189
rect 322 1349 554 1369
rect 322 189 334 1349
rect 368 189 460 1349
rect 494 189 554 1349
rect 322 169 554 189
rect 0 83 554 107
rect 0 49 56 83
rect 498 49 554 83
rect 0 0 554 49
<< labels >>
rlabel metal1 0 169 94 1369 7 A
port 1 w signal bidirectional
rlabel metal1 322 169 554 1369 3 B
port 2 e signal bidirectional
rlabel metal1 0 0 554 107 5 VSS
port 4 s ground bidirectional
rlabel metal1 148 1417 268 1509 1 G
port 3 n signal input
<< end >>
