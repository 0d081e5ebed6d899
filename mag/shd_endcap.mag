magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect -24 175 120 417
<< psubdiff >>
rect 0 8 96 15
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 96 8
rect 0 -15 96 -8
<< nsubdiff >>
rect 0 386 96 393
rect 0 370 16 386
rect 32 370 64 386
rect 80 370 96 386
rect 0 363 96 370
<< psubdiffcont >>
rect 16 -8 32 8
rect 64 -8 80 8
<< nsubdiffcont >>
rect 16 370 32 386
rect 64 370 80 386
<< metal1 >>
rect 0 386 96 400
rect 0 370 16 386
rect 32 370 64 386
rect 80 370 96 386
rect 0 356 96 370
rect 0 8 96 22
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 96 8
rect 0 -22 96 -8
<< labels >>
rlabel metal1 0 356 96 400 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -22 96 22 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string MASKHINTS_PSD -7 176 103 360 -7 -18 103 18
string FIXED_BBOX 0 0 96 378
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
