magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797744315
<< nwell >>
rect -48 350 816 834
<< nmos >>
rect 92 96 118 240
rect 194 96 220 240
rect 296 96 322 240
rect 398 96 424 240
rect 470 96 496 240
rect 572 96 598 276
<< pmos >>
rect 92 422 118 660
rect 194 422 220 660
rect 296 422 322 660
rect 398 422 424 660
rect 470 422 496 660
rect 572 422 598 660
<< ndiff >>
rect 510 240 572 276
rect 24 210 92 240
rect 24 178 38 210
rect 70 178 92 210
rect 24 96 92 178
rect 118 142 194 240
rect 118 110 140 142
rect 172 110 194 142
rect 118 96 194 110
rect 220 210 296 240
rect 220 178 242 210
rect 274 178 296 210
rect 220 96 296 178
rect 322 210 398 240
rect 322 178 344 210
rect 376 178 398 210
rect 322 96 398 178
rect 424 96 470 240
rect 496 142 572 240
rect 496 110 518 142
rect 550 110 572 142
rect 496 96 572 110
rect 598 210 702 276
rect 598 178 656 210
rect 688 178 702 210
rect 598 142 702 178
rect 598 110 656 142
rect 688 110 702 142
rect 598 96 702 110
<< pdiff >>
rect 24 511 92 660
rect 24 479 38 511
rect 70 479 92 511
rect 24 422 92 479
rect 118 646 194 660
rect 118 614 140 646
rect 172 614 194 646
rect 118 422 194 614
rect 220 511 296 660
rect 220 479 242 511
rect 274 479 296 511
rect 220 422 296 479
rect 322 511 398 660
rect 322 479 344 511
rect 376 479 398 511
rect 322 422 398 479
rect 424 422 470 660
rect 496 646 572 660
rect 496 614 518 646
rect 550 614 572 646
rect 496 422 572 614
rect 598 646 702 660
rect 598 614 656 646
rect 688 614 702 646
rect 598 511 702 614
rect 598 479 656 511
rect 688 479 702 511
rect 598 422 702 479
<< ndiffc >>
rect 38 178 70 210
rect 140 110 172 142
rect 242 178 274 210
rect 344 178 376 210
rect 518 110 550 142
rect 656 178 688 210
rect 656 110 688 142
<< pdiffc >>
rect 38 479 70 511
rect 140 614 172 646
rect 242 479 274 511
rect 344 479 376 511
rect 518 614 550 646
rect 656 614 688 646
rect 656 479 688 511
<< poly >>
rect 92 660 118 696
rect 194 660 220 696
rect 296 660 322 696
rect 398 660 424 696
rect 470 660 496 696
rect 572 660 598 696
rect 92 314 118 422
rect 194 370 220 422
rect 177 356 237 370
rect 296 366 322 422
rect 177 324 191 356
rect 223 324 237 356
rect 75 300 135 314
rect 177 310 237 324
rect 273 352 333 366
rect 273 320 287 352
rect 319 320 333 352
rect 75 268 89 300
rect 121 268 135 300
rect 75 254 135 268
rect 92 240 118 254
rect 194 240 220 310
rect 273 306 333 320
rect 398 314 424 422
rect 470 370 496 422
rect 465 356 525 370
rect 572 366 598 422
rect 465 324 479 356
rect 511 324 525 356
rect 296 240 322 306
rect 369 300 429 314
rect 465 310 525 324
rect 561 352 621 366
rect 561 320 575 352
rect 607 320 621 352
rect 369 268 383 300
rect 415 268 429 300
rect 369 254 429 268
rect 398 240 424 254
rect 470 240 496 310
rect 561 306 621 320
rect 572 276 598 306
rect 92 60 118 96
rect 194 60 220 96
rect 296 60 322 96
rect 398 60 424 96
rect 470 60 496 96
rect 572 60 598 96
<< polycont >>
rect 191 324 223 356
rect 287 320 319 352
rect 89 268 121 300
rect 479 324 511 356
rect 575 320 607 352
rect 383 268 415 300
<< metal1 >>
rect 0 712 768 800
rect 130 646 182 712
rect 130 614 140 646
rect 172 614 182 646
rect 508 646 560 712
rect 508 614 518 646
rect 550 614 560 646
rect 650 646 694 656
rect 650 614 656 646
rect 688 614 694 646
rect 650 511 694 614
rect 28 479 38 511
rect 70 479 242 511
rect 274 479 284 511
rect 334 479 344 511
rect 376 479 607 511
rect 191 399 511 443
rect 67 300 131 366
rect 191 356 223 399
rect 191 314 223 324
rect 259 352 339 360
rect 259 320 287 352
rect 319 320 339 352
rect 259 314 339 320
rect 479 356 511 399
rect 479 314 511 324
rect 575 352 607 479
rect 67 268 89 300
rect 121 278 131 300
rect 383 300 415 310
rect 121 268 383 278
rect 67 246 415 268
rect 575 210 607 320
rect 28 178 38 210
rect 70 178 242 210
rect 274 178 284 210
rect 334 178 344 210
rect 376 178 607 210
rect 650 479 656 511
rect 688 479 694 511
rect 650 210 694 479
rect 650 178 656 210
rect 688 178 694 210
rect 650 142 694 178
rect 130 110 140 142
rect 172 110 182 142
rect 130 44 182 110
rect 508 110 518 142
rect 550 110 560 142
rect 508 44 560 110
rect 650 110 656 142
rect 688 110 694 142
rect 650 100 694 110
rect 0 -44 768 44
<< labels >>
flabel metal1 259 314 339 360 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 67 246 131 366 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel metal1 191 399 511 443 0 FreeSans 160 0 0 0 C
port 3 nsew signal input
flabel metal1 650 100 694 656 0 FreeSans 160 0 0 0 Y
port 4 nsew signal output
flabel metal1 0 712 768 800 0 FreeSans 160 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 0 -44 768 44 0 FreeSans 160 0 0 0 VSS
port 6 nsew ground bidirectional
flabel metal1 575 240 607 280 0 FreeSans 160 0 0 0 Z
<< properties >>
string FIXED_BBOX 0 0 768 756
string MASKHINTS_PSD -14 352 782 720 -14 -36 782 36
<< end >>
