.subckt sensor e1 e2 ecom vx c0=4p cpe=8p cpcom=8p

* PLATES
* Charge-based (Q = C(x) V), so a step of x while a capacitor is shorted moves no charge.
* vx carries the displacement x = delta d / d0 as a voltage.
B1 e1 ecom I = ddt({c0} / (1 - v(vx)) * v(e1, ecom))
B2 e2 ecom I = ddt({c0} / (1 + v(vx)) * v(e2, ecom))

* PARASITICS TO GROUND
Cpe1 e1 0 {cpe}
Cpe2 e2 0 {cpe}
Cpcom ecom 0 {cpcom}
.ends sensor
