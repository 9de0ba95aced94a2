magic
tech sky130A
magscale 1 2
timestamp 1797581738
<< nwell >>
rect -38 261 590 827
<< pwell >>
rect 0 868 552 1105
rect 0 -17 552 220
<< nmos >>
rect 80 911 110 1041
rect 189 957 219 1041
rect 285 957 315 1041
rect 371 957 401 1041
rect 285 47 315 177
rect 371 47 401 177
<< pmos >>
rect 285 297 315 497
rect 371 297 401 497
<< pmoshvt >>
rect 80 591 110 791
rect 189 591 219 675
rect 285 591 315 675
rect 371 591 401 675
<< ndiff >>
rect 27 1025 80 1041
rect 27 991 35 1025
rect 69 991 80 1025
rect 27 957 80 991
rect 27 923 35 957
rect 69 923 80 957
rect 27 911 80 923
rect 110 1025 189 1041
rect 110 991 121 1025
rect 155 991 189 1025
rect 110 957 189 991
rect 219 1020 285 1041
rect 219 986 230 1020
rect 264 986 285 1020
rect 219 957 285 986
rect 315 1020 371 1041
rect 315 986 326 1020
rect 360 986 371 1020
rect 315 957 371 986
rect 401 1020 454 1041
rect 401 986 412 1020
rect 446 986 454 1020
rect 401 957 454 986
rect 110 923 121 957
rect 155 923 163 957
rect 110 911 163 923
rect 232 161 285 177
rect 232 127 240 161
rect 274 127 285 161
rect 232 93 285 127
rect 232 59 240 93
rect 274 59 285 93
rect 232 47 285 59
rect 315 47 371 177
rect 401 165 454 177
rect 401 131 412 165
rect 446 131 454 165
rect 401 97 454 131
rect 401 63 412 97
rect 446 63 454 97
rect 401 47 454 63
<< pdiff >>
rect 27 777 80 791
rect 27 743 35 777
rect 69 743 80 777
rect 27 709 80 743
rect 27 675 35 709
rect 69 675 80 709
rect 27 641 80 675
rect 27 607 35 641
rect 69 607 80 641
rect 27 591 80 607
rect 110 709 163 791
rect 110 675 121 709
rect 155 675 163 709
rect 110 641 189 675
rect 110 607 121 641
rect 155 607 189 641
rect 110 591 189 607
rect 219 648 285 675
rect 219 614 230 648
rect 264 614 285 648
rect 219 591 285 614
rect 315 648 371 675
rect 315 614 326 648
rect 360 614 371 648
rect 315 591 371 614
rect 401 648 454 675
rect 401 614 412 648
rect 446 614 454 648
rect 401 591 454 614
rect 232 479 285 497
rect 232 445 240 479
rect 274 445 285 479
rect 232 411 285 445
rect 232 377 240 411
rect 274 377 285 411
rect 232 343 285 377
rect 232 309 240 343
rect 274 309 285 343
rect 232 297 285 309
rect 315 297 371 497
rect 401 479 454 497
rect 401 445 412 479
rect 446 445 454 479
rect 401 411 454 445
rect 401 377 412 411
rect 446 377 454 411
rect 401 343 454 377
rect 401 309 412 343
rect 446 309 454 343
rect 401 297 454 309
<< ndiffc >>
rect 35 991 69 1025
rect 35 923 69 957
rect 121 991 155 1025
rect 230 986 264 1020
rect 326 986 360 1020
rect 412 986 446 1020
rect 121 923 155 957
rect 240 127 274 161
rect 240 59 274 93
rect 412 131 446 165
rect 412 63 446 97
<< pdiffc >>
rect 35 743 69 777
rect 35 675 69 709
rect 35 607 69 641
rect 121 675 155 709
rect 121 607 155 641
rect 230 614 264 648
rect 326 614 360 648
rect 412 614 446 648
rect 240 445 274 479
rect 240 377 274 411
rect 240 309 274 343
rect 412 445 446 479
rect 412 377 446 411
rect 412 309 446 343
<< poly >>
rect 80 1041 110 1067
rect 189 1041 219 1067
rect 285 1041 315 1067
rect 371 1041 401 1067
rect 80 888 110 911
rect 189 888 219 957
rect 80 872 147 888
rect 80 838 103 872
rect 137 838 147 872
rect 80 822 147 838
rect 189 872 243 888
rect 189 838 199 872
rect 233 838 243 872
rect 189 822 243 838
rect 80 791 110 822
rect 189 675 219 822
rect 285 675 315 957
rect 371 675 401 957
rect 461 873 515 889
rect 461 839 471 873
rect 505 839 515 873
rect 461 823 515 839
rect 80 560 110 591
rect 189 565 219 591
rect 80 411 140 560
rect 285 497 315 591
rect 371 497 401 591
rect 80 377 90 411
rect 124 377 140 411
rect 80 361 140 377
rect 285 265 315 297
rect 371 265 401 297
rect 473 265 503 823
rect 261 249 315 265
rect 261 215 271 249
rect 305 215 315 249
rect 261 199 315 215
rect 359 249 413 265
rect 359 215 369 249
rect 403 215 413 249
rect 359 199 413 215
rect 461 249 515 265
rect 461 215 471 249
rect 505 215 515 249
rect 461 199 515 215
rect 285 177 315 199
rect 371 177 401 199
rect 285 21 315 47
rect 371 21 401 47
<< polycont >>
rect 103 838 137 872
rect 199 838 233 872
rect 471 839 505 873
rect 90 377 124 411
rect 271 215 305 249
rect 369 215 403 249
rect 471 215 505 249
<< locali >>
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 552 1105
rect 121 1025 155 1071
rect 19 991 35 1025
rect 69 991 85 1025
rect 35 957 69 991
rect 19 923 35 940
rect 19 906 69 923
rect 121 957 155 991
rect 230 1020 264 1036
rect 230 970 264 972
rect 326 1020 360 1036
rect 121 907 155 923
rect 19 804 53 906
rect 199 872 233 888
rect 87 838 103 872
rect 137 838 153 872
rect 199 804 233 838
rect 19 777 233 804
rect 19 770 35 777
rect 69 770 233 777
rect 326 872 360 986
rect 412 1020 446 1036
rect 412 970 446 972
rect 480 889 514 1071
rect 35 709 69 743
rect 35 641 69 675
rect 121 709 155 725
rect 121 641 155 675
rect 19 607 35 641
rect 69 607 85 641
rect 121 561 155 607
rect 230 660 264 664
rect 230 598 264 614
rect 326 648 360 838
rect 471 873 514 889
rect 505 839 514 873
rect 471 823 514 839
rect 326 598 360 614
rect 412 660 446 664
rect 412 598 446 614
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 240 479 274 527
rect 396 445 412 479
rect 446 445 462 479
rect 240 411 274 445
rect 74 377 90 411
rect 124 377 140 411
rect 240 343 274 377
rect 412 411 446 445
rect 412 343 446 377
rect 224 309 240 343
rect 274 309 290 343
rect 396 309 412 343
rect 446 309 462 343
rect 369 249 403 265
rect 255 215 271 249
rect 305 215 321 249
rect 369 199 403 215
rect 471 249 505 265
rect 471 165 505 215
rect 224 127 240 161
rect 274 127 290 161
rect 224 118 290 127
rect 224 59 240 118
rect 274 59 290 118
rect 396 131 412 165
rect 446 131 505 165
rect 396 97 505 131
rect 396 63 412 97
rect 446 63 505 97
rect 412 17 505 63
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
<< viali >>
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 305 1071 339 1105
rect 397 1071 431 1105
rect 489 1071 523 1105
rect 230 986 264 1006
rect 230 972 264 986
rect 103 838 137 872
rect 412 986 446 1006
rect 412 972 446 986
rect 326 838 360 872
rect 230 648 264 660
rect 230 626 264 648
rect 412 648 446 660
rect 412 626 446 648
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 90 377 124 411
rect 412 377 446 411
rect 240 93 274 118
rect 240 84 274 93
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
<< metal1 >>
rect 0 1105 552 1136
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 552 1105
rect 0 1040 552 1071
rect 218 1006 458 1012
rect 218 972 230 1006
rect 264 972 412 1006
rect 446 972 458 1006
rect 218 966 458 972
rect 91 872 372 878
rect 91 838 103 872
rect 137 838 326 872
rect 360 838 372 872
rect 91 832 372 838
rect 218 660 458 666
rect 218 626 230 660
rect 264 626 412 660
rect 446 626 458 660
rect 218 620 458 626
rect 0 561 552 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 0 496 552 527
rect 78 411 458 417
rect 78 377 90 411
rect 124 377 412 411
rect 446 377 458 411
rect 78 371 458 377
rect 84 124 130 371
rect 84 118 286 124
rect 84 84 240 118
rect 274 84 286 118
rect 84 78 286 84
rect 0 17 552 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
rect 0 -48 552 -17
<< labels >>
flabel locali 271 215 305 249 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 369 215 403 249 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 35 680 69 714 0 FreeSans 160 0 0 0 Z
port 7 nsew signal output
flabel metal1 121 -17 155 17 0 FreeSans 160 0 0 0 VGND
port 3 nsew ground bidirectional
flabel metal1 121 1071 155 1105 0 FreeSans 160 0 0 0 VGND
port 3 nsew ground bidirectional
flabel metal1 121 527 155 561 0 FreeSans 160 0 0 0 VPWR
port 6 nsew power bidirectional
flabel nwell 29 527 63 561 0 FreeSans 160 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
flabel pwell 29 1071 63 1105 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 552 1088
string LEFclass CORE
string LEFsite brthold_dbl
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 544 476 838 0 250 76 544
string MASKHINTS_NPC 0 819 552 893 54 818 498 819 0 195 552 269
string MASKHINTS_NSDM 0 885 552 1126 0 -38 552 203
string MASKHINTS_PSDM 0 271 552 817
<< end >>
