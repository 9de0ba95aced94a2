magic
tech sky130A
magscale 1 2
timestamp 1797581740
<< nwell >>
rect -38 261 1142 827
<< pwell >>
rect 0 868 1104 1105
rect 0 -17 1104 220
<< nmos >>
rect 262 957 292 1041
rect 458 957 488 1041
rect 548 957 578 1041
rect 740 957 770 1041
rect 838 911 868 1041
rect 82 47 112 155
rect 172 47 202 155
rect 262 47 292 155
rect 458 47 488 155
rect 548 47 578 155
<< pmos >>
rect 82 389 112 497
rect 172 389 202 497
rect 262 389 292 497
rect 372 389 402 497
rect 458 389 488 497
rect 548 389 578 497
<< pmoshvt >>
rect 82 591 112 675
rect 172 591 202 675
rect 262 591 292 675
rect 458 591 488 675
rect 548 591 578 675
rect 740 591 770 675
rect 838 591 868 699
rect 924 591 954 699
<< ndiff >>
rect 207 1020 262 1041
rect 207 986 215 1020
rect 249 986 262 1020
rect 207 957 262 986
rect 292 1020 458 1041
rect 292 986 305 1020
rect 339 986 458 1020
rect 292 957 458 986
rect 488 1020 548 1041
rect 488 986 499 1020
rect 533 986 548 1020
rect 488 957 548 986
rect 578 1020 740 1041
rect 578 986 591 1020
rect 625 986 740 1020
rect 578 957 740 986
rect 770 1025 838 1041
rect 770 991 793 1025
rect 827 991 838 1025
rect 770 957 838 991
rect 785 923 793 957
rect 827 923 838 957
rect 785 911 838 923
rect 868 1025 921 1041
rect 868 991 879 1025
rect 913 991 921 1025
rect 868 957 921 991
rect 868 923 879 957
rect 913 923 921 957
rect 868 911 921 923
rect 27 118 82 155
rect 27 84 35 118
rect 69 84 82 118
rect 27 47 82 84
rect 112 118 172 155
rect 112 84 125 118
rect 159 84 172 118
rect 112 47 172 84
rect 202 118 262 155
rect 202 84 215 118
rect 249 84 262 118
rect 202 47 262 84
rect 292 118 458 155
rect 292 84 305 118
rect 339 84 458 118
rect 292 47 458 84
rect 488 47 548 155
rect 578 118 633 155
rect 578 84 591 118
rect 625 84 633 118
rect 578 47 633 84
<< pdiff >>
rect 785 675 838 699
rect 27 648 82 675
rect 27 614 35 648
rect 69 614 82 648
rect 27 591 82 614
rect 112 648 172 675
rect 112 614 125 648
rect 159 614 172 648
rect 112 591 172 614
rect 202 648 262 675
rect 202 614 215 648
rect 249 614 262 648
rect 202 591 262 614
rect 292 648 458 675
rect 292 614 305 648
rect 339 614 458 648
rect 292 591 458 614
rect 488 591 548 675
rect 578 648 633 675
rect 578 614 591 648
rect 625 614 633 648
rect 578 591 633 614
rect 687 648 740 675
rect 687 614 695 648
rect 729 614 740 648
rect 687 591 740 614
rect 770 648 838 675
rect 770 614 793 648
rect 827 614 838 648
rect 770 591 838 614
rect 868 648 924 699
rect 868 614 879 648
rect 913 614 924 648
rect 868 591 924 614
rect 954 648 1007 699
rect 954 614 965 648
rect 999 614 1007 648
rect 954 591 1007 614
rect 27 460 82 497
rect 27 426 35 460
rect 69 426 82 460
rect 27 389 82 426
rect 112 460 172 497
rect 112 426 125 460
rect 159 426 172 460
rect 112 389 172 426
rect 202 460 262 497
rect 202 426 215 460
rect 249 426 262 460
rect 202 389 262 426
rect 292 485 372 497
rect 292 451 315 485
rect 349 451 372 485
rect 292 417 372 451
rect 292 389 315 417
rect 307 383 315 389
rect 349 389 372 417
rect 402 460 458 497
rect 402 426 413 460
rect 447 426 458 460
rect 402 389 458 426
rect 488 460 548 497
rect 488 426 499 460
rect 533 426 548 460
rect 488 389 548 426
rect 578 485 643 497
rect 578 451 601 485
rect 635 451 643 485
rect 578 417 643 451
rect 578 389 601 417
rect 349 383 357 389
rect 307 371 357 383
rect 593 383 601 389
rect 635 383 643 417
rect 593 371 643 383
<< ndiffc >>
rect 215 986 249 1020
rect 305 986 339 1020
rect 499 986 533 1020
rect 591 986 625 1020
rect 793 991 827 1025
rect 793 923 827 957
rect 879 991 913 1025
rect 879 923 913 957
rect 35 84 69 118
rect 125 84 159 118
rect 215 84 249 118
rect 305 84 339 118
rect 591 84 625 118
<< pdiffc >>
rect 35 614 69 648
rect 125 614 159 648
rect 215 614 249 648
rect 305 614 339 648
rect 591 614 625 648
rect 695 614 729 648
rect 793 614 827 648
rect 879 614 913 648
rect 965 614 999 648
rect 35 426 69 460
rect 125 426 159 460
rect 215 426 249 460
rect 315 451 349 485
rect 315 383 349 417
rect 413 426 447 460
rect 499 426 533 460
rect 601 451 635 485
rect 601 383 635 417
<< poly >>
rect 262 1041 292 1067
rect 458 1041 488 1067
rect 548 1041 578 1067
rect 740 1041 770 1067
rect 838 1041 868 1067
rect 164 866 218 882
rect 164 832 174 866
rect 208 832 218 866
rect 164 816 218 832
rect 64 798 118 814
rect 64 764 74 798
rect 108 764 118 798
rect 64 748 118 764
rect 82 675 112 748
rect 172 675 202 816
rect 262 675 292 957
rect 458 882 488 957
rect 438 866 492 882
rect 438 832 448 866
rect 482 832 492 866
rect 438 816 492 832
rect 458 675 488 816
rect 548 814 578 957
rect 740 888 770 957
rect 838 888 868 911
rect 728 872 782 888
rect 728 838 738 872
rect 772 838 782 872
rect 728 822 782 838
rect 838 872 1004 888
rect 838 838 960 872
rect 994 838 1004 872
rect 838 822 1004 838
rect 546 798 600 814
rect 546 764 556 798
rect 590 764 600 798
rect 546 748 600 764
rect 548 675 578 748
rect 740 675 770 822
rect 838 699 868 822
rect 924 699 954 822
rect 82 497 112 591
rect 172 497 202 591
rect 262 497 292 591
rect 372 497 402 523
rect 458 497 488 591
rect 548 497 578 591
rect 740 565 770 591
rect 838 565 868 591
rect 924 565 954 591
rect 82 155 112 389
rect 172 155 202 389
rect 262 356 292 389
rect 372 356 402 389
rect 262 322 402 356
rect 262 265 292 322
rect 250 249 304 265
rect 250 215 260 249
rect 294 215 304 249
rect 250 199 304 215
rect 262 155 292 199
rect 458 155 488 389
rect 548 155 578 389
rect 82 21 112 47
rect 172 21 202 47
rect 262 21 292 47
rect 458 21 488 47
rect 548 21 578 47
<< polycont >>
rect 174 832 208 866
rect 74 764 108 798
rect 448 832 482 866
rect 738 838 772 872
rect 960 838 994 872
rect 556 764 590 798
rect 260 215 294 249
<< locali >>
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 765 1105
rect 799 1071 857 1105
rect 891 1071 949 1105
rect 983 1071 1041 1105
rect 1075 1071 1104 1105
rect 215 1020 249 1036
rect 215 970 249 972
rect 305 1020 339 1036
rect 305 934 339 986
rect 499 1020 533 1036
rect 499 970 533 972
rect 591 1020 625 1036
rect 591 934 625 986
rect 305 900 625 934
rect 793 1025 827 1071
rect 863 991 879 1025
rect 913 991 929 1025
rect 793 957 827 991
rect 793 907 827 923
rect 879 957 913 991
rect 879 872 913 923
rect 158 832 174 866
rect 208 832 448 866
rect 482 832 498 866
rect 722 838 738 872
rect 772 838 913 872
rect 58 764 74 798
rect 108 764 556 798
rect 590 764 606 798
rect 35 696 249 730
rect 35 648 69 696
rect 109 614 125 660
rect 159 614 175 660
rect 215 648 249 696
rect 35 598 69 614
rect 215 598 249 614
rect 305 696 729 730
rect 305 648 339 696
rect 575 614 591 660
rect 625 614 641 660
rect 695 648 729 696
rect 305 598 339 614
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 567 561
rect 315 485 349 527
rect 35 460 69 476
rect 35 350 69 426
rect 125 460 159 476
rect 125 410 159 426
rect 215 460 249 476
rect 35 300 69 316
rect 215 333 249 426
rect 601 485 635 614
rect 695 598 729 614
rect 793 648 827 664
rect 793 561 827 614
rect 879 648 913 838
rect 960 872 994 888
rect 960 822 994 838
rect 879 598 913 614
rect 965 648 999 664
rect 965 561 999 614
rect 669 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1002 561
rect 315 417 349 451
rect 315 367 349 383
rect 413 460 447 476
rect 413 333 447 426
rect 499 460 533 476
rect 499 410 533 426
rect 601 417 635 451
rect 215 299 447 333
rect 601 350 635 383
rect 601 300 635 316
rect 256 249 298 265
rect 110 215 260 249
rect 294 215 298 249
rect 256 199 298 215
rect 19 118 85 134
rect 19 84 35 118
rect 69 84 85 118
rect 19 68 85 84
rect 125 118 159 134
rect 125 17 159 84
rect 199 118 265 134
rect 199 84 215 118
rect 249 84 265 118
rect 199 68 265 84
rect 305 118 339 134
rect 305 68 339 84
rect 591 118 625 134
rect 591 17 625 84
rect 1036 17 1070 1071
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1104 17
<< viali >>
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 305 1071 339 1105
rect 397 1071 431 1105
rect 489 1071 523 1105
rect 581 1071 615 1105
rect 673 1071 707 1105
rect 765 1071 799 1105
rect 857 1071 891 1105
rect 949 1071 983 1105
rect 1041 1071 1075 1105
rect 215 986 249 1006
rect 215 972 249 986
rect 499 986 533 1006
rect 499 972 533 986
rect 125 648 159 660
rect 125 626 159 648
rect 591 648 625 660
rect 591 626 625 648
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 125 426 159 460
rect 35 316 69 350
rect 960 838 994 872
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 499 426 533 460
rect 601 316 635 350
rect 35 84 69 118
rect 215 84 249 118
rect 305 84 339 118
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
<< metal1 >>
rect 0 1105 1104 1136
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 765 1105
rect 799 1071 857 1105
rect 891 1071 949 1105
rect 983 1071 1041 1105
rect 1075 1071 1104 1105
rect 0 1040 1104 1071
rect 203 1006 1000 1012
rect 203 972 215 1006
rect 249 972 499 1006
rect 533 972 1000 1006
rect 203 966 1000 972
rect 585 666 637 966
rect 954 872 1000 966
rect 954 838 960 872
rect 994 838 1000 872
rect 954 826 1000 838
rect 113 660 637 666
rect 113 626 125 660
rect 159 626 591 660
rect 625 626 637 660
rect 113 620 637 626
rect 0 561 1104 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1104 561
rect 0 496 1104 527
rect 113 460 545 466
rect 113 426 125 460
rect 159 426 499 460
rect 533 426 545 460
rect 113 420 545 426
rect 23 350 647 356
rect 23 316 35 350
rect 69 316 601 350
rect 635 316 647 350
rect 23 310 647 316
rect 23 118 261 124
rect 23 84 35 118
rect 69 84 215 118
rect 249 84 261 118
rect 23 78 261 84
rect 293 118 351 310
rect 293 84 305 118
rect 339 84 351 118
rect 293 78 351 84
rect 0 17 1104 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1104 17
rect 0 -48 1104 -17
<< labels >>
flabel locali 160 215 194 249 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 260 832 294 866 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 260 764 294 798 0 FreeSans 160 0 0 0 C
port 3 nsew signal input
flabel locali 879 680 913 714 0 FreeSans 160 0 0 0 Z
port 8 nsew signal output
flabel metal1 121 -17 155 17 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 121 1071 155 1105 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 121 527 155 561 0 FreeSans 160 0 0 0 VPWR
port 7 nsew power bidirectional
flabel nwell 29 527 63 561 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
flabel pwell 29 1071 63 1105 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1104 1088
string LEFclass CORE
string LEFsite brthold_dbl
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 555 1028 838
string MASKHINTS_NPC 0 819 1104 893 54 818 1050 819 0 195 1104 269
string MASKHINTS_NSDM 0 885 1104 1126 0 -38 1104 203
string MASKHINTS_PSDM 0 271 1104 817
<< end >>
