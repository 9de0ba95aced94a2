magic
tech sky130A
magscale 1 2
timestamp 1797521988
<< nwell >>
rect -38 261 1050 827
<< pwell >>
rect 0 868 1012 1105
rect 0 -17 1012 220
<< nmos >>
rect 262 957 292 1041
rect 362 957 392 1041
rect 452 957 482 1041
rect 646 957 676 1041
rect 746 911 776 1041
rect 82 47 112 177
rect 172 47 202 177
rect 262 47 292 177
rect 362 47 392 177
rect 452 47 482 177
<< pmos >>
rect 82 297 112 497
rect 172 297 202 497
rect 262 297 292 497
<< pmoshvt >>
rect 82 591 112 675
rect 172 591 202 675
rect 262 591 292 675
rect 362 591 392 675
rect 452 591 482 675
rect 646 591 676 675
rect 746 591 776 791
<< ndiff >>
rect 207 1020 262 1041
rect 207 986 215 1020
rect 249 986 262 1020
rect 207 957 262 986
rect 292 1020 362 1041
rect 292 986 305 1020
rect 339 986 362 1020
rect 292 957 362 986
rect 392 1020 452 1041
rect 392 986 405 1020
rect 439 986 452 1020
rect 392 957 452 986
rect 482 1020 646 1041
rect 482 986 547 1020
rect 581 986 646 1020
rect 482 957 646 986
rect 676 1025 746 1041
rect 676 991 699 1025
rect 733 991 746 1025
rect 676 957 746 991
rect 691 923 699 957
rect 733 923 746 957
rect 691 911 746 923
rect 776 1025 831 1041
rect 776 991 789 1025
rect 823 991 831 1025
rect 776 957 831 991
rect 776 923 789 957
rect 823 923 831 957
rect 776 911 831 923
rect 27 165 82 177
rect 27 131 35 165
rect 69 131 82 165
rect 27 97 82 131
rect 27 63 35 97
rect 69 63 82 97
rect 27 47 82 63
rect 112 165 172 177
rect 112 131 125 165
rect 159 131 172 165
rect 112 97 172 131
rect 112 63 125 97
rect 159 63 172 97
rect 112 47 172 63
rect 202 165 262 177
rect 202 131 215 165
rect 249 131 262 165
rect 202 97 262 131
rect 202 63 215 97
rect 249 63 262 97
rect 202 47 262 63
rect 292 101 362 177
rect 292 67 305 101
rect 339 67 362 101
rect 292 47 362 67
rect 392 47 452 177
rect 482 165 537 177
rect 482 131 495 165
rect 529 131 537 165
rect 482 97 537 131
rect 482 63 495 97
rect 529 63 537 97
rect 482 47 537 63
<< pdiff >>
rect 691 777 746 791
rect 691 743 699 777
rect 733 743 746 777
rect 691 709 746 743
rect 691 675 699 709
rect 733 675 746 709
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
rect 292 648 362 675
rect 292 614 305 648
rect 339 614 362 648
rect 292 591 362 614
rect 392 591 452 675
rect 482 648 537 675
rect 482 614 495 648
rect 529 614 537 648
rect 482 591 537 614
rect 591 648 646 675
rect 591 614 599 648
rect 633 614 646 648
rect 591 591 646 614
rect 676 641 746 675
rect 676 607 699 641
rect 733 607 746 641
rect 676 591 746 607
rect 776 777 831 791
rect 776 743 789 777
rect 823 743 831 777
rect 776 709 831 743
rect 776 675 789 709
rect 823 675 831 709
rect 776 641 831 675
rect 776 607 789 641
rect 823 607 831 641
rect 776 591 831 607
rect 27 479 82 497
rect 27 445 35 479
rect 69 445 82 479
rect 27 411 82 445
rect 27 377 35 411
rect 69 377 82 411
rect 27 343 82 377
rect 27 309 35 343
rect 69 309 82 343
rect 27 297 82 309
rect 112 297 172 497
rect 202 297 262 497
rect 292 479 347 497
rect 292 445 305 479
rect 339 445 347 479
rect 292 411 347 445
rect 292 377 305 411
rect 339 377 347 411
rect 292 343 347 377
rect 292 309 305 343
rect 339 309 347 343
rect 292 297 347 309
<< ndiffc >>
rect 215 986 249 1020
rect 305 986 339 1020
rect 405 986 439 1020
rect 547 986 581 1020
rect 699 991 733 1025
rect 699 923 733 957
rect 789 991 823 1025
rect 789 923 823 957
rect 35 131 69 165
rect 35 63 69 97
rect 125 131 159 165
rect 125 63 159 97
rect 215 131 249 165
rect 215 63 249 97
rect 305 67 339 101
rect 495 131 529 165
rect 495 63 529 97
<< pdiffc >>
rect 699 743 733 777
rect 699 675 733 709
rect 35 614 69 648
rect 125 614 159 648
rect 215 614 249 648
rect 305 614 339 648
rect 495 614 529 648
rect 599 614 633 648
rect 699 607 733 641
rect 789 743 823 777
rect 789 675 823 709
rect 789 607 823 641
rect 35 445 69 479
rect 35 377 69 411
rect 35 309 69 343
rect 305 445 339 479
rect 305 377 339 411
rect 305 309 339 343
<< poly >>
rect 262 1041 292 1067
rect 362 1041 392 1067
rect 452 1041 482 1067
rect 646 1041 676 1067
rect 746 1041 776 1067
rect 893 1041 975 1057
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
rect 362 882 392 957
rect 346 866 400 882
rect 346 832 356 866
rect 390 832 400 866
rect 346 816 400 832
rect 362 675 392 816
rect 452 814 482 957
rect 646 888 676 957
rect 893 1007 903 1041
rect 937 1007 975 1041
rect 893 991 975 1007
rect 746 888 776 911
rect 634 872 688 888
rect 634 838 644 872
rect 678 838 688 872
rect 634 822 688 838
rect 746 872 901 888
rect 746 838 857 872
rect 891 838 901 872
rect 746 822 901 838
rect 444 798 498 814
rect 444 764 454 798
rect 488 764 498 798
rect 444 748 498 764
rect 452 675 482 748
rect 646 675 676 822
rect 746 791 776 822
rect 82 497 112 591
rect 172 497 202 591
rect 262 497 292 591
rect 82 177 112 297
rect 172 177 202 297
rect 262 265 292 297
rect 250 249 304 265
rect 250 215 260 249
rect 294 215 304 249
rect 250 199 304 215
rect 262 177 292 199
rect 362 177 392 591
rect 452 177 482 591
rect 646 565 676 591
rect 746 576 776 591
rect 720 411 804 576
rect 720 377 744 411
rect 778 377 804 411
rect 720 361 804 377
rect 847 411 901 822
rect 847 377 857 411
rect 891 377 901 411
rect 847 361 901 377
rect 943 97 973 991
rect 893 81 975 97
rect 893 47 903 81
rect 937 47 975 81
rect 82 21 112 47
rect 172 21 202 47
rect 262 21 292 47
rect 362 21 392 47
rect 452 21 482 47
rect 893 31 975 47
<< polycont >>
rect 174 832 208 866
rect 74 764 108 798
rect 356 832 390 866
rect 903 1007 937 1041
rect 644 838 678 872
rect 857 838 891 872
rect 454 764 488 798
rect 260 215 294 249
rect 744 377 778 411
rect 857 377 891 411
rect 903 47 937 81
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
rect 983 1071 1012 1105
rect 215 1020 249 1036
rect 215 970 249 972
rect 305 1020 339 1036
rect 305 934 339 986
rect 405 1020 439 1036
rect 405 970 439 972
rect 547 1020 581 1036
rect 547 934 581 986
rect 305 900 581 934
rect 699 1025 733 1071
rect 903 1041 965 1071
rect 773 991 789 1025
rect 823 991 839 1025
rect 937 1007 965 1041
rect 903 991 965 1007
rect 699 957 733 991
rect 699 907 733 923
rect 789 957 823 991
rect 789 872 823 923
rect 158 832 174 866
rect 208 832 356 866
rect 390 832 406 866
rect 628 838 644 872
rect 678 838 823 872
rect 58 764 74 798
rect 108 764 454 798
rect 488 764 504 798
rect 699 777 733 793
rect 35 696 249 730
rect 35 648 69 696
rect 109 614 125 660
rect 159 614 175 660
rect 215 648 249 696
rect 35 598 69 614
rect 215 598 249 614
rect 305 696 633 730
rect 305 648 339 696
rect 479 614 495 660
rect 529 614 545 660
rect 599 648 633 696
rect 305 598 339 614
rect 599 598 633 614
rect 699 709 733 743
rect 699 641 733 675
rect 789 777 823 838
rect 857 872 891 888
rect 857 822 891 838
rect 789 709 823 743
rect 789 641 823 675
rect 773 607 789 641
rect 823 607 839 641
rect 699 561 733 607
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1012 561
rect 289 479 355 527
rect 19 445 35 479
rect 69 445 85 479
rect 19 411 85 445
rect 19 377 35 411
rect 69 377 85 411
rect 19 343 85 377
rect 19 309 35 343
rect 69 309 85 343
rect 289 445 305 479
rect 339 445 355 479
rect 289 411 355 445
rect 857 411 891 427
rect 289 377 305 411
rect 339 377 355 411
rect 728 377 744 411
rect 778 377 794 411
rect 289 343 355 377
rect 857 361 891 377
rect 289 309 305 343
rect 339 309 355 343
rect 256 249 298 265
rect 256 215 260 249
rect 294 215 298 249
rect 256 199 298 215
rect 125 165 159 181
rect 495 165 529 181
rect 19 131 35 165
rect 69 131 85 165
rect 19 118 85 131
rect 19 63 35 118
rect 69 63 85 118
rect 125 97 159 131
rect 199 131 215 165
rect 249 131 265 165
rect 199 118 265 131
rect 199 63 215 118
rect 249 63 265 118
rect 125 17 159 63
rect 305 51 339 67
rect 495 97 529 131
rect 495 17 529 63
rect 903 81 965 97
rect 937 47 965 81
rect 903 17 965 47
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
rect 983 -17 1012 17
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
rect 215 986 249 1006
rect 215 972 249 986
rect 405 986 439 1006
rect 405 972 439 986
rect 125 648 159 660
rect 125 626 159 648
rect 495 648 529 660
rect 495 626 529 648
rect 857 838 891 872
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 35 377 69 411
rect 744 377 778 411
rect 857 377 891 411
rect 35 97 69 118
rect 35 84 69 97
rect 215 97 249 118
rect 215 84 249 97
rect 305 101 339 118
rect 305 84 339 101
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
<< metal1 >>
rect 0 1105 1012 1136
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
rect 983 1071 1012 1105
rect 0 1040 1012 1071
rect 203 1006 903 1012
rect 203 972 215 1006
rect 249 972 405 1006
rect 439 972 903 1006
rect 203 966 903 972
rect 483 666 541 966
rect 845 872 903 966
rect 845 838 857 872
rect 891 838 903 872
rect 845 832 903 838
rect 113 660 541 666
rect 113 626 125 660
rect 159 626 495 660
rect 529 626 541 660
rect 113 620 541 626
rect 0 561 1012 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1012 561
rect 0 496 1012 527
rect 23 411 903 417
rect 23 377 35 411
rect 69 377 744 411
rect 778 377 857 411
rect 891 377 903 411
rect 23 371 903 377
rect 364 124 398 371
rect 23 118 261 124
rect 23 84 35 118
rect 69 84 215 118
rect 249 84 261 118
rect 23 78 261 84
rect 293 118 398 124
rect 293 84 305 118
rect 339 84 398 118
rect 293 78 398 84
rect 0 17 1012 48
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
rect 983 -17 1012 17
rect 0 -48 1012 -17
<< labels >>
flabel locali 260 215 294 249 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 260 832 294 866 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 260 764 294 798 0 FreeSans 160 0 0 0 C
port 3 nsew signal input
flabel locali 789 680 823 714 0 FreeSans 160 0 0 0 Z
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
string FIXED_BBOX 0 0 1012 1088
string LEFclass CORE
string LEFsite brthold_dbl
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 544 1012 838
string MASKHINTS_NPC 0 819 1012 893 54 818 958 819 0 195 1012 269
string MASKHINTS_NSDM 0 885 1012 1126 0 -38 1012 203
string MASKHINTS_PSDM 0 271 1012 817
<< end >>
