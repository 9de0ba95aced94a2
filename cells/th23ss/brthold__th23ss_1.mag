magic
tech sky130A
magscale 1 2
timestamp 1797522231
<< nwell >>
rect -38 261 682 827
<< pwell >>
rect 0 868 644 1105
rect 0 -17 644 220
<< nmos >>
rect 159 911 189 1041
rect 268 957 468 1041
rect 80 47 110 177
rect 166 47 196 177
rect 266 47 296 177
rect 352 47 382 177
rect 438 47 468 177
<< pmos >>
rect 266 297 296 497
rect 352 297 382 497
rect 438 297 468 497
<< pmoshvt >>
rect 159 591 189 791
rect 268 591 468 675
<< ndiff >>
rect 106 1021 159 1041
rect 106 987 114 1021
rect 148 987 159 1021
rect 106 911 159 987
rect 189 1021 268 1041
rect 189 987 200 1021
rect 234 987 268 1021
rect 189 957 268 987
rect 468 1016 521 1041
rect 468 982 479 1016
rect 513 982 521 1016
rect 468 957 521 982
rect 189 911 242 957
rect 27 165 80 177
rect 27 131 35 165
rect 69 131 80 165
rect 27 97 80 131
rect 27 63 35 97
rect 69 63 80 97
rect 27 47 80 63
rect 110 101 166 177
rect 110 67 121 101
rect 155 67 166 101
rect 110 47 166 67
rect 196 165 266 177
rect 196 131 221 165
rect 255 131 266 165
rect 196 97 266 131
rect 196 63 221 97
rect 255 63 266 97
rect 196 47 266 63
rect 296 101 352 177
rect 296 67 307 101
rect 341 67 352 101
rect 296 47 352 67
rect 382 47 438 177
rect 468 101 521 177
rect 468 67 479 101
rect 513 67 521 101
rect 468 47 521 67
<< pdiff >>
rect 106 717 159 791
rect 106 683 114 717
rect 148 683 159 717
rect 106 649 159 683
rect 106 615 114 649
rect 148 615 159 649
rect 106 591 159 615
rect 189 675 242 791
rect 189 649 268 675
rect 189 615 200 649
rect 234 615 268 649
rect 189 591 268 615
rect 468 650 521 675
rect 468 616 479 650
rect 513 616 521 650
rect 468 591 521 616
rect 213 485 266 497
rect 213 451 221 485
rect 255 451 266 485
rect 213 297 266 451
rect 296 297 352 497
rect 382 297 438 497
rect 468 485 521 497
rect 468 451 479 485
rect 513 451 521 485
rect 468 297 521 451
<< ndiffc >>
rect 114 987 148 1021
rect 200 987 234 1021
rect 479 982 513 1016
rect 35 131 69 165
rect 35 63 69 97
rect 121 67 155 101
rect 221 131 255 165
rect 221 63 255 97
rect 307 67 341 101
rect 479 67 513 101
<< pdiffc >>
rect 114 683 148 717
rect 114 615 148 649
rect 200 615 234 649
rect 479 616 513 650
rect 221 451 255 485
rect 479 451 513 485
<< poly >>
rect 159 1041 189 1067
rect 268 1041 468 1067
rect 268 931 468 957
rect 159 888 189 911
rect 159 872 226 888
rect 159 838 182 872
rect 216 838 226 872
rect 159 822 226 838
rect 159 791 189 822
rect 268 756 339 931
rect 553 873 607 889
rect 553 839 563 873
rect 597 839 607 873
rect 553 823 607 839
rect 268 722 289 756
rect 323 722 339 756
rect 268 701 339 722
rect 268 675 468 701
rect 159 565 189 591
rect 268 565 468 591
rect 266 497 296 523
rect 352 497 382 523
rect 438 497 468 523
rect 122 401 196 417
rect 122 367 132 401
rect 166 367 196 401
rect 122 351 196 367
rect 68 249 122 265
rect 68 215 78 249
rect 112 215 122 249
rect 68 199 122 215
rect 80 177 110 199
rect 166 177 196 351
rect 266 265 296 297
rect 352 265 382 297
rect 438 265 468 297
rect 565 265 595 823
rect 242 249 296 265
rect 242 215 252 249
rect 286 215 296 249
rect 242 199 296 215
rect 340 249 394 265
rect 340 215 350 249
rect 384 215 394 249
rect 340 199 394 215
rect 438 249 492 265
rect 438 215 448 249
rect 482 215 492 249
rect 438 199 492 215
rect 553 249 607 265
rect 553 215 563 249
rect 597 215 607 249
rect 553 199 607 215
rect 266 177 296 199
rect 352 177 382 199
rect 438 177 468 199
rect 80 21 110 47
rect 166 21 196 47
rect 266 21 296 47
rect 352 21 382 47
rect 438 21 468 47
<< polycont >>
rect 182 838 216 872
rect 563 839 597 873
rect 289 722 323 756
rect 132 367 166 401
rect 78 215 112 249
rect 252 215 286 249
rect 350 215 384 249
rect 448 215 482 249
rect 563 215 597 249
<< locali >>
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 644 1105
rect 114 1021 148 1037
rect 114 756 148 987
rect 200 1021 234 1071
rect 200 971 234 987
rect 479 1016 513 1032
rect 182 872 216 888
rect 479 872 513 982
rect 216 838 513 872
rect 182 822 216 838
rect 114 722 289 756
rect 323 722 339 756
rect 114 717 148 722
rect 114 649 148 683
rect 114 599 148 615
rect 200 649 234 665
rect 200 561 234 615
rect 479 650 513 838
rect 563 873 597 1071
rect 563 823 597 839
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 445 561
rect 221 485 255 527
rect 479 485 513 616
rect 547 527 581 561
rect 615 527 644 561
rect 463 451 479 485
rect 513 454 550 485
rect 513 451 516 454
rect 221 435 255 451
rect 116 367 132 401
rect 166 367 482 401
rect 516 400 550 420
rect 78 299 384 333
rect 78 249 112 299
rect 252 249 286 265
rect 146 215 252 249
rect 78 199 112 215
rect 252 199 286 215
rect 350 249 384 299
rect 350 199 384 215
rect 448 249 482 367
rect 448 199 482 215
rect 563 249 597 265
rect 19 131 35 165
rect 69 131 85 165
rect 19 116 85 131
rect 205 131 221 165
rect 255 131 271 165
rect 19 63 35 116
rect 69 63 85 116
rect 121 101 155 117
rect 121 17 155 67
rect 205 116 271 131
rect 205 63 221 116
rect 255 63 271 116
rect 307 116 341 117
rect 307 51 341 67
rect 479 101 513 117
rect 479 17 513 67
rect 563 17 597 215
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
<< viali >>
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 305 1071 339 1105
rect 397 1071 431 1105
rect 489 1071 523 1105
rect 581 1071 615 1105
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 581 527 615 561
rect 516 420 550 454
rect 35 97 69 116
rect 35 82 69 97
rect 221 97 255 116
rect 221 82 255 97
rect 307 101 341 116
rect 307 82 341 101
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
<< metal1 >>
rect 0 1105 644 1136
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 644 1105
rect 0 1040 644 1071
rect 0 561 644 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 581 561
rect 615 527 644 561
rect 0 496 644 527
rect 504 454 562 460
rect 504 420 516 454
rect 550 420 562 454
rect 504 122 562 420
rect 23 116 267 122
rect 23 82 35 116
rect 69 82 221 116
rect 255 82 267 116
rect 23 76 267 82
rect 295 116 562 122
rect 295 82 307 116
rect 341 82 562 116
rect 295 76 562 82
rect 0 17 644 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 0 -48 644 -17
<< labels >>
flabel locali 252 215 286 249 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 200 299 234 333 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 280 367 314 401 0 FreeSans 160 0 0 0 C
port 3 nsew signal input
flabel locali 114 800 148 834 0 FreeSans 160 0 0 0 Z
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
string FIXED_BBOX 0 0 644 1088
string LEFclass CORE
string LEFsite brthold_dbl
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 544 644 838
string MASKHINTS_NPC 0 819 644 893 54 818 590 819 323 776 343 818 0 195 644 269
string MASKHINTS_NSDM 0 885 644 1126 0 -38 644 203
string MASKHINTS_PSDM 0 271 644 817
<< end >>
