Model's OTA 1 settling from its AC unity-gain frequency
=======================================================

The model set OTA 1's integrate settling by a single pole at the unity-gain frequency that blocks.sp reads from AC, 11.0 MHz at tt. On the conversion schedule the integrator's V_S2 step at x = 0 decays with a time constant of 0.12, 0.21 and 0.31 us at 0, 8 and 16 pF per electrode (reset.sp at tt), four to seven times slower than that pole with the model's feedback factor. The model then gave V_S1 fully settled in its 2.5 us window, where the transistors leave 0.08 mV more of it at 16 pF than at 0 pF, and half of the model's electrode-parasitic shift was missing (-0.17 mV against -0.34 mV from the core alone).

Cause: the AC figure is the open-loop crossing into a fixed load, and the integrate loop's settling is set by more than that crossing (the island's capacitance at OTA 1's input and the load on vs). Slewing is not the cause, since the time constant read between 0.2 and 0.3 us after the step equals the one between 0.5 and 1 us.

Fix: the model takes OTA 1's settling from the integrate step itself. reset.sp reads the remainder of the V_S2 step at x = 0 at 0.2 and 0.5 us, and the fit turns it into an effective unity-gain frequency (1.6, 2.4 and 2.7 MHz at tt) and the share of the step left to the pole after the capacitive divider's jump, at each parasitic. blocks.sp no longer measures OTA 1's AC crossing.
