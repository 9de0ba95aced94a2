magic
tech sky130A
magscale 1 2
timestamp 1797581737
<< nwell >>
rect -38 261 498 827
<< pwell >>
rect 0 868 460 1105
rect 0 -17 460 220
<< nmos >>
rect 264 911 294 1041
rect 80 47 110 177
rect 166 47 196 177
<< pmos >>
rect 80 297 110 497
rect 166 297 196 497
<< pmoshvt >>
rect 264 591 294 791
<< ndiff >>
rect 211 1025 264 1041
rect 211 991 219 1025
rect 253 991 264 1025
rect 211 957 264 991
rect 211 923 219 957
rect 253 923 264 957
rect 211 911 264 923
rect 294 1025 347 1041
rect 294 991 305 1025
rect 339 991 347 1025
rect 294 957 347 991
rect 294 923 305 957
rect 339 923 347 957
rect 294 911 347 923
rect 27 161 80 177
rect 27 127 35 161
rect 69 127 80 161
rect 27 93 80 127
rect 27 59 35 93
rect 69 59 80 93
rect 27 47 80 59
rect 110 161 166 177
rect 110 127 121 161
rect 155 127 166 161
rect 110 93 166 127
rect 110 59 121 93
rect 155 59 166 93
rect 110 47 166 59
rect 196 161 249 177
rect 196 127 207 161
rect 241 127 249 161
rect 196 93 249 127
rect 196 59 207 93
rect 241 59 249 93
rect 196 47 249 59
<< pdiff >>
rect 211 777 264 791
rect 211 743 219 777
rect 253 743 264 777
rect 211 709 264 743
rect 211 675 219 709
rect 253 675 264 709
rect 211 641 264 675
rect 211 607 219 641
rect 253 607 264 641
rect 211 591 264 607
rect 294 777 347 791
rect 294 743 305 777
rect 339 743 347 777
rect 294 709 347 743
rect 294 675 305 709
rect 339 675 347 709
rect 294 641 347 675
rect 294 607 305 641
rect 339 607 347 641
rect 294 591 347 607
rect 27 479 80 497
rect 27 445 35 479
rect 69 445 80 479
rect 27 411 80 445
rect 27 377 35 411
rect 69 377 80 411
rect 27 343 80 377
rect 27 309 35 343
rect 69 309 80 343
rect 27 297 80 309
rect 110 297 166 497
rect 196 479 249 497
rect 196 445 207 479
rect 241 445 249 479
rect 196 411 249 445
rect 196 377 207 411
rect 241 377 249 411
rect 196 343 249 377
rect 196 309 207 343
rect 241 309 249 343
rect 196 297 249 309
<< ndiffc >>
rect 219 991 253 1025
rect 219 923 253 957
rect 305 991 339 1025
rect 305 923 339 957
rect 35 127 69 161
rect 35 59 69 93
rect 121 127 155 161
rect 121 59 155 93
rect 207 127 241 161
rect 207 59 241 93
<< pdiffc >>
rect 219 743 253 777
rect 219 675 253 709
rect 219 607 253 641
rect 305 743 339 777
rect 305 675 339 709
rect 305 607 339 641
rect 35 445 69 479
rect 35 377 69 411
rect 35 309 69 343
rect 207 445 241 479
rect 207 377 241 411
rect 207 309 241 343
<< poly >>
rect 264 1041 294 1067
rect 264 791 294 911
rect 363 873 417 889
rect 363 839 373 873
rect 407 839 417 873
rect 363 823 417 839
rect 264 560 294 591
rect 80 497 110 523
rect 166 497 196 523
rect 80 265 110 297
rect 56 249 110 265
rect 56 215 66 249
rect 100 215 110 249
rect 56 199 110 215
rect 80 177 110 199
rect 166 265 196 297
rect 166 249 220 265
rect 166 215 176 249
rect 210 215 220 249
rect 166 199 220 215
rect 264 249 322 560
rect 264 215 278 249
rect 312 215 322 249
rect 264 199 322 215
rect 166 177 196 199
rect 375 97 405 823
rect 341 81 417 97
rect 341 47 351 81
rect 385 47 417 81
rect 80 21 110 47
rect 166 21 196 47
rect 341 31 417 47
<< polycont >>
rect 373 839 407 873
rect 66 215 100 249
rect 176 215 210 249
rect 278 215 312 249
rect 351 47 385 81
<< locali >>
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 460 1105
rect 219 1025 253 1071
rect 289 991 305 1025
rect 339 991 355 1025
rect 219 957 253 991
rect 219 907 253 923
rect 305 957 339 991
rect 219 777 253 793
rect 219 709 253 743
rect 219 641 253 675
rect 305 777 339 923
rect 389 889 423 1071
rect 373 873 423 889
rect 407 839 423 873
rect 373 823 423 839
rect 389 822 423 823
rect 305 709 339 743
rect 305 641 339 675
rect 289 607 305 641
rect 339 607 355 641
rect 219 561 253 607
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 35 479 69 527
rect 191 445 207 479
rect 241 445 257 479
rect 35 411 69 445
rect 35 343 69 377
rect 207 411 241 445
rect 207 343 241 377
rect 19 309 35 343
rect 69 309 85 343
rect 191 309 207 343
rect 241 309 312 343
rect 278 249 312 309
rect 50 215 66 249
rect 100 215 116 249
rect 160 215 176 249
rect 210 215 226 249
rect 121 161 155 177
rect 278 161 312 215
rect 19 127 35 161
rect 69 127 85 161
rect 19 118 85 127
rect 19 59 35 118
rect 69 59 85 118
rect 121 93 155 127
rect 191 127 207 161
rect 241 127 312 161
rect 191 118 257 127
rect 191 59 207 118
rect 241 59 257 118
rect 351 81 407 97
rect 121 17 155 59
rect 385 47 407 81
rect 351 17 407 47
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
<< viali >>
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 305 1071 339 1105
rect 397 1071 431 1105
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 35 93 69 118
rect 35 84 69 93
rect 207 93 241 118
rect 207 84 241 93
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
<< metal1 >>
rect 0 1105 460 1136
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 460 1105
rect 0 1040 460 1071
rect 0 561 460 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 0 496 460 527
rect 23 118 253 124
rect 23 84 35 118
rect 69 84 207 118
rect 241 84 253 118
rect 23 78 253 84
rect 0 17 460 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -48 460 -17
<< labels >>
flabel locali 66 215 100 249 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 176 215 210 249 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 305 680 339 714 0 FreeSans 160 0 0 0 Z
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
string FIXED_BBOX 0 0 460 1088
string LEFclass CORE
string LEFsite brthold_dbl
string LEFsymmetry X Y
string MASKHINTS_HVTP 76 544 384 838
string MASKHINTS_NPC 0 819 460 893 54 818 406 819 0 195 460 269
string MASKHINTS_NSDM 0 885 460 1126 0 -38 460 203
string MASKHINTS_PSDM 0 271 460 817
<< end >>
