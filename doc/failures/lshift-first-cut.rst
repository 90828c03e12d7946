Level shifter layout, first cut
===============================

The first drawing of lshift and lshift_pd matched its schematic in LVS but failed the kit's DRC on two rules in both cells.

- pSD.b: the pSD that the pmosHV PCell draws around Mp1 ends 0.26 um from the one around Mp2, under the 0.31 um spacing. One pSD rectangle now covers both PMOS, so the gap is gone.
- M1.d: a via landing standing alone on a gate contact or on Mk's 0.3 um drain strip is 0.29 um square, or 0.084 um2, under the 0.09 um2 minimum. Those pads are now 0.31 um square.

The vddl and vdda wells are tied with plain n+ Activ ties instead of the ntap1 PCell. The nBuLay that ntap1 draws must stay 2.2 um from a well on another net (NBL.d), which would have made the cell taller.

A row of lshift, lshift, lshift_pd and lshift abutted with no gaps passes the kit's main, back-end and extra decks. The same row with the cells overlapped by 0.25 um fails TGO.b and pSD.b, which shows that the row check does find faults at the cell edges.
