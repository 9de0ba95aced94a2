magic
tech sky130A
magscale 1 2
timestamp 1797581738
<< nwell >>
rect -38 261 1142 827
<< pwell >>
rect 0 868 1104 1105
rect 0 -17 1104 220
<< nmos >>
rect 492 911 522 1041
rect 590 911 620 1041
rect 692 957 722 1041
rect 794 911 824 1041
rect 892 957 922 1041
rect 360 47 390 177
rect 492 47 522 177
rect 692 47 722 131
rect 794 47 824 177
rect 892 47 922 177
<< pmos >>
rect 84 591 114 699
rect 156 591 186 699
rect 228 591 258 699
rect 360 591 390 699
rect 492 591 522 699
rect 590 591 620 699
<< pmoshvt >>
rect 692 707 722 791
rect 360 297 390 381
rect 492 297 522 381
rect 692 297 722 381
rect 794 297 824 381
rect 892 297 922 497
<< ndiff >>
rect 435 1021 492 1041
rect 435 987 447 1021
rect 481 987 492 1021
rect 435 953 492 987
rect 435 919 447 953
rect 481 919 492 953
rect 435 911 492 919
rect 522 1021 590 1041
rect 522 987 533 1021
rect 567 987 590 1021
rect 522 953 590 987
rect 522 919 533 953
rect 567 919 590 953
rect 522 911 590 919
rect 620 957 692 1041
rect 722 1016 794 1041
rect 722 982 733 1016
rect 767 982 794 1016
rect 722 957 794 982
rect 620 911 677 957
rect 737 911 794 957
rect 824 1025 892 1041
rect 824 991 835 1025
rect 869 991 892 1025
rect 824 957 892 991
rect 922 1016 979 1041
rect 922 982 933 1016
rect 967 982 979 1016
rect 922 957 979 982
rect 824 923 835 957
rect 869 923 877 957
rect 824 911 877 923
rect 303 169 360 177
rect 303 135 315 169
rect 349 135 360 169
rect 303 101 360 135
rect 303 67 315 101
rect 349 67 360 101
rect 303 47 360 67
rect 390 169 492 177
rect 390 135 424 169
rect 458 135 492 169
rect 390 101 492 135
rect 390 67 424 101
rect 458 67 492 101
rect 390 47 492 67
rect 522 161 677 177
rect 522 127 533 161
rect 567 131 677 161
rect 737 131 794 177
rect 567 127 692 131
rect 522 93 692 127
rect 522 59 533 93
rect 567 59 692 93
rect 522 47 692 59
rect 722 101 794 131
rect 722 67 733 101
rect 767 67 794 101
rect 722 47 794 67
rect 824 161 892 177
rect 824 127 835 161
rect 869 127 892 161
rect 824 93 892 127
rect 824 59 835 93
rect 869 59 892 93
rect 824 47 892 59
rect 922 169 979 177
rect 922 135 933 169
rect 967 135 979 169
rect 922 101 979 135
rect 922 67 933 101
rect 967 67 979 101
rect 922 47 979 67
<< pdiff >>
rect 273 774 345 791
rect 273 740 292 774
rect 326 740 345 774
rect 273 706 345 740
rect 273 699 292 706
rect 27 654 84 699
rect 27 620 39 654
rect 73 620 84 654
rect 27 591 84 620
rect 114 591 156 699
rect 186 591 228 699
rect 258 672 292 699
rect 326 699 345 706
rect 635 766 692 791
rect 635 732 643 766
rect 677 732 692 766
rect 635 707 692 732
rect 722 766 779 791
rect 722 732 733 766
rect 767 732 779 766
rect 722 707 779 732
rect 635 699 677 707
rect 326 672 360 699
rect 258 638 360 672
rect 258 604 292 638
rect 326 604 360 638
rect 258 591 360 604
rect 390 591 492 699
rect 522 654 590 699
rect 522 620 533 654
rect 567 620 590 654
rect 522 591 590 620
rect 620 654 677 699
rect 620 620 631 654
rect 665 620 677 654
rect 620 591 677 620
rect 839 417 892 497
rect 839 383 847 417
rect 881 383 892 417
rect 839 381 892 383
rect 303 349 360 381
rect 303 315 315 349
rect 349 315 360 349
rect 303 297 360 315
rect 390 349 492 381
rect 390 315 424 349
rect 458 315 492 349
rect 390 297 492 315
rect 522 349 692 381
rect 522 315 533 349
rect 567 315 692 349
rect 522 297 692 315
rect 722 297 794 381
rect 824 349 892 381
rect 824 315 847 349
rect 881 315 892 349
rect 824 297 892 315
rect 922 485 979 497
rect 922 451 933 485
rect 967 451 979 485
rect 922 417 979 451
rect 922 383 933 417
rect 967 383 979 417
rect 922 349 979 383
rect 922 315 933 349
rect 967 315 979 349
rect 922 297 979 315
<< ndiffc >>
rect 447 987 481 1021
rect 447 919 481 953
rect 533 987 567 1021
rect 533 919 567 953
rect 733 982 767 1016
rect 835 991 869 1025
rect 933 982 967 1016
rect 835 923 869 957
rect 315 135 349 169
rect 315 67 349 101
rect 424 135 458 169
rect 424 67 458 101
rect 533 127 567 161
rect 533 59 567 93
rect 733 67 767 101
rect 835 127 869 161
rect 835 59 869 93
rect 933 135 967 169
rect 933 67 967 101
<< pdiffc >>
rect 292 740 326 774
rect 39 620 73 654
rect 292 672 326 706
rect 643 732 677 766
rect 733 732 767 766
rect 292 604 326 638
rect 533 620 567 654
rect 631 620 665 654
rect 847 383 881 417
rect 315 315 349 349
rect 424 315 458 349
rect 533 315 567 349
rect 847 315 881 349
rect 933 451 967 485
rect 933 383 967 417
rect 933 315 967 349
<< poly >>
rect 492 1041 522 1067
rect 590 1041 620 1067
rect 692 1041 722 1067
rect 794 1041 824 1067
rect 892 1041 922 1067
rect 492 836 522 911
rect 156 806 522 836
rect 84 699 114 725
rect 156 699 186 806
rect 228 699 258 725
rect 360 699 390 725
rect 492 699 522 806
rect 590 699 620 911
rect 692 791 722 957
rect 84 478 114 591
rect 156 565 186 591
rect 228 550 258 591
rect 360 550 390 591
rect 228 520 390 550
rect 360 478 390 520
rect 492 478 522 591
rect 590 560 620 591
rect 578 544 632 560
rect 578 510 588 544
rect 622 510 632 544
rect 692 517 722 707
rect 794 594 824 911
rect 892 662 922 957
rect 880 646 934 662
rect 880 612 890 646
rect 924 612 934 646
rect 880 596 934 612
rect 782 578 836 594
rect 782 544 792 578
rect 826 544 836 578
rect 782 528 836 544
rect 578 494 632 510
rect 680 501 734 517
rect 84 462 151 478
rect 84 428 107 462
rect 141 428 151 462
rect 84 412 151 428
rect 346 462 400 478
rect 346 428 356 462
rect 390 428 400 462
rect 346 412 400 428
rect 482 462 536 478
rect 482 428 492 462
rect 526 428 536 462
rect 680 467 690 501
rect 724 467 734 501
rect 680 451 734 467
rect 482 412 536 428
rect 360 381 390 412
rect 492 381 522 412
rect 692 381 722 451
rect 794 381 824 528
rect 892 497 922 523
rect 360 177 390 297
rect 492 177 522 297
rect 692 131 722 297
rect 794 177 824 297
rect 892 265 922 297
rect 880 249 934 265
rect 880 215 890 249
rect 924 215 934 249
rect 880 199 934 215
rect 892 177 922 199
rect 360 21 390 47
rect 492 21 522 47
rect 692 21 722 47
rect 794 21 824 47
rect 892 21 922 47
<< polycont >>
rect 588 510 622 544
rect 890 612 924 646
rect 792 544 826 578
rect 107 428 141 462
rect 356 428 390 462
rect 492 428 526 462
rect 690 467 724 501
rect 890 215 924 249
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
rect 447 1021 481 1037
rect 447 953 481 972
rect 447 903 481 919
rect 533 1021 567 1037
rect 533 953 567 987
rect 733 1016 767 1071
rect 733 966 767 982
rect 819 972 835 1025
rect 869 972 885 1025
rect 819 957 885 972
rect 933 1016 967 1071
rect 933 966 967 982
rect 819 923 835 957
rect 869 923 885 957
rect 533 857 567 919
rect 39 823 665 857
rect 39 654 73 823
rect 631 782 665 823
rect 39 249 73 620
rect 276 724 292 774
rect 326 724 342 774
rect 276 706 342 724
rect 276 672 292 706
rect 326 672 342 706
rect 276 662 342 672
rect 631 766 677 782
rect 631 732 643 766
rect 631 716 677 732
rect 733 766 767 782
rect 733 716 767 732
rect 276 604 292 662
rect 326 604 342 662
rect 533 662 567 670
rect 533 604 567 620
rect 631 654 665 716
rect 631 604 665 620
rect 874 612 890 646
rect 924 612 967 646
rect 776 569 792 578
rect 107 544 792 569
rect 826 544 842 578
rect 107 535 588 544
rect 107 478 141 535
rect 572 510 588 535
rect 622 535 842 544
rect 622 510 638 535
rect 933 501 967 612
rect 107 462 290 478
rect 141 428 290 462
rect 107 412 290 428
rect 356 462 390 478
rect 356 412 390 428
rect 424 462 526 478
rect 674 467 690 501
rect 724 485 967 501
rect 724 467 933 485
rect 424 428 492 462
rect 424 412 526 428
rect 847 417 881 433
rect 315 349 349 365
rect 315 299 349 315
rect 424 349 458 365
rect 424 249 458 315
rect 533 349 567 365
rect 533 299 567 315
rect 847 349 881 383
rect 847 299 881 315
rect 933 417 967 451
rect 933 349 967 383
rect 933 299 967 315
rect 39 215 890 249
rect 924 215 940 249
rect 315 169 349 215
rect 315 101 349 135
rect 408 135 424 169
rect 458 135 474 169
rect 408 116 474 135
rect 408 67 424 116
rect 458 67 474 116
rect 533 161 567 177
rect 533 93 567 127
rect 835 161 869 177
rect 315 51 349 67
rect 533 17 567 59
rect 733 116 767 120
rect 733 51 767 67
rect 835 93 869 127
rect 917 135 933 169
rect 967 135 983 169
rect 917 116 983 135
rect 917 67 933 116
rect 967 67 983 116
rect 835 17 869 59
rect 1035 17 1069 1071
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
rect 447 987 481 1006
rect 447 972 481 987
rect 835 991 869 1006
rect 835 972 869 991
rect 292 740 326 758
rect 292 724 326 740
rect 733 732 767 766
rect 292 638 326 662
rect 292 628 326 638
rect 533 654 567 662
rect 533 628 567 654
rect 847 383 881 417
rect 315 315 349 349
rect 533 315 567 349
rect 933 315 967 349
rect 424 101 458 116
rect 424 82 458 101
rect 733 101 767 116
rect 733 82 767 101
rect 933 101 967 116
rect 933 82 967 101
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
rect 435 1006 881 1012
rect 435 972 447 1006
rect 481 972 835 1006
rect 869 972 881 1006
rect 435 966 881 972
rect 721 766 779 772
rect 280 758 338 764
rect 280 724 292 758
rect 326 724 338 758
rect 280 662 338 724
rect 721 732 733 766
rect 767 732 779 766
rect 721 668 779 732
rect 280 628 292 662
rect 326 628 338 662
rect 280 592 338 628
rect 521 662 779 668
rect 521 628 533 662
rect 567 628 779 662
rect 521 622 779 628
rect 0 496 1104 592
rect 841 417 887 496
rect 841 383 847 417
rect 881 383 887 417
rect 841 371 887 383
rect 303 349 579 355
rect 303 315 315 349
rect 349 315 533 349
rect 567 315 579 349
rect 303 309 579 315
rect 921 349 979 355
rect 921 315 933 349
rect 967 315 979 349
rect 412 116 779 122
rect 412 82 424 116
rect 458 82 733 116
rect 767 82 779 116
rect 412 76 779 82
rect 921 116 979 315
rect 921 82 933 116
rect 967 82 979 116
rect 921 76 979 82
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
flabel locali 356 428 390 462 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 492 428 526 462 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 676 535 710 569 0 FreeSans 160 0 0 0 C
port 3 nsew signal input
flabel viali 933 315 967 349 0 FreeSans 160 0 0 0 Z
port 8 nsew signal output
flabel metal1 121 -17 155 17 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 121 1071 155 1105 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 121 527 155 561 0 FreeSans 160 0 0 0 VPWR
port 7 nsew power bidirectional
flabel nwell 489 527 523 561 0 FreeSans 160 0 0 0 VPB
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
string MASKHINTS_HVTP 76 250 1028 544
string MASKHINTS_NPC 0 819 1104 893 54 818 1050 819 0 195 1104 269
string MASKHINTS_NSDM 0 885 1104 1126 0 -38 1104 203
string MASKHINTS_PSDM 0 271 1104 817
<< end >>
