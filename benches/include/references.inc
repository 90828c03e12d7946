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
Rgnd11 xdut.xint_sum 0 1e12
Rvg11 xdut.xint_sum vg 1e12
Rgnd12 xdut.xint_xcb_bota 0 1e12
Rvg12 xdut.xint_xcb_bota vg 1e12
Rgnd13 xdut.xint_xcb_botb 0 1e12
Rvg13 xdut.xint_xcb_botb vg 1e12
Rgnd14 xdut.xint_xota_cz 0 1e12
Rvg14 xdut.xint_xota_cz vg 1e12
Rgnd15 xdut.xint_xota_d1 0 1e12
Rvg15 xdut.xint_xota_d1 vg 1e12
Rgnd16 xdut.xint_xota_o1 0 1e12
Rvg16 xdut.xint_xota_o1 vg 1e12
Rgnd17 xdut.xint_xota_tail 0 1e12
Rvg17 xdut.xint_xota_tail vg 1e12
Rgnd18 xdut.xint_xota_pdb 0 1e12
Rvg18 xdut.xint_xota_pdb vg 1e12
Rgnd19 xdut.xdiff_sumd 0 1e12
Rvg19 xdut.xdiff_sumd vg 1e12
Rgnd20 xdut.xdiff_cvb 0 1e12
Rvg20 xdut.xdiff_cvb vg 1e12
Rgnd21 xdut.xdiff_ctb 0 1e12
Rvg21 xdut.xdiff_ctb vg 1e12
Rgnd22 xdut.xdiff_xota_cz 0 1e12
Rvg22 xdut.xdiff_xota_cz vg 1e12
Rgnd23 xdut.xdiff_xota_d1 0 1e12
Rvg23 xdut.xdiff_xota_d1 vg 1e12
Rgnd24 xdut.xdiff_xota_o1 0 1e12
Rvg24 xdut.xdiff_xota_o1 vg 1e12
Rgnd25 xdut.xdiff_xota_tail 0 1e12
Rvg25 xdut.xdiff_xota_tail vg 1e12
Rgnd26 xdut.xdiff_xota_pdb 0 1e12
Rvg26 xdut.xdiff_xota_pdb vg 1e12
Rgnd27 xdut.xbias_vn 0 1e12
Rvg27 xdut.xbias_vn vg 1e12
Rgnd28 xdut.xbias_vp 0 1e12
Rvg28 xdut.xbias_vp vg 1e12
Rgnd29 xdut.xbias_nr 0 1e12
Rvg29 xdut.xbias_nr vg 1e12
Rgnd30 xdut.xbias_x 0 1e12
Rvg30 xdut.xbias_x vg 1e12
Rgnd31 xdut.xbias_y 0 1e12
Rvg31 xdut.xbias_y vg 1e12
Rgnd32 xdut.xbias_sd 0 1e12
Rvg32 xdut.xbias_sd vg 1e12
Rgnd33 xdut.xbias_pdb 0 1e12
Rvg33 xdut.xbias_pdb vg 1e12
Rgnd34 xdut.xbias_vq 0 1e12
Rvg34 xdut.xbias_vq vg 1e12
Rgnd35 xdut.xbias_nq 0 1e12
Rvg35 xdut.xbias_nq vg 1e12
Rgnd36 xdut.xbias_vpf 0 1e12
Rvg36 xdut.xbias_vpf vg 1e12
