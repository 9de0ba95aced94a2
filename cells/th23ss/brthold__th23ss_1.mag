magic
tech sky130A
magscale 1 2
timestamp 1797581739
<< nwell >>
rect -38 261 1050 827
<< pwell >>
rect 0 868 1012 1105
rect 0 -17 1012 220
<< nmos >>
rect 200 957 300 1041
rect 664 957 694 1041
rect 750 957 780 1041
rect 166 47 196 155
rect 270 47 300 155
rect 356 47 386 155
rect 442 47 472 155
rect 566 47 596 155
<< pmos >>
rect 356 591 386 749
rect 442 591 472 749
rect 566 591 596 749
rect 664 591 694 711
rect 750 591 780 711
rect 80 339 110 497
rect 166 339 196 497
rect 270 339 300 497
rect 356 339 386 497
rect 442 339 472 497
rect 566 339 596 497
<< pmoshvt >>
rect 80 591 280 675
<< ndiff >>
rect 147 1016 200 1041
rect 147 982 155 1016
rect 189 982 200 1016
rect 147 957 200 982
rect 300 1016 353 1041
rect 300 982 311 1016
rect 345 982 353 1016
rect 300 957 353 982
rect 611 1016 664 1041
rect 611 982 619 1016
rect 653 982 664 1016
rect 611 957 664 982
rect 694 1016 750 1041
rect 694 982 705 1016
rect 739 982 750 1016
rect 694 957 750 982
rect 780 1016 833 1041
rect 780 982 791 1016
rect 825 982 833 1016
rect 780 957 833 982
rect 113 101 166 155
rect 113 67 121 101
rect 155 67 166 101
rect 113 47 166 67
rect 196 116 270 155
rect 196 82 216 116
rect 250 82 270 116
rect 196 47 270 82
rect 300 101 356 155
rect 300 67 311 101
rect 345 67 356 101
rect 300 47 356 67
rect 386 47 442 155
rect 472 116 566 155
rect 472 82 508 116
rect 542 82 566 116
rect 472 47 566 82
rect 596 116 649 155
rect 596 82 607 116
rect 641 82 649 116
rect 596 47 649 82
<< pdiff >>
rect 303 705 356 749
rect 303 675 311 705
rect 27 650 80 675
rect 27 616 35 650
rect 69 616 80 650
rect 27 591 80 616
rect 280 671 311 675
rect 345 671 356 705
rect 280 637 356 671
rect 280 603 311 637
rect 345 603 356 637
rect 280 591 356 603
rect 386 637 442 749
rect 386 603 397 637
rect 431 603 442 637
rect 386 591 442 603
rect 472 637 566 749
rect 472 603 502 637
rect 536 603 566 637
rect 472 591 566 603
rect 596 711 649 749
rect 596 705 664 711
rect 596 671 607 705
rect 641 671 664 705
rect 596 637 664 671
rect 596 603 607 637
rect 641 603 664 637
rect 596 591 664 603
rect 694 662 750 711
rect 694 628 705 662
rect 739 628 750 662
rect 694 591 750 628
rect 780 662 833 711
rect 780 628 791 662
rect 825 628 833 662
rect 780 591 833 628
rect 27 457 80 497
rect 27 423 35 457
rect 69 423 80 457
rect 27 389 80 423
rect 27 355 35 389
rect 69 355 80 389
rect 27 339 80 355
rect 110 339 166 497
rect 196 339 270 497
rect 300 457 356 497
rect 300 423 311 457
rect 345 423 356 457
rect 300 389 356 423
rect 300 355 311 389
rect 345 355 356 389
rect 300 339 356 355
rect 386 457 442 497
rect 386 423 397 457
rect 431 423 442 457
rect 386 339 442 423
rect 472 457 566 497
rect 472 423 502 457
rect 536 423 566 457
rect 472 339 566 423
rect 596 457 649 497
rect 596 423 607 457
rect 641 423 649 457
rect 596 389 649 423
rect 596 355 607 389
rect 641 355 649 389
rect 596 339 649 355
<< ndiffc >>
rect 155 982 189 1016
rect 311 982 345 1016
rect 619 982 653 1016
rect 705 982 739 1016
rect 791 982 825 1016
rect 121 67 155 101
rect 216 82 250 116
rect 311 67 345 101
rect 508 82 542 116
rect 607 82 641 116
<< pdiffc >>
rect 35 616 69 650
rect 311 671 345 705
rect 311 603 345 637
rect 397 603 431 637
rect 502 603 536 637
rect 607 671 641 705
rect 607 603 641 637
rect 705 628 739 662
rect 791 628 825 662
rect 35 423 69 457
rect 35 355 69 389
rect 311 423 345 457
rect 311 355 345 389
rect 397 423 431 457
rect 502 423 536 457
rect 607 423 641 457
rect 607 355 641 389
<< poly >>
rect 200 1041 300 1067
rect 664 1041 694 1067
rect 750 1041 780 1067
rect 200 931 300 957
rect 200 758 280 931
rect 664 888 694 957
rect 750 888 780 957
rect 664 872 780 888
rect 664 838 705 872
rect 739 838 780 872
rect 664 822 780 838
rect 200 724 216 758
rect 250 724 280 758
rect 356 749 386 775
rect 442 749 472 775
rect 566 749 596 775
rect 200 701 280 724
rect 80 675 280 701
rect 664 711 694 822
rect 750 711 780 822
rect 80 565 280 591
rect 80 497 110 523
rect 166 497 196 523
rect 270 497 300 523
rect 356 497 386 591
rect 442 497 472 591
rect 566 497 596 591
rect 664 565 694 591
rect 750 565 780 591
rect 80 265 110 339
rect 166 265 196 339
rect 270 265 300 339
rect 356 265 386 339
rect 442 265 472 339
rect 566 265 596 339
rect 56 249 110 265
rect 56 215 66 249
rect 100 215 110 249
rect 56 199 110 215
rect 154 249 208 265
rect 154 215 164 249
rect 198 215 208 249
rect 154 199 208 215
rect 270 249 386 265
rect 270 215 311 249
rect 345 215 386 249
rect 270 199 386 215
rect 430 249 484 265
rect 430 215 440 249
rect 474 215 484 249
rect 430 199 484 215
rect 566 249 620 265
rect 566 215 576 249
rect 610 215 620 249
rect 566 199 620 215
rect 166 155 196 199
rect 270 155 300 199
rect 356 155 386 199
rect 442 155 472 199
rect 566 155 596 199
rect 166 21 196 47
rect 270 21 300 47
rect 356 21 386 47
rect 442 21 472 47
rect 566 21 596 47
<< polycont >>
rect 705 838 739 872
rect 216 724 250 758
rect 66 215 100 249
rect 164 215 198 249
rect 311 215 345 249
rect 440 215 474 249
rect 576 215 610 249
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
rect 155 1016 189 1071
rect 155 966 189 982
rect 311 1016 345 1032
rect 311 872 345 982
rect 619 1016 653 1071
rect 619 966 653 982
rect 705 1016 739 1032
rect 705 961 739 982
rect 791 1016 825 1071
rect 791 966 825 982
rect 705 911 739 927
rect 311 838 705 872
rect 739 838 755 872
rect 216 758 250 774
rect 216 708 250 724
rect 311 705 345 838
rect 35 650 69 666
rect 35 561 69 616
rect 311 637 345 671
rect 607 705 641 721
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 277 561
rect 35 457 69 527
rect 35 389 69 423
rect 35 339 69 355
rect 311 457 345 603
rect 311 389 345 423
rect 397 637 431 653
rect 397 457 431 603
rect 397 407 431 423
rect 502 637 536 653
rect 502 457 536 603
rect 607 637 641 671
rect 705 662 739 724
rect 705 612 739 628
rect 791 662 825 678
rect 607 561 641 603
rect 791 561 825 628
rect 570 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 910 561
rect 502 407 536 423
rect 607 457 641 527
rect 311 333 345 355
rect 607 389 641 423
rect 607 339 641 355
rect 311 299 542 333
rect 66 249 100 265
rect 66 199 100 215
rect 164 249 198 265
rect 440 249 474 265
rect 260 215 311 249
rect 345 215 396 249
rect 164 199 198 215
rect 440 199 474 215
rect 121 101 155 117
rect 121 17 155 67
rect 216 116 250 132
rect 216 66 250 82
rect 311 101 345 117
rect 311 17 345 67
rect 508 116 542 299
rect 576 249 610 265
rect 576 199 610 215
rect 508 66 542 82
rect 607 116 641 132
rect 607 66 641 82
rect 944 17 978 1071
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
rect 705 927 739 961
rect 216 724 250 758
rect 705 724 739 758
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 66 215 100 249
rect 164 215 198 249
rect 311 215 345 249
rect 440 215 474 249
rect 216 82 250 116
rect 576 215 610 249
rect 607 82 641 116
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
rect 699 961 745 973
rect 699 927 705 961
rect 739 927 745 961
rect 699 764 745 927
rect 204 758 745 764
rect 204 724 216 758
rect 250 724 705 758
rect 739 724 745 758
rect 204 718 745 724
rect 699 712 745 718
rect 0 561 1012 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 1012 561
rect 0 496 1012 527
rect 54 374 622 420
rect 54 249 112 374
rect 54 215 66 249
rect 100 215 112 249
rect 54 209 112 215
rect 152 290 486 336
rect 152 249 210 290
rect 152 215 164 249
rect 198 215 210 249
rect 152 209 210 215
rect 293 249 363 261
rect 293 215 311 249
rect 345 215 363 249
rect 293 209 363 215
rect 428 249 486 290
rect 428 215 440 249
rect 474 215 486 249
rect 428 209 486 215
rect 564 249 622 374
rect 564 215 576 249
rect 610 215 622 249
rect 564 209 622 215
rect 204 116 653 122
rect 204 82 216 116
rect 250 82 607 116
rect 641 82 653 116
rect 204 76 653 82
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
flabel metal1 240 380 274 414 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 240 296 274 330 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 264 215 298 249 0 FreeSans 160 0 0 0 C
port 3 nsew signal input
flabel locali 705 996 739 1030 0 FreeSans 160 0 0 0 Z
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
string MASKHINTS_HVTP 0 555 316 838
string MASKHINTS_NPC 0 819 1012 893 54 818 958 819 196 770 270 818 0 195 1012 269
string MASKHINTS_NSDM 0 885 1012 1126 0 -38 1012 203
string MASKHINTS_PSDM 0 271 1012 817
<< end >>
