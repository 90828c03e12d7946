Sensor tracks side by side in the macro's channel
=================================================

The first macro routed e1, e2 and ecom on neighbouring Metal3 tracks of the channel under the core, each from the left edge to its riser, about 130 um side by side. The extraction gave 7.0 fF from e1 to ecom, 2.3 fF from e2 to ecom and 5.2 fF from e1 to e2. With C1 active, e2 sits on ecom, so about 12 fF stood in parallel with C1 and about 7.5 fF with C2.

- The macro bench at tt read a full scale of 1.0004 V against 1.0035 V for the whole circuit with the extracted core and schematic wiring, and the model bench read model_agreement at 0.31% against 0.014% before, because the model takes the sensor as given.
- A vss track now runs between each pair of sensor tracks, tied to the Metal4 vss strap at the left edge. The extraction gives 2.0 fF from e1 to ecom, 2.1 fF from e2 to ecom and 0.25 fF from e1 to e2, most of it inside the core.
- The macro bench at tt then read 1.0036 V and 0.0009 %FS, and model_agreement 0.007% (`signoff sim` at tt on ee70cdb).
