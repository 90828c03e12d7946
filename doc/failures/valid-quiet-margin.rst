Gate edge inside T/2 after valid falls
======================================

The gate_order row of signoff/crossings.toml missed at fs, -40 C, vddl 1.14 V, vdda 3.6 V with -0.41 ns. After the second valid fall, rstb crossed vdda/2 249.59 ns later, at the start of the next conversion, where the rule asks for at least 250 ns. After the first valid fall the same edge came 251.44 ns later. The other three cold cross corners passed with 0.02 to 1.44 ns on this rule.

Cause: the sequencer drops valid and moves the next conversion's first lines (rst on, sel2 off) on opposite clock edges exactly T/2 apart. At the 3.3 V gates the rule then holds only by the level shifter's fast edge less valid's buffer delay, about 1.5 ns. In the bench each sequencer edge also lands up to about 1 ns off its clock edge, because Icarus runs on the 1 ns grid that doc/failures/cosim-time-reversal.rst explains. valid fell 2.2 ns after the clock's falling crossing in the first conversion and 4.2 ns in the second, which used up the margin. Lines that leave on one clock edge move together, so the M3 check (rst against sel1 and sel2) is not affected.

Fix: valid now falls a whole cycle before the next conversion's first line, so its margin at the gates no longer rests on the shifter delay. The sequencer testbench still holds the rule at T/2. At fs, -40 C, vddl 1.14 V, vdda 3.6 V the first gate edge then comes 250.73 ns after the T/2 (valid_quiet_ns), and gate_order is 0.27 ns, set by the M3 check (`signoff sim signoff/crossings.toml gates --corner fs_cold`).
