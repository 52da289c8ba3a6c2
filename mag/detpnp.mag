magic
tech sky130A
magscale 1 2
timestamp 1797924659
<< nbase >>
rect 84 84 548 1092
rect 802 84 1810 1092
<< pdiff >>
rect 248 639 384 656
rect 248 537 265 639
rect 367 537 384 639
rect 248 520 384 537
rect 966 911 1646 928
rect 966 265 983 911
rect 1629 265 1646 911
rect 966 248 1646 265
<< pdiffc >>
rect 265 537 367 639
rect 983 265 1629 911
<< psubdiff >>
rect 0 1164 1894 1176
rect 0 1130 24 1164
rect 1870 1130 1894 1164
rect 0 1118 1894 1130
rect 0 1084 58 1118
rect 0 92 12 1084
rect 46 92 58 1084
rect 574 1084 632 1118
rect 0 58 58 92
rect 574 92 586 1084
rect 620 92 632 1084
rect 1836 1084 1894 1118
rect 574 58 632 92
rect 1836 92 1848 1084
rect 1882 92 1894 1084
rect 1836 58 1894 92
rect 0 46 1894 58
rect 0 12 24 46
rect 1870 12 1894 46
rect 0 0 1894 12
<< nsubdiff >>
rect 120 1044 512 1056
rect 120 1010 144 1044
rect 488 1010 512 1044
rect 120 998 512 1010
rect 120 964 178 998
rect 120 212 132 964
rect 166 212 178 964
rect 454 964 512 998
rect 120 178 178 212
rect 454 212 466 964
rect 500 212 512 964
rect 454 178 512 212
rect 120 166 512 178
rect 120 132 144 166
rect 488 132 512 166
rect 120 120 512 132
rect 838 1044 1774 1056
rect 838 1010 862 1044
rect 1750 1010 1774 1044
rect 838 998 1774 1010
rect 838 964 896 998
rect 838 212 850 964
rect 884 212 896 964
rect 1716 964 1774 998
rect 838 178 896 212
rect 1716 212 1728 964
rect 1762 212 1774 964
rect 1716 178 1774 212
rect 838 166 1774 178
rect 838 132 862 166
rect 1750 132 1774 166
rect 838 120 1774 132
<< psubdiffcont >>
rect 24 1130 1870 1164
rect 12 92 46 1084
rect 586 92 620 1084
rect 1848 92 1882 1084
rect 24 12 1870 46
<< nsubdiffcont >>
rect 144 1010 488 1044
rect 132 212 166 964
rect 466 212 500 964
rect 144 132 488 166
rect 862 1010 1750 1044
rect 850 212 884 964
rect 1728 212 1762 964
rect 862 132 1750 166
<< locali >>
rect 0 1164 1894 1176
rect 0 1130 24 1164
rect 1870 1130 1894 1164
rect 0 1084 1894 1130
rect 0 92 12 1084
rect 46 1044 586 1084
rect 46 1010 144 1044
rect 488 1010 586 1044
rect 46 998 586 1010
rect 46 964 178 998
rect 46 212 132 964
rect 166 212 178 964
rect 454 964 586 998
rect 249 537 265 639
rect 367 537 383 639
rect 46 178 178 212
rect 454 212 466 964
rect 500 212 586 964
rect 454 178 586 212
rect 46 166 586 178
rect 46 132 144 166
rect 488 132 586 166
rect 46 92 586 132
rect 620 1044 1848 1084
rect 620 1010 862 1044
rect 1750 1010 1848 1044
rect 620 998 1848 1010
rect 620 964 896 998
rect 620 212 850 964
rect 884 212 896 964
rect 1716 964 1848 998
rect 967 265 983 911
rect 1629 265 1645 911
rect 620 178 896 212
rect 1716 212 1728 964
rect 1762 212 1848 964
rect 1716 178 1848 212
rect 620 166 1848 178
rect 620 132 862 166
rect 1750 132 1848 166
rect 620 92 1848 132
rect 1882 92 1894 1084
rect 0 46 1894 92
rect 0 12 24 46
rect 1870 12 1894 46
rect 0 0 1894 12
<< viali >>
rect 265 537 367 639
rect 983 265 1629 911
rect 100 12 1794 46
<< metal1 >>
rect 266 651 366 1176
rect 1226 923 1386 1176
rect 977 911 1635 923
rect 259 639 373 651
rect 259 537 265 639
rect 367 537 373 639
rect 259 525 373 537
rect 977 265 983 911
rect 1629 265 1635 911
rect 977 253 1635 265
rect 0 46 1894 58
rect 0 12 100 46
rect 1794 12 1894 46
rect 0 0 1894 12
<< labels >>
rlabel metal1 266 1136 366 1176 0 ES
port 1 nsew
rlabel metal1 1226 1136 1386 1176 0 ER
port 2 nsew
rlabel metal1 0 0 1894 58 0 VSS
port 3 nsew
<< end >>
