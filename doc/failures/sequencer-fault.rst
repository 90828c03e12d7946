Logic fault not caught by the sequencer testbench
=================================================

The planted logic fault (power-down without its falling-edge hold) made the sequencer testbench find three failures, but the faults check did not count it as a catch. The testbench ended with $fatal on any failure, so the bench command exited non-zero and sign-off read it as a run that gave no value, not as a failed row.

Fix: the testbench prints its failure count and finishes normally, and sign-off judges the count against the sequencer_bench row. Only a testbench that times out still ends with $fatal. The faults check of the clean-clone CI run then catches the fault.
