First reading after wake with 16 pF on each electrode
=====================================================

The README said that the design holds at least 16 pF on each electrode, from transfer runs alone. A transfer judges no first reading, because every read in it follows another conversion.

The wakeup bench with 16 pF on each electrode at slow (`signoff sim signoff/dogbone.toml wakeup --corner slow --at cpe=16e-12 --at narrow=1`, extracted macro, 4d76226) reads 2.50325 V first and 2.50029 to 2.50032 V after, in the narrow range at 45% of d0. That is 2.96 mV against the wakeup row's 0.2% of full scale, so the first output within it comes at 31.88 us against 30 us. In the wide range at 90% of d0 the gap is 1.1 mV and the row reads 19.38 us.

Cause, read from the sequence and not separated by a run: after a conversion vs sits at V_S2, and e1 follows it through sel1's complement switch. In the next C1 reset e1 joins the summing node before M3 opens, and with 16 pF at slow the island has not settled when M3 opens. V_S1 of every conversion that follows another therefore comes out low, while the first after wake starts from the settled reset. It is the step memory of the model section of the README.

Fix: the documents now give 8 pF on each electrode as the condition of the electrical rows, and say that the wakeup row fails at slow in the narrow range with 16 pF. The circuit is unchanged. Holding 16 pF would take more settling in the C1 reset, which is not attempted.
