magic
tech sky130A
magscale 1 2
timestamp 1797889635
<< dnwell >>
rect 80 260 990 1992
<< nwell >>
rect 0 1786 1070 2072
rect 0 466 286 1786
rect 784 466 1070 1786
rect 0 180 1070 466
<< pwell >>
rect 286 466 784 1786
<< nmoslvt >>
rect 458 881 658 1681
rect 458 581 658 781
<< ndiff >>
rect 396 1665 458 1681
rect 396 897 408 1665
rect 442 897 458 1665
rect 396 881 458 897
rect 658 1665 716 1681
rect 658 897 670 1665
rect 704 897 716 1665
rect 658 881 716 897
rect 396 765 458 781
rect 396 597 408 765
rect 442 597 458 765
rect 396 581 458 597
rect 658 765 716 781
rect 658 597 670 765
rect 704 597 716 765
rect 658 581 716 597
<< ndiffc >>
rect 408 897 442 1665
rect 670 897 704 1665
rect 408 597 442 765
rect 670 597 704 765
<< psubdiff >>
rect 312 1657 396 1681
rect 312 905 337 1657
rect 371 905 396 1657
rect 312 881 396 905
rect 200 114 314 154
rect 200 80 240 114
rect 274 80 314 114
rect 200 40 314 80
<< nsubdiff >>
rect 780 1914 894 1954
rect 780 1880 820 1914
rect 854 1880 894 1914
rect 780 1840 894 1880
<< psubdiffcont >>
rect 337 905 371 1657
rect 240 80 274 114
<< nsubdiffcont >>
rect 820 1880 854 1914
<< poly >>
rect 458 1753 658 1769
rect 458 1719 541 1753
rect 575 1719 658 1753
rect 458 1681 658 1719
rect 458 855 658 881
rect 458 781 658 807
rect 458 543 658 581
rect 458 509 541 543
rect 575 509 658 543
rect 458 493 658 509
<< polycont >>
rect 541 1719 575 1753
rect 541 509 575 543
<< locali >>
rect 820 1914 854 1930
rect 820 1864 854 1880
rect 541 1753 575 1769
rect 541 1703 575 1719
rect 337 1665 442 1681
rect 337 1657 408 1665
rect 405 905 408 1657
rect 337 897 408 905
rect 337 881 442 897
rect 408 765 442 881
rect 408 543 442 597
rect 670 1665 704 1681
rect 670 765 704 897
rect 670 581 704 597
rect 408 509 541 543
rect 575 509 591 543
rect 240 114 274 130
rect 240 64 274 80
<< viali >>
rect 820 1880 854 1914
rect 541 1719 575 1753
rect 371 905 405 1657
rect 670 905 704 1657
rect 240 80 274 114
<< metal1 >>
rect 529 1753 587 2072
rect 808 1914 866 2072
rect 808 1880 820 1914
rect 854 1880 866 1914
rect 808 1874 866 1880
rect 529 1719 541 1753
rect 575 1719 587 1753
rect 529 1713 587 1719
rect 359 1657 417 1669
rect 359 1310 371 1657
rect 0 1252 371 1310
rect 359 905 371 1252
rect 405 905 417 1657
rect 359 893 417 905
rect 658 1657 716 1669
rect 658 905 670 1657
rect 704 1310 716 1657
rect 704 1252 1070 1310
rect 704 905 716 1252
rect 658 893 716 905
rect 228 114 286 120
rect 228 80 240 114
rect 274 80 286 114
rect 228 0 286 80
<< labels >>
rlabel metal1 0 1252 40 1310 0 A
port 1 nsew signal bidirectional
rlabel metal1 1030 1252 1070 1310 0 B
port 2 nsew signal bidirectional
rlabel metal1 529 2032 587 2072 0 G
port 3 nsew signal input
rlabel metal1 808 2032 866 2072 0 NW
port 4 nsew power bidirectional
rlabel metal1 228 0 286 40 0 VSS
port 5 nsew ground bidirectional
<< end >>
