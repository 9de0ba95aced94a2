magic
tech sky130A
magscale 1 2
timestamp 1797581739
<< nwell >>
rect -38 261 866 827
<< pwell >>
rect 0 868 828 1105
rect 0 -17 828 220
<< nmos >>
rect 216 957 246 1041
rect 314 957 344 1041
rect 416 957 446 1041
rect 518 957 548 1041
rect 616 957 646 1041
rect 84 47 114 131
rect 216 47 246 131
rect 416 47 446 131
rect 518 47 548 131
rect 616 47 646 131
<< pmos >>
rect 84 707 114 791
rect 216 707 246 791
rect 314 707 344 791
<< pmoshvt >>
rect 416 707 446 791
rect 84 297 114 381
rect 216 297 246 381
rect 416 297 446 381
rect 518 297 548 381
rect 616 297 646 381
<< ndiff >>
rect 159 1016 216 1041
rect 159 982 171 1016
rect 205 982 216 1016
rect 159 957 216 982
rect 246 1016 314 1041
rect 246 982 257 1016
rect 291 982 314 1016
rect 246 957 314 982
rect 344 957 416 1041
rect 446 1016 518 1041
rect 446 982 457 1016
rect 491 982 518 1016
rect 446 957 518 982
rect 548 1016 616 1041
rect 548 982 559 1016
rect 593 982 616 1016
rect 548 957 616 982
rect 646 1016 703 1041
rect 646 982 657 1016
rect 691 982 703 1016
rect 646 957 703 982
rect 27 106 84 131
rect 27 72 39 106
rect 73 72 84 106
rect 27 47 84 72
rect 114 106 216 131
rect 114 72 148 106
rect 182 72 216 106
rect 114 47 216 72
rect 246 106 416 131
rect 246 72 257 106
rect 291 72 416 106
rect 246 47 416 72
rect 446 106 518 131
rect 446 72 457 106
rect 491 72 518 106
rect 446 47 518 72
rect 548 106 616 131
rect 548 72 559 106
rect 593 72 616 106
rect 548 47 616 72
rect 646 106 703 131
rect 646 72 657 106
rect 691 72 703 106
rect 646 47 703 72
<< pdiff >>
rect 27 766 84 791
rect 27 732 39 766
rect 73 732 84 766
rect 27 707 84 732
rect 114 707 216 791
rect 246 766 314 791
rect 246 732 257 766
rect 291 732 314 766
rect 246 707 314 732
rect 344 766 416 791
rect 344 732 355 766
rect 389 732 416 766
rect 344 707 416 732
rect 446 766 503 791
rect 446 732 457 766
rect 491 732 503 766
rect 446 707 503 732
rect 27 356 84 381
rect 27 322 39 356
rect 73 322 84 356
rect 27 297 84 322
rect 114 356 216 381
rect 114 322 148 356
rect 182 322 216 356
rect 114 297 216 322
rect 246 356 416 381
rect 246 322 257 356
rect 291 322 416 356
rect 246 297 416 322
rect 446 297 518 381
rect 548 356 616 381
rect 548 322 571 356
rect 605 322 616 356
rect 548 297 616 322
rect 646 356 703 381
rect 646 322 657 356
rect 691 322 703 356
rect 646 297 703 322
<< ndiffc >>
rect 171 982 205 1016
rect 257 982 291 1016
rect 457 982 491 1016
rect 559 982 593 1016
rect 657 982 691 1016
rect 39 72 73 106
rect 148 72 182 106
rect 257 72 291 106
rect 457 72 491 106
rect 559 72 593 106
rect 657 72 691 106
<< pdiffc >>
rect 39 732 73 766
rect 257 732 291 766
rect 355 732 389 766
rect 457 732 491 766
rect 39 322 73 356
rect 148 322 182 356
rect 257 322 291 356
rect 571 322 605 356
rect 657 322 691 356
<< poly >>
rect 216 1041 246 1067
rect 314 1041 344 1067
rect 416 1041 446 1067
rect 518 1041 548 1067
rect 616 1041 646 1067
rect 84 791 114 817
rect 216 791 246 957
rect 314 791 344 957
rect 416 791 446 957
rect 84 478 114 707
rect 216 478 246 707
rect 314 560 344 707
rect 302 544 356 560
rect 302 510 312 544
rect 346 510 356 544
rect 416 517 446 707
rect 518 594 548 957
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
rect 616 381 646 523
rect 84 131 114 297
rect 216 131 246 297
rect 416 131 446 297
rect 518 131 548 297
rect 616 265 646 297
rect 604 249 658 265
rect 604 215 614 249
rect 648 215 658 249
rect 604 199 658 215
rect 616 131 646 199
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
rect 171 1016 205 1032
rect 171 966 205 972
rect 257 1016 291 1032
rect 257 857 291 982
rect 457 1016 491 1071
rect 457 966 491 982
rect 559 1016 593 1032
rect 559 966 593 972
rect 657 1016 691 1071
rect 657 966 691 982
rect 148 823 389 857
rect 39 766 73 782
rect 39 561 73 732
rect 0 527 29 561
rect 63 527 89 561
rect 80 462 114 478
rect 80 412 114 428
rect 39 356 73 372
rect 39 306 73 322
rect 148 356 182 823
rect 257 773 291 782
rect 257 716 291 732
rect 355 766 389 823
rect 355 716 389 732
rect 457 773 491 782
rect 457 716 491 732
rect 598 612 614 646
rect 648 612 691 646
rect 500 569 516 578
rect 296 544 516 569
rect 550 544 566 578
rect 296 510 312 544
rect 346 535 566 544
rect 346 510 362 535
rect 216 462 278 478
rect 250 428 278 462
rect 216 412 278 428
rect 312 433 346 510
rect 657 501 691 612
rect 398 467 414 501
rect 448 467 691 501
rect 312 399 537 433
rect 571 417 605 433
rect 148 249 182 322
rect 257 356 291 372
rect 257 306 291 322
rect 571 356 605 383
rect 571 306 605 322
rect 657 356 691 467
rect 657 306 691 322
rect 39 215 614 249
rect 648 215 664 249
rect 39 106 73 215
rect 39 51 73 72
rect 148 116 182 122
rect 148 56 182 72
rect 257 106 291 122
rect 257 17 291 72
rect 457 116 491 122
rect 457 56 491 72
rect 559 106 593 122
rect 559 17 593 72
rect 657 116 691 122
rect 657 56 691 72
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
rect 171 982 205 1006
rect 171 972 205 982
rect 559 982 593 1006
rect 559 972 593 982
rect 29 527 63 561
rect 39 322 73 356
rect 257 766 291 773
rect 257 739 291 766
rect 457 766 491 773
rect 457 739 491 766
rect 571 383 605 417
rect 257 322 291 356
rect 657 322 691 356
rect 148 106 182 116
rect 148 82 182 106
rect 457 106 491 116
rect 457 82 491 106
rect 657 106 691 116
rect 657 82 691 106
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
rect 27 356 303 362
rect 27 322 39 356
rect 73 322 257 356
rect 291 322 303 356
rect 27 316 303 322
rect 645 356 703 362
rect 645 322 657 356
rect 691 322 703 356
rect 136 116 503 122
rect 136 82 148 116
rect 182 82 457 116
rect 491 82 503 116
rect 136 76 503 82
rect 645 116 703 322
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
flabel locali 657 390 691 424 0 FreeSans 160 0 0 0 Z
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
string MASKHINTS_HVTP 0 250 752 479
string MASKHINTS_NPC 0 819 828 893 54 818 774 819 0 195 828 269
string MASKHINTS_NSDM 0 885 828 1126 0 -38 828 203
string MASKHINTS_PSDM 0 271 828 817
<< end >>
