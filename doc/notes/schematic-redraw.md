# Redrawn bias, preamp, latch, cdac, rstring and phases sheets

The bias, preamp and latch sheets are now drawn by hand in xschem. The bias sheet is drawn with wires, the constant-gm core and the start-up branch in their own boxes, and the typical operating point written beside the devices. The cdac, rstring and phases sheets are written by a short script each (`cells/cdac_sheet.tcl`, `cells/rstring_sheet.tcl`, `cells/phases_sheet.tcl`), which draws the bit columns, the string with its mux, and the phase chains with wires. Every device keeps its size reason as a text beside it.

## Netlist comparison

We netlisted each new sheet with xschem 3.4.5 and the kit's xschemrc and compared it once with the netlist of the sheet it replaces. Both netlists had their continuation lines joined and their lines sorted. Instance names did not need normalising, because every device kept its name.

| cell | devices | nets | subcircuit pins | result |
|---|---|---|---|---|
| bias | 13 | 8 | vbp vdda vss | every device line equal |
| cdac | 89 | 36 | top vin vref vcm bt b6 b5 b4 b3 rst_top smp smp_b cnv vdda vss | every device line equal |
| rstring | 72 | 44 | vref vss bt sel0 to sel7 cnv vdda | every device line equal |
| phases | 32 | 20 | clk trk rst_top smp smp_b cnv lclk vdda vss | every device line equal |

| preamp | 10 | 8 | inp inn outp outn vbp vdda vss | equal except the pair and the loads, which the offset redesign changed |
| latch | 27 | 18 | inp inn lclk cmp vdda vss | equal except the StrongARM input pair and cross-coupled NMOS, which the offset redesign changed |

The preamp and latch sheets were redrawn together with the offset redesign, so their comparison is against the earlier generated sheets (`git show` of the commit before, netlisted the same way). The lines that differ are exactly the devices that the redesign resized, with their nets unchanged: in preamp MI1 and MI2 (pfet_01v8_lvt 8/0.5 um to 40/1 um in four fingers, body from tail to vdda) and ML1 and ML2 (nfet_01v8_lvt 1/2 um to nfet_01v8 1.5/3 um); in latch MI1 and MI2 (nfet_01v8_lvt 1/0.15 um to nfet_01v8 8/0.5 um) and MN1 and MN2 (1/0.15 um to 2/0.3 um). The first netlist of each hand-drawn sheet named its inner nets net1 to net10; a `lab_wire` on each of tail, drain_p, drain_n, sense_p, sense_n, set_b, reset_b, cmp_b, stack_p and stack_n gave them their earlier names, and the comparison was repeated with those.

A device line holds the instance name, its nets in pin order, the model, W, L and the junction formulas, so equal lines mean the same devices, sizes and nets. The cdac netlist was also compared with the one built before the redraw, with the 4 by 4 um units and scaled switches, and is equal to it. Only the order of the lines and the `sch_path` comment differ.

Note that xschem names a net from labels only. The `lab=` of a wire is ignored when netlisting, so every inner net that benches or other cells reach by name (bottom6 to bottom3, ngate, tap1 to tap7) carries a `lab_wire`. The first hand-drawn bias sheet left ngate unnamed, and the start-up gate's `ngate` label then made a separate net. The comparison caught it.

## Bias operating point

The figures on the bias sheet come from a tt operating point (1.8 V, 27 C) of the bias cell alone, run in a scratch deck with the kit's combined library. A 20 us transient of the same deck ends at the same values, so the operating point is not a false one.

| quantity | tt |
|---|---|
| vbp | 1.148 V |
| ngate | 0.687 V |
| degen | 70 mV |
| MP1 branch (ngate side) | 2.06 uA |
| MP2 branch (vbp side) | 2.01 uA |
| start-up trickle | 0.27 uA |
| kick | 37 mV, MS4 off |
| total from vdda | 4.34 uA |
