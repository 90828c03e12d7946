OTA gain at ff, 125 C, 3.0 V with the beta multiplier
=====================================================

With the beta multiplier in place, the OTA gain bench was changed to take its currents from the bias block instead of ideal 5 uA and 3 uA sources. At ff, res and cap bcs, 125 C, 3.0 V it then gave 79.0 dB at 2.6 V out, against the 80 dB row of signoff/crossings.toml.

Cause
-----

ibn1 is 7.1 uA at that crossing, where the Vgs/R core gave about 5 uA. The sink mirrors it, so the output driver carries about 40% more current, and its saturation voltage grows into the 0.4 V left between 2.6 V out and the 3.0 V supply. The gain dropped from 90 dB at 1.6 V out to 86.4 dB at 2.4 V and 79.0 dB at 2.6 V.

Fix
---

The driver was widened at the same finger and length. The sink still sets its current.

=========================  ====================
Driver fingers of 14 um    Lowest gain (dB)
=========================  ====================
22 (before)                79.0
24                         79.8
26                         80.5
28 (now, 392/1 um)         81.1
=========================  ====================

In layout/ota.py the driver grows to the left, under the stage 1 risers on Metal3, so its right edge, the well and the cell outline stay where they were. signoff/integrator.toml passes DRC and LVS (41 devices, 18 ports), and core_nonlinearity is 0.0023, 0.0101 and 0.0007 %FS at tt, slow and fast. The extraction's wiring is 694 fF. The phase margin stays at 94.0 deg or more at the three corners and both crossings.
