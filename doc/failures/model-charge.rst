Model full scale from an integrated current
===========================================

The first model bench measured the charge of each C_B unit by holding the top plates at V_G with an ideal source and integrating its current with a transient measure. The model then gave 0.9995 V of full scale at tt against 1.0039 V from the transistor conversion of the same run (signoff sim signoff/dogbone.toml model --corner tt), an error of 0.44% against the 0.5% limit. On the schematic core the error was 0.61%.

Cause: the integral of the source current over the 5 ns bottom-plate edge read the unit's charge 0.4% low (1.4765 pC). Probing the current into unit A inside the transistor conversion gave 1.4818 pC for the same step. Gear integration keeps charge on the nodes to reltol, but a trapezoidal sum over its time points of a spiky current does not.

Fix: benches/model/charges.sp now reads every charge with a charge meter, an ideal amplifier at V_G with a 4 pF feedback capacitor, so each charge is an output voltage step. M3 opens into the meter, and the C_B units step into it, as in a conversion. The error is now 0.069% at tt, 0.061% at slow and 0.144% at fast on the extracted core.
