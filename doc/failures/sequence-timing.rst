Phase timing at the 3.3 V gates
===============================

The first sequencer delayed every make to the falling clock edge and let every break pass on the rising edge. That rule alone left two faults in the whole circuit, both read from the transfer bench's raw files.

- In back-to-back conversions V_D moved +3.0 mV 5 ns, +6.2 mV 10 ns and -23.6 mV 20 ns after valid fell (tt). sel2, C_B and trim opened on the edge that dropped valid, while M3 and the C_F reset closed T/2 later, so OTA 1 ran towards a rail and C_V passed it to vd.
- OTA 1 was left without feedback for T/2 before every C2 reset and every later C1 reset, and ecom reached 2.89 to 2.91 V at slow. The reset then started from the rail and ended 0.3 to 0.9 mV off, and full scale at slow moved by -3.5 mV, not monotonically, from 8 to 16 pF on each electrode.

Cause: the sequencer knew only makes and breaks, not which node each switch samples or feeds back.

Fix: each line now takes its level on either clock edge from a half-cycle schedule. M3 closes on the edge that opens the electrode switch, and C_B returns to vss T/2 later. The C_F reset opens T/2 before the C_V input and the C_V input T/2 before vs moves. valid falls T/2 before any line moves. The sequencer testbench checks these rules on every edge, and two rows of signoff/dogbone.toml hold V_D in the T/2 after each valid fall (vd_after_valid) and OTA 1's output between integrate phases (ota1_high, ota1_low). At tt the first gives 0.001 mV, and the swing is 1.33 to 2.07 V (signoff sim of current and transfer, extracted core).
