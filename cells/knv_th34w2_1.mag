magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797723993
<< nwell >>
rect -48 350 1584 834
<< nmos >>
rect 92 96 118 276
rect 296 96 322 176
rect 398 96 424 176
rect 500 96 526 176
rect 602 96 628 176
rect 704 96 730 240
rect 806 96 832 240
rect 908 96 934 240
rect 1010 96 1036 240
rect 1112 96 1138 240
rect 1214 96 1240 240
rect 1316 96 1342 240
rect 1418 96 1444 176
<< pmos >>
rect 92 436 118 660
rect 296 422 322 660
rect 398 422 424 660
rect 500 422 526 660
rect 602 422 628 660
rect 704 422 730 660
rect 806 506 832 660
rect 908 506 934 660
rect 1010 506 1036 660
rect 1112 506 1138 660
rect 1214 506 1240 660
rect 1316 506 1342 660
rect 1418 506 1444 660
<< ndiff >>
rect 24 142 92 276
rect 24 110 38 142
rect 70 110 92 142
rect 24 96 92 110
rect 118 142 186 276
rect 658 176 704 240
rect 118 110 140 142
rect 172 110 186 142
rect 118 96 186 110
rect 228 142 296 176
rect 228 110 242 142
rect 274 110 296 142
rect 228 96 296 110
rect 322 162 398 176
rect 322 130 344 162
rect 376 130 398 162
rect 322 96 398 130
rect 424 142 500 176
rect 424 110 446 142
rect 478 110 500 142
rect 424 96 500 110
rect 526 162 602 176
rect 526 130 548 162
rect 580 130 602 162
rect 526 96 602 130
rect 628 142 704 176
rect 628 110 650 142
rect 682 110 704 142
rect 628 96 704 110
rect 730 226 806 240
rect 730 194 752 226
rect 784 194 806 226
rect 730 96 806 194
rect 832 142 908 240
rect 832 110 854 142
rect 886 110 908 142
rect 832 96 908 110
rect 934 96 1010 240
rect 1036 96 1112 240
rect 1138 142 1214 240
rect 1138 110 1160 142
rect 1192 110 1214 142
rect 1138 96 1214 110
rect 1240 226 1316 240
rect 1240 194 1262 226
rect 1294 194 1316 226
rect 1240 96 1316 194
rect 1342 176 1388 240
rect 1342 142 1418 176
rect 1342 110 1364 142
rect 1396 110 1418 142
rect 1342 96 1418 110
rect 1444 162 1512 176
rect 1444 130 1466 162
rect 1498 130 1512 162
rect 1444 96 1512 130
<< pdiff >>
rect 24 640 92 660
rect 24 608 38 640
rect 70 608 92 640
rect 24 436 92 608
rect 118 640 186 660
rect 118 608 140 640
rect 172 608 186 640
rect 118 436 186 608
rect 228 572 296 660
rect 228 540 242 572
rect 274 540 296 572
rect 228 422 296 540
rect 322 640 398 660
rect 322 608 344 640
rect 376 608 398 640
rect 322 422 398 608
rect 424 422 500 660
rect 526 422 602 660
rect 628 422 704 660
rect 730 640 806 660
rect 730 608 752 640
rect 784 608 806 640
rect 730 506 806 608
rect 832 640 908 660
rect 832 608 854 640
rect 886 608 908 640
rect 832 506 908 608
rect 934 506 1010 660
rect 1036 506 1112 660
rect 1138 572 1214 660
rect 1138 540 1160 572
rect 1192 540 1214 572
rect 1138 506 1214 540
rect 1240 572 1316 660
rect 1240 540 1262 572
rect 1294 540 1316 572
rect 1240 506 1316 540
rect 1342 640 1418 660
rect 1342 608 1364 640
rect 1396 608 1418 640
rect 1342 506 1418 608
rect 1444 572 1512 660
rect 1444 540 1466 572
rect 1498 540 1512 572
rect 1444 506 1512 540
rect 730 422 776 506
<< ndiffc >>
rect 38 110 70 142
rect 140 110 172 142
rect 242 110 274 142
rect 344 130 376 162
rect 446 110 478 142
rect 548 130 580 162
rect 650 110 682 142
rect 752 194 784 226
rect 854 110 886 142
rect 1160 110 1192 142
rect 1262 194 1294 226
rect 1364 110 1396 142
rect 1466 130 1498 162
<< pdiffc >>
rect 38 608 70 640
rect 140 608 172 640
rect 242 540 274 572
rect 344 608 376 640
rect 752 608 784 640
rect 854 608 886 640
rect 1160 540 1192 572
rect 1262 540 1294 572
rect 1364 608 1396 640
rect 1466 540 1498 572
<< poly >>
rect 92 660 118 696
rect 296 660 322 696
rect 398 660 424 696
rect 500 660 526 696
rect 602 660 628 696
rect 704 660 730 696
rect 806 660 832 696
rect 908 660 934 696
rect 1010 660 1036 696
rect 1112 660 1138 696
rect 1214 660 1240 696
rect 1316 660 1342 696
rect 1418 660 1444 696
rect 92 350 118 436
rect 296 408 322 422
rect 279 394 339 408
rect 279 362 293 394
rect 325 362 339 394
rect 92 336 200 350
rect 279 348 339 362
rect 92 304 154 336
rect 186 304 200 336
rect 92 290 200 304
rect 92 276 118 290
rect 296 176 322 348
rect 398 314 424 422
rect 500 382 526 422
rect 602 382 628 422
rect 477 368 537 382
rect 477 336 491 368
rect 523 336 537 368
rect 477 322 537 336
rect 585 368 645 382
rect 585 336 599 368
rect 631 336 645 368
rect 585 322 645 336
rect 358 300 424 314
rect 358 268 372 300
rect 404 268 424 300
rect 358 254 424 268
rect 398 176 424 254
rect 500 176 526 322
rect 602 176 628 322
rect 704 314 730 422
rect 806 382 832 506
rect 789 368 849 382
rect 789 336 803 368
rect 835 336 849 368
rect 789 322 849 336
rect 687 300 747 314
rect 687 268 701 300
rect 733 268 747 300
rect 687 254 747 268
rect 704 240 730 254
rect 806 240 832 322
rect 908 314 934 506
rect 1010 382 1036 506
rect 1112 450 1138 506
rect 1214 450 1240 506
rect 1316 450 1342 506
rect 1095 436 1155 450
rect 1095 404 1109 436
rect 1141 404 1155 436
rect 1095 390 1155 404
rect 1197 436 1257 450
rect 1197 404 1211 436
rect 1243 404 1257 436
rect 1197 390 1257 404
rect 1299 436 1359 450
rect 1299 404 1313 436
rect 1345 404 1359 436
rect 1299 390 1359 404
rect 993 368 1053 382
rect 993 336 1007 368
rect 1039 336 1053 368
rect 993 322 1053 336
rect 891 300 951 314
rect 891 268 905 300
rect 937 268 951 300
rect 891 254 951 268
rect 908 240 934 254
rect 1010 240 1036 322
rect 1112 240 1138 390
rect 1214 240 1240 390
rect 1316 240 1342 390
rect 1418 314 1444 506
rect 1401 300 1461 314
rect 1401 268 1415 300
rect 1447 268 1461 300
rect 1401 254 1461 268
rect 1418 176 1444 254
rect 92 60 118 96
rect 296 60 322 96
rect 398 60 424 96
rect 500 60 526 96
rect 602 60 628 96
rect 704 60 730 96
rect 806 60 832 96
rect 908 60 934 96
rect 1010 60 1036 96
rect 1112 60 1138 96
rect 1214 60 1240 96
rect 1316 60 1342 96
rect 1418 60 1444 96
<< polycont >>
rect 293 362 325 394
rect 154 304 186 336
rect 491 336 523 368
rect 599 336 631 368
rect 372 268 404 300
rect 803 336 835 368
rect 701 268 733 300
rect 1109 404 1141 436
rect 1211 404 1243 436
rect 1313 404 1345 436
rect 1007 336 1039 368
rect 905 268 937 300
rect 1415 268 1447 300
<< metal1 >>
rect 0 712 1536 800
rect 38 640 70 650
rect 130 640 182 712
rect 130 608 140 640
rect 172 608 182 640
rect 334 640 386 712
rect 334 608 344 640
rect 376 608 386 640
rect 720 649 808 650
rect 720 609 748 649
rect 788 609 808 649
rect 1340 649 1428 650
rect 720 608 752 609
rect 784 608 808 609
rect 844 608 854 640
rect 886 608 1304 640
rect 1340 609 1360 649
rect 1400 609 1428 649
rect 1340 608 1364 609
rect 1396 608 1428 609
rect 38 440 70 608
rect 1262 572 1294 608
rect 232 540 242 572
rect 274 540 1160 572
rect 1192 540 1202 572
rect 1252 540 1262 572
rect 1294 540 1466 572
rect 1498 540 1508 572
rect 364 472 1243 504
rect 38 394 325 440
rect 38 380 293 394
rect 38 142 70 380
rect 293 352 325 362
rect 144 340 245 341
rect 144 336 196 340
rect 144 304 154 336
rect 186 304 196 336
rect 144 300 196 304
rect 236 300 245 340
rect 144 299 245 300
rect 364 300 404 472
rect 1211 436 1243 472
rect 478 434 536 436
rect 478 394 487 434
rect 527 394 536 434
rect 478 368 536 394
rect 652 368 692 436
rect 1096 434 1109 436
rect 1141 434 1154 436
rect 1096 394 1105 434
rect 1145 394 1154 434
rect 1211 394 1243 404
rect 1300 434 1313 436
rect 1345 434 1358 436
rect 1300 394 1309 434
rect 1349 394 1358 434
rect 1096 373 1154 394
rect 1300 373 1358 394
rect 444 336 491 368
rect 523 336 536 368
rect 589 336 599 368
rect 631 336 803 368
rect 835 336 1007 368
rect 1039 336 1049 368
rect 444 316 536 336
rect 364 268 372 300
rect 364 258 404 268
rect 652 268 701 300
rect 733 268 905 300
rect 937 268 1415 300
rect 1447 268 1457 300
rect 652 232 692 268
rect 535 222 593 223
rect 535 210 544 222
rect 344 182 544 210
rect 584 182 593 222
rect 742 194 752 226
rect 784 194 1262 226
rect 1294 194 1304 226
rect 1461 222 1503 231
rect 344 181 593 182
rect 1461 182 1462 222
rect 1502 182 1503 222
rect 344 178 580 181
rect 344 162 376 178
rect 229 142 287 162
rect 38 100 70 110
rect 130 110 140 142
rect 172 110 182 142
rect 130 44 182 110
rect 229 140 242 142
rect 274 140 287 142
rect 229 100 238 140
rect 278 100 287 140
rect 548 162 580 178
rect 1461 173 1503 182
rect 344 120 376 130
rect 229 99 287 100
rect 436 110 446 142
rect 478 110 488 142
rect 1466 162 1498 173
rect 1110 142 1205 145
rect 548 120 580 130
rect 436 44 488 110
rect 640 110 650 142
rect 682 110 692 142
rect 640 44 692 110
rect 844 110 854 142
rect 886 110 896 142
rect 844 44 896 110
rect 1110 140 1160 142
rect 1192 140 1205 142
rect 1110 100 1156 140
rect 1196 100 1205 140
rect 1110 99 1205 100
rect 1354 110 1364 142
rect 1396 110 1406 142
rect 1466 120 1498 130
rect 1354 44 1406 110
rect 0 -44 1536 44
<< via1 >>
rect 748 640 788 649
rect 748 609 752 640
rect 752 609 784 640
rect 784 609 788 640
rect 1360 640 1400 649
rect 1360 609 1364 640
rect 1364 609 1396 640
rect 1396 609 1400 640
rect 196 300 236 340
rect 487 394 527 434
rect 1105 404 1109 434
rect 1109 404 1141 434
rect 1141 404 1145 434
rect 1105 394 1145 404
rect 1309 404 1313 434
rect 1313 404 1345 434
rect 1345 404 1349 434
rect 1309 394 1349 404
rect 544 182 584 222
rect 1462 182 1502 222
rect 238 110 242 140
rect 242 110 274 140
rect 274 110 278 140
rect 238 100 278 110
rect 1156 110 1160 140
rect 1160 110 1192 140
rect 1192 110 1196 140
rect 1156 100 1196 110
<< metal2 >>
rect 196 609 748 649
rect 788 609 1360 649
rect 1400 609 1409 649
rect 196 340 236 609
rect 478 394 487 434
rect 527 394 1105 434
rect 1145 394 1309 434
rect 1349 394 1358 434
rect 196 140 236 300
rect 535 182 544 222
rect 584 182 1462 222
rect 1502 182 1511 222
rect 196 100 238 140
rect 278 100 1156 140
rect 1196 100 1205 140
<< labels >>
flabel metal1 364 472 1243 504 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 444 316 536 368 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel metal1 589 336 1049 368 0 FreeSans 160 0 0 0 C
port 3 nsew signal input
flabel metal1 652 268 1457 300 0 FreeSans 160 0 0 0 D
port 4 nsew signal input
flabel metal1 38 380 325 440 0 FreeSans 160 0 0 0 Y
port 5 nsew signal output
flabel metal1 0 712 1536 800 0 FreeSans 160 0 0 0 VDD
port 6 nsew power bidirectional
flabel metal1 0 -44 1536 44 0 FreeSans 160 0 0 0 VSS
port 7 nsew ground bidirectional
flabel metal2 196 450 236 490 0 FreeSans 160 0 0 0 Z
<< properties >>
string FIXED_BBOX 0 0 1536 756
string MASKHINTS_PSD -14 352 1550 720 -14 -36 1550 36
<< end >>
