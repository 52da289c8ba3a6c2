magic
tech sky130A
magscale 1 2
timestamp 1797889646
<< nwell >>
rect 0 133 554 1005
<< pmoslvt >>
rect 108 169 308 969
<< pdiff >>
rect 36 957 108 969
rect 36 181 48 957
rect 82 181 108 957
rect 36 169 108 181
rect 308 957 380 969
rect 308 181 334 957
rect 368 181 380 957
rect 308 169 380 181
<< pdiffc >>
rect 48 181 82 957
rect 334 181 368 957
<< psubdiff >>
rect 25 83 529 107
rect 25 49 50 83
rect 504 49 529 83
rect 25 25 529 49
<< nsubdiff >>
rect 436 945 518 969
rect 436 193 460 945
rect 494 193 518 945
rect 436 169 518 193
<< psubdiffcont >>
rect 50 49 504 83
<< nsubdiffcont >>
rect 460 193 494 945
<< poly >>
rect 108 1063 308 1079
rect 108 1029 124 1063
rect 292 1029 308 1063
rect 108 969 308 1029
rect 108 143 308 169
<< polycont >>
rect 124 1029 292 1063
<< locali >>
rect 108 1029 124 1063
rect 292 1029 308 1063
rect 48 957 82 973
rect 48 165 82 181
rect 334 957 494 973
rect 368 949 494 957
rect 368 189 460 949
rect 368 181 494 189
rect 334 165 494 181
rect 34 49 50 83
rect 504 49 520 83
<< viali >>
rect 191 1029 225 1063
rect 48 189 82 949
rect 334 189 368 949
rect 460 945 494 949
rect 460 193 494 945
rect 460 189 494 193
rect 56 49 498 83
<< metal1 >>
rect 148 1063 268 1109
rect 148 1029 191 1063
rect 225 1029 268 1063
rect 148 1017 268 1029
rect 0 949 94 969
rect 0 189 48 949
rect 82 189 94 949
rect 0 169 94 189
rect 322 949 554 969
rect 322 189 334 949
rect 368 189 460 949
rect 494 189 554 949
rect 322 169 554 189
rect 0 83 554 107
rect 0 49 56 83
rect 498 49 554 83
rect 0 0 554 49
<< labels >>
rlabel metal1 0 169 94 969 7 A
port 1 w signal bidirectional
rlabel metal1 322 169 554 969 3 B
port 2 e signal bidirectional
rlabel metal1 148 1017 268 1109 1 G
port 3 n signal input
rlabel metal1 0 0 554 107 5 VSS
port 4 s ground bidirectional
<< end >>
