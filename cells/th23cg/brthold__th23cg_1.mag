magic
tech sky130A
magscale 1 2
timestamp 1797521989
<< nwell >>
rect -38 261 866 827
<< pwell >>
rect 0 868 828 1105
rect 0 -17 828 220
<< nmos >>
rect 216 911 246 1041
rect 314 911 344 1041
rect 416 957 446 1041
rect 518 911 548 1041
rect 616 957 646 1041
rect 84 47 114 177
rect 216 47 246 177
rect 416 47 446 131
rect 518 47 548 177
rect 616 47 646 177
<< pmos >>
rect 84 591 114 791
rect 216 591 246 791
rect 314 591 344 791
<< pmoshvt >>
rect 416 707 446 791
rect 84 297 114 381
rect 216 297 246 381
rect 416 297 446 381
rect 518 297 548 381
rect 616 297 646 497
<< ndiff >>
rect 159 1021 216 1041
rect 159 987 171 1021
rect 205 987 216 1021
rect 159 953 216 987
rect 159 919 171 953
rect 205 919 216 953
rect 159 911 216 919
rect 246 1021 314 1041
rect 246 987 257 1021
rect 291 987 314 1021
rect 246 953 314 987
rect 246 919 257 953
rect 291 919 314 953
rect 246 911 314 919
rect 344 957 416 1041
rect 446 1016 518 1041
rect 446 982 457 1016
rect 491 982 518 1016
rect 446 957 518 982
rect 344 911 401 957
rect 461 911 518 957
rect 548 1025 616 1041
rect 548 991 559 1025
rect 593 991 616 1025
rect 548 957 616 991
rect 646 1016 703 1041
rect 646 982 657 1016
rect 691 982 703 1016
rect 646 957 703 982
rect 548 923 559 957
rect 593 923 601 957
rect 548 911 601 923
rect 27 169 84 177
rect 27 135 39 169
rect 73 135 84 169
rect 27 101 84 135
rect 27 67 39 101
rect 73 67 84 101
rect 27 47 84 67
rect 114 169 216 177
rect 114 135 148 169
rect 182 135 216 169
rect 114 101 216 135
rect 114 67 148 101
rect 182 67 216 101
rect 114 47 216 67
rect 246 161 401 177
rect 246 127 257 161
rect 291 131 401 161
rect 461 131 518 177
rect 291 127 416 131
rect 246 93 416 127
rect 246 59 257 93
rect 291 59 416 93
rect 246 47 416 59
rect 446 101 518 131
rect 446 67 457 101
rect 491 67 518 101
rect 446 47 518 67
rect 548 161 616 177
rect 548 127 559 161
rect 593 127 616 161
rect 548 93 616 127
rect 548 59 559 93
rect 593 59 616 93
rect 548 47 616 59
rect 646 169 703 177
rect 646 135 657 169
rect 691 135 703 169
rect 646 101 703 135
rect 646 67 657 101
rect 691 67 703 101
rect 646 47 703 67
<< pdiff >>
rect 27 773 84 791
rect 27 739 39 773
rect 73 739 84 773
rect 27 705 84 739
rect 27 671 39 705
rect 73 671 84 705
rect 27 637 84 671
rect 27 603 39 637
rect 73 603 84 637
rect 27 591 84 603
rect 114 591 216 791
rect 246 773 314 791
rect 246 739 257 773
rect 291 739 314 773
rect 246 705 314 739
rect 246 671 257 705
rect 291 671 314 705
rect 246 637 314 671
rect 246 603 257 637
rect 291 603 314 637
rect 246 591 314 603
rect 344 773 416 791
rect 344 739 355 773
rect 389 739 416 773
rect 344 707 416 739
rect 446 766 503 791
rect 446 732 457 766
rect 491 732 503 766
rect 446 707 503 732
rect 344 705 401 707
rect 344 671 355 705
rect 389 671 401 705
rect 344 591 401 671
rect 563 417 616 497
rect 563 383 571 417
rect 605 383 616 417
rect 563 381 616 383
rect 27 349 84 381
rect 27 315 39 349
rect 73 315 84 349
rect 27 297 84 315
rect 114 349 216 381
rect 114 315 148 349
rect 182 315 216 349
rect 114 297 216 315
rect 246 349 416 381
rect 246 315 257 349
rect 291 315 416 349
rect 246 297 416 315
rect 446 297 518 381
rect 548 349 616 381
rect 548 315 571 349
rect 605 315 616 349
rect 548 297 616 315
rect 646 485 703 497
rect 646 451 657 485
rect 691 451 703 485
rect 646 417 703 451
rect 646 383 657 417
rect 691 383 703 417
rect 646 349 703 383
rect 646 315 657 349
rect 691 315 703 349
rect 646 297 703 315
<< ndiffc >>
rect 171 987 205 1021
rect 171 919 205 953
rect 257 987 291 1021
rect 257 919 291 953
rect 457 982 491 1016
rect 559 991 593 1025
rect 657 982 691 1016
rect 559 923 593 957
rect 39 135 73 169
rect 39 67 73 101
rect 148 135 182 169
rect 148 67 182 101
rect 257 127 291 161
rect 257 59 291 93
rect 457 67 491 101
rect 559 127 593 161
rect 559 59 593 93
rect 657 135 691 169
rect 657 67 691 101
<< pdiffc >>
rect 39 739 73 773
rect 39 671 73 705
rect 39 603 73 637
rect 257 739 291 773
rect 257 671 291 705
rect 257 603 291 637
rect 355 739 389 773
rect 457 732 491 766
rect 355 671 389 705
rect 571 383 605 417
rect 39 315 73 349
rect 148 315 182 349
rect 257 315 291 349
rect 571 315 605 349
rect 657 451 691 485
rect 657 383 691 417
rect 657 315 691 349
<< poly >>
rect 216 1041 246 1067
rect 314 1041 344 1067
rect 416 1041 446 1067
rect 518 1041 548 1067
rect 616 1041 646 1067
rect 84 791 114 817
rect 216 791 246 911
rect 314 791 344 911
rect 416 791 446 957
rect 84 478 114 591
rect 216 478 246 591
rect 314 560 344 591
rect 302 544 356 560
rect 302 510 312 544
rect 346 510 356 544
rect 416 517 446 707
rect 518 594 548 911
rect 616 662 646 957
rect 604 646 658 662
rect 604 612 614 646
rect 648 612 658 646
rect 604 596 658 612
rect 506 578 560 594
rect 506 544 516 578
rect 550 544 560 578
rect 506 528 560 544
rect 302 494 356 510
rect 404 501 458 517
rect 70 462 124 478
rect 70 428 80 462
rect 114 428 124 462
rect 70 412 124 428
rect 206 462 260 478
rect 206 428 216 462
rect 250 428 260 462
rect 404 467 414 501
rect 448 467 458 501
rect 404 451 458 467
rect 206 412 260 428
rect 84 381 114 412
rect 216 381 246 412
rect 416 381 446 451
rect 518 381 548 528
rect 616 497 646 523
rect 84 177 114 297
rect 216 177 246 297
rect 416 131 446 297
rect 518 177 548 297
rect 616 265 646 297
rect 604 249 658 265
rect 604 215 614 249
rect 648 215 658 249
rect 604 199 658 215
rect 616 177 646 199
rect 84 21 114 47
rect 216 21 246 47
rect 416 21 446 47
rect 518 21 548 47
rect 616 21 646 47
<< polycont >>
rect 312 510 346 544
rect 614 612 648 646
rect 516 544 550 578
rect 80 428 114 462
rect 216 428 250 462
rect 414 467 448 501
rect 614 215 648 249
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
rect 799 1071 828 1105
rect 171 1021 205 1037
rect 171 953 205 972
rect 171 903 205 919
rect 257 1021 291 1037
rect 257 953 291 987
rect 457 1016 491 1071
rect 457 966 491 982
rect 543 972 559 1025
rect 593 972 609 1025
rect 543 957 609 972
rect 657 1016 691 1071
rect 657 966 691 982
rect 543 923 559 957
rect 593 923 609 957
rect 257 857 291 919
rect 148 823 389 857
rect 39 773 73 789
rect 39 705 73 739
rect 39 637 73 671
rect 39 561 73 603
rect 0 527 29 561
rect 63 527 89 561
rect 80 462 114 478
rect 80 412 114 428
rect 39 349 73 365
rect 39 299 73 315
rect 148 349 182 823
rect 355 773 389 823
rect 241 739 257 773
rect 291 739 307 773
rect 241 705 307 739
rect 241 671 257 705
rect 291 671 307 705
rect 241 637 307 671
rect 355 705 389 739
rect 457 773 491 782
rect 457 716 491 732
rect 355 655 389 671
rect 241 603 257 637
rect 291 603 307 637
rect 598 612 614 646
rect 648 612 691 646
rect 500 569 516 578
rect 296 544 516 569
rect 550 544 566 578
rect 296 510 312 544
rect 346 535 566 544
rect 346 510 362 535
rect 216 462 250 478
rect 216 412 250 428
rect 312 412 346 510
rect 657 501 691 612
rect 398 467 414 501
rect 448 485 691 501
rect 448 467 657 485
rect 571 417 605 433
rect 148 249 182 315
rect 257 349 291 365
rect 257 299 291 315
rect 571 349 605 383
rect 571 299 605 315
rect 657 417 691 451
rect 657 349 691 383
rect 657 299 691 315
rect 39 215 614 249
rect 648 215 664 249
rect 39 169 73 215
rect 39 101 73 135
rect 132 135 148 169
rect 182 135 198 169
rect 132 116 198 135
rect 132 67 148 116
rect 182 67 198 116
rect 257 161 291 177
rect 257 93 291 127
rect 559 161 593 177
rect 39 51 73 67
rect 257 17 291 59
rect 457 116 491 120
rect 457 51 491 67
rect 559 93 593 127
rect 641 135 657 169
rect 691 135 707 169
rect 641 116 707 135
rect 641 67 657 116
rect 691 67 707 116
rect 559 17 593 59
rect 759 17 793 1071
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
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
rect 171 987 205 1006
rect 171 972 205 987
rect 559 991 593 1006
rect 559 972 593 991
rect 29 527 63 561
rect 39 315 73 349
rect 257 739 291 773
rect 457 766 491 773
rect 457 739 491 766
rect 571 383 605 417
rect 257 315 291 349
rect 657 315 691 349
rect 148 101 182 116
rect 148 82 182 101
rect 457 101 491 116
rect 457 82 491 101
rect 657 101 691 116
rect 657 82 691 101
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
<< metal1 >>
rect 0 1105 828 1136
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 765 1105
rect 799 1071 828 1105
rect 0 1040 828 1071
rect 159 1006 605 1012
rect 159 972 171 1006
rect 205 972 559 1006
rect 593 972 605 1006
rect 159 966 605 972
rect 245 773 503 779
rect 245 739 257 773
rect 291 739 457 773
rect 491 739 503 773
rect 245 733 503 739
rect 0 561 828 592
rect 0 527 29 561
rect 63 527 828 561
rect 0 496 828 527
rect 565 417 611 496
rect 565 383 571 417
rect 605 383 611 417
rect 565 371 611 383
rect 27 349 303 355
rect 27 315 39 349
rect 73 315 257 349
rect 291 315 303 349
rect 27 309 303 315
rect 645 349 703 355
rect 645 315 657 349
rect 691 315 703 349
rect 136 116 503 122
rect 136 82 148 116
rect 182 82 457 116
rect 491 82 503 116
rect 136 76 503 82
rect 645 116 703 315
rect 645 82 657 116
rect 691 82 703 116
rect 645 76 703 82
rect 0 17 828 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
rect 0 -48 828 -17
<< labels >>
flabel locali 80 428 114 462 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 216 428 250 462 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 400 535 434 569 0 FreeSans 160 0 0 0 C
port 3 nsew signal input
flabel viali 657 315 691 349 0 FreeSans 160 0 0 0 Z
port 8 nsew signal output
flabel metal1 121 -17 155 17 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 121 1071 155 1105 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 121 527 155 561 0 FreeSans 160 0 0 0 VPWR
port 7 nsew power bidirectional
flabel nwell 213 527 247 561 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
flabel pwell 29 1071 63 1105 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 828 1088
string LEFclass CORE
string LEFsite brthold_dbl
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 828 544
string MASKHINTS_NPC 0 819 828 893 54 818 774 819 0 195 828 269
string MASKHINTS_NSDM 0 885 828 1126 0 -38 828 203
string MASKHINTS_PSDM 0 271 828 817
<< end >>
