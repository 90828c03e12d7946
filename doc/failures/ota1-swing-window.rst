OTA 1's swing read in power down
================================

When the swing rows moved to windows from each M3 closing to the next M3 opening, the clean-clone run of fa1c0ad gave ota1_low at -0.012 V at tt, slow and fast. The first rising edge of rst_l is the reset release at the start of the record, in power down, where ecom is clamped to vss, so the first window read the clamp.

The windows now start only at M3 closings after the first M3 opening. Read again from that run's transfer raw files, ota1_low is 1.328, 1.261 and 1.394 V and ota1_high 2.082, 2.085 and 2.094 V at tt, slow and fast. A measurement test holds the case.
