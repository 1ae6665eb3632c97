* Datsplice converter, leaves joined with estimated loads on the wires between blocks
.subckt datsplice vdda vddd vss vref vcm vin clk rst_n d6 d5 d4 d3 d2 d1 d0 valid

* SIGNAL PATH
xdac top vin vref vcm bt b6 b5 b4 b3 rst_top smp smp_b cnv vdda vss cdac
xstring vref vss bt sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 cnv vdda rstring
xbias vbp vdda vss bias
xpre top vcm outp outn vbp vdda vss preamp
xlatch outp outn lclk cmp vdda vss latch

* TIMING AND REGISTER
xphases clk trk rst_top smp smp_b cnv lclk vdda vss phases
xlogic clk rst_n cmp trk b6 b5 b4 b3 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ d6 d5 d4 d3 d2 d1 d0 valid vddd vss sar_logic

* WIRE LOADS
* Estimated at 0.1 fF/um for met2 or met3 over field, with the lengths of a floor plan
* that puts the DAC core beside the preamplifier and the register under both. Every analog
* block is drawn, so the wiring inside the DAC core, the string, the bias, the preamplifier,
* the latch and the phases comes from their extractions. The floor plan puts the bias, the
* preamplifier and the latch side by side with their ports facing, so vbp, outp and outn are
* the comparator's inner wires and carry no estimate. What stays is the wiring between blocks,
* until the converter is drawn as one macro.
* top: 60 um from the array's centre to the preamplifier gates
cw_top top vss 6f
* bt: 40 um from the string mux to the termination unit
cw_bt bt vss 4f
* cmp: 20 um from the latch to the register
cw_cmp cmp vss 2f
* bit lines, 20 um from the register to the DAC drivers
cw_b6 b6 vss 2f
cw_b5 b5 vss 2f
cw_b4 b4 vss 2f
cw_b3 b3 vss 2f
* selects, 20 um from the register to the string mux
cw_sel0 sel0 vss 2f
cw_sel1 sel1 vss 2f
cw_sel2 sel2 vss 2f
cw_sel3 sel3 vss 2f
cw_sel4 sel4 vss 2f
cw_sel5 sel5 vss 2f
cw_sel6 sel6 vss 2f
cw_sel7 sel7 vss 2f
* phase lines, 40 um along the DAC's switch row
cw_rst_top rst_top vss 4f
cw_smp smp vss 4f
cw_smp_b smp_b vss 4f
cw_cnv cnv vss 4f
* latch clock and trk, 20 um each from the phases to the latch and the register
cw_lclk lclk vss 2f
cw_trk trk vss 2f
.ends datsplice
