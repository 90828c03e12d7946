Layout of the bias reference, first cut
=======================================

The faults below were met while drawing the bias cell, each with `signoff run signoff/bias.toml --only drc,lvs`.

- The first resistor column tied both of its dummy segments to vss at both heads, so that each dummy had every terminal on vss. Magic's extraction finished, but ext2spice then ran for 21 minutes of CPU without writing the netlist, and the run was stopped. The same layout without the two dummies extracted in about a second. The dummies are now tied to vdda at their top heads, as the Rf band's dummies already were, and the extraction takes about a second.
- The resistor PCells were first placed at their own 0.18 um poly space. The last segment of a bent rppd PCell starts 20 nm below the others, so its salicide block reached over the next PCell's head contact (Sal.e, Rppd.a, Rppd.c and Rppd.e). At 0.26 um it still came within 0.2 um of the next head's poly (Sal.d). The PCells are now 0.4 um apart, where the salicide blocks just meet, and one pSD and one EXTBlock cover each resistor group to close the gaps between PCells (pSD.b, EXTB.b and EXTB.c). The dummies are 2 um longer than the segments beside them, so their far heads clear the salicide block of the bends.
- LVS found vpf in two pieces, because its Metal2 line between the two PMOS rows had a gap between Mo1's tap and the Cf island. The line is drawn in one piece now.
