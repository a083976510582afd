magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797723296
<< nwell >>
rect -48 350 912 834
<< nmos >>
rect 92 96 118 240
rect 194 96 220 240
rect 300 96 326 176
rect 402 96 428 176
rect 504 96 530 176
rect 708 96 734 276
<< pmos >>
rect 92 422 118 660
rect 194 422 220 660
rect 300 506 326 660
rect 402 506 428 660
rect 504 506 530 660
rect 708 436 734 660
<< ndiff >>
rect 24 142 92 240
rect 24 110 38 142
rect 70 110 92 142
rect 24 96 92 110
rect 118 96 194 240
rect 220 176 272 240
rect 220 142 300 176
rect 220 110 242 142
rect 274 110 300 142
rect 220 96 300 110
rect 326 142 402 176
rect 326 110 348 142
rect 380 110 402 142
rect 326 96 402 110
rect 428 142 504 176
rect 428 110 450 142
rect 482 110 504 142
rect 428 96 504 110
rect 530 142 598 176
rect 530 110 552 142
rect 584 110 598 142
rect 530 96 598 110
rect 640 142 708 276
rect 640 110 654 142
rect 686 110 708 142
rect 640 96 708 110
rect 734 142 802 276
rect 734 110 756 142
rect 788 110 802 142
rect 734 96 802 110
<< pdiff >>
rect 24 552 92 660
rect 24 520 38 552
rect 70 520 92 552
rect 24 422 92 520
rect 118 422 194 660
rect 220 646 300 660
rect 220 614 242 646
rect 274 614 300 646
rect 220 506 300 614
rect 326 620 402 660
rect 326 588 348 620
rect 380 588 402 620
rect 326 506 402 588
rect 428 552 504 660
rect 428 520 450 552
rect 482 520 504 552
rect 428 506 504 520
rect 530 620 598 660
rect 530 588 552 620
rect 584 588 598 620
rect 530 506 598 588
rect 640 620 708 660
rect 640 588 654 620
rect 686 588 708 620
rect 220 422 266 506
rect 640 436 708 588
rect 734 620 802 660
rect 734 588 756 620
rect 788 588 802 620
rect 734 436 802 588
<< ndiffc >>
rect 38 110 70 142
rect 242 110 274 142
rect 348 110 380 142
rect 450 110 482 142
rect 552 110 584 142
rect 654 110 686 142
rect 756 110 788 142
<< pdiffc >>
rect 38 520 70 552
rect 242 614 274 646
rect 348 588 380 620
rect 450 520 482 552
rect 552 588 584 620
rect 654 588 686 620
rect 756 588 788 620
<< poly >>
rect 92 660 118 696
rect 194 660 220 696
rect 300 660 326 696
rect 402 660 428 696
rect 504 660 530 696
rect 708 660 734 696
rect 300 450 326 506
rect 283 436 343 450
rect 92 314 118 422
rect 194 382 220 422
rect 283 404 297 436
rect 329 404 343 436
rect 283 390 343 404
rect 177 368 237 382
rect 177 336 191 368
rect 223 336 237 368
rect 177 322 237 336
rect 75 300 135 314
rect 75 268 89 300
rect 121 268 135 300
rect 75 254 135 268
rect 92 240 118 254
rect 194 240 220 322
rect 300 176 326 390
rect 402 382 428 506
rect 385 368 445 382
rect 385 336 399 368
rect 431 336 445 368
rect 385 322 445 336
rect 402 176 428 322
rect 504 314 530 506
rect 708 350 734 436
rect 691 336 751 350
rect 487 300 547 314
rect 487 268 501 300
rect 533 268 547 300
rect 691 304 705 336
rect 737 304 751 336
rect 691 290 751 304
rect 708 276 734 290
rect 487 254 547 268
rect 504 176 530 254
rect 92 60 118 96
rect 194 60 220 96
rect 300 60 326 96
rect 402 60 428 96
rect 504 60 530 96
rect 708 60 734 96
<< polycont >>
rect 297 404 329 436
rect 191 336 223 368
rect 89 268 121 300
rect 399 336 431 368
rect 501 268 533 300
rect 705 304 737 336
<< metal1 >>
rect 0 712 864 800
rect 242 646 274 712
rect 654 620 686 712
rect 242 604 274 614
rect 338 588 348 620
rect 380 588 552 620
rect 584 588 594 620
rect 654 578 686 588
rect 756 620 810 630
rect 788 588 810 620
rect 756 578 810 588
rect 229 556 287 557
rect 229 552 238 556
rect 28 520 38 552
rect 70 520 238 552
rect 229 516 238 520
rect 278 552 287 556
rect 278 520 450 552
rect 482 520 492 552
rect 278 516 287 520
rect 229 515 287 516
rect 79 300 115 440
rect 170 368 214 440
rect 778 436 810 578
rect 287 404 297 436
rect 329 404 810 436
rect 170 336 191 368
rect 223 336 399 368
rect 431 336 441 368
rect 700 340 742 368
rect 700 300 701 340
rect 741 300 742 340
rect 79 268 89 300
rect 121 268 501 300
rect 533 268 543 300
rect 700 262 742 300
rect 237 146 279 190
rect 28 110 38 142
rect 70 110 80 142
rect 28 44 80 110
rect 237 106 238 146
rect 278 106 279 146
rect 237 97 279 106
rect 348 178 584 210
rect 348 142 380 178
rect 552 142 584 178
rect 778 152 810 404
rect 756 142 810 152
rect 348 100 380 110
rect 440 110 450 142
rect 482 110 492 142
rect 440 44 492 110
rect 552 100 584 110
rect 644 110 654 142
rect 686 110 696 142
rect 644 44 696 110
rect 788 110 810 142
rect 756 100 810 110
rect 0 -44 864 44
<< via1 >>
rect 238 516 278 556
rect 701 336 741 340
rect 701 304 705 336
rect 705 304 737 336
rect 737 304 741 336
rect 701 300 741 304
rect 238 142 278 146
rect 238 110 242 142
rect 242 110 274 142
rect 274 110 278 142
rect 238 106 278 110
<< metal2 >>
rect 238 556 278 565
rect 278 516 741 556
rect 310 146 350 516
rect 278 106 350 146
rect 701 340 741 516
rect 701 291 741 300
rect 238 97 278 106
rect 229 106 238 146
rect 229 516 238 556
<< labels >>
flabel metal1 181 336 441 368 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 79 268 543 300 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel metal1 778 152 810 578 0 FreeSans 160 0 0 0 Y
port 3 nsew signal output
flabel metal1 0 712 864 800 0 FreeSans 160 0 0 0 VDD
port 4 nsew power bidirectional
flabel metal1 0 -44 864 44 0 FreeSans 160 0 0 0 VSS
port 5 nsew ground bidirectional
flabel metal2 238 300 278 340 0 FreeSans 160 0 0 0 Z
<< properties >>
string FIXED_BBOX 0 0 864 756
string MASKHINTS_PSD -14 352 878 720 -14 -36 878 36
<< end >>
