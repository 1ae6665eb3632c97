# Datsplice

Datsplice is a 7-bit, 3.125 MS/s successive-approximation ADC in SKY130 for one channel of an X-ray
readout chip. It digitises the shaper's pulse amplitude (0 to 1.2 V) once every eight clocks of
25 MHz, on the 1.8 V devices, and keeps converting down to a 1.62 V supply. The DAC is split: a
4-bit array of cap_mim_m3_1 units plus a 1-unit termination capacitor whose bottom plate is driven by
a 3-bit res_high_po string. The input is sampled on the bottom plates, and a PMOS-input preamplifier
and a StrongARM latch make each decision.

```
 vin --1k--+                       vcm --+--------------------+
           |                             | rst_top            | inn
     +-----v--------------------------+  |                    |
     | cdac                           |  |                    |
     |  8 Cu  4 Cu  2 Cu  1 Cu  1 Cu  ---top-------------> preamp ---> latch ---> cmp
     |  b6    b5    b4    b3    bt    |          inp     (vbp from bias)  ^ lclk
     +--------------------------------+       bt <------- rstring <-- sel7..sel0, cnv
        ^ b6..b3, smp, smp_b, cnv, rst_top                  ^ vref
     phases <-- clk, trk             sar_logic <-- clk, rst_n, cmp
        '--> lclk                       '--> trk, b6..b3, sel7..sel0, d6..d0, valid
```

A trial bit is kept when the top plate is below vcm, so the code is floor(vin / LSB) with
LSB = vref / 128 = 9.375 mV. Every decision threshold returns the top plate to vcm, where it was
sampled, so the nonlinear capacitance on the top plate does not bend the transfer.

## Results

The figures come from `.ci/run` on a clean clone of commit 9309d71, which runs the five
configurations side by side (datsplice, cdac and rstring SIGNOFF PASS, comparator and phases
SIGNOFF OPEN with only pending rows failing; 1083 s and 108 CPU minutes with the build and the
tests on 8 cores), except where a row names another run. The datasheet (`doc/datasheet.md`) gives the same results as
a customer reads them, with its plots. The corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C,
resistors and capacitors high) and ff (1.98 V, 85 C, resistors and capacitors low). The source
column says what was simulated: "schematic" is the transistor-level netlist of the xschem sheets and
the register's gate netlist; "extracted DAC" means that both drawn blocks of the split DAC, the DAC
core (cdac) and the string subDAC (rstring), are the extractions of their Magic layouts, with the
other cells from their schematics; "extracted core" and "extracted string" are a block's extraction
alone in its own bench; "model" is the real-number SystemVerilog model (`model/`), whose parameters
come from block runs of the same corner and sample on the extracted DAC.

