Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan. We keep each finding here with the case that fails, its severity, the fix and what covers it now.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A level shifter sized at ss does not flip at sf, -40 C, vddl 1.14 V and vdda 3.6 V, because the slow NMOS pull-down is about half as strong against a fast PMOS.
     - high
     - Every shifter is sized for at least twice the pull-down needed at that crossing.
     - lshift bench on a scratch sf_cold corner, run once (0 failures, pull-down margin 2.89). The crossings configuration will hold it as a row.
   * - OTA 2 does not settle in the difference phase with a C_V-sized trim capacitor and half bias, so V_D is 84 mV short at x = 0.9.
     - high
     - C_T is C_F/2, OTA 2 runs at 0.6x bias, the difference phase is 5 cycles and hold 4, and V_D is read at the end of hold.
     - transfer and ranges at every corner in CI, and vd_hold_drift_mv of the transfer bench (0.006 mV at tt).
   * - At the slow corner V_S2 falls under the OTA's rated swing in the narrow range, and V_D goes over it at full scale.
     - medium
     - G_D = 1.5 and C_Bu = 0.741 pF keep V_S above 0.82 V, and the OTA holds 80 dB from 0.8 V to 2.6 V out.
     - ota_gain bench at slow (82.9 dB at 2.6 V out), ranges at slow in CI.
   * - An en pulse shorter than a clock period is lost, and a host that drops en at valid still gets a second conversion.
     - medium
     - en must stay high for 2T, and the synchronised en is sampled in the last cycle of a 4-cycle hold.
     - sequencer testbench cases "2T pulse" and "en dropped at valid", each giving one conversion.
   * - With vdda up and vddl down, every shifter latch keeps a random state and the analog part can draw about 400 uA.
     - medium
     - The pd shifter falls to power-down while vddl is absent, through a weak pull on one side of its latch.
     - startup bench, vdda ramp with vddl late (idd_vddl_absent_ua 0.05 nA at tt).
   * - OTA wideband noise frozen on the summing node at M3 opening, with 2 pF compensation, is about 430 uV against the 300 uV stretch row.
     - medium
     - Cc is at least 10 pF, with the tail current raised to keep 3 MHz GBW.
     - noise bench at every corner in CI. It still misses (worst 440.9 uV at fast), and signoff/pending holds it.
   * - The offset bench's 30 runs cost more CPU than the transfer bench, and a fault on a long bench reruns it at every corner.
     - medium
     - Faults go on short benches, every deck saves only what it measures, and bench times are recorded.
     - the planted fault is on the loop bench, and the README records the CI time.
