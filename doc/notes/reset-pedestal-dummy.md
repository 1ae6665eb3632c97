# Reset pedestal set a uniform offset of -0.2 LSB

In the convert waveform at tt the top plate sat about 2 mV below its ideal value at every decision, and some inputs 0.7 LSB into a code near full scale read one code high.

The weights deck locates it. With every bottom plate at its nominal threshold the top plate is already 2.2 mV below vcm 0.4 ns after rst_top falls, before smp falls, and stays there to the latch instant (-2.0 mV). The deck's offset_dac_lsb was -0.198 LSB at tt, -0.131 LSB at ss and -0.270 LSB at ff. The whole step is the reset NMOS (1.5/0.15 um beside 4 by 4 um units) releasing its channel charge and its gate overlap onto the floating top plate. Bottom-plate sampling makes this pedestal independent of vin, so it is a pure offset, but the converter has no trim.

Fix: a dummy NMOS with its source and drain on the top plate, gated by the inverse of rst_top from a small inverter in the cdac. When rst_top falls the dummy turns on and takes back about the charge that the reset device gave. On the schematic a half-width dummy (0.75/0.15 um) brought offset_dac_lsb to 0.0002, -0.002 and 0.028 LSB at tt, ss and ff, with a copy of the cdac netlist that held the three devices.

The drawn core adds wiring between rst_top and top (1.8 fF against 0.8 fF from rst_b in the first extraction), and with the half-width dummy the extracted core read -0.31, -0.25 and -0.36 LSB. The dummy was therefore sized on the extraction: 1.9 um gave -0.045 LSB at tt, and 2.1 um gives 0.003, -0.045 and 0.111 LSB at tt, ss and ff (`signoff sim signoff/datsplice.toml weights --corner CORNER` with the cdac's layout key). alpha fell from 0.946 to 0.940 at tt. On the schematic alone the 2.1 um dummy overcompensates, so the schematic is no longer the reference for this offset.

With the comparator redesigned for offset (a 40/1 um preamplifier pair), the sign-off run of commit d9c55d5 reads offset_dac_lsb -0.005, -0.047 and 0.070 LSB at tt, ss and ff, and alpha 0.850, 0.865 and 0.827.

The redrawn core brings rst_top and rst_b to a reset switch under the array, where they couple 0.05 and 0.11 fF to the top plate against 1.79 and 0.73 fF in the first drawing. The 2.1 um dummy then overcompensated: on the extraction of commit d345896 offset_dac_lsb read 0.341, 0.224 and 0.506 LSB at tt, ss and ff. At tt the offset rose by about 0.23 LSB for each um of dummy width (0.014, 0.072 and 0.143 LSB at 0.75, 1.0 and 1.3 um, on scratch copies of that commit with the dummy resized in the sheet and the layout). With 0.7 um, the extraction of commit 0231334 reads offset_dac_lsb 0.0010, 0.0035 and -0.0016 LSB and alpha 0.866, 0.880 and 0.845 at tt, ss and ff (`signoff sim signoff/datsplice.toml weights --corner CORNER` with the cdac's layout key). The drawn wiring now adds little coupling of its own, so the dummy is again close to the half width that cancelled the pedestal on the schematic.

The string's 8 uA through the reference's 50 Ohm source lowers vref by 0.4 mV. That is a gain error, not an offset, and shows as -0.020 LSB on b6 in the same runs.
