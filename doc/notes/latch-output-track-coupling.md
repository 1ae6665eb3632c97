# The drawn latch's output tracks saw different neighbours

The first drawing of the latch passed DRC and LVS, but on its extraction the comparator bench
missed its row at tt: the 1 mV decision after a 100 mV one of the other sign never came (20 ns,
`signoff sim signoff/comparator.toml comparator --corner tt`), and the offset bench without
mismatch read -2.4 mV referred to vin, against -0.03 mV on the schematic.

Cause: out_p and out_n run in metal2 as two parallel tracks from the precharge devices to the
buffers, out_p the upper one. Above out_p ran the lclk line that feeds the precharge gates, so the
extraction gave out_p 0.61 fF to lclk and out_n 0.23 fF. When lclk rose, out_p was kicked up more
than out_n, which is an offset in the latch. Equalising the two capacitors in the extracted
netlist alone moved the offset to -0.34 mV; splitting the lclk line showed the coupling spread
along its whole length, and swapping the two tracks swapped its sign. A vdda shield between lclk
and the tracks alone balanced the lclk coupling (0.205 and 0.203 fF) but gave out_p 0.73 fF more
to vdda, for -1.2 mV at tt and -1.4 mV at ff, where the comparator row again missed (20 ns).

Fix: the tracks lie between two metal2 shields, vdda above and vss below, each 0.95 um from its
nearer track, so each output sees a shield on one side and the other output on the other. The
extracted out_p and out_n carry 7.64 and 7.68 fF of wiring, and the offset bench without mismatch
reads -0.28, +0.09 and -0.22 mV at tt, ss and ff (`signoff sim signoff/datsplice.toml offset
--samples 0`, every block extracted). The comparator row is met at every corner.