| row | limit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|
| comparator resolve time for 1 mV after 100 mV (ns) | at most 10 | 2.82 | 4.19 | 1.95 | schematic | met |
| DAC top-plate error 16 ns after a bit switch (mV) | at most 2.3 | 0.209 | 0.564 | 0.157 | extracted DAC | met |
| the same at ff with 1.62 V, and at ss with 85 C (mV) | at most 2.3 | | 0.692 (85 C) | 0.327 (1.62 V) | extracted DAC | met |
| sampled-input error after a 0 to 1.2 V step that moves all 16 units (mV) | at most 2.3 | 0.002 | 0.640 | 0.001 | extracted DAC | met |
| largest code error of the 16 inputs (LSB) | at most 1 | 0 | 0 | 0 | extracted DAC | met |
| power from vdda, vddd and vref (uW) | at most 150, tt | 66.3 | 51.4 | 93.6 | extracted DAC | met |
| of which vddd, the register (uW) | | 17.6 | 13.5 | 24.7 | extracted DAC | |
| of which vref (uW) | | 12.1 | 11.4 | 13.0 | extracted DAC | |
| bias start-up after the supply ramp (us) | at most 2 | 0.001 | 0.095 | 0 | schematic | met |
| final preamplifier tail current (uA) | 5 to 20 | 9.99 | 7.75 | 13.89 | schematic | met |
| lowest top-plate voltage during conversion (V) | at least -0.1 | 0.075 | 0.066 | 0.096 | extracted DAC | met |
| highest top-plate voltage during conversion (V) | at most vdda + 0.1 | 1.200 | 1.226 | 1.175 | extracted DAC | met |
| rst_top to smp at the end of track (ns) | at least 0.3 | 0.597 | 0.889 | 0.459 | schematic phases, extracted DAC as load | met |
| smp and smp_b to cnv at the end of track (ns) | at least 0.2 | 0.386 | 0.535 | 0.315 | schematic phases, extracted DAC as load | met |
| comparator offset referred to vin, sigma of 30 samples (LSB), `signoff sim signoff/datsplice.toml offset` on commit 7312550 | at most 0.5 | 0.352 | 0.363 | 0.346 | schematic | met |
| mean of the same 30 samples (LSB), same runs | | -0.038 | -0.037 | -0.039 | schematic | |
| largest bit-weight or tap-step error (LSB) | at most 0.25 | 0.043 | 0.047 | 0.049 | extracted DAC | met |
| top-plate divider alpha | at least 0.8 | 0.866 | 0.880 | 0.845 | extracted DAC | met |
| DAC core alone: top-plate error after each step (mV), `signoff run signoff/cdac.toml` | at most 2.3 | 0.102 | 0.475 | 0.119 | extracted core | met |
| string subDAC alone: top-plate error 16 ns after each tap switch (mV), `signoff run signoff/rstring.toml` | at most 2.3 | 0.093 | 0.452 | 0.024 | extracted string | met |
| DNL of the model without mismatch (LSB) | at most 0.5 | 0.042 | 0.047 | 0.050 | model | met |
| DNL yield, 40 samples at ss | at least 0.95 | | 1.00 | | model | met |
| INL in 40 samples at ss, worst (LSB, stretch) | at most 0.3 | | 0.120 | | model | met |
| SNDR, near-Nyquist sine (dB, stretch) | at least 41 | 43.50 | 43.27 | 43.45 | model | met |
| model against transistor codes, 16 inputs (LSB) | at most 1 | 0 | 0 | 0 | model and extracted DAC | met |
| model against transistor top-plate residue within 4 LSB of vcm, referred to vin (LSB) | at most 0.25 | 0.020 | 0.141 | 0.014 | model and extracted DAC | met |
| register bench failures, around the ideal model | 0 | 0 | | | RTL | met |
| register outputs unknown after reset | 0 | 0 | | | gate netlist | met |
| routed register: violations | 0 | 0 | | | OpenROAD | met |
| routed register: slack at the slow and fast pair, 5 % derate (ns) | at least 0 | 0.134, 0.113 | | | OpenROAD | met |
| comparator resolve time, drawn and extracted (ns) | at most 10 | 2.82 | 4.19 | 1.95 | schematic | pending |
| sampled input with the phases drawn and extracted (mV) | at most 2.3 | | | | not drawn | pending |

All 16 inputs convert to their ideal codes at every corner, and the model gives the same codes.
The same run catches the three planted faults of the converter. The StrongARM with one inner
precharge device left out (`tests/faults/latch_no_precharge.patch`) gives 20 ns at tt, ss and ff,
so spec:comparator fails. The string mux with taps 3 and 4 swapped (`tests/faults/string_swap.patch`)
fails the model's DNL row at every corner. The register that keeps every trial bit
(`tests/faults/logic_keeps_trial.patch`) fails the register bench.

Both blocks of the split DAC are drawn (`make layout`), each from explicit tables in one Magic
script with the kit's generators (the two share their grid, rectangle and via primitives in
`layout/primitives.tcl`), and every bench of `signoff/datsplice.toml` simulates their
extractions. The areas are those that `signoff run` records from the GDS. `make layout` deletes
the old GDS and LEF before each drawing, and each script exits non-zero on any error, since Magic
itself exits 0 after an error in a script; `tests/test_layout.tcl` breaks a table in a copy of the
cdac script (`tests/cases/cdac_band_typo.patch`) and checks that make fails and leaves no GDS.

