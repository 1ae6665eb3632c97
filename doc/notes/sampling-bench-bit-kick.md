# The sampling bench loaded bit lines at the sampling instant

With the phases drawn and extracted, the sampling row read 2.712 mV at ss, over its 2.3 mV limit,
where the phases' schematic gave 1.233 mV (`signoff sim signoff/phases.toml sampling --corner ss`,
both on the extracted DAC core).

Cause: the bench loaded the far-rail levels of b5, b4, b3 and the termination plate 0.3 ns after
the clock edge that ends track. Through the switch drivers that edge kicked the bottom plates, vin
and the top plate by about 2 mV at 130.6 ns, and rst_top falls about 1 ns after the edge, so the
bench read the plates 0.5 ns before that fall on the kick. The extracted phases drop rst_top 0.1 ns
later than the schematic, which put the reading on the kick's peak. The register never does this:
it loads its MSB trial at the edge that starts track, and its first decision and next trial come
one clock after the edge that ends track (`rtl/sar_logic.sv`, section Sequence and trial bits).

Fix: the bench loads the far-rail levels 20.3 ns into each conversion, where the register's later
edges would load them, and its preamplifier input devices and loads take the finger counts of the
drawn preamplifier (8 and 4). The row reads 0.055, 0.565 and 0.006 mV at tt, ss and ff on the
extracted phases and DAC core.

Not changed: the track bench (`benches/track.sp`) loads its trial bits at the same instant, so
its row still measures with that kick, a harder case than the converter sees.
