magic
tech sky130A
magscale 1 2
timestamp 1797924853
<< nmos >>
rect 138 0 538 200
rect 598 0 998 200
rect 1174 0 1574 200
rect 1634 0 2034 200
rect 2210 0 2610 200
rect 2670 0 3070 200
rect 3246 0 3646 200
rect 3706 0 4106 200
<< ndiff >>
rect 80 188 138 200
rect 80 12 92 188
rect 126 12 138 188
rect 80 0 138 12
rect 538 0 598 200
rect 998 188 1056 200
rect 998 12 1010 188
rect 1044 12 1056 188
rect 998 0 1056 12
rect 1116 188 1174 200
rect 1116 12 1128 188
rect 1162 12 1174 188
rect 1116 0 1174 12
rect 1574 0 1634 200
rect 2034 188 2092 200
rect 2034 12 2046 188
rect 2080 12 2092 188
rect 2034 0 2092 12
rect 2152 188 2210 200
rect 2152 12 2164 188
rect 2198 12 2210 188
rect 2152 0 2210 12
rect 2610 0 2670 200
rect 3070 188 3128 200
rect 3070 12 3082 188
rect 3116 12 3128 188
rect 3070 0 3128 12
rect 3188 188 3246 200
rect 3188 12 3200 188
rect 3234 12 3246 188
rect 3188 0 3246 12
rect 3646 0 3706 200
rect 4106 188 4164 200
rect 4106 12 4118 188
rect 4152 12 4164 188
rect 4106 0 4164 12
<< ndiffc >>
rect 92 12 126 188
rect 1010 12 1044 188
rect 1128 12 1162 188
rect 2046 12 2080 188
rect 2164 12 2198 188
rect 3082 12 3116 188
rect 3200 12 3234 188
rect 4118 12 4152 188
<< psubdiff >>
rect 40 -552 4204 -524
rect 40 -586 70 -552
rect 4174 -586 4204 -552
rect 40 -614 4204 -586
<< psubdiffcont >>
rect 70 -586 4174 -552
<< poly >>
rect 138 294 538 310
rect 138 260 321 294
rect 355 260 538 294
rect 138 200 538 260
rect 598 294 998 310
rect 598 260 781 294
rect 815 260 998 294
rect 598 200 998 260
rect 1174 294 1574 310
rect 1174 260 1357 294
rect 1391 260 1574 294
rect 1174 200 1574 260
rect 1634 294 2034 310
rect 1634 260 1817 294
rect 1851 260 2034 294
rect 1634 200 2034 260
rect 2210 294 2610 310
rect 2210 260 2393 294
rect 2427 260 2610 294
rect 2210 200 2610 260
rect 2670 294 3070 310
rect 2670 260 2853 294
rect 2887 260 3070 294
rect 2670 200 3070 260
rect 3246 294 3646 310
rect 3246 260 3429 294
rect 3463 260 3646 294
rect 3246 200 3646 260
rect 3706 294 4106 310
rect 3706 260 3889 294
rect 3923 260 4106 294
rect 3706 200 4106 260
rect 138 -26 538 0
rect 598 -26 998 0
rect 1174 -26 1574 0
rect 1634 -26 2034 0
rect 2210 -26 2610 0
rect 2670 -26 3070 0
rect 3246 -26 3646 0
rect 3706 -26 4106 0
<< polycont >>
rect 321 260 355 294
rect 781 260 815 294
rect 1357 260 1391 294
rect 1817 260 1851 294
rect 2393 260 2427 294
rect 2853 260 2887 294
rect 3429 260 3463 294
rect 3889 260 3923 294
<< locali >>
rect 321 294 355 314
rect 321 240 355 260
rect 781 294 815 314
rect 781 240 815 260
rect 1357 294 1391 314
rect 1357 240 1391 260
rect 1817 294 1851 314
rect 1817 240 1851 260
rect 2393 294 2427 314
rect 2393 240 2427 260
rect 2853 294 2887 314
rect 2853 240 2887 260
rect 3429 294 3463 314
rect 3429 240 3463 260
rect 3889 294 3923 314
rect 3889 240 3923 260
rect 92 188 126 204
rect 92 -4 126 12
rect 1010 188 1044 204
rect 1010 -4 1044 12
rect 1128 188 1162 204
rect 1128 -4 1162 12
rect 2046 188 2080 204
rect 2046 -4 2080 12
rect 2164 188 2198 204
rect 2164 -4 2198 12
rect 3082 188 3116 204
rect 3082 -4 3116 12
rect 3200 188 3234 204
rect 3200 -4 3234 12
rect 4118 188 4152 204
rect 4118 -4 4152 12
rect 54 -552 4190 -536
rect 54 -586 70 -552
rect 4174 -586 4190 -552
rect 54 -602 4190 -586
<< viali >>
rect 321 260 355 294
rect 781 260 815 294
rect 1357 260 1391 294
rect 1817 260 1851 294
rect 2393 260 2427 294
rect 2853 260 2887 294
rect 3429 260 3463 294
rect 3889 260 3923 294
rect 92 12 126 188
rect 1010 12 1044 188
rect 1128 12 1162 188
rect 2046 12 2080 188
rect 2164 12 2198 188
rect 3082 12 3116 188
rect 3200 12 3234 188
rect 4118 12 4152 188
rect 70 -586 4174 -552
<< metal1 >>
rect 312 426 364 432
rect 312 368 364 374
rect 772 426 824 432
rect 772 368 824 374
rect 1348 426 1400 432
rect 1348 368 1400 374
rect 1808 426 1860 432
rect 1808 368 1860 374
rect 315 306 361 368
rect 775 306 821 368
rect 315 294 821 306
rect 315 260 321 294
rect 355 260 781 294
rect 815 260 821 294
rect 315 248 821 260
rect 1351 306 1397 368
rect 1811 306 1857 368
rect 1351 294 1857 306
rect 1351 260 1357 294
rect 1391 260 1817 294
rect 1851 260 1857 294
rect 1351 248 1857 260
rect 2158 294 2893 306
rect 2158 260 2393 294
rect 2427 260 2853 294
rect 2887 260 2893 294
rect 2158 248 2893 260
rect 3423 294 4158 306
rect 3423 260 3429 294
rect 3463 260 3889 294
rect 3923 260 4158 294
rect 3423 248 4158 260
rect 86 188 132 200
rect 86 12 92 188
rect 126 12 132 188
rect 86 -88 132 12
rect 1004 188 1050 200
rect 1004 12 1010 188
rect 1044 12 1050 188
rect 83 -94 135 -88
rect 83 -152 135 -146
rect 1004 -248 1050 12
rect 1122 188 1168 200
rect 1122 12 1128 188
rect 1162 12 1168 188
rect 1122 -248 1168 12
rect 2040 188 2086 200
rect 2040 12 2046 188
rect 2080 12 2086 188
rect 2040 -88 2086 12
rect 2158 188 2204 248
rect 2158 12 2164 188
rect 2198 12 2204 188
rect 2037 -94 2089 -88
rect 2037 -152 2089 -146
rect 2158 -248 2204 12
rect 3076 188 3122 200
rect 3076 12 3082 188
rect 3116 12 3122 188
rect 1001 -254 1053 -248
rect 1001 -312 1053 -306
rect 1119 -254 1171 -248
rect 1119 -312 1171 -306
rect 2155 -254 2207 -248
rect 2155 -312 2207 -306
rect 3076 -408 3122 12
rect 3194 188 3240 200
rect 3194 12 3200 188
rect 3234 12 3240 188
rect 3194 -408 3240 12
rect 4112 188 4158 248
rect 4112 12 4118 188
rect 4152 12 4158 188
rect 4112 -248 4158 12
rect 4109 -254 4161 -248
rect 4109 -312 4161 -306
rect 3073 -414 3125 -408
rect 3073 -472 3125 -466
rect 3191 -414 3243 -408
rect 3191 -472 3243 -466
rect 0 -552 4244 -540
rect 0 -586 70 -552
rect 4174 -586 4244 -552
rect 0 -598 4244 -586
<< via1 >>
rect 312 374 364 426
rect 772 374 824 426
rect 1348 374 1400 426
rect 1808 374 1860 426
rect 83 -146 135 -94
rect 2037 -146 2089 -94
rect 1001 -306 1053 -254
rect 1119 -306 1171 -254
rect 2155 -306 2207 -254
rect 4109 -306 4161 -254
rect 3073 -466 3125 -414
rect 3191 -466 3243 -414
<< metal2 >>
rect 0 426 4244 440
rect 0 374 312 426
rect 364 374 772 426
rect 824 374 1348 426
rect 1400 374 1808 426
rect 1860 374 4244 426
rect 0 360 4244 374
rect 0 -94 4244 -80
rect 0 -146 83 -94
rect 135 -146 2037 -94
rect 2089 -146 4244 -94
rect 0 -160 4244 -146
rect 0 -254 4244 -240
rect 0 -306 1001 -254
rect 1053 -306 1119 -254
rect 1171 -306 2155 -254
rect 2207 -306 4109 -254
rect 4161 -306 4244 -254
rect 0 -320 4244 -306
rect 0 -414 4244 -400
rect 0 -466 3073 -414
rect 3125 -466 3191 -414
rect 3243 -466 4244 -414
rect 0 -480 4244 -466
<< labels >>
rlabel metal2 4164 -160 4244 -80 0 TS
port 1 nsew
rlabel metal2 4164 360 4244 440 0 VDD
port 2 nsew
rlabel metal2 4164 -320 4244 -240 0 S1
port 3 nsew
rlabel metal2 4164 -480 4244 -400 0 ES
port 4 nsew
rlabel metal1 4164 -598 4244 -540 0 VSS
port 5 nsew
<< end >>
