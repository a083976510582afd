magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797733234
<< nwell >>
rect -48 350 1872 834
<< nmos >>
rect 92 96 118 240
rect 194 96 220 176
rect 398 96 424 176
rect 500 96 526 176
rect 602 96 628 240
rect 704 96 730 240
rect 806 96 832 240
rect 868 96 894 240
rect 970 96 996 240
rect 1072 96 1098 240
rect 1378 96 1404 176
rect 1480 96 1506 176
rect 1684 96 1710 276
<< pmos >>
rect 92 422 118 660
rect 194 422 220 660
rect 296 422 322 660
rect 398 422 424 660
rect 500 422 526 660
rect 602 506 628 660
rect 704 506 730 660
rect 806 422 832 660
rect 868 422 894 660
rect 970 422 996 660
rect 1072 506 1098 660
rect 1174 506 1200 660
rect 1378 422 1404 660
rect 1480 422 1506 660
rect 1582 422 1608 660
rect 1684 436 1710 660
<< ndiff >>
rect 24 142 92 240
rect 24 110 38 142
rect 70 110 92 142
rect 24 96 92 110
rect 118 176 164 240
rect 556 176 602 240
rect 118 142 194 176
rect 118 110 140 142
rect 172 110 194 142
rect 118 96 194 110
rect 220 142 288 176
rect 220 110 242 142
rect 274 110 288 142
rect 220 96 288 110
rect 330 142 398 176
rect 330 110 344 142
rect 376 110 398 142
rect 330 96 398 110
rect 424 142 500 176
rect 424 110 446 142
rect 478 110 500 142
rect 424 96 500 110
rect 526 142 602 176
rect 526 110 548 142
rect 580 110 602 142
rect 526 96 602 110
rect 628 142 704 240
rect 628 110 650 142
rect 682 110 704 142
rect 628 96 704 110
rect 730 142 806 240
rect 730 110 752 142
rect 784 110 806 142
rect 730 96 806 110
rect 832 96 868 240
rect 894 96 970 240
rect 996 142 1072 240
rect 996 110 1018 142
rect 1050 110 1072 142
rect 996 96 1072 110
rect 1098 142 1166 240
rect 1098 110 1120 142
rect 1152 110 1166 142
rect 1098 96 1166 110
rect 1310 142 1378 176
rect 1310 110 1324 142
rect 1356 110 1378 142
rect 1310 96 1378 110
rect 1404 142 1480 176
rect 1404 110 1426 142
rect 1458 110 1480 142
rect 1404 96 1480 110
rect 1506 142 1574 176
rect 1506 110 1528 142
rect 1560 110 1574 142
rect 1506 96 1574 110
rect 1616 142 1684 276
rect 1616 110 1630 142
rect 1662 110 1684 142
rect 1616 96 1684 110
rect 1710 142 1778 276
rect 1710 110 1732 142
rect 1764 110 1778 142
rect 1710 96 1778 110
<< pdiff >>
rect 24 620 92 660
rect 24 588 38 620
rect 70 588 92 620
rect 24 422 92 588
rect 118 552 194 660
rect 118 520 140 552
rect 172 520 194 552
rect 118 422 194 520
rect 220 478 296 660
rect 220 446 242 478
rect 274 446 296 478
rect 220 422 296 446
rect 322 552 398 660
rect 322 520 344 552
rect 376 520 398 552
rect 322 422 398 520
rect 424 620 500 660
rect 424 588 446 620
rect 478 588 500 620
rect 424 422 500 588
rect 526 552 602 660
rect 526 520 548 552
rect 580 520 602 552
rect 526 506 602 520
rect 628 620 704 660
rect 628 588 650 620
rect 682 588 704 620
rect 628 506 704 588
rect 730 552 806 660
rect 730 520 752 552
rect 784 520 806 552
rect 730 506 806 520
rect 526 422 572 506
rect 760 422 806 506
rect 832 422 868 660
rect 894 422 970 660
rect 996 620 1072 660
rect 996 588 1018 620
rect 1050 588 1072 620
rect 996 506 1072 588
rect 1098 552 1174 660
rect 1098 520 1120 552
rect 1152 520 1174 552
rect 1098 506 1174 520
rect 1200 552 1268 660
rect 1200 520 1222 552
rect 1254 520 1268 552
rect 1200 506 1268 520
rect 1310 620 1378 660
rect 1310 588 1324 620
rect 1356 588 1378 620
rect 996 422 1042 506
rect 1310 422 1378 588
rect 1404 620 1480 660
rect 1404 588 1426 620
rect 1458 588 1480 620
rect 1404 422 1480 588
rect 1506 478 1582 660
rect 1506 446 1528 478
rect 1560 446 1582 478
rect 1506 422 1582 446
rect 1608 620 1684 660
rect 1608 588 1630 620
rect 1662 588 1684 620
rect 1608 436 1684 588
rect 1710 552 1778 660
rect 1710 520 1732 552
rect 1764 520 1778 552
rect 1710 436 1778 520
rect 1608 422 1654 436
<< ndiffc >>
rect 38 110 70 142
rect 140 110 172 142
rect 242 110 274 142
rect 344 110 376 142
rect 446 110 478 142
rect 548 110 580 142
rect 650 110 682 142
rect 752 110 784 142
rect 1018 110 1050 142
rect 1120 110 1152 142
rect 1324 110 1356 142
rect 1426 110 1458 142
rect 1528 110 1560 142
rect 1630 110 1662 142
rect 1732 110 1764 142
<< pdiffc >>
rect 38 588 70 620
rect 140 520 172 552
rect 242 446 274 478
rect 344 520 376 552
rect 446 588 478 620
rect 548 520 580 552
rect 650 588 682 620
rect 752 520 784 552
rect 1018 588 1050 620
rect 1120 520 1152 552
rect 1222 520 1254 552
rect 1324 588 1356 620
rect 1426 588 1458 620
rect 1528 446 1560 478
rect 1630 588 1662 620
rect 1732 520 1764 552
<< poly >>
rect 92 660 118 696
rect 194 660 220 696
rect 296 660 322 696
rect 398 660 424 696
rect 500 660 526 696
rect 602 660 628 696
rect 704 660 730 696
rect 806 660 832 696
rect 868 660 894 696
rect 970 660 996 696
rect 1072 660 1098 696
rect 1174 660 1200 696
rect 1378 660 1404 696
rect 1480 660 1506 696
rect 1582 660 1608 696
rect 1684 660 1710 696
rect 602 492 628 506
rect 586 478 646 492
rect 586 446 600 478
rect 632 446 646 478
rect 586 432 646 446
rect 92 318 118 422
rect 194 326 220 422
rect 296 386 322 422
rect 279 372 339 386
rect 279 340 293 372
rect 325 340 339 372
rect 279 326 339 340
rect 75 304 135 318
rect 75 272 89 304
rect 121 272 135 304
rect 75 258 135 272
rect 194 300 322 326
rect 92 240 118 258
rect 194 176 220 300
rect 398 250 424 422
rect 500 318 526 422
rect 483 304 543 318
rect 483 272 497 304
rect 529 272 543 304
rect 483 258 543 272
rect 381 236 441 250
rect 381 204 395 236
rect 427 204 441 236
rect 381 190 441 204
rect 398 176 424 190
rect 500 176 526 258
rect 602 240 628 432
rect 704 326 730 506
rect 806 326 832 422
rect 704 318 832 326
rect 687 304 832 318
rect 687 272 701 304
rect 733 300 832 304
rect 733 272 747 300
rect 687 258 747 272
rect 704 240 730 258
rect 806 240 832 300
rect 868 318 894 422
rect 970 386 996 422
rect 1072 386 1098 506
rect 965 372 1025 386
rect 965 340 979 372
rect 1011 340 1025 372
rect 965 326 1025 340
rect 1061 372 1121 386
rect 1061 340 1075 372
rect 1107 340 1121 372
rect 1061 326 1121 340
rect 868 304 928 318
rect 868 272 882 304
rect 914 272 928 304
rect 868 258 928 272
rect 868 240 894 258
rect 970 240 996 326
rect 1072 240 1098 326
rect 1174 318 1200 506
rect 1157 304 1217 318
rect 1157 272 1171 304
rect 1203 272 1217 304
rect 1157 258 1217 272
rect 1378 250 1404 422
rect 1480 386 1506 422
rect 1463 372 1523 386
rect 1463 340 1477 372
rect 1509 340 1523 372
rect 1463 326 1523 340
rect 1582 326 1608 422
rect 1684 386 1710 436
rect 1667 372 1727 386
rect 1667 340 1681 372
rect 1713 340 1727 372
rect 1667 326 1727 340
rect 1480 300 1608 326
rect 1361 236 1421 250
rect 1361 204 1375 236
rect 1407 204 1421 236
rect 1361 190 1421 204
rect 1378 176 1404 190
rect 1480 176 1506 300
rect 1684 276 1710 326
rect 92 60 118 96
rect 194 60 220 96
rect 398 60 424 96
rect 500 60 526 96
rect 602 60 628 96
rect 704 60 730 96
rect 806 60 832 96
rect 868 60 894 96
rect 970 60 996 96
rect 1072 60 1098 96
rect 1378 60 1404 96
rect 1480 60 1506 96
rect 1684 60 1710 96
<< polycont >>
rect 600 446 632 478
rect 293 340 325 372
rect 89 272 121 304
rect 497 272 529 304
rect 395 204 427 236
rect 701 272 733 304
rect 979 340 1011 372
rect 1075 340 1107 372
rect 882 272 914 304
rect 1171 272 1203 304
rect 1477 340 1509 372
rect 1681 340 1713 372
rect 1375 204 1407 236
<< metal1 >>
rect 75 272 117 366
rect 363 307 405 372
rect 555 288 597 366
rect 1419 272 1461 372
rect 0 712 1824 800
rect 1416 620 1468 712
rect 28 588 38 620
rect 70 588 446 620
rect 478 588 488 620
rect 640 588 650 620
rect 682 588 948 620
rect 1008 588 1018 620
rect 1050 588 1324 620
rect 1356 588 1366 620
rect 1416 588 1426 620
rect 1458 588 1468 620
rect 1620 620 1672 712
rect 1620 588 1630 620
rect 1662 588 1672 620
rect 916 552 948 588
rect 130 520 140 552
rect 172 520 344 552
rect 376 520 386 552
rect 538 520 548 552
rect 580 520 752 552
rect 784 520 794 552
rect 916 520 1120 552
rect 1152 520 1162 552
rect 1212 520 1222 552
rect 1254 520 1662 552
rect 742 483 794 520
rect 1212 483 1264 520
rect 229 482 287 483
rect 229 442 238 482
rect 278 442 287 482
rect 739 482 797 483
rect 229 419 287 442
rect 395 446 600 478
rect 632 446 682 478
rect 395 372 427 446
rect 283 340 293 372
rect 325 340 427 372
rect 650 436 682 446
rect 739 442 748 482
rect 788 442 797 482
rect 739 441 797 442
rect 1209 482 1267 483
rect 1209 442 1218 482
rect 1258 442 1267 482
rect 1209 441 1267 442
rect 1311 482 1407 483
rect 1311 442 1320 482
rect 1360 478 1407 482
rect 1360 446 1528 478
rect 1560 446 1570 478
rect 1360 442 1407 446
rect 1311 441 1407 442
rect 650 372 688 436
rect 1136 372 1168 436
rect 1630 372 1662 520
rect 1722 520 1732 552
rect 1764 520 1774 552
rect 1722 483 1774 520
rect 1719 482 1777 483
rect 1719 442 1728 482
rect 1768 442 1777 482
rect 1719 441 1777 442
rect 464 304 496 352
rect 650 340 979 372
rect 1011 340 1021 372
rect 1065 340 1075 372
rect 1107 340 1477 372
rect 1509 340 1519 372
rect 1630 340 1681 372
rect 1713 340 1723 372
rect 79 272 89 304
rect 121 272 131 304
rect 446 272 497 304
rect 529 272 701 304
rect 733 272 743 304
rect 803 272 882 304
rect 914 272 1171 304
rect 1203 272 1213 304
rect 1426 272 1458 340
rect 89 236 121 272
rect 272 236 304 268
rect 803 236 835 272
rect 1520 236 1552 268
rect 1681 240 1777 241
rect 1681 236 1728 240
rect 89 204 395 236
rect 427 204 835 236
rect 916 204 1152 236
rect 1365 204 1375 236
rect 1407 204 1728 236
rect 916 147 948 204
rect 25 146 83 147
rect 25 106 34 146
rect 74 106 83 146
rect 229 146 287 147
rect 25 83 83 106
rect 130 110 140 142
rect 172 110 182 142
rect 130 44 182 110
rect 229 106 238 146
rect 278 106 287 146
rect 433 146 491 147
rect 229 83 287 106
rect 334 110 344 142
rect 376 110 386 142
rect 334 44 386 110
rect 433 106 442 146
rect 482 106 491 146
rect 637 146 695 147
rect 433 83 491 106
rect 538 110 548 142
rect 580 110 590 142
rect 538 44 590 110
rect 637 106 646 146
rect 686 106 695 146
rect 852 146 948 147
rect 637 83 695 106
rect 742 110 752 142
rect 784 110 794 142
rect 742 44 794 110
rect 852 106 861 146
rect 901 106 948 146
rect 852 105 948 106
rect 1005 146 1063 147
rect 1005 106 1014 146
rect 1054 106 1063 146
rect 1120 142 1152 204
rect 1630 200 1728 204
rect 1768 200 1777 240
rect 1630 199 1777 200
rect 1209 146 1305 147
rect 1110 110 1120 142
rect 1152 110 1162 142
rect 1005 83 1063 106
rect 1209 106 1218 146
rect 1258 142 1305 146
rect 1413 146 1471 147
rect 1258 110 1324 142
rect 1356 110 1366 142
rect 1258 106 1305 110
rect 1209 105 1305 106
rect 1413 106 1422 146
rect 1462 106 1471 146
rect 1630 142 1662 199
rect 1413 83 1471 106
rect 1518 110 1528 142
rect 1560 110 1570 142
rect 1620 110 1630 142
rect 1662 110 1672 142
rect 1722 110 1732 142
rect 1764 110 1774 142
rect 1518 44 1570 110
rect 1722 44 1774 110
rect 0 -44 1824 44
<< via1 >>
rect 238 478 278 482
rect 238 446 242 478
rect 242 446 274 478
rect 274 446 278 478
rect 238 442 278 446
rect 748 442 788 482
rect 1218 442 1258 482
rect 1320 442 1360 482
rect 1728 442 1768 482
rect 34 142 74 146
rect 34 110 38 142
rect 38 110 70 142
rect 70 110 74 142
rect 34 106 74 110
rect 238 142 278 146
rect 238 110 242 142
rect 242 110 274 142
rect 274 110 278 142
rect 238 106 278 110
rect 442 142 482 146
rect 442 110 446 142
rect 446 110 478 142
rect 478 110 482 142
rect 442 106 482 110
rect 646 142 686 146
rect 646 110 650 142
rect 650 110 682 142
rect 682 110 686 142
rect 646 106 686 110
rect 861 106 901 146
rect 1014 142 1054 146
rect 1014 110 1018 142
rect 1018 110 1050 142
rect 1050 110 1054 142
rect 1014 106 1054 110
rect 1728 200 1768 240
rect 1218 106 1258 146
rect 1422 142 1462 146
rect 1422 110 1426 142
rect 1426 110 1458 142
rect 1458 110 1462 142
rect 1422 106 1462 110
<< metal2 >>
rect 646 584 1369 624
rect 646 482 686 584
rect 1311 482 1369 584
rect 229 442 238 482
rect 278 442 686 482
rect 739 442 748 482
rect 788 442 797 482
rect 739 376 797 442
rect 1209 442 1218 482
rect 1258 442 1267 482
rect 1311 442 1320 482
rect 1360 442 1369 482
rect 1719 442 1728 482
rect 1768 442 1777 482
rect 1209 376 1267 442
rect 739 336 1267 376
rect 136 200 695 240
rect 136 146 176 200
rect 637 146 695 200
rect 1005 146 1063 336
rect 25 106 34 146
rect 74 106 176 146
rect 229 106 238 146
rect 278 106 442 146
rect 482 106 491 146
rect 637 106 646 146
rect 686 106 861 146
rect 901 106 910 146
rect 1005 106 1014 146
rect 1054 106 1063 146
rect 1209 146 1267 336
rect 1719 240 1777 442
rect 1719 200 1728 240
rect 1768 200 1777 240
rect 1209 106 1218 146
rect 1258 106 1267 146
rect 1413 106 1422 146
rect 1462 106 1471 146
rect 433 64 491 106
rect 1413 64 1471 106
rect 433 24 1471 64
<< labels >>
flabel metal1 1136 404 1168 436 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 656 404 688 436 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel metal1 272 236 304 268 0 FreeSans 160 0 0 0 C
port 3 nsew signal input
flabel metal1 464 320 496 352 0 FreeSans 160 0 0 0 D
port 4 nsew signal input
flabel metal1 1520 236 1552 268 0 FreeSans 160 0 0 0 Y
port 5 nsew signal output
flabel metal1 0 712 1824 800 0 FreeSans 160 0 0 0 VDD
port 6 nsew power bidirectional
flabel metal1 0 -44 1824 44 0 FreeSans 160 0 0 0 VSS
port 7 nsew ground bidirectional
flabel metal2 1005 268 1063 308 0 FreeSans 160 0 0 0 Z
<< properties >>
string FIXED_BBOX 0 0 1824 756
string MASKHINTS_PSD -14 352 1838 720 -14 -36 1838 36
<< end >>