The DAC core (`layout/cdac.tcl`) measures 44.04 by 50.33 um over its GDS, 2216 um2 (3317 um2
in its first drawing), for the 6 by 6 array of 4 by 4 um MIM units with its dummy ring and, in one strip under
the array in bit order, the bit switches (the widest folded into fingers), the sampling gates and
the top-plate reset. The buses that cross the core run in one 3.3 um band under the array, and the
top plate leaves the array between two dummies with vss on both sides, straight down to the reset
switch and the top port. The extracted top plate couples 17.77, 8.97, 4.42, 2.29 and 2.29 fF to
bottom6, bottom5, bottom4, bottom3 and bt (8:4.04:1.99:1.03:1.03), and 7.64 fF to vss; no
switching net other than the bottom plates reaches 0.12 fF (design note "Switching nets coupled to
the drawn top plate"). `signoff run signoff/cdac.toml` gives no DRC error, an LVS match with the
cdac schematic, a LEF view, and catches the planted unit swap (`tests/faults/cdac_unit_swap.patch`)
by LVS.

![DAC core layout](doc/cdac_layout.png)

The string subDAC (`layout/rstring.tcl`) measures 18.99 by 43.66 um over its GDS, 829 um2: eight res_high_po
segments of 0.69 by 38.7 um in one row, all upright, with a dummy segment of the same size at each
end, and beside the taps eight mux slices stacked from tap 0, each a transmission gate, its inverter
and a nand of sel and cnv.
`signoff run signoff/rstring.toml` gives no DRC error, an LVS match, a LEF view, and the row
string_settle: switched from each neighbour and from taps 0 and 7, the top plate is within 0.093,
0.452 and 0.024 mV of its final value 16 ns after the worst tap switch at tt, ss and ff. The string
fault patches the schematic and the drawing together, so LVS still matches and the extraction
carries the swap.

![String subDAC layout](doc/rstring_layout.png)

Offset. The offset bench's trial includes the reset pedestal, so its figure is the converter's
offset before trim, not the comparator's alone. The bench carries a copy of the cdac's reset group,
which the sign-off run above still held with the first drawing's 2.1 um dummy; it now has the
redrawn core's 0.7 um dummy and wiring, and a test reads its devices against the cdac netlist
(design note "The offset bench kept the first drawing's reset group"). The offset figures here come
from `signoff sim` on that deck: the offset rows above (commit 7312550) and the model's block runs
without mismatch (`signoff sim signoff/datsplice.toml model --samples 0`, commit 42bc8b9). Without
mismatch the offset bench reads -0.003, -0.010 and +0.003 LSB at tt, ss and ff, and the weights deck
on the extracted DAC puts the DAC's own share (the reset pedestal that the 0.7 um dummy switch
leaves) at +0.001, +0.004 and -0.002 LSB. The model takes the comparator's share as the offset
bench's figure less the pedestal and the pedestal from the weights deck, so the pedestal is counted
once, and its transfer's offset without mismatch is +0.000, -0.009 and +0.007 LSB. The converter's
systematic offset is thus under 0.1 LSB at every corner, and its spread is the sigma of 0.35 to
0.36 LSB above; the converter has no trim.

Reference. vref feeds the string (eight res_high_po segments, 150 kOhm at typical), which draws 8 uA
at 1.2 V, plus the DAC's switching charge: 12.1 uW from vref at tt is a mean current of 10.1 uA.
Through a reference source of 50 Ohm, as the benches assume, the string's 8 uA lowers vref by 0.4 mV.
That is a gain error of -0.033 %, -0.04 LSB at full scale.

Crossings. Each block's shortest bench also runs once at five crossings of the supply, temperature and
passive ranges (`make crossings`); the table with its failures is in `doc/crossings.md`. Two crossings
where dac_settle first missed and was mended are kept as the project's rows dac_settle_ff_low_supply
(ff, 1.62 V, 85 C) and dac_settle_ss_hot (ss, 1.62 V, 85 C), which every sign-off run checks.

Model. `scripts/model_bench.tcl` runs the weights, offset, noise and track decks of each corner and
sample, turns their figures into the model's parameters (`scripts/blocks.tcl`), and runs the model
(`model/datsplice_model.sv`, around `rtl/sar_logic.sv`) once in Icarus for the transition levels, by
bisection with the noise off, and a 1024-sample sine of 509 cycles. `scripts/linearity.tcl` gives
DNL, INL and SNDR. Each weight and tap is the sampled vin that returns the top plate to vcm at the
latch instant, as the weights deck takes it. The comparator offset is the offset bench's less the
reset pedestal, which the weights deck's all-zero level holds already. The sampling lag is the
track time constant against vin. A model sample took 39 to 59 s at ss in the sign-off run.

