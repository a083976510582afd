magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797723821
<< nwell >>
rect -48 350 912 834
<< nmos >>
rect 92 96 118 196
rect 194 96 220 276
rect 368 96 394 240
rect 440 96 466 240
rect 542 96 568 176
rect 644 96 670 176
rect 746 96 772 176
<< pmos >>
rect 92 422 118 660
rect 164 422 190 660
rect 368 422 394 660
rect 440 422 466 660
rect 542 506 568 660
rect 644 506 670 660
rect 746 506 772 660
<< ndiff >>
rect 148 196 194 276
rect 24 142 92 196
rect 24 110 38 142
rect 70 110 92 142
rect 24 96 92 110
rect 118 142 194 196
rect 118 110 140 142
rect 172 110 194 142
rect 118 96 194 110
rect 220 240 266 276
rect 220 142 368 240
rect 220 110 242 142
rect 274 110 368 142
rect 220 96 368 110
rect 394 96 440 240
rect 466 176 512 240
rect 466 142 542 176
rect 466 110 488 142
rect 520 110 542 142
rect 466 96 542 110
rect 568 142 644 176
rect 568 110 590 142
rect 622 110 644 142
rect 568 96 644 110
rect 670 142 746 176
rect 670 110 692 142
rect 724 110 746 142
rect 670 96 746 110
rect 772 142 840 176
rect 772 110 794 142
rect 826 110 840 142
rect 772 96 840 110
<< pdiff >>
rect 24 620 92 660
rect 24 588 38 620
rect 70 588 92 620
rect 24 422 92 588
rect 118 422 164 660
rect 190 620 258 660
rect 190 588 212 620
rect 244 588 258 620
rect 190 422 258 588
rect 300 472 368 660
rect 300 440 314 472
rect 346 440 368 472
rect 300 422 368 440
rect 394 422 440 660
rect 466 620 542 660
rect 466 588 488 620
rect 520 588 542 620
rect 466 506 542 588
rect 568 646 644 660
rect 568 614 590 646
rect 622 614 644 646
rect 568 506 644 614
rect 670 552 746 660
rect 670 520 692 552
rect 724 520 746 552
rect 670 506 746 520
rect 772 646 840 660
rect 772 614 794 646
rect 826 614 840 646
rect 772 506 840 614
rect 466 422 512 506
<< ndiffc >>
rect 38 110 70 142
rect 140 110 172 142
rect 242 110 274 142
rect 488 110 520 142
rect 590 110 622 142
rect 692 110 724 142
rect 794 110 826 142
<< pdiffc >>
rect 38 588 70 620
rect 212 588 244 620
rect 314 440 346 472
rect 488 588 520 620
rect 590 614 622 646
rect 692 520 724 552
rect 794 614 826 646
<< poly >>
rect 92 660 118 696
rect 164 660 190 696
rect 368 660 394 696
rect 440 660 466 696
rect 542 660 568 696
rect 644 660 670 696
rect 746 660 772 696
rect 542 464 568 506
rect 531 450 591 464
rect 92 366 118 422
rect 164 386 190 422
rect 64 352 124 366
rect 164 360 220 386
rect 64 320 78 352
rect 110 320 124 352
rect 64 306 124 320
rect 194 350 220 360
rect 194 336 290 350
rect 92 196 118 306
rect 194 304 244 336
rect 276 304 290 336
rect 368 314 394 422
rect 440 382 466 422
rect 531 418 545 450
rect 577 418 591 450
rect 531 404 591 418
rect 434 368 494 382
rect 434 336 448 368
rect 480 336 494 368
rect 434 322 494 336
rect 194 290 290 304
rect 334 300 394 314
rect 194 276 220 290
rect 334 268 348 300
rect 380 268 394 300
rect 334 254 394 268
rect 368 240 394 254
rect 440 240 466 322
rect 542 176 568 404
rect 644 382 670 506
rect 627 368 687 382
rect 627 336 641 368
rect 673 336 687 368
rect 627 322 687 336
rect 644 176 670 322
rect 746 314 772 506
rect 729 300 789 314
rect 729 268 743 300
rect 775 268 789 300
rect 729 254 789 268
rect 746 176 772 254
rect 92 60 118 96
rect 194 60 220 96
rect 368 60 394 96
rect 440 60 466 96
rect 542 60 568 96
rect 644 60 670 96
rect 746 60 772 96
<< polycont >>
rect 78 320 110 352
rect 244 304 276 336
rect 545 418 577 450
rect 448 336 480 368
rect 348 268 380 300
rect 641 336 673 368
rect 743 268 775 300
<< metal1 >>
rect 0 712 864 800
rect 38 620 70 712
rect 38 578 70 588
rect 148 620 260 624
rect 148 618 212 620
rect 244 618 260 620
rect 148 578 208 618
rect 248 578 260 618
rect 488 620 520 712
rect 590 646 826 656
rect 622 614 794 646
rect 590 604 826 614
rect 488 578 520 588
rect 148 572 260 578
rect 78 352 112 370
rect 110 320 112 352
rect 78 260 112 320
rect 161 200 193 572
rect 678 556 738 566
rect 678 516 688 556
rect 728 516 738 556
rect 678 506 738 516
rect 300 476 360 486
rect 300 436 310 476
rect 350 436 360 476
rect 545 454 605 464
rect 545 450 557 454
rect 300 426 360 436
rect 464 368 496 436
rect 545 414 557 418
rect 597 414 605 454
rect 545 404 605 414
rect 230 340 290 350
rect 230 300 240 340
rect 280 300 290 340
rect 438 336 448 368
rect 480 336 641 368
rect 673 336 683 368
rect 230 290 290 300
rect 338 268 348 300
rect 380 268 743 300
rect 775 268 785 300
rect 464 236 496 268
rect 140 160 193 200
rect 590 178 826 210
rect 38 142 70 152
rect 38 44 70 110
rect 140 142 172 160
rect 140 100 172 110
rect 242 142 274 152
rect 242 44 274 110
rect 474 146 534 156
rect 474 106 484 146
rect 524 106 534 146
rect 474 96 534 106
rect 590 142 622 178
rect 794 142 826 178
rect 590 100 622 110
rect 682 110 692 142
rect 724 110 734 142
rect 682 44 734 110
rect 794 100 826 110
rect 0 -44 864 44
<< via1 >>
rect 208 588 212 618
rect 212 588 244 618
rect 244 588 248 618
rect 208 578 248 588
rect 688 552 728 556
rect 688 520 692 552
rect 692 520 724 552
rect 724 520 728 552
rect 688 516 728 520
rect 310 472 350 476
rect 310 440 314 472
rect 314 440 346 472
rect 346 440 350 472
rect 310 436 350 440
rect 557 450 597 454
rect 557 418 577 450
rect 577 418 597 450
rect 557 414 597 418
rect 240 336 280 340
rect 240 304 244 336
rect 244 304 276 336
rect 276 304 280 336
rect 240 300 280 304
rect 484 142 524 146
rect 484 110 488 142
rect 488 110 520 142
rect 520 110 524 142
rect 484 106 524 110
<< metal2 >>
rect 199 578 208 618
rect 248 578 597 618
rect 310 476 350 485
rect 310 340 350 436
rect 557 454 597 578
rect 557 405 597 414
rect 688 556 728 565
rect 231 300 240 340
rect 280 300 350 340
rect 310 181 350 300
rect 688 181 728 516
rect 310 146 728 181
rect 310 141 484 146
rect 524 141 728 146
rect 484 97 524 106
<< labels >>
flabel metal1 438 336 683 368 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 338 268 785 300 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel metal1 78 260 112 370 0 FreeSans 160 0 0 0 RST
port 3 nsew signal input
flabel metal1 161 160 193 624 0 FreeSans 160 0 0 0 Y
port 4 nsew signal output
flabel metal1 0 712 864 800 0 FreeSans 160 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 0 -44 864 44 0 FreeSans 160 0 0 0 VSS
port 6 nsew ground bidirectional
flabel metal2 400 141 440 181 0 FreeSans 160 0 0 0 Z
<< properties >>
string FIXED_BBOX 0 0 864 756
string MASKHINTS_PSD -14 352 878 720 -14 -36 878 36
<< end >>
