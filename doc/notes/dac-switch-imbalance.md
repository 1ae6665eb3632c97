# Top plate pulled to -0.35 V at the start of conversion

At ss, after a 1.2 V sample, the top plate fell to -0.35 V when cnv rose, and the MSB bottom plate sank to 0.4 V on its way to vref.

Cause: the vss switches (0.42/0.15 um, 2.9 kOhm) were about eight times faster than the vref switches. The plates going to vss dragged the top plate down before the plates going to vref could lift it, and the reset NMOS then comes near conduction.

Fix: the two switches are matched. The vref switch is a pfet_01v8_lvt of 0.84/0.35 um a unit and the vss switch an nfet_01v8 of 0.42/1.0 um a unit, within a resistance ratio of 1.03 to 1.26 over the corners. The top plate's lowest point during conversion is now its final value, +0.018 V at ss in the dac_settle bench, and the convert bench reads 0.036 V at tt (schematic).
