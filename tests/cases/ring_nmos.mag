magic
tech sky130A
magscale 1 2
timestamp 1797889600
<< nmos >>
rect 100 60 130 260
<< ndiff >>
rect 40 60 100 260
rect 130 60 190 260
<< poly >>
rect 100 20 130 60
rect 100 260 130 300
<< metal1 >>
rect 0 120 40 200
rect 190 120 230 200
rect 90 300 140 340
rect 90 -20 140 20
<< labels >>
rlabel metal1 0 120 40 200 7 D
port 1 w signal bidirectional
rlabel metal1 90 300 140 340 1 G
port 2 n signal input
rlabel metal1 190 120 230 200 3 S
port 3 e signal bidirectional
rlabel metal1 90 -20 140 20 5 B
port 4 s ground bidirectional
<< end >>
