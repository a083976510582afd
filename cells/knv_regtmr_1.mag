magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797784419
<< nwell >>
rect -48 350 7536 834
<< nmos >>
rect 3658 96 3684 244
rect 3760 96 3786 244
rect 3862 96 3888 244
<< pmos >>
rect 3658 512 3684 660
rect 3760 512 3786 660
rect 3862 436 3888 660
<< ndiff >>
rect 3590 228 3658 244
rect 3590 196 3604 228
rect 3636 196 3658 228
rect 3590 96 3658 196
rect 3684 96 3760 244
rect 3786 142 3862 244
rect 3786 110 3808 142
rect 3840 110 3862 142
rect 3786 96 3862 110
rect 3888 228 3956 244
rect 3888 196 3910 228
rect 3942 196 3956 228
rect 3888 142 3956 196
rect 3888 110 3910 142
rect 3942 110 3956 142
rect 3888 96 3956 110
<< pdiff >>
rect 3590 628 3658 660
rect 3590 596 3604 628
rect 3636 596 3658 628
rect 3590 512 3658 596
rect 3684 560 3760 660
rect 3684 528 3706 560
rect 3738 528 3760 560
rect 3684 512 3760 528
rect 3786 628 3862 660
rect 3786 596 3808 628
rect 3840 596 3862 628
rect 3786 512 3862 596
rect 3808 436 3862 512
rect 3888 628 3956 660
rect 3888 596 3910 628
rect 3942 596 3956 628
rect 3888 502 3956 596
rect 3888 470 3910 502
rect 3942 470 3956 502
rect 3888 436 3956 470
<< ndiffc >>
rect 3604 196 3636 228
rect 3808 110 3840 142
rect 3910 196 3942 228
rect 3910 110 3942 142
<< pdiffc >>
rect 3604 596 3636 628
rect 3706 528 3738 560
rect 3808 596 3840 628
rect 3910 596 3942 628
rect 3910 470 3942 502
<< poly >>
rect 3658 660 3684 696
rect 3760 660 3786 696
rect 3862 660 3888 696
rect 3658 352 3684 512
rect 3405 320 3684 352
rect 3658 244 3684 320
rect 3760 318 3786 512
rect 3862 420 3888 436
rect 3822 406 3888 420
rect 3822 374 3836 406
rect 3868 374 3888 406
rect 3822 360 3888 374
rect 3743 304 3803 318
rect 3743 272 3757 304
rect 3789 272 3803 304
rect 3743 258 3803 272
rect 3760 244 3786 258
rect 3862 244 3888 360
rect 3658 60 3684 96
rect 3760 60 3786 96
rect 3862 60 3888 96
<< polycont >>
rect 3836 374 3868 406
rect 3757 272 3789 304
<< metal1 >>
rect 0 712 7488 800
rect 3604 628 3636 712
rect 3604 586 3636 596
rect 3808 628 3840 712
rect 3808 586 3840 596
rect 3910 628 3952 640
rect 3942 596 3952 628
rect 3706 560 3738 570
rect 459 440 501 449
rect 459 400 460 440
rect 500 400 501 440
rect 75 356 117 370
rect 459 368 501 400
rect 1323 440 1365 449
rect 1323 400 1324 440
rect 1364 400 1365 440
rect 75 316 76 356
rect 116 316 117 356
rect 75 260 117 316
rect 939 356 981 370
rect 1323 368 1365 400
rect 2379 440 2421 449
rect 2379 400 2380 440
rect 2420 400 2421 440
rect 3706 416 3738 528
rect 3910 502 3952 596
rect 3942 470 3952 502
rect 3604 406 3868 416
rect 939 316 940 356
rect 980 316 981 356
rect 459 272 501 281
rect 459 232 460 272
rect 500 232 501 272
rect 939 260 981 316
rect 1995 356 2037 370
rect 2379 368 2421 400
rect 3604 374 3836 406
rect 1995 316 1996 356
rect 2036 316 2037 356
rect 1323 272 1365 281
rect 459 223 501 232
rect 1323 232 1324 272
rect 1364 232 1365 272
rect 1995 260 2037 316
rect 3434 300 3478 372
rect 3604 364 3868 374
rect 2379 272 2421 281
rect 1323 223 1365 232
rect 2379 232 2380 272
rect 2420 232 2421 272
rect 2379 223 2421 232
rect 3604 228 3636 364
rect 3746 307 3800 324
rect 3746 267 3753 307
rect 3793 267 3800 307
rect 3746 252 3800 267
rect 3604 186 3636 196
rect 3910 228 3952 470
rect 4093 440 4137 511
rect 5067 440 5109 449
rect 4093 400 4095 440
rect 4135 400 4137 440
rect 5067 400 5068 440
rect 5108 400 5109 440
rect 4093 390 4137 400
rect 4010 300 4054 372
rect 5067 368 5109 400
rect 6123 440 6165 449
rect 6123 400 6124 440
rect 6164 400 6165 440
rect 5451 356 5493 370
rect 6123 368 6165 400
rect 6987 440 7029 449
rect 6987 400 6988 440
rect 7028 400 7029 440
rect 5451 316 5452 356
rect 5492 316 5493 356
rect 3942 196 3952 228
rect 5067 272 5109 281
rect 5067 232 5068 272
rect 5108 232 5109 272
rect 5451 260 5493 316
rect 6507 356 6549 370
rect 6987 368 7029 400
rect 6507 316 6508 356
rect 6548 316 6549 356
rect 6123 272 6165 281
rect 5067 223 5109 232
rect 6123 232 6124 272
rect 6164 232 6165 272
rect 6507 260 6549 316
rect 7371 356 7413 370
rect 7371 316 7372 356
rect 7412 316 7413 356
rect 6987 272 7029 281
rect 6123 223 6165 232
rect 6987 232 6988 272
rect 7028 232 7029 272
rect 7371 260 7413 316
rect 6987 223 7029 232
rect 3808 142 3840 152
rect 3808 44 3840 110
rect 3910 142 3952 196
rect 3942 110 3952 142
rect 3910 100 3952 110
rect 0 -44 7488 44
<< via1 >>
rect 460 400 500 440
rect 1324 400 1364 440
rect 76 316 116 356
rect 2380 400 2420 440
rect 3148 400 3188 440
rect 940 316 980 356
rect 460 232 500 272
rect 1996 316 2036 356
rect 2860 316 2900 356
rect 3052 316 3092 356
rect 1324 232 1364 272
rect 2380 232 2420 272
rect 3753 304 3793 307
rect 3753 272 3757 304
rect 3757 272 3789 304
rect 3789 272 3793 304
rect 3753 267 3793 272
rect 4095 400 4135 440
rect 4300 400 4340 440
rect 5068 400 5108 440
rect 6124 400 6164 440
rect 6988 400 7028 440
rect 4396 316 4436 356
rect 4588 316 4628 356
rect 5452 316 5492 356
rect 5068 232 5108 272
rect 6508 316 6548 356
rect 6124 232 6164 272
rect 7372 316 7412 356
rect 6988 232 7028 272
<< metal2 >>
rect 2477 692 2517 701
rect 2477 618 2517 652
rect 3148 692 3188 701
rect 3052 608 3092 617
rect 460 440 500 536
rect 76 356 116 412
rect 1324 440 1364 536
rect 460 360 500 400
rect 76 260 116 316
rect 940 356 980 412
rect 2380 440 2420 536
rect 1324 360 1364 400
rect 440 272 520 312
rect 440 232 460 272
rect 500 232 520 272
rect 940 260 980 316
rect 1996 356 2036 412
rect 2380 360 2420 400
rect 2860 524 2900 533
rect 1304 272 1384 312
rect 440 223 520 232
rect 1304 232 1324 272
rect 1364 232 1384 272
rect 1996 260 2036 316
rect 2860 356 2900 484
rect 2360 272 2440 312
rect 2860 307 2900 316
rect 3052 356 3092 568
rect 3148 440 3188 652
rect 4300 692 4340 701
rect 3148 391 3188 400
rect 3753 440 3793 450
rect 3052 307 3092 316
rect 3753 307 3793 400
rect 4095 440 4135 494
rect 4095 346 4135 400
rect 4300 440 4340 652
rect 6891 692 6931 701
rect 6891 618 6931 652
rect 4300 391 4340 400
rect 4396 608 4436 617
rect 4396 356 4436 568
rect 4396 307 4436 316
rect 4588 524 4628 533
rect 4588 356 4628 484
rect 5068 440 5108 536
rect 6124 440 6164 536
rect 5068 360 5108 400
rect 4588 307 4628 316
rect 5452 356 5492 412
rect 6988 440 7028 536
rect 6124 360 6164 400
rect 1304 223 1384 232
rect 2360 232 2380 272
rect 2420 232 2440 272
rect 3753 257 3793 267
rect 5048 272 5128 312
rect 2360 223 2440 232
rect 5048 232 5068 272
rect 5108 232 5128 272
rect 5452 260 5492 316
rect 6508 356 6548 412
rect 6988 360 7028 400
rect 6104 272 6184 312
rect 5048 223 5128 232
rect 6104 232 6124 272
rect 6164 232 6184 272
rect 6508 260 6548 316
rect 7372 356 7412 412
rect 6968 272 7048 312
rect 6104 223 6184 232
rect 6968 232 6988 272
rect 7028 232 7048 272
rect 7372 260 7412 316
rect 6968 223 7048 232
<< via2 >>
rect 2477 652 2517 692
rect 3148 652 3188 692
rect 557 568 597 608
rect 3052 568 3092 608
rect 460 400 500 440
rect 1421 484 1461 524
rect 76 316 116 356
rect 1324 400 1364 440
rect 940 316 980 356
rect 460 232 500 272
rect 2380 400 2420 440
rect 2860 484 2900 524
rect 1996 316 2036 356
rect 1324 232 1364 272
rect 4300 652 4340 692
rect 3753 400 3793 440
rect 4095 400 4135 440
rect 6891 652 6931 692
rect 4396 568 4436 608
rect 4971 568 5011 608
rect 4588 484 4628 524
rect 6027 484 6067 524
rect 5068 400 5108 440
rect 6124 400 6164 440
rect 5452 316 5492 356
rect 2380 232 2420 272
rect 5068 232 5108 272
rect 6988 400 7028 440
rect 6508 316 6548 356
rect 6124 232 6164 272
rect 7372 316 7412 356
rect 6988 232 7028 272
<< metal3 >>
rect 2468 652 2477 692
rect 2517 652 3148 692
rect 3188 652 3197 692
rect 4291 652 4300 692
rect 4340 652 6891 692
rect 6931 652 6940 692
rect 548 568 557 608
rect 597 568 3052 608
rect 3092 568 3101 608
rect 4387 568 4396 608
rect 4436 568 4971 608
rect 5011 568 5020 608
rect 1412 484 1421 524
rect 1461 484 2860 524
rect 2900 484 2909 524
rect 4579 484 4588 524
rect 4628 484 6027 524
rect 6067 484 6076 524
rect 451 400 460 440
rect 500 400 1324 440
rect 1364 400 2380 440
rect 2420 400 2429 440
rect 3743 400 3753 440
rect 3793 400 4095 440
rect 4135 400 4145 440
rect 5059 400 5068 440
rect 5108 400 6124 440
rect 6164 400 6988 440
rect 7028 400 7037 440
rect 67 316 76 356
rect 116 316 940 356
rect 980 316 1996 356
rect 2036 316 5452 356
rect 5492 316 6508 356
rect 6548 316 7372 356
rect 7412 316 7421 356
rect 451 232 460 272
rect 500 232 1324 272
rect 1364 232 2380 272
rect 2420 232 5068 272
rect 5108 232 6124 272
rect 6164 232 6988 272
rect 7028 232 7037 272
use knv_th22n_1  XQ0A
timestamp 1797723821
transform 1 0 0 0 1 0
box 0 0 864 756
use knv_th22n_1  XQ0B
timestamp 1797723821
transform 1 0 864 0 1 0
box 0 0 864 756
use knv_th22n_1  XQ0C
timestamp 1797723821
transform 1 0 1920 0 1 0
box 0 0 864 756
use knv_th22n_1  XQ1A
timestamp 1797723821
transform -1 0 5568 0 1 0
box 0 0 864 756
use knv_th22n_1  XQ1B
timestamp 1797723821
transform -1 0 6624 0 1 0
box 0 0 864 756
use knv_th22n_1  XQ1C
timestamp 1797723821
transform -1 0 7488 0 1 0
box 0 0 864 756
use knv_tap_1  XT0
timestamp 1797709868
transform 1 0 1728 0 1 0
box 0 0 192 756
use knv_tap_1  XT1
timestamp 1797709868
transform -1 0 5760 0 1 0
box 0 0 192 756
use knv_maj3_1  XV0
timestamp 1797744315
transform 1 0 2784 0 1 0
box 0 0 768 756
use knv_maj3_1  XV1
timestamp 1797744315
transform -1 0 4704 0 1 0
box 0 0 768 756
<< labels >>
flabel metal1 1323 368 1365 449 0 FreeSans 160 0 0 0 D0
port 1 nsew signal input
flabel metal1 6123 368 6165 449 0 FreeSans 160 0 0 0 D1
port 2 nsew signal input
flabel metal1 1323 223 1365 281 0 FreeSans 160 0 0 0 KI
port 3 nsew signal input
flabel metal1 939 260 981 370 0 FreeSans 160 0 0 0 RST
port 4 nsew signal input
flabel metal1 3434 300 3478 372 0 FreeSans 160 0 0 0 Q0
port 5 nsew signal output
flabel metal1 4010 300 4054 372 0 FreeSans 160 0 0 0 Q1
port 6 nsew signal output
flabel metal1 3910 100 3952 640 0 FreeSans 160 0 0 0 KO
port 7 nsew signal output
flabel metal1 0 712 7488 800 0 FreeSans 160 0 0 0 VDD
port 8 nsew power bidirectional
flabel metal1 0 -44 7488 44 0 FreeSans 160 0 0 0 VSS
port 9 nsew ground bidirectional
flabel metal3 557 568 3092 608 0 FreeSans 160 0 0 0 Q0a
flabel metal3 1421 484 2900 524 0 FreeSans 160 0 0 0 Q0b
flabel metal3 2477 652 3188 692 0 FreeSans 160 0 0 0 Q0c
flabel metal3 4396 568 5011 608 0 FreeSans 160 0 0 0 Q1a
flabel metal3 4588 484 6067 524 0 FreeSans 160 0 0 0 Q1b
flabel metal3 4300 652 6931 692 0 FreeSans 160 0 0 0 Q1c
<< properties >>
string FIXED_BBOX 0 0 7488 756
string MASKHINTS_PSD -14 352 7502 720 -14 -36 7502 36
<< end >>
