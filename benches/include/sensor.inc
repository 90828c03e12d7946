.subckt sensor e1 e2 ecom vx c0=4p cpe=8p cpcom=8p

* PLATES
* Charge-based (Q = C(x) V), so a step of x while a capacitor is shorted moves no charge.
* vx carries the displacement x = delta d / d0 as a voltage. Each plate charge is built as
* C0 times a scaled copy of the plate voltage and mirrored back into the plates, because a
* ddt() in a B-source stalled the transient at the first switch edge.
B1 q1 0 V = v(e1, ecom) / (1 - v(vx))
V1 q1 q1s 0
C1 q1s 0 {c0}
F1 e1 ecom V1 1
B2 q2 0 V = v(e2, ecom) / (1 + v(vx))
V2 q2 q2s 0
C2 q2s 0 {c0}
F2 e2 ecom V2 1

* PARASITICS TO GROUND
Cpe1 e1 0 {cpe}
Cpe2 e2 0 {cpe}
Cpcom ecom 0 {cpcom}
.ends sensor
