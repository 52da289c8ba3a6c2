magic
tech sky130A
magscale 1 2
timestamp 1797889484
<< dnwell >>
rect 280 80 960 760
<< nwell >>
rect 200 554 1040 840
rect 200 286 486 554
rect 754 286 1040 554
rect 200 0 1040 286
<< pwell >>
rect 486 286 754 554
<< psubdiff >>
rect 60 437 174 477
rect 60 403 100 437
rect 134 403 174 437
rect 60 363 174 403
rect 563 437 677 477
rect 563 403 603 437
rect 637 403 677 437
rect 563 363 677 403
<< nsubdiff >>
rect 563 714 677 754
rect 563 680 603 714
rect 637 680 677 714
rect 563 640 677 680
<< psubdiffcont >>
rect 100 403 134 437
rect 603 403 637 437
<< nsubdiffcont >>
rect 603 680 637 714
<< locali >>
rect 603 714 637 730
rect 603 664 637 680
rect 100 437 134 453
rect 100 387 134 403
rect 603 437 637 453
rect 603 387 637 403
<< viali >>
rect 603 680 637 714
rect 100 403 134 437
rect 603 403 637 437
<< metal1 >>
rect 591 714 649 840
rect 591 680 603 714
rect 637 680 649 714
rect 591 674 649 680
rect 0 443 117 449
rect 620 443 1040 449
rect 0 437 146 443
rect 0 403 100 437
rect 134 403 146 437
rect 0 397 146 403
rect 591 437 1040 443
rect 591 403 603 437
rect 637 403 1040 437
rect 591 397 1040 403
rect 0 391 117 397
rect 620 391 1040 397
<< labels >>
rlabel metal1 591 800 649 840 0 NW
port 1 nsew power bidirectional
rlabel metal1 1000 391 1040 449 0 PW
port 2 nsew ground bidirectional
rlabel metal1 0 391 40 449 0 VSS
port 3 nsew ground bidirectional
<< end >>
