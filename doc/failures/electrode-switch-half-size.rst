Electrode switches at half size
===============================

Attempt 3 of the note on output noise halves every electrode switch (NMOS 2 um, PMOS 6 um), because the noise that they add in integration falls with their size. With the lower-noise OTA drawn in the core, the transfer at slow on the extracted core gave 0.162 %FS of nonlinearity, against 0.045 %FS with the summing-node PMOS kept at 12 um.

Cause: at slow (ss, -40 C, 3.0 V) the electrode sits near 2 V, where the NMOS is off by body effect and the PMOS alone carries the reset of C1. At 6 um its resistance into C1 at x = 0.9 (40 pF) left the reset short of its final value within the reset window,; that was read from the nonlinearity figure and the reset at x = 0.9, not from a separate settling run.

Fix: the summing-node PMOS (XMp1s, XMp2s) stays at 12 um; the NMOS and the vs-side PMOS are at half size. The landed design gives 0.027 %FS at slow (`signoff sim signoff/dogbone.toml transfer --corner slow` at 10f264b) and meets the noise row at tt, slow and fast.
