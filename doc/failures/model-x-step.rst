Displacement step inside the model bench's C1 reset
===================================================

With the reset fits driven through the level shifters, the model's electrode-parasitic shift agreed with the transistor conversions within 0.05 mV at tt and 0.07 mV at fast, but at slow it gave -0.42 mV against -0.62 mV (`signoff sim signoff/dogbone.toml model --corner slow`). We probed ecom and the summing node in both transistor conversions at slow and compared every sample with reset.sp. V_S2 agreed within 6 uV at both displacements and parasitics, and V_S1 at x = 0 within 0.07 mV. V_S1 at x = 0.9 was 0.08 mV (0 pF) and 0.20 mV (16 pF) lower in the conversion.

Cause: conversion.sp stepped x at 34.975 us, a cycle into the third conversion's C1 reset. Under the half-cycle schedule e1 joins the summing node T/2 into that reset, so the step changed C1 from 4 to 40 pF inside the reset loop. M3 then opened with 28 uV across it at 16 pF, against -157 uV in reset.sp, where x steps while both electrodes are still on ecom, as for a sensor held at 0.9 when its electrode joins the summing node.

Fix: conversion.sp steps x 0.2T into the C1 reset, while both electrodes are on ecom, as reset.sp does. The transfer and ranges benches step x at the same place as conversion.sp did. They are not part of the model and are left as they are.
