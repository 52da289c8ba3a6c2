magic
tech sky130A
timestamp 1797889600
<< metal3 >>
rect 0 0 3190 3300
<< mimcap >>
rect 14 3211 3176 3231
rect 14 89 2996 3211
rect 3156 89 3176 3211
rect 14 69 3176 89
<< mimcapcontact >>
rect 2996 89 3156 3211
<< metal4 >>
rect 2986 3211 3166 3300
rect 2986 89 2996 3211
rect 3156 89 3166 3211
rect 2986 0 3166 89
<< labels >>
rlabel metal4 2986 0 3166 3300 0 TOP
port 1 nsew signal bidirectional
rlabel metal3 0 0 3190 69 5 BOT
port 2 s signal bidirectional
<< end >>
