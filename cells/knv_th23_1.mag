magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797716693
<< nwell >>
rect -48 350 1296 834
<< nmos >>
rect 92 96 118 240
rect 194 96 220 240
rect 296 96 322 240
rect 398 96 424 240
rect 500 96 526 240
rect 602 96 628 176
rect 704 96 730 176
rect 806 96 832 176
rect 908 96 934 176
rect 1112 96 1138 276
<< pmos >>
rect 92 506 118 660
rect 194 506 220 660
rect 296 506 322 660
rect 398 506 424 660
rect 500 506 526 660
rect 602 506 628 660
rect 704 422 730 660
rect 806 422 832 660
rect 908 422 934 660
rect 1112 436 1138 660
<< ndiff >>
rect 24 226 92 240
rect 24 194 38 226
rect 70 194 92 226
rect 24 96 92 194
rect 118 142 194 240
rect 118 110 140 142
rect 172 110 194 142
rect 118 96 194 110
rect 220 226 296 240
rect 220 194 242 226
rect 274 194 296 226
rect 220 96 296 194
rect 322 142 398 240
rect 322 110 344 142
rect 376 110 398 142
rect 322 96 398 110
rect 424 96 500 240
rect 526 176 588 240
rect 526 142 602 176
rect 526 110 548 142
rect 580 110 602 142
rect 526 96 602 110
rect 628 142 704 176
rect 628 110 650 142
rect 682 110 704 142
rect 628 96 704 110
rect 730 142 806 176
rect 730 110 752 142
rect 784 110 806 142
rect 730 96 806 110
rect 832 142 908 176
rect 832 110 854 142
rect 886 110 908 142
rect 832 96 908 110
rect 934 142 1002 176
rect 934 110 956 142
rect 988 110 1002 142
rect 934 96 1002 110
rect 1044 142 1112 276
rect 1044 110 1058 142
rect 1090 110 1112 142
rect 1044 96 1112 110
rect 1138 142 1206 276
rect 1138 110 1160 142
rect 1192 110 1206 142
rect 1138 96 1206 110
<< pdiff >>
rect 24 552 92 660
rect 24 520 38 552
rect 70 520 92 552
rect 24 506 92 520
rect 118 620 194 660
rect 118 588 140 620
rect 172 588 194 620
rect 118 506 194 588
rect 220 552 296 660
rect 220 520 242 552
rect 274 520 296 552
rect 220 506 296 520
rect 322 552 398 660
rect 322 520 344 552
rect 376 520 398 552
rect 322 506 398 520
rect 424 506 500 660
rect 526 620 602 660
rect 526 588 548 620
rect 580 588 602 620
rect 526 506 602 588
rect 628 506 704 660
rect 24 436 78 506
rect 658 422 704 506
rect 730 422 806 660
rect 832 620 908 660
rect 832 588 854 620
rect 886 588 908 620
rect 832 422 908 588
rect 934 552 1002 660
rect 934 520 956 552
rect 988 520 1002 552
rect 934 422 1002 520
rect 1044 620 1112 660
rect 1044 588 1058 620
rect 1090 588 1112 620
rect 1044 436 1112 588
rect 1138 620 1224 660
rect 1138 588 1160 620
rect 1192 588 1224 620
rect 1138 436 1224 588
<< ndiffc >>
rect 38 194 70 226
rect 140 110 172 142
rect 242 194 274 226
rect 344 110 376 142
rect 548 110 580 142
rect 650 110 682 142
rect 752 110 784 142
rect 854 110 886 142
rect 956 110 988 142
rect 1058 110 1090 142
rect 1160 110 1192 142
<< pdiffc >>
rect 38 520 70 552
rect 140 588 172 620
rect 242 520 274 552
rect 344 520 376 552
rect 548 588 580 620
rect 854 588 886 620
rect 956 520 988 552
rect 1058 588 1090 620
rect 1160 588 1192 620
<< poly >>
rect 92 660 118 696
rect 194 660 220 696
rect 296 660 322 696
rect 398 660 424 696
rect 500 660 526 696
rect 602 660 628 696
rect 704 660 730 696
rect 806 660 832 696
rect 908 660 934 696
rect 1112 660 1138 696
rect 92 408 118 506
rect 194 492 220 506
rect 177 478 237 492
rect 177 446 191 478
rect 223 446 237 478
rect 177 432 237 446
rect 75 394 135 408
rect 75 362 89 394
rect 121 362 135 394
rect 75 348 135 362
rect 92 240 118 348
rect 194 240 220 432
rect 296 324 322 506
rect 398 408 424 506
rect 500 492 526 506
rect 602 492 628 506
rect 483 478 543 492
rect 483 446 497 478
rect 529 446 543 478
rect 483 432 543 446
rect 583 478 643 492
rect 583 446 597 478
rect 629 446 643 478
rect 583 432 643 446
rect 381 394 441 408
rect 381 362 395 394
rect 427 362 441 394
rect 381 348 441 362
rect 279 310 339 324
rect 279 278 293 310
rect 325 278 339 310
rect 279 264 339 278
rect 296 240 322 264
rect 398 240 424 348
rect 500 240 526 432
rect 602 176 628 432
rect 704 408 730 422
rect 687 394 747 408
rect 687 362 701 394
rect 733 362 747 394
rect 687 348 747 362
rect 704 176 730 348
rect 806 324 832 422
rect 908 324 934 422
rect 1112 418 1138 436
rect 1064 404 1138 418
rect 1064 372 1078 404
rect 1110 372 1138 404
rect 1064 358 1138 372
rect 789 310 849 324
rect 789 278 803 310
rect 835 278 849 310
rect 789 264 849 278
rect 891 310 951 324
rect 891 278 905 310
rect 937 278 951 310
rect 891 264 951 278
rect 1112 276 1138 358
rect 806 176 832 264
rect 908 176 934 264
rect 92 60 118 96
rect 194 60 220 96
rect 296 60 322 96
rect 398 60 424 96
rect 500 60 526 96
rect 602 60 628 96
rect 704 60 730 96
rect 806 60 832 96
rect 908 60 934 96
rect 1112 60 1138 96
<< polycont >>
rect 191 446 223 478
rect 89 362 121 394
rect 497 446 529 478
rect 597 446 629 478
rect 395 362 427 394
rect 293 278 325 310
rect 701 362 733 394
rect 1078 372 1110 404
rect 803 278 835 310
rect 905 278 937 310
<< metal1 >>
rect 0 712 1248 800
rect 126 636 186 656
rect 126 596 136 636
rect 176 596 186 636
rect 126 588 140 596
rect 172 588 186 596
rect 534 636 594 656
rect 534 596 544 636
rect 584 596 594 636
rect 534 588 548 596
rect 580 588 594 596
rect 844 620 896 712
rect 844 588 854 620
rect 886 588 896 620
rect 1048 620 1100 712
rect 1048 588 1058 620
rect 1090 588 1100 620
rect 1160 620 1200 630
rect 1192 588 1200 620
rect 28 520 38 552
rect 70 520 242 552
rect 274 520 284 552
rect 334 520 344 552
rect 376 520 956 552
rect 988 520 998 552
rect 1160 524 1200 588
rect 1132 484 1200 524
rect 181 446 191 478
rect 223 446 497 478
rect 529 446 597 478
rect 629 446 884 478
rect 844 400 884 446
rect 1064 408 1124 418
rect 79 362 89 394
rect 121 362 395 394
rect 427 362 701 394
rect 733 362 743 394
rect 1064 368 1074 408
rect 1114 368 1124 408
rect 172 316 212 362
rect 1064 358 1124 368
rect 1160 310 1200 484
rect 283 278 293 310
rect 325 278 803 310
rect 835 278 845 310
rect 895 278 905 310
rect 937 278 1200 310
rect 460 232 500 278
rect 28 194 38 226
rect 70 194 242 226
rect 274 194 284 226
rect 640 194 896 226
rect 330 146 390 158
rect 130 110 140 142
rect 172 110 182 142
rect 130 44 182 110
rect 330 106 340 146
rect 380 106 390 146
rect 640 142 692 194
rect 844 142 896 194
rect 330 90 390 106
rect 538 110 548 142
rect 580 110 590 142
rect 538 44 590 110
rect 640 110 650 142
rect 682 110 692 142
rect 640 100 692 110
rect 742 110 752 142
rect 784 110 794 142
rect 742 44 794 110
rect 844 110 854 142
rect 886 110 896 142
rect 844 100 896 110
rect 942 146 1002 158
rect 942 106 952 146
rect 992 106 1002 146
rect 1160 142 1200 278
rect 942 90 1002 106
rect 1048 110 1058 142
rect 1090 110 1100 142
rect 1048 44 1100 110
rect 1192 110 1200 142
rect 1160 100 1200 110
rect 0 -44 1248 44
<< via1 >>
rect 136 620 176 636
rect 136 596 140 620
rect 140 596 172 620
rect 172 596 176 620
rect 544 620 584 636
rect 544 596 548 620
rect 548 596 580 620
rect 580 596 584 620
rect 1074 404 1114 408
rect 1074 372 1078 404
rect 1078 372 1110 404
rect 1110 372 1114 404
rect 1074 368 1114 372
rect 340 142 380 146
rect 340 110 344 142
rect 344 110 376 142
rect 376 110 380 142
rect 340 106 380 110
rect 952 142 992 146
rect 952 110 956 142
rect 956 110 988 142
rect 988 110 992 142
rect 952 106 992 110
<< metal2 >>
rect 126 596 136 636
rect 176 596 544 636
rect 584 596 594 636
rect 340 146 380 596
rect 1074 408 1114 418
rect 1074 146 1114 368
rect 330 106 340 146
rect 380 106 952 146
rect 992 106 1114 146
<< labels >>
flabel metal1 296 278 806 310 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 92 362 704 394 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel metal1 194 446 602 478 0 FreeSans 160 0 0 0 C
port 3 nsew signal input
flabel metal1 1160 100 1200 630 0 FreeSans 160 0 0 0 Y
port 4 nsew signal output
flabel metal1 0 712 1248 800 0 FreeSans 160 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 0 -44 1248 44 0 FreeSans 160 0 0 0 VSS
port 6 nsew ground bidirectional
flabel metal2 340 200 380 240 0 FreeSans 160 0 0 0 Z
<< properties >>
string FIXED_BBOX 0 0 1248 756
string MASKHINTS_PSD -14 352 1262 720 -14 -36 1262 36
<< end >>
