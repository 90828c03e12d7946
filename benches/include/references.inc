* REFERENCE RESISTORS
* 1e12 Ohm from each net to ground and to vg; see the noise bench
Rgndvg vg 0 1e12
Rgnd1 e1 0 1e12
Rvg1 e1 vg 1e12
Rgnd2 e2 0 1e12
Rvg2 e2 vg 1e12
Rgnd3 ecom 0 1e12
Rvg3 ecom vg 1e12
Rgnd4 vor 0 1e12
Rvg4 vor vg 1e12
Rgnd5 voc 0 1e12
Rvg5 voc vg 1e12
Rgnd6 vd 0 1e12
Rvg6 vd vg 1e12
Rgnd7 xdut.ibn1 0 1e12
Rvg7 xdut.ibn1 vg 1e12
Rgnd8 xdut.ibn2 0 1e12
Rvg8 xdut.ibn2 vg 1e12
Rgnd9 xdut.pd 0 1e12
Rvg9 xdut.pd vg 1e12
Rgnd10 xdut.pdb 0 1e12
Rvg10 xdut.pdb vg 1e12
Rgnd11 xdut.xint.sum 0 1e12
Rvg11 xdut.xint.sum vg 1e12
Rgnd12 xdut.xint.xcb_bota 0 1e12
Rvg12 xdut.xint.xcb_bota vg 1e12
Rgnd13 xdut.xint.xcb_botb 0 1e12
Rvg13 xdut.xint.xcb_botb vg 1e12
Rgnd14 xdut.xint.xota_cz 0 1e12
Rvg14 xdut.xint.xota_cz vg 1e12
Rgnd15 xdut.xint.xota_d1 0 1e12
Rvg15 xdut.xint.xota_d1 vg 1e12
Rgnd16 xdut.xint.xota_o1 0 1e12
Rvg16 xdut.xint.xota_o1 vg 1e12
Rgnd17 xdut.xint.xota_tail 0 1e12
Rvg17 xdut.xint.xota_tail vg 1e12
Rgnd18 xdut.xint.xota_pdb 0 1e12
Rvg18 xdut.xint.xota_pdb vg 1e12
Rgnd19 xdut.xint.xcb.bota 0 1e12
Rvg19 xdut.xint.xcb.bota vg 1e12
Rgnd20 xdut.xint.xcb.botb 0 1e12
Rvg20 xdut.xint.xcb.botb vg 1e12
Rgnd21 xdut.xint.xota.cz 0 1e12
Rvg21 xdut.xint.xota.cz vg 1e12
Rgnd22 xdut.xint.xota.d1 0 1e12
Rvg22 xdut.xint.xota.d1 vg 1e12
Rgnd23 xdut.xint.xota.o1 0 1e12
Rvg23 xdut.xint.xota.o1 vg 1e12
Rgnd24 xdut.xint.xota.tail 0 1e12
Rvg24 xdut.xint.xota.tail vg 1e12
Rgnd25 xdut.xint.xota.pdb 0 1e12
Rvg25 xdut.xint.xota.pdb vg 1e12
Rgnd26 xdut.xdiff.sumd 0 1e12
Rvg26 xdut.xdiff.sumd vg 1e12
Rgnd27 xdut.xdiff.cvb 0 1e12
Rvg27 xdut.xdiff.cvb vg 1e12
Rgnd28 xdut.xdiff.ctb 0 1e12
Rvg28 xdut.xdiff.ctb vg 1e12
Rgnd29 xdut.xdiff.xota.cz 0 1e12
Rvg29 xdut.xdiff.xota.cz vg 1e12
Rgnd30 xdut.xdiff.xota.d1 0 1e12
Rvg30 xdut.xdiff.xota.d1 vg 1e12
Rgnd31 xdut.xdiff.xota.o1 0 1e12
Rvg31 xdut.xdiff.xota.o1 vg 1e12
Rgnd32 xdut.xdiff.xota.tail 0 1e12
Rvg32 xdut.xdiff.xota.tail vg 1e12
Rgnd33 xdut.xdiff.xota.pdb 0 1e12
Rvg33 xdut.xdiff.xota.pdb vg 1e12
Rgnd34 xdut.xbias.vn 0 1e12
Rvg34 xdut.xbias.vn vg 1e12
Rgnd35 xdut.xbias.vp 0 1e12
Rvg35 xdut.xbias.vp vg 1e12
Rgnd36 xdut.xbias.nr 0 1e12
Rvg36 xdut.xbias.nr vg 1e12
Rgnd37 xdut.xbias.x 0 1e12
Rvg37 xdut.xbias.x vg 1e12
Rgnd38 xdut.xbias.y 0 1e12
Rvg38 xdut.xbias.y vg 1e12
Rgnd39 xdut.xbias.sd 0 1e12
Rvg39 xdut.xbias.sd vg 1e12
Rgnd40 xdut.xbias.pdb 0 1e12
Rvg40 xdut.xbias.pdb vg 1e12
Rgnd41 xdut.xbias.vq 0 1e12
Rvg41 xdut.xbias.vq vg 1e12
Rgnd42 xdut.xbias.nq 0 1e12
Rvg42 xdut.xbias.nq vg 1e12
Rgnd43 xdut.xbias.vpf 0 1e12
Rvg43 xdut.xbias.vpf vg 1e12
Rgnd44 xdut.xdiff.xota_cz 0 1e12
Rvg44 xdut.xdiff.xota_cz vg 1e12
Rgnd45 xdut.xdiff.xota_d1 0 1e12
Rvg45 xdut.xdiff.xota_d1 vg 1e12
Rgnd46 xdut.xdiff.xota_o1 0 1e12
Rvg46 xdut.xdiff.xota_o1 vg 1e12
Rgnd47 xdut.xdiff.xota_tail 0 1e12
Rvg47 xdut.xdiff.xota_tail vg 1e12
Rgnd48 xdut.xdiff.xota_pdb 0 1e12
Rvg48 xdut.xdiff.xota_pdb vg 1e12
