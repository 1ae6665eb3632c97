# Latch decisions held memory through the SR latch load

The first latch cut drove the NAND SR latch straight from the StrongARM outputs. Both 1 mV decisions after 100 mV of the other sign went wrong, and so did 3 mV.

Cause: the NAND gate's input capacitance depends on the state that cmp holds, so the StrongARM output that must flip the SR latch carries the heavier load and regenerates more slowly.

Fix: two minimum inverters on each side between the StrongARM and the SR latch give both outputs the same load whatever cmp holds. The comparator bench then resolves 1 mV at tt, ss and ff, and a copy of the bench driven with 0.2 mV still decides correctly (schematic, `signoff sim` comparator runs at each corner while the latch was designed).
