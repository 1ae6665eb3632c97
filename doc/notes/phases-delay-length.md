# Phase delays too long, then one gap too short

The first phases cut used L = 2 um delay inverters. At tt smp fell 3.5 ns after rst_top and cnv rose 4.3 ns after the clock edge, which ate into the 16 ns the DAC has to settle. With L = 0.5 um in the smp_b to cnv stage, gap_cnv fell to 0.199 ns at ff, under its 0.2 ns limit.

Cause: the delay of a long-channel inverter chain scales with L squared, and the fastest case is not where the plan put it. At 1.98 V the long inverters run faster cold than hot, so ff at 0 C gives shorter gaps than ff at 85 C.

Fix: L = 0.6 um in the rst_top to smp chain and L = 1.2 um in the smp_b to cnv stage. The shortest gaps are now 0.397 ns and 0.240 ns, both at ff with 0 C (schematic, phases bench with `--at temp=0`). cnv rises 1.9 ns after the clock edge at ss, the flip-flop's clock-to-Q included.
