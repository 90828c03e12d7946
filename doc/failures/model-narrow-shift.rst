Model's electrode shift in the narrow range
===========================================

The model bench compared the model's electrode-parasitic shift with the transistors' at 0 and 16 pF, two of the three parasitics at which the reset terms are fitted, and in the wide range only. It now compares the full-scale shift as both electrodes go from 4 to 12 pF, between the fit points, in both ranges. Two whole-circuit runs of five conversions each (wide at 0 and 0.9 of d0, then narrow at 0 and 0.45, benches/model/shift.sp) replace the two three-conversion runs at 0 and 16 pF.

At tt the wide range agrees and the narrow range does not:

======  =====================  ===========  ===========  ==========
Range   Shift, 4 to 12 pF      Model        Transistors  Difference
======  =====================  ===========  ===========  ==========
wide    full scale, 0 to 90%   -0.170 mV    -0.156 mV    0.015 mV
narrow  full scale, 0 to 45%   -0.245 mV    -0.038 mV    0.207 mV
======  =====================  ===========  ===========  ==========

The row's 0.2 mV is missed by the narrow range. The model's narrow shift is made of OTA 1's settling (-0.094 mV), finite gain (-0.083 mV), the reset residues (-0.050 mV) and M3's charge (-0.017 mV). Every one of these is fitted in the wide range and applied to the narrow range's twice larger step with unit B's charge added, so the settling term, a single pole fitted to the wide range's 0.37 V step at x = 0, doubles with the step where the transistors show no such growth.

Fix, not yet made: fit the reset terms in the narrow range as well (reset.sp with unit B switching), at the cost of three more integrator runs a corner, or fit the settling to the V_S1 sample itself rather than to the early part of the V_S2 step.