Two checks see the model itself, since the 16 inputs sit at code centres and a model error moves a
code only beyond 0.5 LSB. The agree bench compares the model's top-plate residue with the
transistors' at every latch instant within 4 LSB of vcm, for decisions of the same trial code,
referred to vin (`scripts/residue.tcl`), and the project's row agree_residue holds it within
0.25 LSB. The model on its ideal parameters reads 0.587 LSB there at tt, while its codes still
agree (`make agree-ideal`, `doc/records/agree-ideal-tt.txt`). At ss the worst of 0.141 LSB falls on
the input that follows a full-scale step (code 127 after code 0), where the transistors' top plate
is about 1 mV higher than
the model's: the reset switch has not quite returned the top plate to vcm by the sampling instant,
the same effect that the track row reads at ss (0.64 mV), and the model has no term for it.
`tests/test_model.tcl` runs the model in Icarus on typed parameter files and checks the transition
levels that the charge equation gives, with errors of both signs and a noise case, and a copy with
the offset's sign flipped (`tests/cases/model_offset_sign.patch`) must fail it.

The comparator's input noise is an estimate from .noise of the preamplifier, with the latch as its
load (`benches/noise.sp`): 0.362, 0.349 and 0.386 mV rms at tt, ss and ff (the model's block runs in
the sign-off run above), above the plan's 0.3 mV aim, which is not a row. The latch's own noise is
left out, and the preamplifier's gain of 1.2 to 1.4 hardly divides it. With the latch at 0.52 mV rms
at its input the true figure is up to 1.59 times the estimate, worst at ss (0.56 mV rms over a gain
of 1.20), against 1.50 at tt and 1.37 at ff. The model adds the estimate, referred to vin, at each decision of
the sine.

The first review's case of a register that loads its first trial at the edge that ends track was run
on a patched copy (`make trial-copy`, `doc/records/trial-copy.txt`). The top plate stayed in range,
because cnv rises about 1 ns after the bit lines settle; the register keeps the safer order.

The sign-off verdict is SIGNOFF PASS for datsplice.toml, cdac.toml and rstring.toml.
comparator.toml and phases.toml end SIGNOFF OPEN: their blocks are not drawn yet, so their rows
stand in `signoff/pending`, with the drawing steps still to come.

## Ports

| port | direction | description |
|---|---|---|
| vdda | supply | analog supply, 1.62 to 1.98 V |
| vddd | supply | logic supply, same range |
| vss | ground | the only ground |
| vref | input | 1.2 V reference |
| vcm | input | 0.6 V common mode |
| vin | input | 0 to 1.2 V |
| clk | input | 25 MHz, about 50 % duty |
| rst_n | input | asynchronous reset, low active, released through a two-stage synchroniser |
| d6..d0 | output | code of the last conversion, changes at the rising edge that ends it |
| valid | output | high for one clock, rising at the edge at which d changes |

## Blocks

| block | file | contents |
|---|---|---|
| cdac | `cells/cdac.sch`, `layout/cdac.tcl` | 16 active 4 by 4 um MIM units (8, 4, 2, 1 and the termination) and 20 dummies, lvt sampling gates, matched vref and vss switches, top-plate reset NMOS |
| rstring | `cells/rstring.sch`, `layout/rstring.tcl` | eight res_high_po segments (150 kOhm at typical) between two dummy segments, and an 8:1 lvt mux onto bt, enabled by cnv |
| bias | `cells/bias.sch` | constant-gm reference with a res_high_po resistor and a start-up branch that turns itself off |
| preamp | `cells/preamp.sch` | pfet_01v8_lvt pair of 40/1 um, nfet_01v8 diode loads of 5/3 um (gain about 1.3), 10 uA tail mirrored from vbp |
| latch | `cells/latch.sch` | StrongARM with an nfet_01v8 input pair of 8/0.5 um and regeneration devices of 4/0.3 um (NMOS) and 2/0.3 um (PMOS), all four inner nodes precharged, and a NAND SR latch |
| phases | `cells/phases.sch` | interlocked inverter chains that order rst_top, smp, smp_b and cnv, and make lclk |
| sar_logic | `rtl/sar_logic.sv` | state counter, trial and result registers, tap decoder, output register, reset synchroniser |
| model | `model/datsplice_model.sv` | real-number model of the converter around sar_logic: five weights, eight taps, alpha, comparator offset and noise, sampling lag against vin |

