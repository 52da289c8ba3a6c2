magic
tech sky130A
magscale 1 2
timestamp 1797924659
<< nbase >>
rect 84 84 548 1092
rect 802 84 1266 1092
rect 1520 84 1984 1092
rect 2238 84 2702 1092
rect 2956 84 3964 1092
<< pdiff >>
rect 3120 911 3800 928
rect 3120 265 3137 911
rect 3783 265 3800 911
rect 248 639 384 656
rect 966 639 1102 656
rect 1684 639 1820 656
rect 2402 639 2538 656
rect 248 537 265 639
rect 367 537 384 639
rect 966 537 983 639
rect 1085 537 1102 639
rect 1684 537 1701 639
rect 1803 537 1820 639
rect 2402 537 2419 639
rect 2521 537 2538 639
rect 248 520 384 537
rect 966 520 1102 537
rect 1684 520 1820 537
rect 2402 520 2538 537
rect 3120 248 3800 265
<< pdiffc >>
rect 3137 265 3783 911
rect 265 537 367 639
rect 983 537 1085 639
rect 1701 537 1803 639
rect 2419 537 2521 639
<< psubdiff >>
rect 0 1164 4048 1176
rect 0 1130 24 1164
rect 4024 1130 4048 1164
rect 0 1118 4048 1130
rect 0 1084 58 1118
rect 574 1084 632 1118
rect 718 1084 776 1118
rect 1292 1084 1350 1118
rect 1436 1084 1494 1118
rect 2010 1084 2068 1118
rect 2154 1084 2212 1118
rect 2728 1084 2786 1118
rect 3990 1084 4048 1118
rect 0 92 12 1084
rect 46 92 58 1084
rect 574 92 586 1084
rect 620 92 632 1084
rect 718 92 730 1084
rect 764 92 776 1084
rect 1292 92 1304 1084
rect 1338 92 1350 1084
rect 1436 92 1448 1084
rect 1482 92 1494 1084
rect 2010 92 2022 1084
rect 2056 92 2068 1084
rect 2154 92 2166 1084
rect 2200 92 2212 1084
rect 2728 92 2740 1084
rect 2774 92 2786 1084
rect 3990 92 4002 1084
rect 4036 92 4048 1084
rect 0 58 58 92
rect 574 58 632 92
rect 718 58 776 92
rect 1292 58 1350 92
rect 1436 58 1494 92
rect 2010 58 2068 92
rect 2154 58 2212 92
rect 2728 58 2786 92
rect 3990 58 4048 92
rect 0 46 4048 58
rect 0 12 24 46
rect 4024 12 4048 46
rect 0 0 4048 12
<< nsubdiff >>
rect 120 1044 512 1056
rect 838 1044 1230 1056
rect 1556 1044 1948 1056
rect 2274 1044 2666 1056
rect 2992 1044 3928 1056
rect 120 1010 144 1044
rect 488 1010 512 1044
rect 838 1010 862 1044
rect 1206 1010 1230 1044
rect 1556 1010 1580 1044
rect 1924 1010 1948 1044
rect 2274 1010 2298 1044
rect 2642 1010 2666 1044
rect 2992 1010 3016 1044
rect 3904 1010 3928 1044
rect 120 998 512 1010
rect 838 998 1230 1010
rect 1556 998 1948 1010
rect 2274 998 2666 1010
rect 2992 998 3928 1010
rect 120 964 178 998
rect 454 964 512 998
rect 838 964 896 998
rect 1172 964 1230 998
rect 1556 964 1614 998
rect 1890 964 1948 998
rect 2274 964 2332 998
rect 2608 964 2666 998
rect 2992 964 3050 998
rect 3870 964 3928 998
rect 120 212 132 964
rect 166 212 178 964
rect 454 212 466 964
rect 500 212 512 964
rect 838 212 850 964
rect 884 212 896 964
rect 1172 212 1184 964
rect 1218 212 1230 964
rect 1556 212 1568 964
rect 1602 212 1614 964
rect 1890 212 1902 964
rect 1936 212 1948 964
rect 2274 212 2286 964
rect 2320 212 2332 964
rect 2608 212 2620 964
rect 2654 212 2666 964
rect 2992 212 3004 964
rect 3038 212 3050 964
rect 3870 212 3882 964
rect 3916 212 3928 964
rect 120 178 178 212
rect 454 178 512 212
rect 838 178 896 212
rect 1172 178 1230 212
rect 1556 178 1614 212
rect 1890 178 1948 212
rect 2274 178 2332 212
rect 2608 178 2666 212
rect 2992 178 3050 212
rect 3870 178 3928 212
rect 120 166 512 178
rect 838 166 1230 178
rect 1556 166 1948 178
rect 2274 166 2666 178
rect 2992 166 3928 178
rect 120 132 144 166
rect 488 132 512 166
rect 838 132 862 166
rect 1206 132 1230 166
rect 1556 132 1580 166
rect 1924 132 1948 166
rect 2274 132 2298 166
rect 2642 132 2666 166
rect 2992 132 3016 166
rect 3904 132 3928 166
rect 120 120 512 132
rect 838 120 1230 132
rect 1556 120 1948 132
rect 2274 120 2666 132
rect 2992 120 3928 132
<< psubdiffcont >>
rect 24 1130 4024 1164
rect 12 92 46 1084
rect 586 92 620 1084
rect 730 92 764 1084
rect 1304 92 1338 1084
rect 1448 92 1482 1084
rect 2022 92 2056 1084
rect 2166 92 2200 1084
rect 2740 92 2774 1084
rect 4002 92 4036 1084
rect 24 12 4024 46
<< nsubdiffcont >>
rect 144 1010 488 1044
rect 862 1010 1206 1044
rect 1580 1010 1924 1044
rect 2298 1010 2642 1044
rect 3016 1010 3904 1044
rect 132 212 166 964
rect 466 212 500 964
rect 850 212 884 964
rect 1184 212 1218 964
rect 1568 212 1602 964
rect 1902 212 1936 964
rect 2286 212 2320 964
rect 2620 212 2654 964
rect 3004 212 3038 964
rect 3882 212 3916 964
rect 144 132 488 166
rect 862 132 1206 166
rect 1580 132 1924 166
rect 2298 132 2642 166
rect 3016 132 3904 166
<< locali >>
rect 0 1164 4048 1176
rect 0 1130 24 1164
rect 4024 1130 4048 1164
rect 0 1084 4048 1130
rect 0 92 12 1084
rect 46 1044 586 1084
rect 718 92 730 1084
rect 764 1044 1304 1084
rect 1436 92 1448 1084
rect 1482 1044 2022 1084
rect 2154 92 2166 1084
rect 2200 1044 2740 1084
rect 2774 1044 4002 1084
rect 4036 92 4048 1084
rect 46 1010 144 1044
rect 488 1010 586 1044
rect 764 1010 862 1044
rect 1206 1010 1304 1044
rect 1482 1010 1580 1044
rect 1924 1010 2022 1044
rect 2200 1010 2298 1044
rect 2642 1010 2740 1044
rect 2774 1010 3016 1044
rect 3904 1010 4002 1044
rect 46 998 586 1010
rect 764 998 1304 1010
rect 1482 998 2022 1010
rect 2200 998 2740 1010
rect 2774 998 4002 1010
rect 46 964 178 998
rect 454 964 586 998
rect 764 964 896 998
rect 1172 964 1304 998
rect 1482 964 1614 998
rect 1890 964 2022 998
rect 2200 964 2332 998
rect 2608 964 2740 998
rect 2774 964 3050 998
rect 3870 964 4002 998
rect 46 212 132 964
rect 166 212 178 964
rect 454 212 466 964
rect 500 212 586 964
rect 764 212 850 964
rect 884 212 896 964
rect 1172 212 1184 964
rect 1218 212 1304 964
rect 1482 212 1568 964
rect 1602 212 1614 964
rect 1890 212 1902 964
rect 1936 212 2022 964
rect 2200 212 2286 964
rect 2320 212 2332 964
rect 2608 212 2620 964
rect 2654 212 2740 964
rect 2774 212 3004 964
rect 3038 212 3050 964
rect 3870 212 3882 964
rect 3916 212 4002 964
rect 3121 265 3137 911
rect 3783 265 3799 911
rect 249 537 265 639
rect 367 537 383 639
rect 967 537 983 639
rect 1085 537 1101 639
rect 1685 537 1701 639
rect 1803 537 1819 639
rect 2403 537 2419 639
rect 2521 537 2537 639
rect 46 178 178 212
rect 454 178 586 212
rect 764 178 896 212
rect 1172 178 1304 212
rect 1482 178 1614 212
rect 1890 178 2022 212
rect 2200 178 2332 212
rect 2608 178 2740 212
rect 2774 178 3050 212
rect 3870 178 4002 212
rect 46 166 586 178
rect 764 166 1304 178
rect 1482 166 2022 178
rect 2200 166 2740 178
rect 2774 166 4002 178
rect 46 132 144 166
rect 488 132 586 166
rect 764 132 862 166
rect 1206 132 1304 166
rect 1482 132 1580 166
rect 1924 132 2022 166
rect 2200 132 2298 166
rect 2642 132 2740 166
rect 2774 132 3016 166
rect 3904 132 4002 166
rect 46 92 586 132
rect 764 92 1304 132
rect 1482 92 2022 132
rect 2200 92 2740 132
rect 2774 92 4002 132
rect 0 46 4048 92
rect 0 12 24 46
rect 4024 12 4048 46
rect 0 0 4048 12
<< viali >>
rect 3137 265 3783 911
rect 265 537 367 639
rect 983 537 1085 639
rect 1701 537 1803 639
rect 2419 537 2521 639
rect 100 12 3948 46
<< metal1 >>
rect 266 651 366 1176
rect 984 651 1084 1176
rect 1702 651 1802 1176
rect 2420 651 2520 1176
rect 3380 923 3540 1176
rect 3131 911 3789 923
rect 3131 265 3137 911
rect 3783 265 3789 911
rect 259 639 373 651
rect 977 639 1091 651
rect 1695 639 1809 651
rect 2413 639 2527 651
rect 259 537 265 639
rect 367 537 373 639
rect 977 537 983 639
rect 1085 537 1091 639
rect 1695 537 1701 639
rect 1803 537 1809 639
rect 2413 537 2419 639
rect 2521 537 2527 639
rect 259 525 373 537
rect 977 525 1091 537
rect 1695 525 1809 537
rect 2413 525 2527 537
rect 3131 253 3789 265
rect 0 46 4048 58
rect 0 12 100 46
rect 3948 12 4048 46
rect 0 0 4048 12
<< labels >>
rlabel metal1 266 1136 366 1176 0 ES
port 1 nsew
rlabel metal1 3380 1136 3540 1176 0 ER
port 2 nsew
rlabel metal1 0 0 4048 58 0 VSS
port 3 nsew
rlabel metal1 984 1136 1084 1176 0 EH1
port 4 nsew
rlabel metal1 1702 1136 1802 1176 0 EH2
port 5 nsew
rlabel metal1 2420 1136 2520 1176 0 EH3
port 6 nsew
<< end >>
