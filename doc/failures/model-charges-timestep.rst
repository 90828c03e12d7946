Charge fit on the extracted difference amplifier
================================================

Once the difference amplifier was drawn, the model bench stopped in its charge deck (benches/model/charges.sp) at tt with "timestep too small" at 49 ns, while nothing in the deck switches before 1 us. The solver named the branch of whichever ideal source fed the amplifier (vsd, and vor once vsd was fed through 1 kOhm).

- The old schematic of the amplifier, with its estimated wire loads, ran through with the same extracted OTA and bias.
- Magic extracts the body of OTA 2's nulling resistor (rppd) as a net of its own, with 6.6 fF to vss, about 0.13 fF to each end of the resistor and signoff's 1e15 Ohm to ground. Deleting that net's capacitors let the deck run; deleting its 1e15 Ohm resistor, or making it 1e12 Ohm, did not.
- A gmin of 1e-15 or a maximum step of 2 ns both let the deck run, with V_D after the C_F reset at 1.402394 V either way.

The deck held its step to 2 ns, which ran at tt and slow, but the clean-clone CI of aa340ca stopped at fast as rstf opened (1.005 us), again on vsd. vd had no load in this deck, where every whole-circuit bench gives it the next stage's 5 pF. With that load and the 2 ns step the deck runs at tt, slow and fast (its failing copies from that CI, run by hand), and V_D after the C_F reset reads the same 1.401804 V at slow with and without the load. The floating body net is the extraction of the kit's resistor and stays as Magic gives it.
