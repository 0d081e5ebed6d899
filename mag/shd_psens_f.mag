magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -48 350 11376 834
<< nmos >>
rect 112 96 138 180
rect 316 96 342 196
rect 418 96 444 196
rect 7317 188 7717 288
rect 7793 188 8193 288
rect 8269 188 8669 288
rect 8745 188 9145 288
rect 9717 188 9817 288
rect 9893 188 9993 288
rect 10069 188 10169 288
rect 10245 188 10345 288
rect 10581 188 10681 288
rect 10757 188 10857 288
rect 10933 188 11033 288
rect 11109 188 11209 288
rect 7016 96 7042 156
<< pmos >>
rect 112 550 138 660
rect 316 460 342 660
rect 418 460 444 660
rect 520 460 546 660
rect 622 460 648 660
rect 832 559 892 589
rect 980 559 1040 589
rect 1128 559 1188 589
rect 1276 559 1336 589
rect 1424 559 1484 589
rect 1572 559 1632 589
rect 1720 559 1780 589
rect 1868 559 1928 589
rect 2016 559 2076 589
rect 2164 559 2224 589
rect 2312 559 2372 589
rect 2460 559 2520 589
rect 2608 559 2668 589
rect 2756 559 2816 589
rect 2904 559 2964 589
rect 3052 559 3112 589
rect 3200 559 3260 589
rect 3348 559 3408 589
rect 3496 559 3556 589
rect 3644 559 3704 589
rect 3792 559 3852 589
rect 3940 559 4000 589
rect 4088 559 4148 589
rect 4236 559 4296 589
rect 4384 559 4444 589
rect 4532 559 4592 589
rect 4680 559 4740 589
rect 4828 559 4888 589
rect 4976 559 5036 589
rect 5124 559 5184 589
rect 5272 559 5332 589
rect 5420 559 5480 589
rect 7317 412 7517 637
rect 7593 412 7793 637
rect 7869 412 8069 637
rect 8145 412 8345 637
rect 8421 412 8621 637
rect 8697 412 8897 637
rect 8973 412 9173 637
rect 9249 412 9449 637
rect 9717 412 9817 512
rect 10581 412 10681 512
<< ndiff >>
rect 44 154 112 180
rect 44 122 58 154
rect 90 122 112 154
rect 44 96 112 122
rect 138 154 206 180
rect 138 122 160 154
rect 192 122 206 154
rect 138 96 206 122
rect 248 162 316 196
rect 248 130 262 162
rect 294 130 316 162
rect 248 96 316 130
rect 342 162 418 196
rect 342 130 364 162
rect 396 130 418 162
rect 342 96 418 130
rect 444 162 512 196
rect 444 130 466 162
rect 498 130 512 162
rect 7249 274 7317 288
rect 7249 242 7263 274
rect 7295 242 7317 274
rect 7249 188 7317 242
rect 7717 274 7793 288
rect 7717 242 7739 274
rect 7771 242 7793 274
rect 7717 188 7793 242
rect 8193 274 8269 288
rect 8193 242 8215 274
rect 8247 242 8269 274
rect 8193 188 8269 242
rect 8669 274 8745 288
rect 8669 242 8691 274
rect 8723 242 8745 274
rect 8669 188 8745 242
rect 9145 274 9213 288
rect 9145 242 9167 274
rect 9199 242 9213 274
rect 9145 188 9213 242
rect 9649 274 9717 288
rect 9649 242 9663 274
rect 9695 242 9717 274
rect 9649 188 9717 242
rect 9817 274 9893 288
rect 9817 242 9839 274
rect 9871 242 9893 274
rect 9817 188 9893 242
rect 9993 274 10069 288
rect 9993 242 10015 274
rect 10047 242 10069 274
rect 9993 188 10069 242
rect 10169 274 10245 288
rect 10169 242 10191 274
rect 10223 242 10245 274
rect 10169 188 10245 242
rect 10345 274 10413 288
rect 10345 242 10367 274
rect 10399 242 10413 274
rect 10345 188 10413 242
rect 10513 274 10581 288
rect 10513 242 10527 274
rect 10559 242 10581 274
rect 10513 188 10581 242
rect 10681 274 10757 288
rect 10681 242 10703 274
rect 10735 242 10757 274
rect 10681 188 10757 242
rect 10857 274 10933 288
rect 10857 242 10879 274
rect 10911 242 10933 274
rect 10857 188 10933 242
rect 11033 274 11109 288
rect 11033 242 11055 274
rect 11087 242 11109 274
rect 11033 188 11109 242
rect 11209 274 11277 288
rect 11209 242 11231 274
rect 11263 242 11277 274
rect 11209 188 11277 242
rect 6948 142 7016 156
rect 444 96 512 130
rect 6948 110 6962 142
rect 6994 110 7016 142
rect 6948 96 7016 110
rect 7042 142 7110 156
rect 7042 110 7064 142
rect 7096 110 7110 142
rect 7042 96 7110 110
<< pdiff >>
rect 44 621 112 660
rect 44 589 58 621
rect 90 589 112 621
rect 44 550 112 589
rect 138 621 206 660
rect 138 589 160 621
rect 192 589 206 621
rect 138 550 206 589
rect 248 644 316 660
rect 248 612 262 644
rect 294 612 316 644
rect 248 576 316 612
rect 248 544 262 576
rect 294 544 316 576
rect 248 508 316 544
rect 248 476 262 508
rect 294 476 316 508
rect 248 460 316 476
rect 342 644 418 660
rect 342 612 364 644
rect 396 612 418 644
rect 342 576 418 612
rect 342 544 364 576
rect 396 544 418 576
rect 342 508 418 544
rect 342 476 364 508
rect 396 476 418 508
rect 342 460 418 476
rect 444 644 520 660
rect 444 612 466 644
rect 498 612 520 644
rect 444 576 520 612
rect 444 544 466 576
rect 498 544 520 576
rect 444 508 520 544
rect 444 476 466 508
rect 498 476 520 508
rect 444 460 520 476
rect 546 644 622 660
rect 546 612 568 644
rect 600 612 622 644
rect 546 576 622 612
rect 546 544 568 576
rect 600 544 622 576
rect 546 508 622 544
rect 546 476 568 508
rect 600 476 622 508
rect 546 460 622 476
rect 648 644 716 660
rect 648 612 670 644
rect 702 612 716 644
rect 648 576 716 612
rect 648 544 670 576
rect 702 544 716 576
rect 758 590 818 604
rect 758 558 772 590
rect 804 589 818 590
rect 906 590 966 604
rect 906 589 920 590
rect 804 559 832 589
rect 892 559 920 589
rect 804 558 818 559
rect 758 544 818 558
rect 648 508 716 544
rect 648 476 670 508
rect 702 476 716 508
rect 648 460 716 476
rect 906 558 920 559
rect 952 589 966 590
rect 1054 590 1114 604
rect 1054 589 1068 590
rect 952 559 980 589
rect 1040 559 1068 589
rect 952 558 966 559
rect 906 544 966 558
rect 1054 558 1068 559
rect 1100 589 1114 590
rect 1202 590 1262 604
rect 1202 589 1216 590
rect 1100 559 1128 589
rect 1188 559 1216 589
rect 1100 558 1114 559
rect 1054 544 1114 558
rect 1202 558 1216 559
rect 1248 589 1262 590
rect 1350 590 1410 604
rect 1350 589 1364 590
rect 1248 559 1276 589
rect 1336 559 1364 589
rect 1248 558 1262 559
rect 1202 544 1262 558
rect 1350 558 1364 559
rect 1396 589 1410 590
rect 1498 590 1558 604
rect 1498 589 1512 590
rect 1396 559 1424 589
rect 1484 559 1512 589
rect 1396 558 1410 559
rect 1350 544 1410 558
rect 1498 558 1512 559
rect 1544 589 1558 590
rect 1646 590 1706 604
rect 1646 589 1660 590
rect 1544 559 1572 589
rect 1632 559 1660 589
rect 1544 558 1558 559
rect 1498 544 1558 558
rect 1646 558 1660 559
rect 1692 589 1706 590
rect 1794 590 1854 604
rect 1794 589 1808 590
rect 1692 559 1720 589
rect 1780 559 1808 589
rect 1692 558 1706 559
rect 1646 544 1706 558
rect 1794 558 1808 559
rect 1840 589 1854 590
rect 1942 590 2002 604
rect 1942 589 1956 590
rect 1840 559 1868 589
rect 1928 559 1956 589
rect 1840 558 1854 559
rect 1794 544 1854 558
rect 1942 558 1956 559
rect 1988 589 2002 590
rect 2090 590 2150 604
rect 2090 589 2104 590
rect 1988 559 2016 589
rect 2076 559 2104 589
rect 1988 558 2002 559
rect 1942 544 2002 558
rect 2090 558 2104 559
rect 2136 589 2150 590
rect 2238 590 2298 604
rect 2238 589 2252 590
rect 2136 559 2164 589
rect 2224 559 2252 589
rect 2136 558 2150 559
rect 2090 544 2150 558
rect 2238 558 2252 559
rect 2284 589 2298 590
rect 2386 590 2446 604
rect 2386 589 2400 590
rect 2284 559 2312 589
rect 2372 559 2400 589
rect 2284 558 2298 559
rect 2238 544 2298 558
rect 2386 558 2400 559
rect 2432 589 2446 590
rect 2534 590 2594 604
rect 2534 589 2548 590
rect 2432 559 2460 589
rect 2520 559 2548 589
rect 2432 558 2446 559
rect 2386 544 2446 558
rect 2534 558 2548 559
rect 2580 589 2594 590
rect 2682 590 2742 604
rect 2682 589 2696 590
rect 2580 559 2608 589
rect 2668 559 2696 589
rect 2580 558 2594 559
rect 2534 544 2594 558
rect 2682 558 2696 559
rect 2728 589 2742 590
rect 2830 590 2890 604
rect 2830 589 2844 590
rect 2728 559 2756 589
rect 2816 559 2844 589
rect 2728 558 2742 559
rect 2682 544 2742 558
rect 2830 558 2844 559
rect 2876 589 2890 590
rect 2978 590 3038 604
rect 2978 589 2992 590
rect 2876 559 2904 589
rect 2964 559 2992 589
rect 2876 558 2890 559
rect 2830 544 2890 558
rect 2978 558 2992 559
rect 3024 589 3038 590
rect 3126 590 3186 604
rect 3126 589 3140 590
rect 3024 559 3052 589
rect 3112 559 3140 589
rect 3024 558 3038 559
rect 2978 544 3038 558
rect 3126 558 3140 559
rect 3172 589 3186 590
rect 3274 590 3334 604
rect 3274 589 3288 590
rect 3172 559 3200 589
rect 3260 559 3288 589
rect 3172 558 3186 559
rect 3126 544 3186 558
rect 3274 558 3288 559
rect 3320 589 3334 590
rect 3422 590 3482 604
rect 3422 589 3436 590
rect 3320 559 3348 589
rect 3408 559 3436 589
rect 3320 558 3334 559
rect 3274 544 3334 558
rect 3422 558 3436 559
rect 3468 589 3482 590
rect 3570 590 3630 604
rect 3570 589 3584 590
rect 3468 559 3496 589
rect 3556 559 3584 589
rect 3468 558 3482 559
rect 3422 544 3482 558
rect 3570 558 3584 559
rect 3616 589 3630 590
rect 3718 590 3778 604
rect 3718 589 3732 590
rect 3616 559 3644 589
rect 3704 559 3732 589
rect 3616 558 3630 559
rect 3570 544 3630 558
rect 3718 558 3732 559
rect 3764 589 3778 590
rect 3866 590 3926 604
rect 3866 589 3880 590
rect 3764 559 3792 589
rect 3852 559 3880 589
rect 3764 558 3778 559
rect 3718 544 3778 558
rect 3866 558 3880 559
rect 3912 589 3926 590
rect 4014 590 4074 604
rect 4014 589 4028 590
rect 3912 559 3940 589
rect 4000 559 4028 589
rect 3912 558 3926 559
rect 3866 544 3926 558
rect 4014 558 4028 559
rect 4060 589 4074 590
rect 4162 590 4222 604
rect 4162 589 4176 590
rect 4060 559 4088 589
rect 4148 559 4176 589
rect 4060 558 4074 559
rect 4014 544 4074 558
rect 4162 558 4176 559
rect 4208 589 4222 590
rect 4310 590 4370 604
rect 4310 589 4324 590
rect 4208 559 4236 589
rect 4296 559 4324 589
rect 4208 558 4222 559
rect 4162 544 4222 558
rect 4310 558 4324 559
rect 4356 589 4370 590
rect 4458 590 4518 604
rect 4458 589 4472 590
rect 4356 559 4384 589
rect 4444 559 4472 589
rect 4356 558 4370 559
rect 4310 544 4370 558
rect 4458 558 4472 559
rect 4504 589 4518 590
rect 4606 590 4666 604
rect 4606 589 4620 590
rect 4504 559 4532 589
rect 4592 559 4620 589
rect 4504 558 4518 559
rect 4458 544 4518 558
rect 4606 558 4620 559
rect 4652 589 4666 590
rect 4754 590 4814 604
rect 4754 589 4768 590
rect 4652 559 4680 589
rect 4740 559 4768 589
rect 4652 558 4666 559
rect 4606 544 4666 558
rect 4754 558 4768 559
rect 4800 589 4814 590
rect 4902 590 4962 604
rect 4902 589 4916 590
rect 4800 559 4828 589
rect 4888 559 4916 589
rect 4800 558 4814 559
rect 4754 544 4814 558
rect 4902 558 4916 559
rect 4948 589 4962 590
rect 5050 590 5110 604
rect 5050 589 5064 590
rect 4948 559 4976 589
rect 5036 559 5064 589
rect 4948 558 4962 559
rect 4902 544 4962 558
rect 5050 558 5064 559
rect 5096 589 5110 590
rect 5198 590 5258 604
rect 5198 589 5212 590
rect 5096 559 5124 589
rect 5184 559 5212 589
rect 5096 558 5110 559
rect 5050 544 5110 558
rect 5198 558 5212 559
rect 5244 589 5258 590
rect 5346 590 5406 604
rect 5346 589 5360 590
rect 5244 559 5272 589
rect 5332 559 5360 589
rect 5244 558 5258 559
rect 5198 544 5258 558
rect 5346 558 5360 559
rect 5392 589 5406 590
rect 5494 590 5554 604
rect 5494 589 5508 590
rect 5392 559 5420 589
rect 5480 559 5508 589
rect 5392 558 5406 559
rect 5346 544 5406 558
rect 5494 558 5508 559
rect 5540 558 5554 590
rect 5494 544 5554 558
rect 7249 594 7317 637
rect 7249 562 7263 594
rect 7295 562 7317 594
rect 7249 526 7317 562
rect 7249 494 7263 526
rect 7295 494 7317 526
rect 7249 458 7317 494
rect 7249 426 7263 458
rect 7295 426 7317 458
rect 7249 412 7317 426
rect 7517 594 7593 637
rect 7517 562 7539 594
rect 7571 562 7593 594
rect 7517 526 7593 562
rect 7517 494 7539 526
rect 7571 494 7593 526
rect 7517 458 7593 494
rect 7517 426 7539 458
rect 7571 426 7593 458
rect 7517 412 7593 426
rect 7793 594 7869 637
rect 7793 562 7815 594
rect 7847 562 7869 594
rect 7793 526 7869 562
rect 7793 494 7815 526
rect 7847 494 7869 526
rect 7793 458 7869 494
rect 7793 426 7815 458
rect 7847 426 7869 458
rect 7793 412 7869 426
rect 8069 594 8145 637
rect 8069 562 8091 594
rect 8123 562 8145 594
rect 8069 526 8145 562
rect 8069 494 8091 526
rect 8123 494 8145 526
rect 8069 458 8145 494
rect 8069 426 8091 458
rect 8123 426 8145 458
rect 8069 412 8145 426
rect 8345 594 8421 637
rect 8345 562 8367 594
rect 8399 562 8421 594
rect 8345 526 8421 562
rect 8345 494 8367 526
rect 8399 494 8421 526
rect 8345 458 8421 494
rect 8345 426 8367 458
rect 8399 426 8421 458
rect 8345 412 8421 426
rect 8621 594 8697 637
rect 8621 562 8643 594
rect 8675 562 8697 594
rect 8621 526 8697 562
rect 8621 494 8643 526
rect 8675 494 8697 526
rect 8621 458 8697 494
rect 8621 426 8643 458
rect 8675 426 8697 458
rect 8621 412 8697 426
rect 8897 594 8973 637
rect 8897 562 8919 594
rect 8951 562 8973 594
rect 8897 526 8973 562
rect 8897 494 8919 526
rect 8951 494 8973 526
rect 8897 458 8973 494
rect 8897 426 8919 458
rect 8951 426 8973 458
rect 8897 412 8973 426
rect 9173 594 9249 637
rect 9173 562 9195 594
rect 9227 562 9249 594
rect 9173 526 9249 562
rect 9173 494 9195 526
rect 9227 494 9249 526
rect 9173 458 9249 494
rect 9173 426 9195 458
rect 9227 426 9249 458
rect 9173 412 9249 426
rect 9449 594 9517 637
rect 9449 562 9471 594
rect 9503 562 9517 594
rect 9449 526 9517 562
rect 9449 494 9471 526
rect 9503 494 9517 526
rect 9449 458 9517 494
rect 9449 426 9471 458
rect 9503 426 9517 458
rect 9449 412 9517 426
rect 9649 458 9717 512
rect 9649 426 9663 458
rect 9695 426 9717 458
rect 9649 412 9717 426
rect 9817 458 9885 512
rect 9817 426 9839 458
rect 9871 426 9885 458
rect 9817 412 9885 426
rect 10513 458 10581 512
rect 10513 426 10527 458
rect 10559 426 10581 458
rect 10513 412 10581 426
rect 10681 458 10749 512
rect 10681 426 10703 458
rect 10735 426 10749 458
rect 10681 412 10749 426
<< ndiffc >>
rect 58 122 90 154
rect 160 122 192 154
rect 262 130 294 162
rect 364 130 396 162
rect 466 130 498 162
rect 7263 242 7295 274
rect 7739 242 7771 274
rect 8215 242 8247 274
rect 8691 242 8723 274
rect 9167 242 9199 274
rect 9663 242 9695 274
rect 9839 242 9871 274
rect 10015 242 10047 274
rect 10191 242 10223 274
rect 10367 242 10399 274
rect 10527 242 10559 274
rect 10703 242 10735 274
rect 10879 242 10911 274
rect 11055 242 11087 274
rect 11231 242 11263 274
rect 6962 110 6994 142
rect 7064 110 7096 142
<< pdiffc >>
rect 58 589 90 621
rect 160 589 192 621
rect 262 612 294 644
rect 262 544 294 576
rect 262 476 294 508
rect 364 612 396 644
rect 364 544 396 576
rect 364 476 396 508
rect 466 612 498 644
rect 466 544 498 576
rect 466 476 498 508
rect 568 612 600 644
rect 568 544 600 576
rect 568 476 600 508
rect 670 612 702 644
rect 670 544 702 576
rect 772 558 804 590
rect 670 476 702 508
rect 920 558 952 590
rect 1068 558 1100 590
rect 1216 558 1248 590
rect 1364 558 1396 590
rect 1512 558 1544 590
rect 1660 558 1692 590
rect 1808 558 1840 590
rect 1956 558 1988 590
rect 2104 558 2136 590
rect 2252 558 2284 590
rect 2400 558 2432 590
rect 2548 558 2580 590
rect 2696 558 2728 590
rect 2844 558 2876 590
rect 2992 558 3024 590
rect 3140 558 3172 590
rect 3288 558 3320 590
rect 3436 558 3468 590
rect 3584 558 3616 590
rect 3732 558 3764 590
rect 3880 558 3912 590
rect 4028 558 4060 590
rect 4176 558 4208 590
rect 4324 558 4356 590
rect 4472 558 4504 590
rect 4620 558 4652 590
rect 4768 558 4800 590
rect 4916 558 4948 590
rect 5064 558 5096 590
rect 5212 558 5244 590
rect 5360 558 5392 590
rect 5508 558 5540 590
rect 7263 562 7295 594
rect 7263 494 7295 526
rect 7263 426 7295 458
rect 7539 562 7571 594
rect 7539 494 7571 526
rect 7539 426 7571 458
rect 7815 562 7847 594
rect 7815 494 7847 526
rect 7815 426 7847 458
rect 8091 562 8123 594
rect 8091 494 8123 526
rect 8091 426 8123 458
rect 8367 562 8399 594
rect 8367 494 8399 526
rect 8367 426 8399 458
rect 8643 562 8675 594
rect 8643 494 8675 526
rect 8643 426 8675 458
rect 8919 562 8951 594
rect 8919 494 8951 526
rect 8919 426 8951 458
rect 9195 562 9227 594
rect 9195 494 9227 526
rect 9195 426 9227 458
rect 9471 562 9503 594
rect 9471 494 9503 526
rect 9471 426 9503 458
rect 9663 426 9695 458
rect 9839 426 9871 458
rect 10527 426 10559 458
rect 10703 426 10735 458
<< psubdiff >>
rect 0 16 11328 30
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
rect 2368 -16 2432 16
rect 2464 -16 2528 16
rect 2560 -16 2624 16
rect 2656 -16 2720 16
rect 2752 -16 2816 16
rect 2848 -16 2912 16
rect 2944 -16 3008 16
rect 3040 -16 3104 16
rect 3136 -16 3200 16
rect 3232 -16 3296 16
rect 3328 -16 3392 16
rect 3424 -16 3488 16
rect 3520 -16 3584 16
rect 3616 -16 3680 16
rect 3712 -16 3776 16
rect 3808 -16 3872 16
rect 3904 -16 3968 16
rect 4000 -16 4064 16
rect 4096 -16 4160 16
rect 4192 -16 4256 16
rect 4288 -16 4352 16
rect 4384 -16 4448 16
rect 4480 -16 4544 16
rect 4576 -16 4640 16
rect 4672 -16 4736 16
rect 4768 -16 4832 16
rect 4864 -16 4928 16
rect 4960 -16 5024 16
rect 5056 -16 5120 16
rect 5152 -16 5216 16
rect 5248 -16 5312 16
rect 5344 -16 5408 16
rect 5440 -16 5504 16
rect 5536 -16 5600 16
rect 5632 -16 5696 16
rect 5728 -16 5792 16
rect 5824 -16 5888 16
rect 5920 -16 5984 16
rect 6016 -16 6080 16
rect 6112 -16 6176 16
rect 6208 -16 6272 16
rect 6304 -16 6368 16
rect 6400 -16 6464 16
rect 6496 -16 6560 16
rect 6592 -16 6656 16
rect 6688 -16 6752 16
rect 6784 -16 6848 16
rect 6880 -16 6944 16
rect 6976 -16 7040 16
rect 7072 -16 7136 16
rect 7168 -16 7232 16
rect 7264 -16 7328 16
rect 7360 -16 7424 16
rect 7456 -16 7520 16
rect 7552 -16 7616 16
rect 7648 -16 7712 16
rect 7744 -16 7808 16
rect 7840 -16 7904 16
rect 7936 -16 8000 16
rect 8032 -16 8096 16
rect 8128 -16 8192 16
rect 8224 -16 8288 16
rect 8320 -16 8384 16
rect 8416 -16 8480 16
rect 8512 -16 8576 16
rect 8608 -16 8672 16
rect 8704 -16 8768 16
rect 8800 -16 8864 16
rect 8896 -16 8960 16
rect 8992 -16 9056 16
rect 9088 -16 9152 16
rect 9184 -16 9248 16
rect 9280 -16 9344 16
rect 9376 -16 9440 16
rect 9472 -16 9536 16
rect 9568 -16 9632 16
rect 9664 -16 9728 16
rect 9760 -16 9824 16
rect 9856 -16 9920 16
rect 9952 -16 10016 16
rect 10048 -16 10112 16
rect 10144 -16 10208 16
rect 10240 -16 10304 16
rect 10336 -16 10400 16
rect 10432 -16 10496 16
rect 10528 -16 10592 16
rect 10624 -16 10688 16
rect 10720 -16 10784 16
rect 10816 -16 10880 16
rect 10912 -16 10976 16
rect 11008 -16 11072 16
rect 11104 -16 11168 16
rect 11200 -16 11264 16
rect 11296 -16 11328 16
rect 0 -30 11328 -16
<< nsubdiff >>
rect 0 772 11328 786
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
rect 2368 740 2432 772
rect 2464 740 2528 772
rect 2560 740 2624 772
rect 2656 740 2720 772
rect 2752 740 2816 772
rect 2848 740 2912 772
rect 2944 740 3008 772
rect 3040 740 3104 772
rect 3136 740 3200 772
rect 3232 740 3296 772
rect 3328 740 3392 772
rect 3424 740 3488 772
rect 3520 740 3584 772
rect 3616 740 3680 772
rect 3712 740 3776 772
rect 3808 740 3872 772
rect 3904 740 3968 772
rect 4000 740 4064 772
rect 4096 740 4160 772
rect 4192 740 4256 772
rect 4288 740 4352 772
rect 4384 740 4448 772
rect 4480 740 4544 772
rect 4576 740 4640 772
rect 4672 740 4736 772
rect 4768 740 4832 772
rect 4864 740 4928 772
rect 4960 740 5024 772
rect 5056 740 5120 772
rect 5152 740 5216 772
rect 5248 740 5312 772
rect 5344 740 5408 772
rect 5440 740 5504 772
rect 5536 740 5600 772
rect 5632 740 5696 772
rect 5728 740 5792 772
rect 5824 740 5888 772
rect 5920 740 5984 772
rect 6016 740 6080 772
rect 6112 740 6176 772
rect 6208 740 6272 772
rect 6304 740 6368 772
rect 6400 740 6464 772
rect 6496 740 6560 772
rect 6592 740 6656 772
rect 6688 740 6752 772
rect 6784 740 6848 772
rect 6880 740 6944 772
rect 6976 740 7040 772
rect 7072 740 7136 772
rect 7168 740 7232 772
rect 7264 740 7328 772
rect 7360 740 7424 772
rect 7456 740 7520 772
rect 7552 740 7616 772
rect 7648 740 7712 772
rect 7744 740 7808 772
rect 7840 740 7904 772
rect 7936 740 8000 772
rect 8032 740 8096 772
rect 8128 740 8192 772
rect 8224 740 8288 772
rect 8320 740 8384 772
rect 8416 740 8480 772
rect 8512 740 8576 772
rect 8608 740 8672 772
rect 8704 740 8768 772
rect 8800 740 8864 772
rect 8896 740 8960 772
rect 8992 740 9056 772
rect 9088 740 9152 772
rect 9184 740 9248 772
rect 9280 740 9344 772
rect 9376 740 9440 772
rect 9472 740 9536 772
rect 9568 740 9632 772
rect 9664 740 9728 772
rect 9760 740 9824 772
rect 9856 740 9920 772
rect 9952 740 10016 772
rect 10048 740 10112 772
rect 10144 740 10208 772
rect 10240 740 10304 772
rect 10336 740 10400 772
rect 10432 740 10496 772
rect 10528 740 10592 772
rect 10624 740 10688 772
rect 10720 740 10784 772
rect 10816 740 10880 772
rect 10912 740 10976 772
rect 11008 740 11072 772
rect 11104 740 11168 772
rect 11200 740 11264 772
rect 11296 740 11328 772
rect 0 726 11328 740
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
rect 2432 -16 2464 16
rect 2528 -16 2560 16
rect 2624 -16 2656 16
rect 2720 -16 2752 16
rect 2816 -16 2848 16
rect 2912 -16 2944 16
rect 3008 -16 3040 16
rect 3104 -16 3136 16
rect 3200 -16 3232 16
rect 3296 -16 3328 16
rect 3392 -16 3424 16
rect 3488 -16 3520 16
rect 3584 -16 3616 16
rect 3680 -16 3712 16
rect 3776 -16 3808 16
rect 3872 -16 3904 16
rect 3968 -16 4000 16
rect 4064 -16 4096 16
rect 4160 -16 4192 16
rect 4256 -16 4288 16
rect 4352 -16 4384 16
rect 4448 -16 4480 16
rect 4544 -16 4576 16
rect 4640 -16 4672 16
rect 4736 -16 4768 16
rect 4832 -16 4864 16
rect 4928 -16 4960 16
rect 5024 -16 5056 16
rect 5120 -16 5152 16
rect 5216 -16 5248 16
rect 5312 -16 5344 16
rect 5408 -16 5440 16
rect 5504 -16 5536 16
rect 5600 -16 5632 16
rect 5696 -16 5728 16
rect 5792 -16 5824 16
rect 5888 -16 5920 16
rect 5984 -16 6016 16
rect 6080 -16 6112 16
rect 6176 -16 6208 16
rect 6272 -16 6304 16
rect 6368 -16 6400 16
rect 6464 -16 6496 16
rect 6560 -16 6592 16
rect 6656 -16 6688 16
rect 6752 -16 6784 16
rect 6848 -16 6880 16
rect 6944 -16 6976 16
rect 7040 -16 7072 16
rect 7136 -16 7168 16
rect 7232 -16 7264 16
rect 7328 -16 7360 16
rect 7424 -16 7456 16
rect 7520 -16 7552 16
rect 7616 -16 7648 16
rect 7712 -16 7744 16
rect 7808 -16 7840 16
rect 7904 -16 7936 16
rect 8000 -16 8032 16
rect 8096 -16 8128 16
rect 8192 -16 8224 16
rect 8288 -16 8320 16
rect 8384 -16 8416 16
rect 8480 -16 8512 16
rect 8576 -16 8608 16
rect 8672 -16 8704 16
rect 8768 -16 8800 16
rect 8864 -16 8896 16
rect 8960 -16 8992 16
rect 9056 -16 9088 16
rect 9152 -16 9184 16
rect 9248 -16 9280 16
rect 9344 -16 9376 16
rect 9440 -16 9472 16
rect 9536 -16 9568 16
rect 9632 -16 9664 16
rect 9728 -16 9760 16
rect 9824 -16 9856 16
rect 9920 -16 9952 16
rect 10016 -16 10048 16
rect 10112 -16 10144 16
rect 10208 -16 10240 16
rect 10304 -16 10336 16
rect 10400 -16 10432 16
rect 10496 -16 10528 16
rect 10592 -16 10624 16
rect 10688 -16 10720 16
rect 10784 -16 10816 16
rect 10880 -16 10912 16
rect 10976 -16 11008 16
rect 11072 -16 11104 16
rect 11168 -16 11200 16
rect 11264 -16 11296 16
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
rect 2432 740 2464 772
rect 2528 740 2560 772
rect 2624 740 2656 772
rect 2720 740 2752 772
rect 2816 740 2848 772
rect 2912 740 2944 772
rect 3008 740 3040 772
rect 3104 740 3136 772
rect 3200 740 3232 772
rect 3296 740 3328 772
rect 3392 740 3424 772
rect 3488 740 3520 772
rect 3584 740 3616 772
rect 3680 740 3712 772
rect 3776 740 3808 772
rect 3872 740 3904 772
rect 3968 740 4000 772
rect 4064 740 4096 772
rect 4160 740 4192 772
rect 4256 740 4288 772
rect 4352 740 4384 772
rect 4448 740 4480 772
rect 4544 740 4576 772
rect 4640 740 4672 772
rect 4736 740 4768 772
rect 4832 740 4864 772
rect 4928 740 4960 772
rect 5024 740 5056 772
rect 5120 740 5152 772
rect 5216 740 5248 772
rect 5312 740 5344 772
rect 5408 740 5440 772
rect 5504 740 5536 772
rect 5600 740 5632 772
rect 5696 740 5728 772
rect 5792 740 5824 772
rect 5888 740 5920 772
rect 5984 740 6016 772
rect 6080 740 6112 772
rect 6176 740 6208 772
rect 6272 740 6304 772
rect 6368 740 6400 772
rect 6464 740 6496 772
rect 6560 740 6592 772
rect 6656 740 6688 772
rect 6752 740 6784 772
rect 6848 740 6880 772
rect 6944 740 6976 772
rect 7040 740 7072 772
rect 7136 740 7168 772
rect 7232 740 7264 772
rect 7328 740 7360 772
rect 7424 740 7456 772
rect 7520 740 7552 772
rect 7616 740 7648 772
rect 7712 740 7744 772
rect 7808 740 7840 772
rect 7904 740 7936 772
rect 8000 740 8032 772
rect 8096 740 8128 772
rect 8192 740 8224 772
rect 8288 740 8320 772
rect 8384 740 8416 772
rect 8480 740 8512 772
rect 8576 740 8608 772
rect 8672 740 8704 772
rect 8768 740 8800 772
rect 8864 740 8896 772
rect 8960 740 8992 772
rect 9056 740 9088 772
rect 9152 740 9184 772
rect 9248 740 9280 772
rect 9344 740 9376 772
rect 9440 740 9472 772
rect 9536 740 9568 772
rect 9632 740 9664 772
rect 9728 740 9760 772
rect 9824 740 9856 772
rect 9920 740 9952 772
rect 10016 740 10048 772
rect 10112 740 10144 772
rect 10208 740 10240 772
rect 10304 740 10336 772
rect 10400 740 10432 772
rect 10496 740 10528 772
rect 10592 740 10624 772
rect 10688 740 10720 772
rect 10784 740 10816 772
rect 10880 740 10912 772
rect 10976 740 11008 772
rect 11072 740 11104 772
rect 11168 740 11200 772
rect 11264 740 11296 772
<< poly >>
rect 112 660 138 696
rect 316 660 342 696
rect 418 660 444 696
rect 520 660 546 696
rect 622 660 648 696
rect 112 376 138 550
rect 7317 637 7517 673
rect 7593 637 7793 673
rect 7869 637 8069 673
rect 8145 637 8345 673
rect 8421 637 8621 673
rect 8697 637 8897 673
rect 8973 637 9173 673
rect 9249 637 9449 673
rect 832 589 892 625
rect 832 526 892 559
rect 980 589 1040 625
rect 980 526 1040 559
rect 1128 589 1188 625
rect 1128 526 1188 559
rect 1276 589 1336 625
rect 1276 526 1336 559
rect 1424 589 1484 625
rect 1424 526 1484 559
rect 1572 589 1632 625
rect 1572 526 1632 559
rect 1720 589 1780 625
rect 1720 526 1780 559
rect 1868 589 1928 625
rect 1868 526 1928 559
rect 2016 589 2076 625
rect 2016 526 2076 559
rect 2164 589 2224 625
rect 2164 526 2224 559
rect 2312 589 2372 625
rect 2312 526 2372 559
rect 2460 589 2520 625
rect 2460 526 2520 559
rect 2608 589 2668 625
rect 2608 526 2668 559
rect 2756 589 2816 625
rect 2756 526 2816 559
rect 2904 589 2964 625
rect 2904 526 2964 559
rect 3052 589 3112 625
rect 3052 526 3112 559
rect 3200 589 3260 625
rect 3200 526 3260 559
rect 3348 589 3408 625
rect 3348 526 3408 559
rect 3496 589 3556 625
rect 3496 526 3556 559
rect 3644 589 3704 625
rect 3644 526 3704 559
rect 3792 589 3852 625
rect 3792 526 3852 559
rect 3940 589 4000 625
rect 3940 526 4000 559
rect 4088 589 4148 625
rect 4088 526 4148 559
rect 4236 589 4296 625
rect 4236 526 4296 559
rect 4384 589 4444 625
rect 4384 526 4444 559
rect 4532 589 4592 625
rect 4532 526 4592 559
rect 4680 589 4740 625
rect 4680 526 4740 559
rect 4828 589 4888 625
rect 4828 526 4888 559
rect 4976 589 5036 625
rect 4976 526 5036 559
rect 5124 589 5184 625
rect 5124 526 5184 559
rect 5272 589 5332 625
rect 5272 526 5332 559
rect 5420 589 5480 625
rect 5420 526 5480 559
rect 832 512 5480 526
rect 832 480 920 512
rect 952 480 1216 512
rect 1248 480 1512 512
rect 1544 480 1808 512
rect 1840 480 2104 512
rect 2136 480 2400 512
rect 2432 480 2696 512
rect 2728 480 2992 512
rect 3024 480 3288 512
rect 3320 480 3584 512
rect 3616 480 3880 512
rect 3912 480 4176 512
rect 4208 480 4472 512
rect 4504 480 4768 512
rect 4800 480 5064 512
rect 5096 480 5360 512
rect 5392 480 5480 512
rect 832 466 5480 480
rect 316 376 342 460
rect 418 376 444 460
rect 520 376 546 460
rect 622 376 648 460
rect 9717 512 9817 548
rect 10581 512 10681 548
rect 7221 376 7281 380
rect 7317 376 7517 412
rect 7593 376 7793 412
rect 7869 376 8069 412
rect 8145 376 8345 412
rect 8421 376 8621 412
rect 8697 376 8897 412
rect 8973 376 9173 412
rect 9249 376 9449 412
rect 68 362 138 376
rect 68 330 82 362
rect 114 330 138 362
rect 68 316 138 330
rect 299 362 359 376
rect 299 330 313 362
rect 345 330 359 362
rect 299 316 359 330
rect 401 362 461 376
rect 401 330 415 362
rect 447 330 461 362
rect 401 316 461 330
rect 503 362 563 376
rect 503 330 517 362
rect 549 330 563 362
rect 503 316 563 330
rect 605 362 665 376
rect 605 330 619 362
rect 651 330 665 362
rect 605 316 665 330
rect 6738 362 7042 376
rect 6738 330 6752 362
rect 6784 330 7042 362
rect 6738 316 7042 330
rect 7221 366 9449 376
rect 7221 334 7235 366
rect 7267 334 9449 366
rect 7221 324 9449 334
rect 9621 376 9681 380
rect 9717 376 9817 412
rect 10485 376 10545 380
rect 10581 376 10681 412
rect 9621 366 10345 376
rect 9621 334 9635 366
rect 9667 334 10345 366
rect 9621 324 10345 334
rect 7221 320 7281 324
rect 112 180 138 316
rect 316 196 342 232
rect 418 196 444 232
rect 584 202 670 236
rect 584 170 598 202
rect 630 170 670 202
rect 584 136 670 170
rect 6790 202 6876 236
rect 6790 170 6830 202
rect 6862 170 6876 202
rect 6790 136 6876 170
rect 7016 156 7042 316
rect 7317 288 7717 324
rect 7793 288 8193 324
rect 8269 288 8669 324
rect 8745 288 9145 324
rect 9621 320 9681 324
rect 9717 288 9817 324
rect 9893 288 9993 324
rect 10069 288 10169 324
rect 10245 288 10345 324
rect 10485 366 11209 376
rect 10485 334 10499 366
rect 10531 334 11209 366
rect 10485 324 11209 334
rect 10485 320 10545 324
rect 10581 288 10681 324
rect 10757 288 10857 324
rect 10933 288 11033 324
rect 11109 288 11209 324
rect 7317 152 7717 188
rect 7793 152 8193 188
rect 8269 152 8669 188
rect 8745 152 9145 188
rect 9717 152 9817 188
rect 9893 152 9993 188
rect 10069 152 10169 188
rect 10245 152 10345 188
rect 10581 152 10681 188
rect 10757 152 10857 188
rect 10933 152 11033 188
rect 11109 152 11209 188
rect 112 82 138 96
rect 316 82 342 96
rect 418 82 444 96
rect 112 44 444 82
rect 7016 44 7042 96
<< polycont >>
rect 920 480 952 512
rect 1216 480 1248 512
rect 1512 480 1544 512
rect 1808 480 1840 512
rect 2104 480 2136 512
rect 2400 480 2432 512
rect 2696 480 2728 512
rect 2992 480 3024 512
rect 3288 480 3320 512
rect 3584 480 3616 512
rect 3880 480 3912 512
rect 4176 480 4208 512
rect 4472 480 4504 512
rect 4768 480 4800 512
rect 5064 480 5096 512
rect 5360 480 5392 512
rect 82 330 114 362
rect 313 330 345 362
rect 415 330 447 362
rect 517 330 549 362
rect 619 330 651 362
rect 6752 330 6784 362
rect 7235 334 7267 366
rect 9635 334 9667 366
rect 598 170 630 202
rect 6830 170 6862 202
rect 10499 334 10531 366
<< ppolyres >>
rect 670 136 6790 236
<< metal1 >>
rect 0 772 11328 800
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
rect 2368 740 2432 772
rect 2464 740 2528 772
rect 2560 740 2624 772
rect 2656 740 2720 772
rect 2752 740 2816 772
rect 2848 740 2912 772
rect 2944 740 3008 772
rect 3040 740 3104 772
rect 3136 740 3200 772
rect 3232 740 3296 772
rect 3328 740 3392 772
rect 3424 740 3488 772
rect 3520 740 3584 772
rect 3616 740 3680 772
rect 3712 740 3776 772
rect 3808 740 3872 772
rect 3904 740 3968 772
rect 4000 740 4064 772
rect 4096 740 4160 772
rect 4192 740 4256 772
rect 4288 740 4352 772
rect 4384 740 4448 772
rect 4480 740 4544 772
rect 4576 740 4640 772
rect 4672 740 4736 772
rect 4768 740 4832 772
rect 4864 740 4928 772
rect 4960 740 5024 772
rect 5056 740 5120 772
rect 5152 740 5216 772
rect 5248 740 5312 772
rect 5344 740 5408 772
rect 5440 740 5504 772
rect 5536 740 5600 772
rect 5632 740 5696 772
rect 5728 740 5792 772
rect 5824 740 5888 772
rect 5920 740 5984 772
rect 6016 740 6080 772
rect 6112 740 6176 772
rect 6208 740 6272 772
rect 6304 740 6368 772
rect 6400 740 6464 772
rect 6496 740 6560 772
rect 6592 740 6656 772
rect 6688 740 6752 772
rect 6784 740 6848 772
rect 6880 740 6944 772
rect 6976 740 7040 772
rect 7072 740 7136 772
rect 7168 740 7232 772
rect 7264 740 7328 772
rect 7360 740 7424 772
rect 7456 740 7520 772
rect 7552 740 7616 772
rect 7648 740 7712 772
rect 7744 740 7808 772
rect 7840 740 7904 772
rect 7936 740 8000 772
rect 8032 740 8096 772
rect 8128 740 8192 772
rect 8224 740 8288 772
rect 8320 740 8384 772
rect 8416 740 8480 772
rect 8512 740 8576 772
rect 8608 740 8672 772
rect 8704 740 8768 772
rect 8800 740 8864 772
rect 8896 740 8960 772
rect 8992 740 9056 772
rect 9088 740 9152 772
rect 9184 740 9248 772
rect 9280 740 9344 772
rect 9376 740 9440 772
rect 9472 740 9536 772
rect 9568 740 9632 772
rect 9664 740 9728 772
rect 9760 740 9824 772
rect 9856 740 9920 772
rect 9952 740 10016 772
rect 10048 740 10112 772
rect 10144 740 10208 772
rect 10240 740 10304 772
rect 10336 740 10400 772
rect 10432 740 10496 772
rect 10528 740 10592 772
rect 10624 740 10688 772
rect 10720 740 10784 772
rect 10816 740 10880 772
rect 10912 740 10976 772
rect 11008 740 11072 772
rect 11104 740 11168 772
rect 11200 740 11264 772
rect 11296 740 11328 772
rect 0 712 11328 740
rect 58 621 90 712
rect 262 644 294 654
rect 58 579 90 589
rect 160 621 192 631
rect 160 362 192 589
rect 262 576 294 612
rect 262 508 294 544
rect 262 430 294 476
rect 364 644 396 712
rect 364 576 396 612
rect 364 508 396 544
rect 364 466 396 476
rect 466 644 498 654
rect 466 576 498 612
rect 466 508 498 544
rect 466 430 498 476
rect 568 644 600 712
rect 568 576 600 612
rect 568 508 600 544
rect 568 466 600 476
rect 670 644 5540 668
rect 702 636 5540 644
rect 670 576 702 612
rect 772 590 804 636
rect 772 548 804 558
rect 920 590 952 600
rect 670 508 702 544
rect 920 512 952 558
rect 1068 590 1100 636
rect 1068 548 1100 558
rect 1216 590 1248 600
rect 1216 512 1248 558
rect 1364 590 1396 636
rect 1364 548 1396 558
rect 1512 590 1544 600
rect 1512 512 1544 558
rect 1660 590 1692 636
rect 1660 548 1692 558
rect 1808 590 1840 600
rect 1808 512 1840 558
rect 1956 590 1988 636
rect 1956 548 1988 558
rect 2104 590 2136 600
rect 2104 512 2136 558
rect 2252 590 2284 636
rect 2252 548 2284 558
rect 2400 590 2432 600
rect 2400 512 2432 558
rect 2548 590 2580 636
rect 2548 548 2580 558
rect 2696 590 2728 600
rect 2696 512 2728 558
rect 2844 590 2876 636
rect 2844 548 2876 558
rect 2992 590 3024 600
rect 2992 512 3024 558
rect 3140 590 3172 636
rect 3140 548 3172 558
rect 3288 590 3320 600
rect 3288 512 3320 558
rect 3436 590 3468 636
rect 3436 548 3468 558
rect 3584 590 3616 600
rect 3584 512 3616 558
rect 3732 590 3764 636
rect 3732 548 3764 558
rect 3880 590 3912 600
rect 3880 512 3912 558
rect 4028 590 4060 636
rect 4028 548 4060 558
rect 4176 590 4208 600
rect 4176 512 4208 558
rect 4324 590 4356 636
rect 4324 548 4356 558
rect 4472 590 4504 600
rect 4472 512 4504 558
rect 4620 590 4652 636
rect 4620 548 4652 558
rect 4768 590 4800 600
rect 4768 512 4800 558
rect 4916 590 4948 636
rect 4916 548 4948 558
rect 5064 590 5096 600
rect 5064 512 5096 558
rect 5212 590 5244 636
rect 5212 548 5244 558
rect 5360 590 5392 600
rect 5360 512 5392 558
rect 5508 590 5540 636
rect 5508 548 5540 558
rect 7263 594 7295 712
rect 7263 526 7295 562
rect 910 480 920 512
rect 952 480 1216 512
rect 1248 480 1512 512
rect 1544 480 1808 512
rect 1840 480 2104 512
rect 2136 480 2400 512
rect 2432 480 2696 512
rect 2728 480 2992 512
rect 3024 480 3288 512
rect 3320 480 3584 512
rect 3616 480 3880 512
rect 3912 480 4176 512
rect 4208 480 4472 512
rect 4504 480 4768 512
rect 4800 480 5064 512
rect 5096 480 5360 512
rect 5392 480 6862 512
rect 670 430 702 476
rect 262 398 702 430
rect 6830 366 6862 480
rect 7263 458 7295 494
rect 7263 416 7295 426
rect 7539 594 7571 604
rect 7539 526 7571 562
rect 7539 458 7571 494
rect 7539 366 7571 426
rect 7815 594 7847 712
rect 7815 526 7847 562
rect 7815 458 7847 494
rect 7815 416 7847 426
rect 8091 594 8123 604
rect 8091 526 8123 562
rect 8091 458 8123 494
rect 8091 366 8123 426
rect 8367 594 8399 712
rect 8367 526 8399 562
rect 8367 458 8399 494
rect 8367 416 8399 426
rect 8643 594 8675 604
rect 8643 526 8675 562
rect 8643 458 8675 494
rect 8643 366 8675 426
rect 8919 594 8951 712
rect 8919 526 8951 562
rect 8919 458 8951 494
rect 8919 416 8951 426
rect 9195 594 9227 604
rect 9195 526 9227 562
rect 9195 458 9227 494
rect 9195 366 9227 426
rect 9471 594 9503 712
rect 9471 526 9503 562
rect 9471 458 9503 494
rect 9471 416 9503 426
rect 9663 458 9695 712
rect 9663 416 9695 426
rect 9839 458 9871 468
rect 9839 366 9871 426
rect 10527 458 10559 712
rect 10527 416 10559 426
rect 10703 458 10735 468
rect 10703 366 10735 426
rect 72 330 82 362
rect 114 330 124 362
rect 72 292 124 330
rect 160 330 313 362
rect 345 330 415 362
rect 447 330 517 362
rect 549 330 619 362
rect 651 330 6752 362
rect 6784 330 6794 362
rect 6830 334 7235 366
rect 7267 334 7334 366
rect 7539 334 9635 366
rect 9667 334 9734 366
rect 9839 334 10499 366
rect 10531 334 10598 366
rect 10703 334 11307 366
rect 58 154 90 164
rect 58 44 90 122
rect 160 154 192 330
rect 364 262 630 294
rect 160 112 192 122
rect 262 162 294 172
rect 262 44 294 130
rect 364 162 396 262
rect 598 202 630 262
rect 364 120 396 130
rect 466 162 498 172
rect 598 160 630 170
rect 6830 212 6862 334
rect 7263 274 7295 284
rect 6830 202 6994 212
rect 6862 170 6994 202
rect 6830 160 6994 170
rect 466 44 498 130
rect 6962 142 6994 160
rect 6962 100 6994 110
rect 7064 142 7096 152
rect 7064 44 7096 110
rect 7263 44 7295 242
rect 7739 274 7771 334
rect 7739 232 7771 242
rect 8215 274 8247 284
rect 8215 44 8247 242
rect 8691 274 8723 334
rect 8691 232 8723 242
rect 9167 274 9199 284
rect 9167 44 9199 242
rect 9663 274 9695 284
rect 9663 44 9695 242
rect 9839 274 9871 334
rect 9839 232 9871 242
rect 10015 274 10047 284
rect 10015 44 10047 242
rect 10191 274 10223 334
rect 10191 232 10223 242
rect 10367 274 10399 284
rect 10367 44 10399 242
rect 10527 274 10559 284
rect 10527 44 10559 242
rect 10703 274 10735 334
rect 10703 232 10735 242
rect 10879 274 10911 284
rect 10879 44 10911 242
rect 11055 274 11087 334
rect 11055 232 11087 242
rect 11231 274 11263 284
rect 11231 44 11263 242
rect 0 16 11328 44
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
rect 2368 -16 2432 16
rect 2464 -16 2528 16
rect 2560 -16 2624 16
rect 2656 -16 2720 16
rect 2752 -16 2816 16
rect 2848 -16 2912 16
rect 2944 -16 3008 16
rect 3040 -16 3104 16
rect 3136 -16 3200 16
rect 3232 -16 3296 16
rect 3328 -16 3392 16
rect 3424 -16 3488 16
rect 3520 -16 3584 16
rect 3616 -16 3680 16
rect 3712 -16 3776 16
rect 3808 -16 3872 16
rect 3904 -16 3968 16
rect 4000 -16 4064 16
rect 4096 -16 4160 16
rect 4192 -16 4256 16
rect 4288 -16 4352 16
rect 4384 -16 4448 16
rect 4480 -16 4544 16
rect 4576 -16 4640 16
rect 4672 -16 4736 16
rect 4768 -16 4832 16
rect 4864 -16 4928 16
rect 4960 -16 5024 16
rect 5056 -16 5120 16
rect 5152 -16 5216 16
rect 5248 -16 5312 16
rect 5344 -16 5408 16
rect 5440 -16 5504 16
rect 5536 -16 5600 16
rect 5632 -16 5696 16
rect 5728 -16 5792 16
rect 5824 -16 5888 16
rect 5920 -16 5984 16
rect 6016 -16 6080 16
rect 6112 -16 6176 16
rect 6208 -16 6272 16
rect 6304 -16 6368 16
rect 6400 -16 6464 16
rect 6496 -16 6560 16
rect 6592 -16 6656 16
rect 6688 -16 6752 16
rect 6784 -16 6848 16
rect 6880 -16 6944 16
rect 6976 -16 7040 16
rect 7072 -16 7136 16
rect 7168 -16 7232 16
rect 7264 -16 7328 16
rect 7360 -16 7424 16
rect 7456 -16 7520 16
rect 7552 -16 7616 16
rect 7648 -16 7712 16
rect 7744 -16 7808 16
rect 7840 -16 7904 16
rect 7936 -16 8000 16
rect 8032 -16 8096 16
rect 8128 -16 8192 16
rect 8224 -16 8288 16
rect 8320 -16 8384 16
rect 8416 -16 8480 16
rect 8512 -16 8576 16
rect 8608 -16 8672 16
rect 8704 -16 8768 16
rect 8800 -16 8864 16
rect 8896 -16 8960 16
rect 8992 -16 9056 16
rect 9088 -16 9152 16
rect 9184 -16 9248 16
rect 9280 -16 9344 16
rect 9376 -16 9440 16
rect 9472 -16 9536 16
rect 9568 -16 9632 16
rect 9664 -16 9728 16
rect 9760 -16 9824 16
rect 9856 -16 9920 16
rect 9952 -16 10016 16
rect 10048 -16 10112 16
rect 10144 -16 10208 16
rect 10240 -16 10304 16
rect 10336 -16 10400 16
rect 10432 -16 10496 16
rect 10528 -16 10592 16
rect 10624 -16 10688 16
rect 10720 -16 10784 16
rect 10816 -16 10880 16
rect 10912 -16 10976 16
rect 11008 -16 11072 16
rect 11104 -16 11168 16
rect 11200 -16 11264 16
rect 11296 -16 11328 16
rect 0 -44 11328 -16
<< labels >>
rlabel metal1 82 330 114 362 0 RST
port 1 nsew signal input
rlabel metal1 11275 334 11307 366 0 PF
port 2 nsew signal output
rlabel metal1 0 712 11328 800 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -44 11328 44 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string GENERATED Generated by gen/leaves.tcl from gen/cells/shd_sens.tcl, tech/template.tcl and configs/default.tcl; do not edit.
string MASKHINTS_PSD -14 352 11342 720 -14 -36 11342 36
string MASKHINTS_EXTBLOCK 548 100 6912 272
string FIXED_BBOX 0 0 11328 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
