Layout of the integrator core, first cut
========================================

The faults below were met while drawing the OTA, the switch network, the C_B array and the core, each with the cell's own DRC and LVS run.

- The OTA's 10 pF Cc is above the cmim PCell's 8 pF limit. It is now two 5 pF halves in parallel, within 0.03% of the old value by the kit's area and perimeter terms.
- The nmosHV PCell takes the total width, not the finger width. Passing 8 um for the sink drew 0.22 um fingers off the grid and 42 devices in LVS.
- A via stack from Metal1 to Metal3 leaves a Metal2 landing of 0.084 um2, under the 0.144 um2 minimum (M2.d), and likewise on Metal4. The cells and the core grow the middle landings of free-standing stacks to 0.4 um.
- TopMetal1 needs 0.42 um of enclosure around TopVia1, not the 0.1 um that Metal5 needs.
- The first switch network had 0.45 fF from e1 to rst against 0.19 fF from e2, because the control fan-in sat beside e1 only. Shield strips on vss outside each electrode and control lines run past both sides now give the sel lines mirrored coupling. This note once said that the two paths agree within 6 aF, which the assembled core does not bear out. Its extraction (`signoff extract signoff/integrator.toml integrator`) gives the table below. The sel lines agree within 3 aF, but rst couples 0.144 fF more to e1 than to e2. As M3 opens at the start of an integrate phase, that difference moves about 0.48 fC more onto the summing node in C1 than in C2, which is about 0.18 mV at V_D at x = 0 against the 15 mV offset row.

  ========  ========  ========
  Net       e1 (fF)   e2 (fF)
  ========  ========  ========
  rst       0.364     0.220
  rstb      0.219     0.213
  sel1      0.498     0.101
  sel1b     0.495     0.101
  sel2      0.101     0.496
  sel2b     0.102     0.496
  vg        0.095     0.184
  vs        2.317     2.490
  ========  ========  ========
- The first C_B array joined its top plates with one TopMetal1 sheet, which coupled 4.3 fF to each bottom plate. Three mirrored bars bring it to 2.9 fF, still equal for both units.
- In the core, a via centred on the switch network's 1.595 um tall electrode pads fell off the 5 nm grid (V3.a). Its centre is now rounded to 10 nm.

OTA gain at ff, 125 C, 3.0 V
----------------------------

The crossing sweep (make crossings_sweep) found the OTA's gain at 75.6 dB at 2.6 V out at ff, 125 C, 3.0 V, against the 80 dB it is sized for from 0.8 to 2.6 V. At 125 C the output driver's saturation voltage grows and it ran out of headroom. The driver was doubled to 308/1 um (22 fingers of 14 um), with the sink still setting its current. The gain there is now 82.3 dB and the phase margin rose from 82.6 to 87.7 degrees (schematic). The OTA cell grew from 83.2 to 90.2 um in height, and the noise bench's estimate at fast rose from 440.5 to 452.8 uV.
