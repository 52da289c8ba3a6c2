magic
tech sky130A
magscale 1 2
timestamp 1797889600
<< metal2 >>
rect 0 0 400 80
rect 0 110 400 190
<< labels >>
rlabel metal2 0 0 80 80 7 A
port 1 w signal bidirectional
rlabel metal2 0 110 80 190 7 B
port 2 w signal bidirectional
<< end >>
