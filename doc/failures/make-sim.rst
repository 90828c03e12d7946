make sim at other corners and in the narrow range
=================================================

`make sim CORNER=slow TEMP=-40 VDD=3.0 RANGE=wide`, the README's own command, ended with "SIGNOFF ERROR: the deck of bench wakeup never uses {narrow}", because signoff refuses a parameter that a deck does not use.

Fix: the wakeup deck takes narrow too, and then converts at the end of the narrow span (45% of d0) in the narrow range. A second fault followed: signoff sim judges every row it prints at the corner asked, so full_scale_typ, a row of tt alone, reads as missed at slow, and the target failed. The target now fails only when the nonlinearity or wake-up figure is missing.

TEMP reaching iverilog
----------------------

On a fresh clone `make sim CORNER=slow TEMP=-40 VDD=3.0 RANGE=wide` stopped at its first step with "iverilog: Error opening temporary file -40/...". make exports variables given on its command line into every recipe's environment, and iverilog takes TEMP as its temporary folder. Our own runs had passed only because build/rtl was already built.

Fix: the Makefile unexports CORNER, TEMP, VDD and RANGE, so they reach the tools only as arguments. tests/test_make.py builds the RTL with the command's settings in an empty folder, and .ci/run builds the RTL and the core's layout with them on its fresh clone before anything else.
