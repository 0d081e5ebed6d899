magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -48 350 2448 834
<< nmos >>
rect 117 188 517 288
rect 593 188 993 288
rect 1069 188 1469 288
rect 1545 188 1945 288
<< pmos >>
rect 117 412 317 637
rect 393 412 593 637
rect 669 412 869 637
rect 945 412 1145 637
rect 1221 412 1421 637
rect 1497 412 1697 637
rect 1773 412 1973 637
rect 2049 412 2249 637
<< ndiff >>
rect 49 274 117 288
rect 49 242 63 274
rect 95 242 117 274
rect 49 188 117 242
rect 517 274 593 288
rect 517 242 539 274
rect 571 242 593 274
rect 517 188 593 242
rect 993 274 1069 288
rect 993 242 1015 274
rect 1047 242 1069 274
rect 993 188 1069 242
rect 1469 274 1545 288
rect 1469 242 1491 274
rect 1523 242 1545 274
rect 1469 188 1545 242
rect 1945 274 2013 288
rect 1945 242 1967 274
rect 1999 242 2013 274
rect 1945 188 2013 242
<< pdiff >>
rect 49 594 117 637
rect 49 562 63 594
rect 95 562 117 594
rect 49 526 117 562
rect 49 494 63 526
rect 95 494 117 526
rect 49 458 117 494
rect 49 426 63 458
rect 95 426 117 458
rect 49 412 117 426
rect 317 594 393 637
rect 317 562 339 594
rect 371 562 393 594
rect 317 526 393 562
rect 317 494 339 526
rect 371 494 393 526
rect 317 458 393 494
rect 317 426 339 458
rect 371 426 393 458
rect 317 412 393 426
rect 593 594 669 637
rect 593 562 615 594
rect 647 562 669 594
rect 593 526 669 562
rect 593 494 615 526
rect 647 494 669 526
rect 593 458 669 494
rect 593 426 615 458
rect 647 426 669 458
rect 593 412 669 426
rect 869 594 945 637
rect 869 562 891 594
rect 923 562 945 594
rect 869 526 945 562
rect 869 494 891 526
rect 923 494 945 526
rect 869 458 945 494
rect 869 426 891 458
rect 923 426 945 458
rect 869 412 945 426
rect 1145 594 1221 637
rect 1145 562 1167 594
rect 1199 562 1221 594
rect 1145 526 1221 562
rect 1145 494 1167 526
rect 1199 494 1221 526
rect 1145 458 1221 494
rect 1145 426 1167 458
rect 1199 426 1221 458
rect 1145 412 1221 426
rect 1421 594 1497 637
rect 1421 562 1443 594
rect 1475 562 1497 594
rect 1421 526 1497 562
rect 1421 494 1443 526
rect 1475 494 1497 526
rect 1421 458 1497 494
rect 1421 426 1443 458
rect 1475 426 1497 458
rect 1421 412 1497 426
rect 1697 594 1773 637
rect 1697 562 1719 594
rect 1751 562 1773 594
rect 1697 526 1773 562
rect 1697 494 1719 526
rect 1751 494 1773 526
rect 1697 458 1773 494
rect 1697 426 1719 458
rect 1751 426 1773 458
rect 1697 412 1773 426
rect 1973 594 2049 637
rect 1973 562 1995 594
rect 2027 562 2049 594
rect 1973 526 2049 562
rect 1973 494 1995 526
rect 2027 494 2049 526
rect 1973 458 2049 494
rect 1973 426 1995 458
rect 2027 426 2049 458
rect 1973 412 2049 426
rect 2249 594 2317 637
rect 2249 562 2271 594
rect 2303 562 2317 594
rect 2249 526 2317 562
rect 2249 494 2271 526
rect 2303 494 2317 526
rect 2249 458 2317 494
rect 2249 426 2271 458
rect 2303 426 2317 458
rect 2249 412 2317 426
<< ndiffc >>
rect 63 242 95 274
rect 539 242 571 274
rect 1015 242 1047 274
rect 1491 242 1523 274
rect 1967 242 1999 274
<< pdiffc >>
rect 63 562 95 594
rect 63 494 95 526
rect 63 426 95 458
rect 339 562 371 594
rect 339 494 371 526
rect 339 426 371 458
rect 615 562 647 594
rect 615 494 647 526
rect 615 426 647 458
rect 891 562 923 594
rect 891 494 923 526
rect 891 426 923 458
rect 1167 562 1199 594
rect 1167 494 1199 526
rect 1167 426 1199 458
rect 1443 562 1475 594
rect 1443 494 1475 526
rect 1443 426 1475 458
rect 1719 562 1751 594
rect 1719 494 1751 526
rect 1719 426 1751 458
rect 1995 562 2027 594
rect 1995 494 2027 526
rect 1995 426 2027 458
rect 2271 562 2303 594
rect 2271 494 2303 526
rect 2271 426 2303 458
<< psubdiff >>
rect 0 16 2400 30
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
rect 1408 -16 1472 16
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2048 16
rect 2080 -16 2144 16
rect 2176 -16 2240 16
rect 2272 -16 2336 16
rect 2368 -16 2400 16
rect 0 -30 2400 -16
<< nsubdiff >>
rect 0 772 2400 786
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
rect 1408 740 1472 772
rect 1504 740 1568 772
rect 1600 740 1664 772
rect 1696 740 1760 772
rect 1792 740 1856 772
rect 1888 740 1952 772
rect 1984 740 2048 772
rect 2080 740 2144 772
rect 2176 740 2240 772
rect 2272 740 2336 772
rect 2368 740 2400 772
rect 0 726 2400 740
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
rect 1472 -16 1504 16
rect 1568 -16 1600 16
rect 1664 -16 1696 16
rect 1760 -16 1792 16
rect 1856 -16 1888 16
rect 1952 -16 1984 16
rect 2048 -16 2080 16
rect 2144 -16 2176 16
rect 2240 -16 2272 16
rect 2336 -16 2368 16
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
rect 1472 740 1504 772
rect 1568 740 1600 772
rect 1664 740 1696 772
rect 1760 740 1792 772
rect 1856 740 1888 772
rect 1952 740 1984 772
rect 2048 740 2080 772
rect 2144 740 2176 772
rect 2240 740 2272 772
rect 2336 740 2368 772
<< poly >>
rect 117 637 317 673
rect 393 637 593 673
rect 669 637 869 673
rect 945 637 1145 673
rect 1221 637 1421 673
rect 1497 637 1697 673
rect 1773 637 1973 673
rect 2049 637 2249 673
rect 21 376 81 380
rect 117 376 317 412
rect 393 376 593 412
rect 669 376 869 412
rect 945 376 1145 412
rect 1221 376 1421 412
rect 1497 376 1697 412
rect 1773 376 1973 412
rect 2049 376 2249 412
rect 21 366 2249 376
rect 21 334 35 366
rect 67 334 2249 366
rect 21 324 2249 334
rect 21 320 81 324
rect 117 288 517 324
rect 593 288 993 324
rect 1069 288 1469 324
rect 1545 288 1945 324
rect 117 152 517 188
rect 593 152 993 188
rect 1069 152 1469 188
rect 1545 152 1945 188
<< polycont >>
rect 35 334 67 366
<< metal1 >>
rect 0 772 2400 800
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
rect 1408 740 1472 772
rect 1504 740 1568 772
rect 1600 740 1664 772
rect 1696 740 1760 772
rect 1792 740 1856 772
rect 1888 740 1952 772
rect 1984 740 2048 772
rect 2080 740 2144 772
rect 2176 740 2240 772
rect 2272 740 2336 772
rect 2368 740 2400 772
rect 0 712 2400 740
rect 63 594 95 712
rect 63 526 95 562
rect 63 458 95 494
rect 63 416 95 426
rect 339 594 371 604
rect 339 526 371 562
rect 339 458 371 494
rect 339 366 371 426
rect 615 594 647 712
rect 615 526 647 562
rect 615 458 647 494
rect 615 416 647 426
rect 891 594 923 604
rect 891 526 923 562
rect 891 458 923 494
rect 891 366 923 426
rect 1167 594 1199 712
rect 1167 526 1199 562
rect 1167 458 1199 494
rect 1167 416 1199 426
rect 1443 594 1475 604
rect 1443 526 1475 562
rect 1443 458 1475 494
rect 1443 366 1475 426
rect 1719 594 1751 712
rect 1719 526 1751 562
rect 1719 458 1751 494
rect 1719 416 1751 426
rect 1995 594 2027 604
rect 1995 526 2027 562
rect 1995 458 2027 494
rect 1995 366 2027 426
rect 2271 594 2303 712
rect 2271 526 2303 562
rect 2271 458 2303 494
rect 2271 416 2303 426
rect 21 334 35 366
rect 67 334 134 366
rect 339 334 2379 366
rect 63 274 95 284
rect 63 44 95 242
rect 539 274 571 334
rect 539 232 571 242
rect 1015 274 1047 284
rect 1015 44 1047 242
rect 1491 274 1523 334
rect 1491 232 1523 242
rect 1967 274 1999 284
rect 1967 44 1999 242
rect 0 16 2400 44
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
rect 1408 -16 1472 16
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2048 16
rect 2080 -16 2144 16
rect 2176 -16 2240 16
rect 2272 -16 2336 16
rect 2368 -16 2400 16
rect 0 -44 2400 -16
<< labels >>
rlabel metal1 35 334 67 366 0 A
port 1 nsew signal input
rlabel metal1 2347 334 2379 366 0 ZN
port 2 nsew signal output
rlabel metal1 0 712 2400 800 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -44 2400 44 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string GENERATED Generated by gen/leaves.tcl from gen/cells/shd_skinv.tcl, tech/template.tcl and configs/default.tcl; do not edit.
string MASKHINTS_PSD -14 352 2414 720 -14 -36 2414 36
string FIXED_BBOX 0 0 2400 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
