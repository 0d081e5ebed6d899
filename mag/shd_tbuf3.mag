magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -48 350 5136 834
<< nmos >>
rect 112 108 138 168
rect 214 108 240 168
rect 606 108 632 192
rect 708 108 734 182
rect 854 108 880 182
rect 1148 108 1174 256
rect 1552 108 1578 228
rect 1654 108 1680 228
rect 2046 108 2072 192
rect 2148 108 2174 256
rect 2294 108 2320 256
rect 2588 108 2614 256
rect 2690 108 2716 256
rect 3184 108 3210 256
rect 3286 108 3312 256
rect 3678 108 3704 192
rect 3780 108 3806 256
rect 3926 108 3952 256
rect 4220 108 4246 256
rect 4322 108 4348 256
rect 4424 108 4450 256
rect 4526 108 4552 256
<< pmos >>
rect 112 584 138 660
rect 214 584 240 660
rect 606 550 632 660
rect 708 584 734 660
rect 854 584 880 660
rect 1148 510 1174 660
rect 1250 510 1276 660
rect 1552 510 1578 660
rect 1654 510 1680 660
rect 2046 550 2072 660
rect 2148 510 2174 660
rect 2294 510 2320 660
rect 2588 510 2614 660
rect 2690 510 2716 660
rect 2792 510 2818 660
rect 2894 510 2920 660
rect 3184 510 3210 660
rect 3286 510 3312 660
rect 3678 550 3704 660
rect 3780 510 3806 660
rect 3926 510 3952 660
rect 4220 510 4246 660
rect 4322 510 4348 660
rect 4424 510 4450 660
rect 4526 510 4552 660
rect 4628 510 4654 660
rect 4730 510 4756 660
rect 4832 510 4858 660
rect 4934 510 4960 660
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
rect 1484 154 1552 228
rect 1484 122 1498 154
rect 1530 122 1552 154
rect 1484 108 1552 122
rect 1578 154 1654 228
rect 1578 122 1600 154
rect 1632 122 1654 154
rect 1578 108 1654 122
rect 1680 154 1806 228
rect 2094 192 2148 256
rect 1680 122 1760 154
rect 1792 122 1806 154
rect 1680 108 1806 122
rect 1938 154 2046 192
rect 1938 122 1952 154
rect 1984 122 2046 154
rect 1938 108 2046 122
rect 2072 154 2148 192
rect 2072 122 2094 154
rect 2126 122 2148 154
rect 2072 108 2148 122
rect 2174 108 2294 256
rect 2320 154 2478 256
rect 2320 122 2432 154
rect 2464 122 2478 154
rect 2320 108 2478 122
rect 2520 154 2588 256
rect 2520 122 2534 154
rect 2566 122 2588 154
rect 2520 108 2588 122
rect 2614 242 2690 256
rect 2614 210 2636 242
rect 2668 210 2690 242
rect 2614 154 2690 210
rect 2614 122 2636 154
rect 2668 122 2690 154
rect 2614 108 2690 122
rect 2716 154 2784 256
rect 2716 122 2738 154
rect 2770 122 2784 154
rect 2716 108 2784 122
rect 3116 154 3184 256
rect 3116 122 3130 154
rect 3162 122 3184 154
rect 3116 108 3184 122
rect 3210 154 3286 256
rect 3210 122 3232 154
rect 3264 122 3286 154
rect 3210 108 3286 122
rect 3312 154 3438 256
rect 3726 192 3780 256
rect 3312 122 3392 154
rect 3424 122 3438 154
rect 3312 108 3438 122
rect 3570 154 3678 192
rect 3570 122 3584 154
rect 3616 122 3678 154
rect 3570 108 3678 122
rect 3704 154 3780 192
rect 3704 122 3726 154
rect 3758 122 3780 154
rect 3704 108 3780 122
rect 3806 108 3926 256
rect 3952 154 4110 256
rect 3952 122 4064 154
rect 4096 122 4110 154
rect 3952 108 4110 122
rect 4152 154 4220 256
rect 4152 122 4166 154
rect 4198 122 4220 154
rect 4152 108 4220 122
rect 4246 242 4322 256
rect 4246 210 4268 242
rect 4300 210 4322 242
rect 4246 154 4322 210
rect 4246 122 4268 154
rect 4300 122 4322 154
rect 4246 108 4322 122
rect 4348 154 4424 256
rect 4348 122 4370 154
rect 4402 122 4424 154
rect 4348 108 4424 122
rect 4450 242 4526 256
rect 4450 210 4472 242
rect 4504 210 4526 242
rect 4450 154 4526 210
rect 4450 122 4472 154
rect 4504 122 4526 154
rect 4450 108 4526 122
rect 4552 154 4620 256
rect 4552 122 4574 154
rect 4606 122 4620 154
rect 4552 108 4620 122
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
rect 1484 646 1552 660
rect 1484 614 1498 646
rect 1530 614 1552 646
rect 1484 510 1552 614
rect 1578 510 1654 660
rect 1680 646 1806 660
rect 1680 614 1760 646
rect 1792 614 1806 646
rect 1680 510 1806 614
rect 1938 646 2046 660
rect 1938 614 1952 646
rect 1984 614 2046 646
rect 1938 550 2046 614
rect 2072 646 2148 660
rect 2072 614 2094 646
rect 2126 614 2148 646
rect 2072 550 2148 614
rect 2094 510 2148 550
rect 2174 646 2294 660
rect 2174 614 2240 646
rect 2272 614 2294 646
rect 2174 510 2294 614
rect 2320 646 2478 660
rect 2320 614 2432 646
rect 2464 614 2478 646
rect 2320 510 2478 614
rect 2520 646 2588 660
rect 2520 614 2534 646
rect 2566 614 2588 646
rect 2520 510 2588 614
rect 2614 624 2690 660
rect 2614 592 2636 624
rect 2668 592 2690 624
rect 2614 556 2690 592
rect 2614 524 2636 556
rect 2668 524 2690 556
rect 2614 510 2690 524
rect 2716 646 2792 660
rect 2716 614 2738 646
rect 2770 614 2792 646
rect 2716 510 2792 614
rect 2818 624 2894 660
rect 2818 592 2840 624
rect 2872 592 2894 624
rect 2818 556 2894 592
rect 2818 524 2840 556
rect 2872 524 2894 556
rect 2818 510 2894 524
rect 2920 646 2988 660
rect 2920 614 2942 646
rect 2974 614 2988 646
rect 2920 510 2988 614
rect 3116 646 3184 660
rect 3116 614 3130 646
rect 3162 614 3184 646
rect 3116 510 3184 614
rect 3210 510 3286 660
rect 3312 646 3438 660
rect 3312 614 3392 646
rect 3424 614 3438 646
rect 3312 510 3438 614
rect 3570 646 3678 660
rect 3570 614 3584 646
rect 3616 614 3678 646
rect 3570 550 3678 614
rect 3704 646 3780 660
rect 3704 614 3726 646
rect 3758 614 3780 646
rect 3704 550 3780 614
rect 3726 510 3780 550
rect 3806 646 3926 660
rect 3806 614 3872 646
rect 3904 614 3926 646
rect 3806 510 3926 614
rect 3952 646 4110 660
rect 3952 614 4064 646
rect 4096 614 4110 646
rect 3952 510 4110 614
rect 4152 646 4220 660
rect 4152 614 4166 646
rect 4198 614 4220 646
rect 4152 510 4220 614
rect 4246 624 4322 660
rect 4246 592 4268 624
rect 4300 592 4322 624
rect 4246 556 4322 592
rect 4246 524 4268 556
rect 4300 524 4322 556
rect 4246 510 4322 524
rect 4348 646 4424 660
rect 4348 614 4370 646
rect 4402 614 4424 646
rect 4348 510 4424 614
rect 4450 624 4526 660
rect 4450 592 4472 624
rect 4504 592 4526 624
rect 4450 556 4526 592
rect 4450 524 4472 556
rect 4504 524 4526 556
rect 4450 510 4526 524
rect 4552 646 4628 660
rect 4552 614 4574 646
rect 4606 614 4628 646
rect 4552 510 4628 614
rect 4654 624 4730 660
rect 4654 592 4676 624
rect 4708 592 4730 624
rect 4654 556 4730 592
rect 4654 524 4676 556
rect 4708 524 4730 556
rect 4654 510 4730 524
rect 4756 646 4832 660
rect 4756 614 4778 646
rect 4810 614 4832 646
rect 4756 510 4832 614
rect 4858 624 4934 660
rect 4858 592 4880 624
rect 4912 592 4934 624
rect 4858 556 4934 592
rect 4858 524 4880 556
rect 4912 524 4934 556
rect 4858 510 4934 524
rect 4960 646 5028 660
rect 4960 614 4982 646
rect 5014 614 5028 646
rect 4960 510 5028 614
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
rect 1498 122 1530 154
rect 1600 122 1632 154
rect 1760 122 1792 154
rect 1952 122 1984 154
rect 2094 122 2126 154
rect 2432 122 2464 154
rect 2534 122 2566 154
rect 2636 210 2668 242
rect 2636 122 2668 154
rect 2738 122 2770 154
rect 3130 122 3162 154
rect 3232 122 3264 154
rect 3392 122 3424 154
rect 3584 122 3616 154
rect 3726 122 3758 154
rect 4064 122 4096 154
rect 4166 122 4198 154
rect 4268 210 4300 242
rect 4268 122 4300 154
rect 4370 122 4402 154
rect 4472 210 4504 242
rect 4472 122 4504 154
rect 4574 122 4606 154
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
rect 1498 614 1530 646
rect 1760 614 1792 646
rect 1952 614 1984 646
rect 2094 614 2126 646
rect 2240 614 2272 646
rect 2432 614 2464 646
rect 2534 614 2566 646
rect 2636 592 2668 624
rect 2636 524 2668 556
rect 2738 614 2770 646
rect 2840 592 2872 624
rect 2840 524 2872 556
rect 2942 614 2974 646
rect 3130 614 3162 646
rect 3392 614 3424 646
rect 3584 614 3616 646
rect 3726 614 3758 646
rect 3872 614 3904 646
rect 4064 614 4096 646
rect 4166 614 4198 646
rect 4268 592 4300 624
rect 4268 524 4300 556
rect 4370 614 4402 646
rect 4472 592 4504 624
rect 4472 524 4504 556
rect 4574 614 4606 646
rect 4676 592 4708 624
rect 4676 524 4708 556
rect 4778 614 4810 646
rect 4880 592 4912 624
rect 4880 524 4912 556
rect 4982 614 5014 646
<< psubdiff >>
rect 0 16 5088 30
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
rect 5056 -16 5088 16
rect 0 -30 5088 -16
<< nsubdiff >>
rect 0 772 5088 786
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
rect 5056 740 5088 772
rect 0 726 5088 740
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
<< poly >>
rect 112 660 138 696
rect 214 660 240 696
rect 606 660 632 696
rect 708 660 734 696
rect 854 660 880 696
rect 1148 660 1174 696
rect 1250 660 1276 696
rect 1552 660 1578 696
rect 1654 660 1680 696
rect 2046 660 2072 696
rect 2148 660 2174 696
rect 2294 660 2320 696
rect 2588 660 2614 696
rect 2690 660 2716 696
rect 2792 660 2818 696
rect 2894 660 2920 696
rect 3184 660 3210 696
rect 3286 660 3312 696
rect 3678 660 3704 696
rect 3780 660 3806 696
rect 3926 660 3952 696
rect 4220 660 4246 696
rect 4322 660 4348 696
rect 4424 660 4450 696
rect 4526 660 4552 696
rect 4628 660 4654 696
rect 4730 660 4756 696
rect 4832 660 4858 696
rect 4934 660 4960 696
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
rect 1552 420 1578 510
rect 1654 493 1680 510
rect 2046 493 2072 550
rect 2148 493 2174 510
rect 1637 479 1697 493
rect 1637 447 1651 479
rect 1683 447 1697 479
rect 1637 433 1697 447
rect 2029 479 2089 493
rect 2029 447 2043 479
rect 2075 447 2089 479
rect 2029 433 2089 447
rect 2131 479 2191 493
rect 2131 447 2145 479
rect 2177 447 2191 479
rect 2131 433 2191 447
rect 837 406 897 420
rect 837 374 851 406
rect 883 374 897 406
rect 837 360 897 374
rect 1535 406 1595 420
rect 1535 374 1549 406
rect 1581 374 1595 406
rect 1535 360 1595 374
rect 854 182 880 360
rect 1131 333 1191 347
rect 1131 301 1145 333
rect 1177 301 1191 333
rect 1131 287 1191 301
rect 1148 256 1174 287
rect 1552 228 1578 360
rect 1654 228 1680 433
rect 2046 192 2072 433
rect 2148 256 2174 433
rect 2294 420 2320 510
rect 2588 493 2614 510
rect 2690 493 2716 510
rect 2792 493 2818 510
rect 2894 493 2920 510
rect 2571 479 2631 493
rect 2571 447 2585 479
rect 2617 447 2631 479
rect 2571 433 2631 447
rect 2673 479 2733 493
rect 2673 447 2687 479
rect 2719 447 2733 479
rect 2673 433 2733 447
rect 2775 479 2835 493
rect 2775 447 2789 479
rect 2821 447 2835 479
rect 2775 433 2835 447
rect 2877 479 2937 493
rect 2877 447 2891 479
rect 2923 447 2937 479
rect 2877 433 2937 447
rect 3184 420 3210 510
rect 3286 493 3312 510
rect 3678 493 3704 550
rect 3780 493 3806 510
rect 3269 479 3329 493
rect 3269 447 3283 479
rect 3315 447 3329 479
rect 3269 433 3329 447
rect 3661 479 3721 493
rect 3661 447 3675 479
rect 3707 447 3721 479
rect 3661 433 3721 447
rect 3763 479 3823 493
rect 3763 447 3777 479
rect 3809 447 3823 479
rect 3763 433 3823 447
rect 2277 406 2337 420
rect 2277 374 2291 406
rect 2323 374 2337 406
rect 2277 360 2337 374
rect 3167 406 3227 420
rect 3167 374 3181 406
rect 3213 374 3227 406
rect 3167 360 3227 374
rect 2294 256 2320 360
rect 2571 333 2631 347
rect 2571 301 2585 333
rect 2617 301 2631 333
rect 2571 287 2631 301
rect 2673 333 2733 347
rect 2673 301 2687 333
rect 2719 301 2733 333
rect 2673 287 2733 301
rect 2588 256 2614 287
rect 2690 256 2716 287
rect 3184 256 3210 360
rect 3286 256 3312 433
rect 3678 192 3704 433
rect 3780 256 3806 433
rect 3926 420 3952 510
rect 4220 493 4246 510
rect 4322 493 4348 510
rect 4424 493 4450 510
rect 4526 493 4552 510
rect 4628 493 4654 510
rect 4730 493 4756 510
rect 4832 493 4858 510
rect 4934 493 4960 510
rect 4203 479 4263 493
rect 4203 447 4217 479
rect 4249 447 4263 479
rect 4203 433 4263 447
rect 4305 479 4365 493
rect 4305 447 4319 479
rect 4351 447 4365 479
rect 4305 433 4365 447
rect 4407 479 4467 493
rect 4407 447 4421 479
rect 4453 447 4467 479
rect 4407 433 4467 447
rect 4509 479 4569 493
rect 4509 447 4523 479
rect 4555 447 4569 479
rect 4509 433 4569 447
rect 4611 479 4671 493
rect 4611 447 4625 479
rect 4657 447 4671 479
rect 4611 433 4671 447
rect 4713 479 4773 493
rect 4713 447 4727 479
rect 4759 447 4773 479
rect 4713 433 4773 447
rect 4815 479 4875 493
rect 4815 447 4829 479
rect 4861 447 4875 479
rect 4815 433 4875 447
rect 4917 479 4977 493
rect 4917 447 4931 479
rect 4963 447 4977 479
rect 4917 433 4977 447
rect 3909 406 3969 420
rect 3909 374 3923 406
rect 3955 374 3969 406
rect 3909 360 3969 374
rect 3926 256 3952 360
rect 4203 333 4263 347
rect 4203 301 4217 333
rect 4249 301 4263 333
rect 4203 287 4263 301
rect 4305 333 4365 347
rect 4305 301 4319 333
rect 4351 301 4365 333
rect 4305 287 4365 301
rect 4407 333 4467 347
rect 4407 301 4421 333
rect 4453 301 4467 333
rect 4407 287 4467 301
rect 4509 333 4569 347
rect 4509 301 4523 333
rect 4555 301 4569 333
rect 4509 287 4569 301
rect 4220 256 4246 287
rect 4322 256 4348 287
rect 4424 256 4450 287
rect 4526 256 4552 287
rect 112 72 138 108
rect 214 72 240 108
rect 606 72 632 108
rect 708 72 734 108
rect 854 72 880 108
rect 1148 72 1174 108
rect 1552 72 1578 108
rect 1654 72 1680 108
rect 2046 72 2072 108
rect 2148 72 2174 108
rect 2294 72 2320 108
rect 2588 72 2614 108
rect 2690 72 2716 108
rect 3184 72 3210 108
rect 3286 72 3312 108
rect 3678 72 3704 108
rect 3780 72 3806 108
rect 3926 72 3952 108
rect 4220 72 4246 108
rect 4322 72 4348 108
rect 4424 72 4450 108
rect 4526 72 4552 108
<< polycont >>
rect 211 447 243 479
rect 603 447 635 479
rect 705 447 737 479
rect 109 374 141 406
rect 1145 447 1177 479
rect 1247 447 1279 479
rect 1651 447 1683 479
rect 2043 447 2075 479
rect 2145 447 2177 479
rect 851 374 883 406
rect 1549 374 1581 406
rect 1145 301 1177 333
rect 2585 447 2617 479
rect 2687 447 2719 479
rect 2789 447 2821 479
rect 2891 447 2923 479
rect 3283 447 3315 479
rect 3675 447 3707 479
rect 3777 447 3809 479
rect 2291 374 2323 406
rect 3181 374 3213 406
rect 2585 301 2617 333
rect 2687 301 2719 333
rect 4217 447 4249 479
rect 4319 447 4351 479
rect 4421 447 4453 479
rect 4523 447 4555 479
rect 4625 447 4657 479
rect 4727 447 4759 479
rect 4829 447 4861 479
rect 4931 447 4963 479
rect 3923 374 3955 406
rect 4217 301 4249 333
rect 4319 301 4351 333
rect 4421 301 4453 333
rect 4523 301 4555 333
<< metal1 >>
rect 0 772 5088 800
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
rect 5056 740 5088 772
rect 0 712 5088 740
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
rect 1498 646 1530 712
rect 1498 604 1530 614
rect 1744 650 1808 659
rect 1744 610 1756 650
rect 1796 610 1808 650
rect 1744 601 1808 610
rect 1936 650 2000 659
rect 1936 610 1948 650
rect 1988 610 2000 650
rect 1936 601 2000 610
rect 2094 646 2126 712
rect 2094 604 2126 614
rect 2224 650 2288 659
rect 2224 610 2236 650
rect 2276 610 2288 650
rect 2224 601 2288 610
rect 2432 646 2464 712
rect 2432 604 2464 614
rect 2534 646 2566 712
rect 2738 646 2770 712
rect 2534 604 2566 614
rect 2636 624 2668 634
rect 1196 562 1228 592
rect 2942 646 2974 712
rect 2738 604 2770 614
rect 2840 624 2872 634
rect 2636 562 2668 592
rect 2942 604 2974 614
rect 3130 646 3162 712
rect 3130 604 3162 614
rect 3376 650 3440 659
rect 3376 610 3388 650
rect 3428 610 3440 650
rect 3376 601 3440 610
rect 3568 650 3632 659
rect 3568 610 3580 650
rect 3620 610 3632 650
rect 3568 601 3632 610
rect 3726 646 3758 712
rect 3726 604 3758 614
rect 3856 650 3920 659
rect 3856 610 3868 650
rect 3908 610 3920 650
rect 3856 601 3920 610
rect 4064 646 4096 712
rect 4064 604 4096 614
rect 4166 646 4198 712
rect 4370 646 4402 712
rect 4166 604 4198 614
rect 4268 624 4300 634
rect 2840 562 2872 592
rect 4574 646 4606 712
rect 4370 604 4402 614
rect 4472 624 4504 634
rect 4268 562 4300 592
rect 4778 646 4810 712
rect 4574 604 4606 614
rect 4676 624 4708 634
rect 4472 562 4504 592
rect 4982 646 5014 712
rect 4778 604 4810 614
rect 4880 624 4912 634
rect 4676 562 4708 592
rect 4982 604 5014 614
rect 4880 562 4912 592
rect 24 561 5064 562
rect 24 521 1180 561
rect 1220 556 2620 561
rect 2660 556 4252 561
rect 4292 556 5064 561
rect 1228 524 2620 556
rect 2668 524 2840 556
rect 2872 524 4252 556
rect 4300 524 4472 556
rect 4504 524 4676 556
rect 4708 524 4880 556
rect 4912 524 5064 556
rect 1220 521 2620 524
rect 2660 521 4252 524
rect 4292 521 5064 524
rect 24 520 5064 521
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
rect 1641 483 1997 484
rect 1641 479 1948 483
rect 1641 447 1651 479
rect 1683 447 1948 479
rect 1641 443 1948 447
rect 1988 443 1997 483
rect 1641 442 1997 443
rect 2033 479 2187 484
rect 2033 447 2043 479
rect 2075 447 2145 479
rect 2177 447 2187 479
rect 2033 442 2187 447
rect 2227 483 2933 484
rect 2227 443 2236 483
rect 2276 443 2428 483
rect 2468 479 2933 483
rect 2468 447 2585 479
rect 2617 447 2687 479
rect 2719 447 2789 479
rect 2821 447 2891 479
rect 2923 447 2933 479
rect 2468 443 2933 447
rect 2227 442 2933 443
rect 3273 483 3629 484
rect 3273 479 3580 483
rect 3273 447 3283 479
rect 3315 447 3580 479
rect 3273 443 3580 447
rect 3620 443 3629 483
rect 3273 442 3629 443
rect 3665 479 3819 484
rect 3665 447 3675 479
rect 3707 447 3777 479
rect 3809 447 3819 479
rect 3665 442 3819 447
rect 3859 483 4973 484
rect 3859 443 3868 483
rect 3908 443 4060 483
rect 4100 479 4973 483
rect 4100 447 4217 479
rect 4249 447 4319 479
rect 4351 447 4421 479
rect 4453 447 4523 479
rect 4555 447 4625 479
rect 4657 447 4727 479
rect 4759 447 4829 479
rect 4861 447 4931 479
rect 4963 447 4973 479
rect 4100 443 4973 447
rect 3859 442 4973 443
rect 24 374 109 406
rect 141 374 851 406
rect 883 374 1549 406
rect 1581 374 2291 406
rect 2323 374 3181 406
rect 3213 374 3923 406
rect 3955 374 5064 406
rect 160 337 1187 338
rect 160 297 316 337
rect 356 333 1187 337
rect 356 301 1145 333
rect 1177 301 1187 333
rect 356 297 1187 301
rect 160 296 1187 297
rect 1600 337 2729 338
rect 1600 297 1756 337
rect 1796 333 2729 337
rect 1796 301 2585 333
rect 2617 301 2687 333
rect 2719 301 2729 333
rect 1796 297 2729 301
rect 1600 296 2729 297
rect 3232 337 4565 338
rect 3232 297 3388 337
rect 3428 333 4565 337
rect 3428 301 4217 333
rect 4249 301 4319 333
rect 4351 301 4421 333
rect 4453 301 4523 333
rect 4555 301 4565 333
rect 3428 297 4565 301
rect 3232 296 4565 297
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
rect 1498 154 1530 164
rect 1498 44 1530 122
rect 1600 154 1632 296
rect 2611 247 2681 248
rect 2611 207 2620 247
rect 2660 242 2681 247
rect 2668 210 2681 242
rect 2660 207 2681 210
rect 2611 206 2681 207
rect 1600 112 1632 122
rect 1760 154 1792 164
rect 1760 44 1792 122
rect 1936 158 2000 167
rect 1936 118 1948 158
rect 1988 118 2000 158
rect 1936 109 2000 118
rect 2094 154 2126 164
rect 2094 44 2126 122
rect 2416 158 2480 167
rect 2416 118 2428 158
rect 2468 118 2480 158
rect 2416 109 2480 118
rect 2534 154 2566 164
rect 2534 44 2566 122
rect 2636 154 2668 206
rect 2636 112 2668 122
rect 2738 154 2770 164
rect 2738 44 2770 122
rect 3130 154 3162 164
rect 3130 44 3162 122
rect 3232 154 3264 296
rect 4243 247 4517 248
rect 4243 207 4252 247
rect 4292 242 4517 247
rect 4300 210 4472 242
rect 4504 210 4517 242
rect 4292 207 4517 210
rect 4243 206 4517 207
rect 3232 112 3264 122
rect 3392 154 3424 164
rect 3392 44 3424 122
rect 3568 158 3632 167
rect 3568 118 3580 158
rect 3620 118 3632 158
rect 3568 109 3632 118
rect 3726 154 3758 164
rect 3726 44 3758 122
rect 4048 158 4112 167
rect 4048 118 4060 158
rect 4100 118 4112 158
rect 4048 109 4112 118
rect 4166 154 4198 164
rect 4166 44 4198 122
rect 4268 154 4300 206
rect 4268 112 4300 122
rect 4370 154 4402 164
rect 4370 44 4402 122
rect 4472 154 4504 206
rect 4472 112 4504 122
rect 4574 154 4606 164
rect 4574 44 4606 122
rect 0 16 5088 44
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
rect 5056 -16 5088 16
rect 0 -44 5088 -16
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
rect 1756 646 1796 650
rect 1756 614 1760 646
rect 1760 614 1792 646
rect 1792 614 1796 646
rect 1756 610 1796 614
rect 1948 646 1988 650
rect 1948 614 1952 646
rect 1952 614 1984 646
rect 1984 614 1988 646
rect 1948 610 1988 614
rect 2236 646 2276 650
rect 2236 614 2240 646
rect 2240 614 2272 646
rect 2272 614 2276 646
rect 2236 610 2276 614
rect 3388 646 3428 650
rect 3388 614 3392 646
rect 3392 614 3424 646
rect 3424 614 3428 646
rect 3388 610 3428 614
rect 3580 646 3620 650
rect 3580 614 3584 646
rect 3584 614 3616 646
rect 3616 614 3620 646
rect 3580 610 3620 614
rect 3868 646 3908 650
rect 3868 614 3872 646
rect 3872 614 3904 646
rect 3904 614 3908 646
rect 3868 610 3908 614
rect 1180 556 1220 561
rect 2620 556 2660 561
rect 4252 556 4292 561
rect 1180 524 1196 556
rect 1196 524 1220 556
rect 2620 524 2636 556
rect 2636 524 2660 556
rect 4252 524 4268 556
rect 4268 524 4292 556
rect 1180 521 1220 524
rect 2620 521 2660 524
rect 4252 521 4292 524
rect 508 443 548 483
rect 796 443 836 483
rect 988 443 1028 483
rect 1948 443 1988 483
rect 2236 443 2276 483
rect 2428 443 2468 483
rect 3580 443 3620 483
rect 3868 443 3908 483
rect 4060 443 4100 483
rect 316 297 356 337
rect 1756 297 1796 337
rect 3388 297 3428 337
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
rect 2620 242 2660 247
rect 2620 210 2636 242
rect 2636 210 2660 242
rect 2620 207 2660 210
rect 1948 154 1988 158
rect 1948 122 1952 154
rect 1952 122 1984 154
rect 1984 122 1988 154
rect 1948 118 1988 122
rect 2428 154 2468 158
rect 2428 122 2432 154
rect 2432 122 2464 154
rect 2464 122 2468 154
rect 2428 118 2468 122
rect 4252 242 4292 247
rect 4252 210 4268 242
rect 4268 210 4292 242
rect 4252 207 4292 210
rect 3580 154 3620 158
rect 3580 122 3584 154
rect 3584 122 3616 154
rect 3616 122 3620 154
rect 3580 118 3620 122
rect 4060 154 4100 158
rect 4060 122 4064 154
rect 4064 122 4096 154
rect 4096 122 4100 154
rect 4060 118 4100 122
<< metal2 >>
rect 316 650 356 659
rect 316 337 356 610
rect 316 288 356 297
rect 508 650 548 659
rect 508 483 548 610
rect 508 158 548 443
rect 796 650 836 659
rect 796 483 836 610
rect 1756 650 1796 659
rect 1180 561 1220 570
rect 796 434 836 443
rect 988 483 1028 492
rect 508 109 548 118
rect 988 158 1028 443
rect 1180 247 1220 521
rect 1756 337 1796 610
rect 1756 288 1796 297
rect 1948 650 1988 659
rect 1948 483 1988 610
rect 1180 198 1220 207
rect 988 109 1028 118
rect 1948 158 1988 443
rect 2236 650 2276 659
rect 2236 483 2276 610
rect 3388 650 3428 659
rect 2620 561 2660 570
rect 2236 434 2276 443
rect 2428 483 2468 492
rect 1948 109 1988 118
rect 2428 158 2468 443
rect 2620 247 2660 521
rect 3388 337 3428 610
rect 3388 288 3428 297
rect 3580 650 3620 659
rect 3580 483 3620 610
rect 2620 198 2660 207
rect 2428 109 2468 118
rect 3580 158 3620 443
rect 3868 650 3908 659
rect 3868 483 3908 610
rect 4252 561 4292 570
rect 3868 434 3908 443
rect 4060 483 4100 492
rect 3580 109 3620 118
rect 4060 158 4100 443
rect 4252 247 4292 521
rect 4252 198 4292 207
rect 4060 109 4100 118
<< labels >>
rlabel metal1 2528 374 2560 406 0 A
port 1 nsew signal input
rlabel metal1 654 442 686 484 0 EN[0]
port 2 nsew signal input
rlabel metal1 2094 442 2126 484 0 EN[1]
port 3 nsew signal input
rlabel metal1 3726 442 3758 484 0 EN[2]
port 4 nsew signal input
rlabel metal1 2528 520 2560 562 0 Z
port 5 nsew signal tristate
rlabel metal1 0 712 5088 800 0 VDD
port 6 nsew power bidirectional
rlabel metal1 0 -44 5088 44 0 VSS
port 7 nsew ground bidirectional
<< properties >>
string GENERATED Generated by gen/leaves.tcl from gen/cells/shd_tbuf.tcl, tech/template.tcl and configs/default.tcl; do not edit.
string MASKHINTS_PSD -14 352 5102 720 -14 -36 5102 36
string FIXED_BBOX 0 0 5088 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
