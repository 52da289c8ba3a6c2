magic
tech sky130A
magscale 1 2
timestamp 1797889579
<< dnwell >>
rect 280 80 1390 996
<< nwell >>
rect 200 660 1470 1076
rect 200 286 486 660
rect 1184 286 1470 660
rect 200 0 1470 286
<< pwell >>
rect 486 286 1184 660
<< pmoslvt >>
rect 658 696 1058 896
<< nmoslvt >>
rect 658 354 1058 554
<< ndiff >>
rect 596 471 658 554
rect 596 437 612 471
rect 646 437 658 471
rect 596 354 658 437
rect 1058 471 1116 554
rect 1058 437 1070 471
rect 1104 437 1116 471
rect 1058 354 1116 437
<< pdiff >>
rect 596 813 658 896
rect 596 779 612 813
rect 646 779 658 813
rect 596 696 658 779
rect 1058 813 1116 896
rect 1058 779 1070 813
rect 1104 779 1116 813
rect 1058 696 1116 779
<< ndiffc >>
rect 612 437 646 471
rect 1070 437 1104 471
<< pdiffc >>
rect 612 779 646 813
rect 1070 779 1104 813
<< psubdiff >>
rect 512 471 596 554
rect 512 437 537 471
rect 573 437 596 471
rect 512 354 596 437
rect 40 174 154 214
rect 40 140 80 174
rect 114 140 154 174
rect 40 100 154 140
<< nsubdiff >>
rect 512 813 596 896
rect 512 779 537 813
rect 573 779 596 813
rect 512 696 596 779
<< psubdiffcont >>
rect 537 437 573 471
rect 80 140 114 174
<< nsubdiffcont >>
rect 537 779 573 813
<< poly >>
rect 658 896 1058 922
rect 658 642 1058 696
rect 658 608 841 642
rect 875 608 1058 642
rect 658 554 1058 608
rect 658 328 1058 354
<< polycont >>
rect 841 608 875 642
<< locali >>
rect 537 813 646 829
rect 573 779 575 813
rect 609 779 612 813
rect 537 763 646 779
rect 1070 813 1104 829
rect 1070 763 1104 779
rect 377 608 841 642
rect 875 608 891 642
rect 537 471 646 487
rect 573 437 575 471
rect 609 437 612 471
rect 537 421 646 437
rect 1070 471 1104 487
rect 1070 421 1104 437
rect 80 174 114 190
rect 80 124 114 140
<< viali >>
rect 575 779 609 813
rect 1070 779 1104 813
rect 343 608 377 642
rect 575 437 609 471
rect 1070 437 1104 471
rect 80 140 114 174
<< metal1 >>
rect 563 813 621 1076
rect 563 779 575 813
rect 609 779 621 813
rect 563 773 621 779
rect 1058 813 1116 819
rect 1058 779 1070 813
rect 1104 779 1116 813
rect 1058 654 1116 779
rect 0 642 389 648
rect 0 608 343 642
rect 377 608 389 642
rect 0 602 389 608
rect 1058 596 1470 654
rect 563 471 621 477
rect 563 437 575 471
rect 609 437 621 471
rect 0 174 126 180
rect 0 140 80 174
rect 114 140 126 174
rect 0 134 126 140
rect 563 0 621 437
rect 1058 471 1116 596
rect 1058 437 1070 471
rect 1104 437 1116 471
rect 1058 431 1116 437
<< labels >>
rlabel metal1 0 602 40 648 0 IN
port 1 nsew signal input
rlabel metal1 1430 596 1470 654 0 OUT
port 2 nsew signal output
rlabel metal1 563 1036 621 1076 0 TOP
port 3 nsew power bidirectional
rlabel metal1 563 0 621 40 0 BOT
port 4 nsew ground bidirectional
rlabel metal1 0 134 40 180 0 VSS
port 5 nsew ground bidirectional
<< end >>
