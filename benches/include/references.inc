* REFERENCE RESISTORS
* 1e15 Ohm from each net to ground and to vg; see the noise bench
Rgndvg vg 0 1e15
Rgnd1 e1 0 1e15
Rvg1 e1 vg 1e15
Rgnd2 e2 0 1e15
Rvg2 e2 vg 1e15
Rgnd3 ecom 0 1e15
Rvg3 ecom vg 1e15
Rgnd4 vor 0 1e15
Rvg4 vor vg 1e15
Rgnd5 voc 0 1e15
Rvg5 voc vg 1e15
Rgnd6 vd 0 1e15
Rvg6 vd vg 1e15
Rgnd7 xdut.ibn1 0 1e15
Rvg7 xdut.ibn1 vg 1e15
Rgnd8 xdut.ibn2 0 1e15
Rvg8 xdut.ibn2 vg 1e15
Rgnd9 xdut.pd 0 1e15
Rvg9 xdut.pd vg 1e15
Rgnd10 xdut.pdb 0 1e15
Rvg10 xdut.pdb vg 1e15
Rgnd11 xdut.xint.sum 0 1e15
Rvg11 xdut.xint.sum vg 1e15
Rgnd12 xdut.xint.xcb_bota 0 1e15
Rvg12 xdut.xint.xcb_bota vg 1e15
Rgnd13 xdut.xint.xcb_botb 0 1e15
Rvg13 xdut.xint.xcb_botb vg 1e15
Rgnd14 xdut.xint.xota_cz 0 1e15
Rvg14 xdut.xint.xota_cz vg 1e15
Rgnd15 xdut.xint.xota_d1 0 1e15
Rvg15 xdut.xint.xota_d1 vg 1e15
Rgnd16 xdut.xint.xota_o1 0 1e15
Rvg16 xdut.xint.xota_o1 vg 1e15
Rgnd17 xdut.xint.xota_tail 0 1e15
Rvg17 xdut.xint.xota_tail vg 1e15
Rgnd18 xdut.xint.xota_pdb 0 1e15
Rvg18 xdut.xint.xota_pdb vg 1e15
Rgnd19 xdut.xint.xcb.bota 0 1e15
Rvg19 xdut.xint.xcb.bota vg 1e15
Rgnd20 xdut.xint.xcb.botb 0 1e15
Rvg20 xdut.xint.xcb.botb vg 1e15
Rgnd21 xdut.xint.xota.cz 0 1e15
Rvg21 xdut.xint.xota.cz vg 1e15
Rgnd22 xdut.xint.xota.d1 0 1e15
Rvg22 xdut.xint.xota.d1 vg 1e15
Rgnd23 xdut.xint.xota.o1 0 1e15
Rvg23 xdut.xint.xota.o1 vg 1e15
Rgnd24 xdut.xint.xota.tail 0 1e15
Rvg24 xdut.xint.xota.tail vg 1e15
Rgnd25 xdut.xint.xota.pdb 0 1e15
Rvg25 xdut.xint.xota.pdb vg 1e15
Rgnd26 xdut.xdiff.sumd 0 1e15
Rvg26 xdut.xdiff.sumd vg 1e15
Rgnd27 xdut.xdiff.cvb 0 1e15
Rvg27 xdut.xdiff.cvb vg 1e15
Rgnd28 xdut.xdiff.ctb 0 1e15
Rvg28 xdut.xdiff.ctb vg 1e15
Rgnd29 xdut.xdiff.xota.cz 0 1e15
Rvg29 xdut.xdiff.xota.cz vg 1e15
Rgnd30 xdut.xdiff.xota.d1 0 1e15
Rvg30 xdut.xdiff.xota.d1 vg 1e15
Rgnd31 xdut.xdiff.xota.o1 0 1e15
Rvg31 xdut.xdiff.xota.o1 vg 1e15
Rgnd32 xdut.xdiff.xota.tail 0 1e15
Rvg32 xdut.xdiff.xota.tail vg 1e15
Rgnd33 xdut.xdiff.xota.pdb 0 1e15
Rvg33 xdut.xdiff.xota.pdb vg 1e15
Rgnd34 xdut.xbias.vn 0 1e15
Rvg34 xdut.xbias.vn vg 1e15
Rgnd35 xdut.xbias.vp 0 1e15
Rvg35 xdut.xbias.vp vg 1e15
Rgnd36 xdut.xbias.nr 0 1e15
Rvg36 xdut.xbias.nr vg 1e15
Rgnd37 xdut.xbias.x 0 1e15
Rvg37 xdut.xbias.x vg 1e15
Rgnd38 xdut.xbias.y 0 1e15
Rvg38 xdut.xbias.y vg 1e15
Rgnd39 xdut.xbias.sd 0 1e15
Rvg39 xdut.xbias.sd vg 1e15
Rgnd40 xdut.xbias.pdb 0 1e15
Rvg40 xdut.xbias.pdb vg 1e15
Rgnd41 xdut.xbias.vq 0 1e15
Rvg41 xdut.xbias.vq vg 1e15
Rgnd42 xdut.xbias.nq 0 1e15
Rvg42 xdut.xbias.nq vg 1e15
Rgnd43 xdut.xbias.vpf 0 1e15
Rvg43 xdut.xbias.vpf vg 1e15