bias, preamp and latch are drawn by hand in xschem, with each sub-circuit in a labelled box, the
reason for each size beside its device and the typical operating point beside the branch. The
regular sheets, cdac, rstring and phases, are written by a short script each beside the sheet
(`cells/*_sheet.tcl`, which share the drawing primitives of `cells/sheet_primitives.tcl`); `make schematics` rewrites them, and a test checks that the committed sheets
equal what the scripts write. Yosys maps the register to
sky130_fd_sc_hd (`scripts/synth.tcl`), and the same Yosys run writes the gate netlist as a SPICE
subcircuit with `write_spice`, each cell in the pin order of the kit's cell netlists.
`netlist/datsplice.spice` is hand-written and joins the leaves. The register's own testbenches are
`tb/logic_tb.sv` (around the ideal model) and `tb/reset_tb.sv` (on the gate netlist with the kit's
functional cell models), and `flow/` takes it through the kit's stock OpenROAD flow.

## Use

The project needs ngspice 45, xschem, Yosys with read_slang, Magic, Icarus Verilog 13, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, tclsh 8.6 with tcllib, make, and `signoff`, the
project's sign-off command, with the SKY130 kit in `$PDK_ROOT`. Only a last line of SIGNOFF PASS from
`signoff run` is signed off.

Two commands do all the set-up and work:

```
make convert   # builds everything and converts the 16 bench inputs at typical, printing their codes
make test      # builds everything and runs the project's own tests
```

`signoff run signoff/datsplice.toml` runs every bench at the tt, ss and ff corners, the planted faults
and the checks of the locked limits. `signoff run signoff/cdac.toml` checks the drawn DAC core: DRC,
LVS against the cdac schematic, extraction, the cdac_settle deck on the extraction alone, and the
planted layout fault. `signoff run signoff/rstring.toml` checks the drawn string subDAC likewise,
with the string_settle deck on its extraction. `signoff/comparator.toml` and `signoff/phases.toml`
hold the locked rows of the comparator and the phases. Those blocks are not drawn yet, so their rows
stand in the pending list (the comparator row is met on the schematics).
`.ci/run` builds from source, runs the five configurations side by side, each in its own
build/signoff/NAME, prints the pending list, runs the tests and prints its wall and CPU time.

Other targets:

```
make layout             # the GDS and LEF of the DAC core and the string (layout/cdac.tcl, layout/rstring.tcl), in build/layout
make layout-plot        # doc/cdac_layout.png, doc/rstring_layout.png and doc/comparator_layout.png, Magic under Xvfb
make crossings          # each block's shortest bench at five crossings, into doc/crossings.md
make weights-mismatch   # 40 mismatch samples of the weights deck at ss, into doc/records
make schematics         # rewrites the cdac, rstring and phases sheets from their scripts
make flow               # the register's OpenROAD flow and its slack, in build/flow
make flow-plot          # doc/sar_logic_routed.png, OpenROAD under Xvfb, after make flow
make trial-copy         # the convert bench on a register that loads its first trial at the end of track
make agree-ideal        # the agree bench at tt with the model on ideal parameters, into doc/records
make datasheet          # the datasheet's plots from the last sign-off run, with gnuplot-nox
```

## Run times

Measured on this project's 8-core machine with one thread per ngspice run.

| run | time |
|---|---|
| `.ci/run` with an empty HOME on a clean clone of commit 9309d71: build, the five `signoff run`s side by side, tests | 1083 s wall (1060 s to the end of sign-off), 108 CPU minutes (user) |
| convert bench with the extracted DAC, in that run, at tt, ss and ff | 634 s, 635 s and 611 s |
| agree bench (block runs, convert deck and model), in that run, at tt, ss and ff | 532 s, 564 s and 534 s |
| model bench, one sample at ss, in that run | 39 to 59 s |
| convert bench alone at tt, `signoff sim signoff/datsplice.toml convert --corner tt`, the string as schematic (commit f5b80ba) and extracted (commit 53adc6e), both at once on an otherwise idle machine | 378 s and 372 s |
| offset bench, one mismatch sample, in that run | 4 to 7 s |

The agree and convert benches dominate CI. Their corners run side by side, beside the 43 model runs,
and the four small configurations run beside them. The times of single runs are read from their run
folders and include the load of the whole run.
