Model's electrode shift in the narrow range
===========================================

The model bench compared the model's electrode-parasitic shift with the transistors' at 0 and 16 pF, two of the three parasitics at which the reset terms are fitted, and in the wide range only. It now compares the full-scale shift as both electrodes go from 4 to 12 pF, between the fit points, in both ranges. Two whole-circuit runs of five conversions each (wide at 0 and 0.9 of d0, then narrow at 0 and 0.45, benches/model/shift.sp) replace the two three-conversion runs at 0 and 16 pF.

The wide range agrees within 0.05 mV at every corner. The narrow range did not:

======  ==========================  ==========================  ===========
Corner  Narrow shift, model         Narrow shift, transistors   Difference
======  ==========================  ==========================  ===========
tt      -0.245 mV                   -0.038 mV                   0.207 mV
slow    -0.838 mV                   +0.631 mV                   1.469 mV
fast    -0.144 mV                   -0.106 mV                   0.038 mV
======  ==========================  ==========================  ===========

At tt the model's narrow shift was made of OTA 1's settling (-0.094 mV), finite gain (-0.083 mV), the reset residues (-0.050 mV) and M3's charge (-0.017 mV). The settling term was three times the wide range's, where only the step doubles, because the model put unit B's top plate on the summing island in the narrow range alone, while it sits there in both ranges. With both units on the island in either range the narrow difference at tt falls to 0.175 mV.

With that change the narrow difference is 0.175 mV at tt and 1.295 mV at slow (model -0.664 mV), so the row still misses at slow.

At slow the transistors' narrow shift has the other sign and is about as large as the model's. V_S2 reaches about 0.82 V at 45% of d0 there, at the lower end of OTA 1's 0.8 to 2.6 V swing, but OTA 1's fitted input error is flat there (-752 uV at 0.8 V against -747 uV at 1.0 V), so finite gain does not explain it. Two causes remain open: the reset and settling terms, which the model takes from the wide range and which are not fitted at the narrow range's larger steps (slewing is not modelled), and the deck's order, in which the narrow x = 0 conversion follows the wide one at 0.9. The next steps are a shift run with a narrow conversion at x = 0 ahead of the read one, and reset fits in the narrow range (reset.sp with unit B switching, three more integrator runs a corner). Neither has been run.
