magic
tech sky130A
magscale 1 2
timestamp 1797909585
<< dnwell >>
rect 280 80 1390 2796
<< nwell >>
rect 200 2060 1470 2876
rect 200 286 486 2060
rect 1184 286 1470 2060
rect 200 0 1470 286
<< pwell >>
rect 486 286 1184 2060
<< pmoslvt >>
rect 658 2096 1058 2696
<< nmoslvt >>
rect 658 354 858 1954
<< ndiff >>
rect 596 1871 658 1954
rect 596 1837 612 1871
rect 646 1837 658 1871
rect 596 1771 658 1837
rect 596 1737 612 1771
rect 646 1737 658 1771
rect 596 1671 658 1737
rect 596 1637 612 1671
rect 646 1637 658 1671
rect 596 1571 658 1637
rect 596 1537 612 1571
rect 646 1537 658 1571
rect 596 1471 658 1537
rect 596 1437 612 1471
rect 646 1437 658 1471
rect 596 1371 658 1437
rect 596 1337 612 1371
rect 646 1337 658 1371
rect 596 1271 658 1337
rect 596 1237 612 1271
rect 646 1237 658 1271
rect 596 1171 658 1237
rect 596 1137 612 1171
rect 646 1137 658 1171
rect 596 1071 658 1137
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
rect 858 1871 916 1954
rect 858 1837 870 1871
rect 904 1837 916 1871
rect 858 1771 916 1837
rect 858 1737 870 1771
rect 904 1737 916 1771
rect 858 1671 916 1737
rect 858 1637 870 1671
rect 904 1637 916 1671
rect 858 1571 916 1637
rect 858 1537 870 1571
rect 904 1537 916 1571
rect 858 1471 916 1537
rect 858 1437 870 1471
rect 904 1437 916 1471
rect 858 1371 916 1437
rect 858 1337 870 1371
rect 904 1337 916 1371
rect 858 1271 916 1337
rect 858 1237 870 1271
rect 904 1237 916 1271
rect 858 1171 916 1237
rect 858 1137 870 1171
rect 904 1137 916 1171
rect 858 1071 916 1137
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
rect 596 2613 658 2696
rect 596 2579 612 2613
rect 646 2579 658 2613
rect 596 2513 658 2579
rect 596 2479 612 2513
rect 646 2479 658 2513
rect 596 2413 658 2479
rect 596 2379 612 2413
rect 646 2379 658 2413
rect 596 2313 658 2379
rect 596 2279 612 2313
rect 646 2279 658 2313
rect 596 2213 658 2279
rect 596 2179 612 2213
rect 646 2179 658 2213
rect 596 2096 658 2179
rect 1058 2613 1116 2696
rect 1058 2579 1070 2613
rect 1104 2579 1116 2613
rect 1058 2513 1116 2579
rect 1058 2479 1070 2513
rect 1104 2479 1116 2513
rect 1058 2413 1116 2479
rect 1058 2379 1070 2413
rect 1104 2379 1116 2413
rect 1058 2313 1116 2379
rect 1058 2279 1070 2313
rect 1104 2279 1116 2313
rect 1058 2213 1116 2279
rect 1058 2179 1070 2213
rect 1104 2179 1116 2213
rect 1058 2096 1116 2179
<< ndiffc >>
rect 612 1837 646 1871
rect 612 1737 646 1771
rect 612 1637 646 1671
rect 612 1537 646 1571
rect 612 1437 646 1471
rect 612 1337 646 1371
rect 612 1237 646 1271
rect 612 1137 646 1171
rect 612 1037 646 1071
rect 612 937 646 971
rect 612 837 646 871
rect 612 737 646 771
rect 612 637 646 671
rect 612 537 646 571
rect 612 437 646 471
rect 870 1837 904 1871
rect 870 1737 904 1771
rect 870 1637 904 1671
rect 870 1537 904 1571
rect 870 1437 904 1471
rect 870 1337 904 1371
rect 870 1237 904 1271
rect 870 1137 904 1171
rect 870 1037 904 1071
rect 870 937 904 971
rect 870 837 904 871
rect 870 737 904 771
rect 870 637 904 671
rect 870 537 904 571
rect 870 437 904 471
<< pdiffc >>
rect 612 2579 646 2613
rect 612 2479 646 2513
rect 612 2379 646 2413
rect 612 2279 646 2313
rect 612 2179 646 2213
rect 1070 2579 1104 2613
rect 1070 2479 1104 2513
rect 1070 2379 1104 2413
rect 1070 2279 1104 2313
rect 1070 2179 1104 2213
<< psubdiff >>
rect 512 1871 596 1954
rect 512 1837 537 1871
rect 571 1837 596 1871
rect 512 1771 596 1837
rect 512 1737 537 1771
rect 571 1737 596 1771
rect 512 1671 596 1737
rect 512 1637 537 1671
rect 571 1637 596 1671
rect 512 1571 596 1637
rect 512 1537 537 1571
rect 571 1537 596 1571
rect 512 1471 596 1537
rect 512 1437 537 1471
rect 571 1437 596 1471
rect 512 1371 596 1437
rect 512 1337 537 1371
rect 571 1337 596 1371
rect 512 1271 596 1337
rect 512 1237 537 1271
rect 571 1237 596 1271
rect 512 1171 596 1237
rect 512 1137 537 1171
rect 571 1137 596 1171
rect 512 1071 596 1137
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
rect 512 2613 596 2696
rect 512 2579 537 2613
rect 571 2579 596 2613
rect 512 2513 596 2579
rect 512 2479 537 2513
rect 571 2479 596 2513
rect 512 2413 596 2479
rect 512 2379 537 2413
rect 571 2379 596 2413
rect 512 2313 596 2379
rect 512 2279 537 2313
rect 571 2279 596 2313
rect 512 2213 596 2279
rect 512 2179 537 2213
rect 571 2179 596 2213
rect 512 2096 596 2179
<< psubdiffcont >>
rect 537 1837 571 1871
rect 537 1737 571 1771
rect 537 1637 571 1671
rect 537 1537 571 1571
rect 537 1437 571 1471
rect 537 1337 571 1371
rect 537 1237 571 1271
rect 537 1137 571 1171
rect 537 1037 571 1071
rect 537 937 571 971
rect 537 837 571 871
rect 537 737 571 771
rect 537 637 571 671
rect 537 537 571 571
rect 537 437 571 471
rect 80 140 114 174
<< nsubdiffcont >>
rect 537 2579 571 2613
rect 537 2479 571 2513
rect 537 2379 571 2413
rect 537 2279 571 2313
rect 537 2179 571 2213
<< poly >>
rect 658 2696 1058 2722
rect 658 2042 1058 2096
rect 658 2008 841 2042
rect 875 2008 1058 2042
rect 658 1980 1058 2008
rect 658 1954 858 1980
rect 658 328 858 354
<< polycont >>
rect 841 2008 875 2042
<< locali >>
rect 537 2613 646 2629
rect 571 2579 575 2613
rect 609 2579 612 2613
rect 537 2513 646 2579
rect 571 2479 575 2513
rect 609 2479 612 2513
rect 537 2413 646 2479
rect 571 2379 575 2413
rect 609 2379 612 2413
rect 537 2313 646 2379
rect 571 2279 575 2313
rect 609 2279 612 2313
rect 537 2213 646 2279
rect 571 2179 575 2213
rect 609 2179 612 2213
rect 537 2163 646 2179
rect 1070 2613 1104 2629
rect 1070 2513 1104 2579
rect 1070 2413 1104 2479
rect 1070 2313 1104 2379
rect 1070 2213 1104 2279
rect 1070 2163 1104 2179
rect 377 2008 841 2042
rect 875 2008 891 2042
rect 537 1871 646 1887
rect 571 1837 575 1871
rect 609 1837 612 1871
rect 537 1771 646 1837
rect 571 1737 575 1771
rect 609 1737 612 1771
rect 537 1671 646 1737
rect 571 1637 575 1671
rect 609 1637 612 1671
rect 537 1571 646 1637
rect 571 1537 575 1571
rect 609 1537 612 1571
rect 537 1471 646 1537
rect 571 1437 575 1471
rect 609 1437 612 1471
rect 537 1371 646 1437
rect 571 1337 575 1371
rect 609 1337 612 1371
rect 537 1271 646 1337
rect 571 1237 575 1271
rect 609 1237 612 1271
rect 537 1171 646 1237
rect 571 1137 575 1171
rect 609 1137 612 1171
rect 537 1071 646 1137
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
rect 870 1871 904 1887
rect 870 1771 904 1837
rect 870 1671 904 1737
rect 870 1571 904 1637
rect 870 1471 904 1537
rect 870 1371 904 1437
rect 870 1271 904 1337
rect 870 1171 904 1237
rect 870 1071 904 1137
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
rect 575 2579 609 2613
rect 575 2479 609 2513
rect 575 2379 609 2413
rect 575 2279 609 2313
rect 575 2179 609 2213
rect 1070 2579 1104 2613
rect 1070 2479 1104 2513
rect 1070 2379 1104 2413
rect 1070 2279 1104 2313
rect 1070 2179 1104 2213
rect 343 2008 377 2042
rect 575 1837 609 1871
rect 575 1737 609 1771
rect 575 1637 609 1671
rect 575 1537 609 1571
rect 575 1437 609 1471
rect 575 1337 609 1371
rect 575 1237 609 1271
rect 575 1137 609 1171
rect 575 1037 609 1071
rect 575 937 609 971
rect 575 837 609 871
rect 575 737 609 771
rect 575 637 609 671
rect 575 537 609 571
rect 575 437 609 471
rect 870 1837 904 1871
rect 870 1737 904 1771
rect 870 1637 904 1671
rect 870 1537 904 1571
rect 870 1437 904 1471
rect 870 1337 904 1371
rect 870 1237 904 1271
rect 870 1137 904 1171
rect 870 1037 904 1071
rect 870 937 904 971
rect 870 837 904 871
rect 870 737 904 771
rect 870 637 904 671
rect 870 537 904 571
rect 870 437 904 471
rect 80 140 114 174
<< metal1 >>
rect 563 2613 621 2876
rect 563 2579 575 2613
rect 609 2579 621 2613
rect 563 2513 621 2579
rect 563 2479 575 2513
rect 609 2479 621 2513
rect 563 2413 621 2479
rect 563 2379 575 2413
rect 609 2379 621 2413
rect 563 2313 621 2379
rect 563 2279 575 2313
rect 609 2279 621 2313
rect 563 2213 621 2279
rect 563 2179 575 2213
rect 609 2179 621 2213
rect 563 2173 621 2179
rect 1058 2613 1116 2619
rect 1058 2579 1070 2613
rect 1104 2579 1116 2613
rect 1058 2513 1116 2579
rect 1058 2479 1070 2513
rect 1104 2479 1116 2513
rect 1058 2413 1116 2479
rect 1058 2379 1070 2413
rect 1104 2379 1116 2413
rect 1058 2313 1116 2379
rect 1058 2279 1070 2313
rect 1104 2279 1116 2313
rect 1058 2213 1116 2279
rect 1058 2179 1070 2213
rect 1104 2179 1116 2213
rect 0 2042 389 2048
rect 0 2008 343 2042
rect 377 2008 389 2042
rect 0 2002 389 2008
rect 1058 1970 1116 2179
rect 858 1912 1116 1970
rect 563 1871 621 1877
rect 563 1837 575 1871
rect 609 1837 621 1871
rect 563 1771 621 1837
rect 563 1737 575 1771
rect 609 1737 621 1771
rect 563 1671 621 1737
rect 563 1637 575 1671
rect 609 1637 621 1671
rect 563 1571 621 1637
rect 563 1537 575 1571
rect 609 1537 621 1571
rect 563 1471 621 1537
rect 563 1437 575 1471
rect 609 1437 621 1471
rect 563 1371 621 1437
rect 563 1337 575 1371
rect 609 1337 621 1371
rect 563 1271 621 1337
rect 563 1237 575 1271
rect 609 1237 621 1271
rect 563 1171 621 1237
rect 563 1137 575 1171
rect 609 1137 621 1171
rect 563 1071 621 1137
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
rect 858 1871 916 1912
rect 858 1837 870 1871
rect 904 1837 916 1871
rect 858 1771 916 1837
rect 858 1737 870 1771
rect 904 1737 916 1771
rect 858 1671 916 1737
rect 858 1637 870 1671
rect 904 1637 916 1671
rect 858 1571 916 1637
rect 858 1537 870 1571
rect 904 1537 916 1571
rect 858 1471 916 1537
rect 858 1437 870 1471
rect 904 1437 916 1471
rect 858 1371 916 1437
rect 858 1337 870 1371
rect 904 1337 916 1371
rect 858 1271 916 1337
rect 858 1237 870 1271
rect 904 1237 916 1271
rect 858 1171 916 1237
rect 858 1137 870 1171
rect 904 1137 916 1171
rect 858 1071 916 1137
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
rlabel metal1 1430 700 1470 758 0 OUT
port 2 nsew signal output
rlabel metal1 563 0 621 40 0 BOT
port 4 nsew ground bidirectional
rlabel metal1 0 134 40 180 0 VSS
port 5 nsew ground bidirectional
rlabel metal1 0 2002 40 2048 0 IN
port 1 nsew signal input
rlabel metal1 563 2836 621 2876 0 TOP
port 3 nsew power bidirectional
<< end >>
