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

At slow the transistors' narrow shift has the other sign and is four times the model's size. There V_S2 reaches about 0.82 V at 45% of d0, at the lower end of OTA 1's 0.8 to 2.6 V swing, and the reset terms that the model takes from the wide range are not fitted there. Fitting the reset terms in the narrow range as well (reset.sp with unit B switching, three more integrator runs a corner) is the next step, and is not yet made.
