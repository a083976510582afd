magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797750000
<< nwell >>
rect -48 350 7536 834
<< nmos >>
rect 3680 96 3706 244
rect 3782 96 3808 244
<< pmos >>
rect 3680 436 3706 660
rect 3782 436 3808 660
<< ndiff >>
rect 3612 96 3680 110
rect 3706 96 3782 110
rect 3808 96 3876 110
rect 3612 110 3626 142
rect 3658 110 3680 142
rect 3706 110 3728 142
rect 3760 110 3782 142
rect 3808 110 3830 142
rect 3862 110 3876 142
rect 3612 142 3680 244
rect 3706 142 3782 244
rect 3808 142 3876 244
<< pdiff >>
rect 3612 436 3680 596
rect 3706 436 3782 660
rect 3808 436 3876 480
rect 3808 480 3830 512
rect 3862 480 3876 512
rect 3808 512 3876 660
rect 3612 596 3626 628
rect 3658 596 3680 628
rect 3612 628 3680 660
<< ndiffc >>
rect 3626 110 3658 142
rect 3728 110 3760 142
rect 3830 110 3862 142
<< pdiffc >>
rect 3830 480 3862 512
rect 3626 596 3658 628
<< poly >>
rect 3680 60 3706 96
rect 3782 60 3808 96
rect 3680 244 3706 436
rect 3782 244 3808 436
rect 3618 306 3680 320
rect 3808 306 3870 320
rect 3618 320 3632 352
rect 3664 320 3680 352
rect 3808 320 3824 352
rect 3856 320 3870 352
rect 3618 352 3680 366
rect 3808 352 3870 366
rect 3680 660 3706 696
rect 3782 660 3808 696
<< polycont >>
rect 3632 320 3664 352
rect 3824 320 3856 352
<< metal1 >>
rect 0 -44 7488 44
rect 3626 0 3658 152
rect 3830 0 3862 152
rect 3728 100 3760 522
rect 459 223 501 281
rect 1323 223 1365 281
rect 2379 223 2421 281
rect 5067 223 5109 281
rect 6123 223 6165 281
rect 6987 223 7029 281
rect 75 260 117 370
rect 939 260 981 370
rect 1995 260 2037 370
rect 5451 260 5493 370
rect 6507 260 6549 370
rect 7371 260 7413 370
rect 3624 300 3678 372
rect 3810 300 3864 372
rect 459 368 501 449
rect 1323 368 1365 449
rect 2379 368 2421 449
rect 5067 368 5109 449
rect 6123 368 6165 449
rect 6987 368 7029 449
rect 3728 470 3862 522
rect 3626 586 3658 756
rect 0 712 7488 800
<< via1 >>
rect 460 232 500 272
rect 1324 232 1364 272
rect 2380 232 2420 272
rect 5068 232 5108 272
rect 6124 232 6164 272
rect 6988 232 7028 272
rect 76 316 116 356
rect 940 316 980 356
rect 1996 316 2036 356
rect 2860 316 2900 356
rect 3052 316 3092 356
rect 3628 316 3668 356
rect 3820 316 3860 356
rect 4396 316 4436 356
rect 4588 316 4628 356
rect 5452 316 5492 356
rect 6508 316 6548 356
rect 7372 316 7412 356
rect 460 400 500 440
rect 1324 400 1364 440
rect 2380 400 2420 440
rect 3148 400 3188 440
rect 3436 400 3476 440
rect 4012 400 4052 440
rect 4300 400 4340 440
rect 5068 400 5108 440
rect 6124 400 6164 440
rect 6988 400 7028 440
<< metal2 >>
rect 440 223 520 312
rect 1304 223 1384 312
rect 2360 223 2440 312
rect 5048 223 5128 312
rect 6104 223 6184 312
rect 6968 223 7048 312
rect 76 260 116 412
rect 940 260 980 412
rect 1996 260 2036 412
rect 5452 260 5492 412
rect 6508 260 6548 412
rect 7372 260 7412 412
rect 3628 304 3668 452
rect 3820 304 3860 452
rect 2860 307 2900 533
rect 3052 307 3092 617
rect 4396 307 4436 617
rect 4588 307 4628 533
rect 3436 346 3476 494
rect 4012 346 4052 494
rect 460 360 500 536
rect 1324 360 1364 536
rect 2380 360 2420 536
rect 5068 360 5108 536
rect 6124 360 6164 536
rect 6988 360 7028 536
rect 3148 391 3188 701
rect 4300 391 4340 701
rect 2477 618 2517 701
rect 6891 618 6931 701
<< via2 >>
rect 460 232 500 272
rect 1324 232 1364 272
rect 2380 232 2420 272
rect 5068 232 5108 272
rect 6124 232 6164 272
rect 6988 232 7028 272
rect 76 316 116 356
rect 940 316 980 356
rect 1996 316 2036 356
rect 5452 316 5492 356
rect 6508 316 6548 356
rect 7372 316 7412 356
rect 460 400 500 440
rect 1324 400 1364 440
rect 2380 400 2420 440
rect 3436 400 3476 440
rect 3628 400 3668 440
rect 3820 400 3860 440
rect 4012 400 4052 440
rect 5068 400 5108 440
rect 6124 400 6164 440
rect 6988 400 7028 440
rect 1421 484 1461 524
rect 2860 484 2900 524
rect 4588 484 4628 524
rect 6027 484 6067 524
rect 557 568 597 608
rect 3052 568 3092 608
rect 4396 568 4436 608
rect 4971 568 5011 608
rect 2477 652 2517 692
rect 3148 652 3188 692
rect 4300 652 4340 692
rect 6891 652 6931 692
<< metal3 >>
rect 451 232 7037 272
rect 67 316 7421 356
rect 451 400 2429 440
rect 3427 400 3677 440
rect 3811 400 4061 440
rect 5059 400 7037 440
rect 1412 484 2909 524
rect 4579 484 6076 524
rect 548 568 3101 608
rect 4387 568 5020 608
rect 2468 652 3197 692
rect 4291 652 6940 692
<< labels >>
flabel metal1 1323 368 1365 449 0 FreeSans 160 0 0 0 D0
port 1 nsew signal input
flabel metal1 6123 368 6165 449 0 FreeSans 160 0 0 0 D1
port 2 nsew signal input
flabel metal1 1323 223 1365 281 0 FreeSans 160 0 0 0 KI
port 3 nsew signal input
flabel metal1 939 260 981 370 0 FreeSans 160 0 0 0 RST
port 4 nsew signal input
flabel metal1 3624 300 3678 372 0 FreeSans 160 0 0 0 Q0
port 5 nsew signal output
flabel metal1 3810 300 3864 372 0 FreeSans 160 0 0 0 Q1
port 6 nsew signal output
flabel metal1 3728 100 3760 522 0 FreeSans 160 0 0 0 KO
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
use knv_th22n_1  XQ0A
timestamp 1797723821
transform 1 0 0 0 1 0
box 0 0 864 756
use knv_th22n_1  XQ0B
timestamp 1797723821
transform 1 0 864 0 1 0
box 0 0 864 756
use knv_tap_1  XT0
timestamp 1797709868
transform 1 0 1728 0 1 0
box 0 0 192 756
use knv_th22n_1  XQ0C
timestamp 1797723821
transform 1 0 1920 0 1 0
box 0 0 864 756
use knv_maj3_1  XV0
timestamp 1797744315
transform 1 0 2784 0 1 0
box 0 0 768 756
use knv_maj3_1  XV1
timestamp 1797744315
transform -1 0 4704 0 1 0
box 0 0 768 756
use knv_th22n_1  XQ1A
timestamp 1797723821
transform -1 0 5568 0 1 0
box 0 0 864 756
use knv_tap_1  XT1
timestamp 1797709868
transform -1 0 5760 0 1 0
box 0 0 192 756
use knv_th22n_1  XQ1B
timestamp 1797723821
transform -1 0 6624 0 1 0
box 0 0 864 756
use knv_th22n_1  XQ1C
timestamp 1797723821
transform -1 0 7488 0 1 0
box 0 0 864 756
<< properties >>
string FIXED_BBOX 0 0 7488 756
string MASKHINTS_PSD -14 352 7502 720 -14 -36 7502 36
<< end >>
