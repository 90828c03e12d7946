Sensor model stalls at the first switch edge
============================================

The first sensor model wrote each plate as a B-source current ``ddt(C(x) * V)``. The whole-circuit transient stopped at 5.7 ns with "Timestep too small" at the vddl branch, at the first clock edge, and the operating point failed in every stepping method.

Cause: the numerical derivative inside a B-source does not follow the gear integration of the rest of the circuit, and the step control rejects every step once the sensor plates move.

Fix: each plate charge is built as a linear capacitor C0 driven by the scaled plate voltage V / (1 - x), and the current in that capacitor is mirrored back between the plates with an F-source. The model stays charge-based (Q = C(x) V) and uses only linear reactive elements. The transfer bench at tt then ran to the end.
