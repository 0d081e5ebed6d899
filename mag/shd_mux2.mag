magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -48 350 1008 834
<< nmos >>
rect 117 96 143 180
rect 219 96 245 256
rect 368 96 394 256
rect 470 96 496 256
rect 674 96 700 256
rect 776 96 802 244
<< pmos >>
rect 117 520 143 660
rect 219 440 245 660
rect 368 440 394 660
rect 470 440 496 660
rect 674 440 700 660
rect 776 440 802 660
<< ndiff >>
rect 165 180 219 256
rect 22 142 117 180
rect 22 110 36 142
rect 68 110 117 142
rect 22 96 117 110
rect 143 142 219 180
rect 143 110 165 142
rect 197 110 219 142
rect 143 96 219 110
rect 245 96 368 256
rect 394 210 470 256
rect 394 178 416 210
rect 448 178 470 210
rect 394 142 470 178
rect 394 110 416 142
rect 448 110 470 142
rect 394 96 470 110
rect 496 96 674 256
rect 700 244 754 256
rect 700 142 776 244
rect 700 110 722 142
rect 754 110 776 142
rect 700 96 776 110
rect 802 210 897 244
rect 802 178 851 210
rect 883 178 897 210
rect 802 142 897 178
rect 802 110 851 142
rect 883 110 897 142
rect 802 96 897 110
<< pdiff >>
rect 22 646 117 660
rect 22 614 36 646
rect 68 614 117 646
rect 22 578 117 614
rect 22 546 36 578
rect 68 546 117 578
rect 22 520 117 546
rect 143 646 219 660
rect 143 614 165 646
rect 197 614 219 646
rect 143 578 219 614
rect 143 546 165 578
rect 197 546 219 578
rect 143 520 219 546
rect 165 440 219 520
rect 245 440 368 660
rect 394 646 470 660
rect 394 614 416 646
rect 448 614 470 646
rect 394 578 470 614
rect 394 546 416 578
rect 448 546 470 578
rect 394 440 470 546
rect 496 440 674 660
rect 700 646 776 660
rect 700 614 722 646
rect 754 614 776 646
rect 700 578 776 614
rect 700 546 722 578
rect 754 546 776 578
rect 700 440 776 546
rect 802 646 897 660
rect 802 614 851 646
rect 883 614 897 646
rect 802 578 897 614
rect 802 546 851 578
rect 883 546 897 578
rect 802 510 897 546
rect 802 478 851 510
rect 883 478 897 510
rect 802 440 897 478
<< ndiffc >>
rect 36 110 68 142
rect 165 110 197 142
rect 416 178 448 210
rect 416 110 448 142
rect 722 110 754 142
rect 851 178 883 210
rect 851 110 883 142
<< pdiffc >>
rect 36 614 68 646
rect 36 546 68 578
rect 165 614 197 646
rect 165 546 197 578
rect 416 614 448 646
rect 416 546 448 578
rect 722 614 754 646
rect 722 546 754 578
rect 851 614 883 646
rect 851 546 883 578
rect 851 478 883 510
<< psubdiff >>
rect 0 16 960 30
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
rect 928 -16 960 16
rect 0 -30 960 -16
<< nsubdiff >>
rect 0 772 960 786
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
rect 928 740 960 772
rect 0 726 960 740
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
<< poly >>
rect 117 660 143 696
rect 219 660 245 696
rect 368 660 394 696
rect 470 660 496 696
rect 674 660 700 696
rect 776 660 802 696
rect 117 426 143 520
rect 219 426 245 440
rect 100 412 160 426
rect 100 380 114 412
rect 146 380 160 412
rect 100 366 160 380
rect 202 412 262 426
rect 202 380 216 412
rect 248 380 262 412
rect 202 366 262 380
rect 117 180 143 366
rect 368 330 394 440
rect 470 330 496 440
rect 674 426 700 440
rect 657 412 717 426
rect 657 380 671 412
rect 703 380 717 412
rect 657 366 717 380
rect 776 330 802 440
rect 202 316 262 330
rect 202 284 216 316
rect 248 284 262 316
rect 202 270 262 284
rect 351 316 411 330
rect 351 284 365 316
rect 397 284 411 316
rect 351 270 411 284
rect 453 316 513 330
rect 453 284 467 316
rect 499 284 513 316
rect 453 270 513 284
rect 657 316 717 330
rect 657 284 671 316
rect 703 284 717 316
rect 657 270 717 284
rect 759 316 819 330
rect 759 284 773 316
rect 805 284 819 316
rect 759 270 819 284
rect 219 256 245 270
rect 368 256 394 270
rect 470 256 496 270
rect 674 256 700 270
rect 776 244 802 270
rect 117 60 143 96
rect 219 60 245 96
rect 368 60 394 96
rect 470 60 496 96
rect 674 60 700 96
rect 776 60 802 96
<< polycont >>
rect 114 380 146 412
rect 216 380 248 412
rect 671 380 703 412
rect 216 284 248 316
rect 365 284 397 316
rect 467 284 499 316
rect 671 284 703 316
rect 773 284 805 316
<< metal1 >>
rect 0 772 960 800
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
rect 928 740 960 772
rect 0 712 960 740
rect 36 646 68 656
rect 36 578 68 614
rect 36 500 68 546
rect 165 646 197 712
rect 165 578 197 614
rect 400 650 464 659
rect 400 610 412 650
rect 452 610 464 650
rect 400 601 464 610
rect 722 646 754 712
rect 165 536 197 546
rect 416 578 448 601
rect 416 536 448 546
rect 722 578 754 614
rect 722 536 754 546
rect 851 646 883 656
rect 851 578 883 614
rect 851 510 883 546
rect 36 468 703 500
rect 36 243 68 468
rect 671 412 703 468
rect 104 380 114 412
rect 146 380 216 412
rect 248 380 625 412
rect 661 380 671 412
rect 703 380 713 412
rect 593 321 625 380
rect 206 316 258 321
rect 206 284 216 316
rect 248 284 258 316
rect 206 279 258 284
rect 307 320 407 321
rect 307 280 316 320
rect 356 316 407 320
rect 356 284 365 316
rect 397 284 407 316
rect 356 280 407 284
rect 307 279 407 280
rect 457 320 557 321
rect 457 316 508 320
rect 457 284 467 316
rect 499 284 508 316
rect 457 280 508 284
rect 548 280 557 320
rect 457 279 557 280
rect 593 316 713 321
rect 593 284 671 316
rect 703 284 713 316
rect 593 279 713 284
rect 763 316 815 321
rect 763 284 773 316
rect 805 284 815 316
rect 763 279 815 284
rect 216 243 248 279
rect 773 243 805 279
rect 36 211 248 243
rect 416 211 805 243
rect 36 142 68 211
rect 416 210 448 211
rect 416 155 448 178
rect 851 210 883 478
rect 36 100 68 110
rect 165 142 197 152
rect 165 44 197 110
rect 400 146 464 155
rect 400 106 412 146
rect 452 106 464 146
rect 400 97 464 106
rect 722 142 754 152
rect 722 44 754 110
rect 851 142 883 178
rect 851 100 883 110
rect 0 16 960 44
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
rect 928 -16 960 16
rect 0 -44 960 -16
<< via1 >>
rect 412 646 452 650
rect 412 614 416 646
rect 416 614 448 646
rect 448 614 452 646
rect 412 610 452 614
rect 316 280 356 320
rect 508 280 548 320
rect 412 142 452 146
rect 412 110 416 142
rect 416 110 448 142
rect 448 110 452 142
rect 412 106 452 110
<< metal2 >>
rect 316 320 356 756
rect 316 0 356 280
rect 412 650 452 659
rect 412 146 452 610
rect 412 97 452 106
rect 508 320 548 756
rect 508 0 548 280
<< labels >>
rlabel metal2 316 0 356 756 0 A0
port 1 nsew signal input
rlabel metal2 508 0 548 756 0 A1
port 2 nsew signal input
rlabel metal1 114 380 146 412 0 S
port 3 nsew signal input
rlabel metal1 851 211 883 500 0 X
port 4 nsew signal output
rlabel metal1 0 712 960 800 0 VDD
port 5 nsew power bidirectional
rlabel metal1 0 -44 960 44 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string GENERATED Generated by gen/leaves.tcl from gen/cells/shd_mux2.tcl and tech/template.tcl; do not edit.
string MASKHINTS_PSD -14 352 974 720 -14 -36 974 36
string FIXED_BBOX 0 0 960 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
