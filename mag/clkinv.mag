magic
tech sky130A
magscale 1 2
timestamp 1797893454
<< dnwell >>
rect 280 80 1390 1996
<< nwell >>
rect 200 1260 1470 2076
rect 200 286 486 1260
rect 1184 286 1470 1260
rect 200 0 1470 286
<< pwell >>
rect 486 286 1184 1260
<< pmoslvt >>
rect 658 1296 1058 1896
<< nmoslvt >>
rect 658 354 858 1154
<< ndiff >>
rect 596 1071 658 1154
rect 596 1037 612 1071
rect 646 1037 658 1071
rect 596 971 658 1037
rect 596 937 612 971
rect 646 937 658 971
rect 596 871 658 937
rect 596 837 612 871
rect 646 837 658 871
rect 596 771 658 837
rect 596 737 612 771
rect 646 737 658 771
rect 596 671 658 737
rect 596 637 612 671
rect 646 637 658 671
rect 596 571 658 637
rect 596 537 612 571
rect 646 537 658 571
rect 596 471 658 537
rect 596 437 612 471
rect 646 437 658 471
rect 596 354 658 437
rect 858 1071 916 1154
rect 858 1037 870 1071
rect 904 1037 916 1071
rect 858 971 916 1037
rect 858 937 870 971
rect 904 937 916 971
rect 858 871 916 937
rect 858 837 870 871
rect 904 837 916 871
rect 858 771 916 837
rect 858 737 870 771
rect 904 737 916 771
rect 858 671 916 737
rect 858 637 870 671
rect 904 637 916 671
rect 858 571 916 637
rect 858 537 870 571
rect 904 537 916 571
rect 858 471 916 537
rect 858 437 870 471
rect 904 437 916 471
rect 858 354 916 437
<< pdiff >>
rect 596 1813 658 1896
rect 596 1779 612 1813
rect 646 1779 658 1813
rect 596 1713 658 1779
rect 596 1679 612 1713
rect 646 1679 658 1713
rect 596 1613 658 1679
rect 596 1579 612 1613
rect 646 1579 658 1613
rect 596 1513 658 1579
rect 596 1479 612 1513
rect 646 1479 658 1513
rect 596 1413 658 1479
rect 596 1379 612 1413
rect 646 1379 658 1413
rect 596 1296 658 1379
rect 1058 1813 1116 1896
rect 1058 1779 1070 1813
rect 1104 1779 1116 1813
rect 1058 1713 1116 1779
rect 1058 1679 1070 1713
rect 1104 1679 1116 1713
rect 1058 1613 1116 1679
rect 1058 1579 1070 1613
rect 1104 1579 1116 1613
rect 1058 1513 1116 1579
rect 1058 1479 1070 1513
rect 1104 1479 1116 1513
rect 1058 1413 1116 1479
rect 1058 1379 1070 1413
rect 1104 1379 1116 1413
rect 1058 1296 1116 1379
<< ndiffc >>
rect 612 1037 646 1071
rect 612 937 646 971
rect 612 837 646 871
rect 612 737 646 771
rect 612 637 646 671
rect 612 537 646 571
rect 612 437 646 471
rect 870 1037 904 1071
rect 870 937 904 971
rect 870 837 904 871
rect 870 737 904 771
rect 870 637 904 671
rect 870 537 904 571
rect 870 437 904 471
<< pdiffc >>
rect 612 1779 646 1813
rect 612 1679 646 1713
rect 612 1579 646 1613
rect 612 1479 646 1513
rect 612 1379 646 1413
rect 1070 1779 1104 1813
rect 1070 1679 1104 1713
rect 1070 1579 1104 1613
rect 1070 1479 1104 1513
rect 1070 1379 1104 1413
<< psubdiff >>
rect 512 1071 596 1154
rect 512 1037 537 1071
rect 571 1037 596 1071
rect 512 971 596 1037
rect 512 937 537 971
rect 571 937 596 971
rect 512 871 596 937
rect 512 837 537 871
rect 571 837 596 871
rect 512 771 596 837
rect 512 737 537 771
rect 571 737 596 771
rect 512 671 596 737
rect 512 637 537 671
rect 571 637 596 671
rect 512 571 596 637
rect 512 537 537 571
rect 571 537 596 571
rect 512 471 596 537
rect 512 437 537 471
rect 571 437 596 471
rect 512 354 596 437
rect 40 174 154 214
rect 40 140 80 174
rect 114 140 154 174
rect 40 100 154 140
<< nsubdiff >>
rect 512 1813 596 1896
rect 512 1779 537 1813
rect 571 1779 596 1813
rect 512 1713 596 1779
rect 512 1679 537 1713
rect 571 1679 596 1713
rect 512 1613 596 1679
rect 512 1579 537 1613
rect 571 1579 596 1613
rect 512 1513 596 1579
rect 512 1479 537 1513
rect 571 1479 596 1513
rect 512 1413 596 1479
rect 512 1379 537 1413
rect 571 1379 596 1413
rect 512 1296 596 1379
<< psubdiffcont >>
rect 537 1037 571 1071
rect 537 937 571 971
rect 537 837 571 871
rect 537 737 571 771
rect 537 637 571 671
rect 537 537 571 571
rect 537 437 571 471
rect 80 140 114 174
<< nsubdiffcont >>
rect 537 1779 571 1813
rect 537 1679 571 1713
rect 537 1579 571 1613
rect 537 1479 571 1513
rect 537 1379 571 1413
<< poly >>
rect 658 1896 1058 1922
rect 658 1242 1058 1296
rect 658 1208 841 1242
rect 875 1208 1058 1242
rect 658 1180 1058 1208
rect 658 1154 858 1180
rect 658 328 858 354
<< polycont >>
rect 841 1208 875 1242
<< locali >>
rect 537 1813 646 1829
rect 571 1779 575 1813
rect 609 1779 612 1813
rect 537 1713 646 1779
rect 571 1679 575 1713
rect 609 1679 612 1713
rect 537 1613 646 1679
rect 571 1579 575 1613
rect 609 1579 612 1613
rect 537 1513 646 1579
rect 571 1479 575 1513
rect 609 1479 612 1513
rect 537 1413 646 1479
rect 571 1379 575 1413
rect 609 1379 612 1413
rect 537 1363 646 1379
rect 1070 1813 1104 1829
rect 1070 1713 1104 1779
rect 1070 1613 1104 1679
rect 1070 1513 1104 1579
rect 1070 1413 1104 1479
rect 1070 1363 1104 1379
rect 377 1208 841 1242
rect 875 1208 891 1242
rect 537 1071 646 1087
rect 571 1037 575 1071
rect 609 1037 612 1071
rect 537 971 646 1037
rect 571 937 575 971
rect 609 937 612 971
rect 537 871 646 937
rect 571 837 575 871
rect 609 837 612 871
rect 537 771 646 837
rect 571 737 575 771
rect 609 737 612 771
rect 537 671 646 737
rect 571 637 575 671
rect 609 637 612 671
rect 537 571 646 637
rect 571 537 575 571
rect 609 537 612 571
rect 537 471 646 537
rect 571 437 575 471
rect 609 437 612 471
rect 537 421 646 437
rect 870 1071 904 1087
rect 870 971 904 1037
rect 870 871 904 937
rect 870 771 904 837
rect 870 671 904 737
rect 870 571 904 637
rect 870 471 904 537
rect 870 421 904 437
rect 80 174 114 190
rect 80 124 114 140
<< viali >>
rect 575 1779 609 1813
rect 575 1679 609 1713
rect 575 1579 609 1613
rect 575 1479 609 1513
rect 575 1379 609 1413
rect 1070 1779 1104 1813
rect 1070 1679 1104 1713
rect 1070 1579 1104 1613
rect 1070 1479 1104 1513
rect 1070 1379 1104 1413
rect 343 1208 377 1242
rect 575 1037 609 1071
rect 575 937 609 971
rect 575 837 609 871
rect 575 737 609 771
rect 575 637 609 671
rect 575 537 609 571
rect 575 437 609 471
rect 870 1037 904 1071
rect 870 937 904 971
rect 870 837 904 871
rect 870 737 904 771
rect 870 637 904 671
rect 870 537 904 571
rect 870 437 904 471
rect 80 140 114 174
<< metal1 >>
rect 563 1813 621 2076
rect 563 1779 575 1813
rect 609 1779 621 1813
rect 563 1713 621 1779
rect 563 1679 575 1713
rect 609 1679 621 1713
rect 563 1613 621 1679
rect 563 1579 575 1613
rect 609 1579 621 1613
rect 563 1513 621 1579
rect 563 1479 575 1513
rect 609 1479 621 1513
rect 563 1413 621 1479
rect 563 1379 575 1413
rect 609 1379 621 1413
rect 563 1373 621 1379
rect 1058 1813 1116 1819
rect 1058 1779 1070 1813
rect 1104 1779 1116 1813
rect 1058 1713 1116 1779
rect 1058 1679 1070 1713
rect 1104 1679 1116 1713
rect 1058 1613 1116 1679
rect 1058 1579 1070 1613
rect 1104 1579 1116 1613
rect 1058 1513 1116 1579
rect 1058 1479 1070 1513
rect 1104 1479 1116 1513
rect 1058 1413 1116 1479
rect 1058 1379 1070 1413
rect 1104 1379 1116 1413
rect 0 1242 389 1248
rect 0 1208 343 1242
rect 377 1208 389 1242
rect 0 1202 389 1208
rect 1058 1170 1116 1379
rect 858 1112 1116 1170
rect 563 1071 621 1077
rect 563 1037 575 1071
rect 609 1037 621 1071
rect 563 971 621 1037
rect 563 937 575 971
rect 609 937 621 971
rect 563 871 621 937
rect 563 837 575 871
rect 609 837 621 871
rect 563 771 621 837
rect 563 737 575 771
rect 609 737 621 771
rect 563 671 621 737
rect 563 637 575 671
rect 609 637 621 671
rect 563 571 621 637
rect 563 537 575 571
rect 609 537 621 571
rect 563 471 621 537
rect 563 437 575 471
rect 609 437 621 471
rect 0 174 126 180
rect 0 140 80 174
rect 114 140 126 174
rect 0 134 126 140
rect 563 0 621 437
rect 858 1071 916 1112
rect 858 1037 870 1071
rect 904 1037 916 1071
rect 858 971 916 1037
rect 858 937 870 971
rect 904 937 916 971
rect 858 871 916 937
rect 858 837 870 871
rect 904 837 916 871
rect 858 771 916 837
rect 858 737 870 771
rect 904 758 916 771
rect 904 737 1470 758
rect 858 700 1470 737
rect 858 671 916 700
rect 858 637 870 671
rect 904 637 916 671
rect 858 571 916 637
rect 858 537 870 571
rect 904 537 916 571
rect 858 471 916 537
rect 858 437 870 471
rect 904 437 916 471
rect 858 431 916 437
<< labels >>
rlabel metal1 0 1202 40 1248 0 IN
port 1 nsew signal input
rlabel metal1 1430 700 1470 758 0 OUT
port 2 nsew signal output
rlabel metal1 563 2036 621 2076 0 TOP
port 3 nsew power bidirectional
rlabel metal1 563 0 621 40 0 BOT
port 4 nsew ground bidirectional
rlabel metal1 0 134 40 180 0 VSS
port 5 nsew ground bidirectional
<< end >>
