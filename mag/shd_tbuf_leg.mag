magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -48 350 1488 834
<< nmos >>
rect 112 108 138 168
rect 214 108 240 168
rect 606 108 632 192
rect 708 108 734 182
rect 854 108 880 182
rect 1148 108 1174 256
<< pmos >>
rect 112 584 138 660
rect 214 584 240 660
rect 606 550 632 660
rect 708 584 734 660
rect 854 584 880 660
rect 1148 510 1174 660
rect 1250 510 1276 660
<< ndiff >>
rect 44 154 112 168
rect 44 122 58 154
rect 90 122 112 154
rect 44 108 112 122
rect 138 154 214 168
rect 138 122 160 154
rect 192 122 214 154
rect 138 108 214 122
rect 240 154 366 168
rect 240 122 320 154
rect 352 122 366 154
rect 240 108 366 122
rect 498 154 606 192
rect 498 122 512 154
rect 544 122 606 154
rect 498 108 606 122
rect 632 182 686 192
rect 632 154 708 182
rect 632 122 654 154
rect 686 122 708 154
rect 632 108 708 122
rect 734 108 854 182
rect 880 154 1038 182
rect 880 122 992 154
rect 1024 122 1038 154
rect 880 108 1038 122
rect 1080 154 1148 256
rect 1080 122 1094 154
rect 1126 122 1148 154
rect 1080 108 1148 122
rect 1174 242 1242 256
rect 1174 210 1196 242
rect 1228 210 1242 242
rect 1174 154 1242 210
rect 1174 122 1196 154
rect 1228 122 1242 154
rect 1174 108 1242 122
<< pdiff >>
rect 44 646 112 660
rect 44 614 58 646
rect 90 614 112 646
rect 44 584 112 614
rect 138 584 214 660
rect 240 646 366 660
rect 240 614 320 646
rect 352 614 366 646
rect 240 584 366 614
rect 498 646 606 660
rect 498 614 512 646
rect 544 614 606 646
rect 498 550 606 614
rect 632 646 708 660
rect 632 614 654 646
rect 686 614 708 646
rect 632 584 708 614
rect 734 646 854 660
rect 734 614 800 646
rect 832 614 854 646
rect 734 584 854 614
rect 880 646 1038 660
rect 880 614 992 646
rect 1024 614 1038 646
rect 880 584 1038 614
rect 1080 646 1148 660
rect 1080 614 1094 646
rect 1126 614 1148 646
rect 632 550 686 584
rect 1080 510 1148 614
rect 1174 624 1250 660
rect 1174 592 1196 624
rect 1228 592 1250 624
rect 1174 556 1250 592
rect 1174 524 1196 556
rect 1228 524 1250 556
rect 1174 510 1250 524
rect 1276 646 1344 660
rect 1276 614 1298 646
rect 1330 614 1344 646
rect 1276 510 1344 614
<< ndiffc >>
rect 58 122 90 154
rect 160 122 192 154
rect 320 122 352 154
rect 512 122 544 154
rect 654 122 686 154
rect 992 122 1024 154
rect 1094 122 1126 154
rect 1196 210 1228 242
rect 1196 122 1228 154
<< pdiffc >>
rect 58 614 90 646
rect 320 614 352 646
rect 512 614 544 646
rect 654 614 686 646
rect 800 614 832 646
rect 992 614 1024 646
rect 1094 614 1126 646
rect 1196 592 1228 624
rect 1196 524 1228 556
rect 1298 614 1330 646
<< psubdiff >>
rect 0 16 1440 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1440 16
rect 0 -30 1440 -16
<< nsubdiff >>
rect 0 772 1440 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1280 772
rect 1312 740 1376 772
rect 1408 740 1440 772
rect 0 726 1440 740
<< psubdiffcont >>
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
rect 800 -16 832 16
rect 896 -16 928 16
rect 992 -16 1024 16
rect 1088 -16 1120 16
rect 1184 -16 1216 16
rect 1280 -16 1312 16
rect 1376 -16 1408 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
rect 320 740 352 772
rect 416 740 448 772
rect 512 740 544 772
rect 608 740 640 772
rect 704 740 736 772
rect 800 740 832 772
rect 896 740 928 772
rect 992 740 1024 772
rect 1088 740 1120 772
rect 1184 740 1216 772
rect 1280 740 1312 772
rect 1376 740 1408 772
<< poly >>
rect 112 660 138 696
rect 214 660 240 696
rect 606 660 632 696
rect 708 660 734 696
rect 854 660 880 696
rect 1148 660 1174 696
rect 1250 660 1276 696
rect 112 420 138 584
rect 214 493 240 584
rect 606 493 632 550
rect 708 493 734 584
rect 197 479 257 493
rect 197 447 211 479
rect 243 447 257 479
rect 197 433 257 447
rect 589 479 649 493
rect 589 447 603 479
rect 635 447 649 479
rect 589 433 649 447
rect 691 479 751 493
rect 691 447 705 479
rect 737 447 751 479
rect 691 433 751 447
rect 95 406 155 420
rect 95 374 109 406
rect 141 374 155 406
rect 95 360 155 374
rect 112 168 138 360
rect 214 168 240 433
rect 606 192 632 433
rect 708 182 734 433
rect 854 420 880 584
rect 1148 493 1174 510
rect 1250 493 1276 510
rect 1131 479 1191 493
rect 1131 447 1145 479
rect 1177 447 1191 479
rect 1131 433 1191 447
rect 1233 479 1293 493
rect 1233 447 1247 479
rect 1279 447 1293 479
rect 1233 433 1293 447
rect 837 406 897 420
rect 837 374 851 406
rect 883 374 897 406
rect 837 360 897 374
rect 854 182 880 360
rect 1131 333 1191 347
rect 1131 301 1145 333
rect 1177 301 1191 333
rect 1131 287 1191 301
rect 1148 256 1174 287
rect 112 72 138 108
rect 214 72 240 108
rect 606 72 632 108
rect 708 72 734 108
rect 854 72 880 108
rect 1148 72 1174 108
<< polycont >>
rect 211 447 243 479
rect 603 447 635 479
rect 705 447 737 479
rect 109 374 141 406
rect 1145 447 1177 479
rect 1247 447 1279 479
rect 851 374 883 406
rect 1145 301 1177 333
<< metal1 >>
rect 0 772 1440 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1280 772
rect 1312 740 1376 772
rect 1408 740 1440 772
rect 0 712 1440 740
rect 58 646 90 712
rect 58 604 90 614
rect 304 650 368 659
rect 304 610 316 650
rect 356 610 368 650
rect 304 601 368 610
rect 496 650 560 659
rect 496 610 508 650
rect 548 610 560 650
rect 496 601 560 610
rect 654 646 686 712
rect 654 604 686 614
rect 784 650 848 659
rect 784 610 796 650
rect 836 610 848 650
rect 784 601 848 610
rect 992 646 1024 712
rect 992 604 1024 614
rect 1094 646 1126 712
rect 1298 646 1330 712
rect 1094 604 1126 614
rect 1196 624 1228 634
rect 1298 604 1330 614
rect 1196 562 1228 592
rect 24 561 1416 562
rect 24 521 1180 561
rect 1220 556 1416 561
rect 1228 524 1416 556
rect 1220 521 1416 524
rect 24 520 1416 521
rect 201 483 557 484
rect 201 479 508 483
rect 201 447 211 479
rect 243 447 508 479
rect 201 443 508 447
rect 548 443 557 483
rect 201 442 557 443
rect 593 479 747 484
rect 593 447 603 479
rect 635 447 705 479
rect 737 447 747 479
rect 593 442 747 447
rect 787 483 1289 484
rect 787 443 796 483
rect 836 443 988 483
rect 1028 479 1289 483
rect 1028 447 1145 479
rect 1177 447 1247 479
rect 1279 447 1289 479
rect 1028 443 1289 447
rect 787 442 1289 443
rect 24 374 109 406
rect 141 374 851 406
rect 883 374 1416 406
rect 160 337 1187 338
rect 160 297 316 337
rect 356 333 1187 337
rect 356 301 1145 333
rect 1177 301 1187 333
rect 356 297 1187 301
rect 160 296 1187 297
rect 58 154 90 164
rect 58 44 90 122
rect 160 154 192 296
rect 1171 247 1241 248
rect 1171 207 1180 247
rect 1220 242 1241 247
rect 1228 210 1241 242
rect 1220 207 1241 210
rect 1171 206 1241 207
rect 160 112 192 122
rect 320 154 352 164
rect 320 44 352 122
rect 496 158 560 167
rect 496 118 508 158
rect 548 118 560 158
rect 496 109 560 118
rect 654 154 686 164
rect 654 44 686 122
rect 976 158 1040 167
rect 976 118 988 158
rect 1028 118 1040 158
rect 976 109 1040 118
rect 1094 154 1126 164
rect 1094 44 1126 122
rect 1196 154 1228 206
rect 1196 112 1228 122
rect 0 16 1440 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1440 16
rect 0 -44 1440 -16
<< via1 >>
rect 316 646 356 650
rect 316 614 320 646
rect 320 614 352 646
rect 352 614 356 646
rect 316 610 356 614
rect 508 646 548 650
rect 508 614 512 646
rect 512 614 544 646
rect 544 614 548 646
rect 508 610 548 614
rect 796 646 836 650
rect 796 614 800 646
rect 800 614 832 646
rect 832 614 836 646
rect 796 610 836 614
rect 1180 556 1220 561
rect 1180 524 1196 556
rect 1196 524 1220 556
rect 1180 521 1220 524
rect 508 443 548 483
rect 796 443 836 483
rect 988 443 1028 483
rect 316 297 356 337
rect 1180 242 1220 247
rect 1180 210 1196 242
rect 1196 210 1220 242
rect 1180 207 1220 210
rect 508 154 548 158
rect 508 122 512 154
rect 512 122 544 154
rect 544 122 548 154
rect 508 118 548 122
rect 988 154 1028 158
rect 988 122 992 154
rect 992 122 1024 154
rect 1024 122 1028 154
rect 988 118 1028 122
<< metal2 >>
rect 316 650 356 659
rect 316 337 356 610
rect 316 288 356 297
rect 508 650 548 659
rect 508 483 548 610
rect 508 158 548 443
rect 796 650 836 659
rect 796 483 836 610
rect 1180 561 1220 570
rect 796 434 836 443
rect 988 483 1028 492
rect 508 109 548 118
rect 988 158 1028 443
rect 1180 247 1220 521
rect 1180 198 1220 207
rect 988 109 1028 118
<< labels >>
rlabel metal1 704 374 736 406 0 A
port 1 nsew signal input
rlabel metal1 654 442 686 484 0 EN
port 2 nsew signal input
rlabel metal1 704 520 736 562 0 Z
port 3 nsew signal tristate
rlabel metal1 0 712 1440 800 0 VDD
port 4 nsew power bidirectional
rlabel metal1 0 -44 1440 44 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string GENERATED Generated by gen/leaves.tcl from gen/cells/shd_tbuf_leg.tcl, tech/template.tcl and configs/default.tcl; do not edit.
string MASKHINTS_PSD -14 352 1454 720 -14 -36 1454 36
string FIXED_BBOX 0 0 1440 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
