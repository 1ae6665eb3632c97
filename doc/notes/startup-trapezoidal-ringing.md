# The start-up bench read numerical ringing on the extracted bias

With the bias, preamplifier and latch extracted, the startup row missed at ss: 9.996 us against
2 us (`signoff sim signoff/datsplice.toml startup --corner ss`), where the schematics gave 0.095 us.
The bench's final tail current read 7.979 uA in the fast ramp and 7.754 uA in the slow one.

Cause: not the circuit. Written out at its own time points, i(vtail) of the fast ramp alternated
between 7.57 and 7.93 uA from one 10 ns step to the next up to the end of the window, around the
7.753 uA that vbp (0.873 V, steady) gives. The current through the zero-volt source carries the
charging current of the extracted supply net's wiring capacitance, and trapezoidal integration
with 10 ns steps rings on it point to point without damping. The 5 % settling test then saw the
current leave its band at the last step.

Fix: the bench integrates with Gear (`.options method=gear`), which damps that ringing. The
startup row reads 0.028, 0.143 and 0 us at tt, ss and ff, with final tail currents of 9.99, 7.75
and 13.88 uA, on the extracted bias, preamplifier and latch.
