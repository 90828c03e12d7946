Noise bench operating point in the open phases
==============================================

With the reference resistors that give the weighted estimate its signs at 1e15 Ohm, the hold phase at slow solved to OTA 1 at the rail (ecom 2.99 V, summing node 1.12 V, V_D 0 V) and hold_uv fell from 152 to 23 uV. At 1e12 Ohm the end of C1 integrate did the same, ota2_uv fell from 167 to 106 uV, and the AC run of that phase still found the right point. Nothing failed, and the figure simply came out low.

Cause: with M3 or the C_F reset open, the summing island is held only by 1 GOhm, so the operating point has a second, railed solution. Small changes to the netlist move the solver from one to the other.

Fix: the deck sets node values for V_D, OTA 2's summing node and the C_V input as well, and the post-processing compares each noise run's V_G gain (onoise over inoise) with its AC run's at 1 kHz and 100 kHz. A difference of more than 2% fails the bench, so a railed point can no longer pass as low noise.
