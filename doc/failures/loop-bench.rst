Loop bench through the real switches
====================================

The loop bench was rebuilt with the real intsw and cbarray switches held at their on levels and with one bias block for each OTA. Three faults were met on the way.

- All nine loops in one circuit did not reach an operating point, and the transient fallback holds each OTA's inn at 0 V through the 1 F injection capacitor, so every OTA railed and no crossover was found. The loops now run one OTA 1 and one OTA 2 configuration at a time, set by alterparam.
- The integrate loops, with 10 GOhm across the sensor capacitor, still failed to converge at tt, and with 1 GOhm at ss with bcs resistors. 100 MOhm puts the DC pole near 40 Hz, five decades under the crossover, and converges at every corner run.
- ngspice reads `$index.sum` as a variable named `index.sum`, so the loop gains are built as t1 and t2 before the loop over configurations.

With the real switches the worst loop has 93 degrees at tt, against 77 degrees with the ideal 2 kOhm (first OTA driver). With the widened driver the loop bench gives 97.3, 102.1 and 89.1 degrees at tt, slow and fast in CI, and the planted nulling-resistor fault takes it to 56.5, 58.1 and 54.0 degrees.
