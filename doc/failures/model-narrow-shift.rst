Model's electrode shift in the narrow range
===========================================

The model bench compared the model's electrode-parasitic shift with the transistors' at 0 and 16 pF, two of the three parasitics at which the reset terms are fitted, and in the wide range only. It now compares the full-scale shift as both electrodes go from 4 to 12 pF, between the fit points, in both ranges, on the whole circuit (benches/model/shift.sp).

The first version of that deck ran five conversions: wide at 0 and 0.9 of d0, then narrow at 0 and 0.45. The wide range agreed within 0.05 mV at every corner. The narrow range did not:

======  ==========================  ==========================  ===========
Corner  Narrow shift, model         Narrow shift, transistors   Difference
======  ==========================  ==========================  ===========
tt      -0.245 mV                   -0.038 mV                   0.207 mV
slow    -0.838 mV                   +0.631 mV                   1.469 mV
fast    -0.144 mV                   -0.106 mV                   0.038 mV
======  ==========================  ==========================  ===========

At tt the model's narrow shift was made of OTA 1's settling (-0.094 mV), finite gain (-0.083 mV), the reset residues (-0.050 mV) and M3's charge (-0.017 mV). The settling term was three times the wide range's, where only the step doubles, because the model put unit B's top plate on the summing island in the narrow range alone, while it sits there in both ranges. With both units on the island in either range the narrow difference was 0.175 mV at tt and 1.295 mV at slow, so the row still missed at slow. On the lower-noise OTA it was 1.59 mV at slow (model -0.700 mV, transistors +0.890 mV).

Cause
-----

The deck's narrow x = 0 conversion came right after the wide one at 0.9, and that conversion reads low. These runs, all at slow with the five- or six-conversion deck on sign-off's netlist of the model bench, separate the causes:

- The reset deck (benches/model/reset.sp) with unit B switching and x stepping to 0.45 gave a narrow V_S1 - V_S2 shift of -0.40 mV from 4 to 12 pF, against -0.48 mV from the model's wide-range fits, so the reset and settling terms carry over to the narrow range.
- With x going 0, 0, 0.9, 0, 0 in the wide range alone and 12 pF on each electrode, the x = 0 conversion after 0.9 read 2.16 mV low, and the next one was back within 0.01 mV.
- With the range rising and x held at 0, the first narrow conversion read 0.15 mV from the next.

Every node of the run with all nodes saved is back to its level within 0.02 mV by the C2 phase, but V_S1 is 1.45 mV low. After the full-scale conversion, vs starts the C1 reset from V_S2's held 1.23 V instead of 1.59 V, and the summing island is still 0.32 mV above its usual level when M3 opens. That charge reaches C1 with the island's other capacitance, which grows with the electrode parasitic, so the error is 0.87 mV with 4 pF and 2.31 mV with 12 pF. The model takes the residue of a conversion that follows one at x = 0 and leaves this memory out.

Fix
---

The deck now runs six conversions: wide at 0 and 0.9, then narrow at 0, 0 and 0.45. Each range's full scale comes from a pair that follows a conversion at x = 0. The narrow x = 0 conversion right after the wide 0.9 one, less the next one, is printed as the step memory at 4 and at 12 pF. The shift check is now a bench of its own, model_shift. model_electrode_shift is then 0.048, 0.143 and 0.016 mV at tt, slow and fast (`signoff sim signoff/dogbone.toml model --corner tt,slow,fast`, after 0b546cb).

The step memory itself is a circuit error and is not fixed. It is 0.21, 2.31 and 0.02 mV at tt, slow and fast with 12 pF. A longer C1 reset, or a faster settling of OTA 1's reset loop from a large step at slow, would reduce it. Neither has been tried.
