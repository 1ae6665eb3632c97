# Reset-gate feedthrough read as tracking error

The track bench first read the bottom plates at the half-supply crossing of rst_top and found 3 to 4 mV of error that did not depend on the input.

Cause: the falling rst_top edge couples through the reset NMOS into the top plate and on to the bottom plates. With the real phases cell rst_top also overshoots to 1.89 V at tt just before it falls.

Fix: the bench reads the plates 0.5 ns before rst_top crosses half supply. Reading earlier can only make a tracking error look larger, so the figure stays conservative.
