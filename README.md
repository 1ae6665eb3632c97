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

The figures come from `.ci/run` with an empty HOME on a clean clone of commit ed967fa, which runs
the five configurations side by side (datsplice, cdac, rstring, comparator and phases all SIGNOFF
PASS, with an empty pending list; 1227 s and 122 CPU minutes with the build and the tests on
8 cores), except where a row or paragraph names another run. The datasheet (`doc/datasheet.md`)
gives the same results as a customer reads them, with its plots. The corners are tt (1.8 V, 27 C),
ss (1.62 V, 0 C, resistors and capacitors high) and ff (1.98 V, 85 C, resistors and capacitors
low).

Every analog block is drawn, and every bench of `signoff/datsplice.toml` simulates the extractions
of the drawn blocks it holds: the DAC core (cdac), the string subDAC (rstring), the bias, the
preamplifier, the latch and the phases. The source column says what was simulated: "extracted" is
the converter or bench with those extractions, the register's gate netlist and the kit's standard
cells from their SPICE netlists, which carry no junction areas or wiring, and estimated loads only
on the wires between blocks (`netlist/datsplice.spice`); "extracted core", "extracted string",
"extracted comparator" and "extracted phases and core" are one block's extraction in its own
configuration; "model" is the real-number SystemVerilog model (`model/`), whose parameters come
from block runs of the same corner and sample on the extracted blocks. signoff's table says "met on
the schematic" for most of these rows, because the register and the kit's standard cells are
simulated from netlists that have no layout here; no analog block in them is a schematic.

| row | limit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|
| comparator resolve time for 1 mV after 100 mV (ns) | at most 10 | 3.62 | 5.56 | 2.61 | extracted | met |
| the same, comparator cells on their schematics (ns), `make comparator-schematic` on commit 941cb0c | | 2.48 | 3.60 | 1.80 | schematic | |
| DAC top-plate error 16 ns after a bit switch (mV) | at most 2.3 | 0.438 | 0.553 | 0.588 | extracted | met |
| the same at ff with 1.62 V, and at ss with 85 C (mV) | at most 2.3 | | 0.677 (85 C) | 0.583 (1.62 V) | extracted | met |
| sampled-input error after a 0 to 1.2 V step that moves all 16 units (mV) | at most 2.3 | 0.007 | 0.632 | 0.001 | extracted | met |
| largest code error of the 16 inputs (LSB) | at most 1 | 0 | 0 | 0 | extracted | met |
| power from vdda, vddd and vref, register cells without junction areas or wiring, so low (uW) | at most 150, tt | 69.3 | 53.8 | 97.8 | extracted | met |
| of which vddd, the register, the same, low (uW) | | 17.6 | 13.5 | 25.0 | extracted | |
| of which vref (uW) | | 12.2 | 11.6 | 13.1 | extracted | |
| bias start-up after the supply ramp (us) | at most 2 | 0.028 | 0.143 | 0 | extracted | met |
| final preamplifier tail current (uA) | 5 to 20 | 9.99 | 7.75 | 13.88 | extracted | met |
| lowest top-plate voltage during conversion (V) | at least -0.1 | 0.085 | 0.076 | 0.110 | extracted | met |
| highest top-plate voltage during conversion (V) | at most vdda + 0.1 | 1.190 | 1.219 | 1.163 | extracted | met |
| rst_top to smp at the end of track (ns) | at least 0.3 | 0.724 | 1.109 | 0.544 | extracted | met |
| smp and smp_b to cnv at the end of track (ns) | at least 0.2 | 0.480 | 0.680 | 0.393 | extracted | met |
| cnv to rst_top at the start of track (ns) | at least 0.05 | 0.160 | 0.248 | 0.115 | extracted | met |
| rst_top to smp at the start of track (ns) | at least 0.05 | 0.702 | 1.079 | 0.528 | extracted | met |
| comparator offset referred to vin, sigma of 30 samples (LSB) | at most 0.5 | 0.400 | 0.417 | 0.394 | extracted | met |
| mean of the same 30 samples (LSB) | | -0.026 | -0.025 | -0.026 | extracted | |
| largest bit-weight or tap-step error (LSB) | at most 0.25 | 0.043 | 0.051 | 0.049 | extracted | met |
| top-plate divider alpha | at least 0.8 | 0.847 | 0.863 | 0.822 | extracted | met |
| DAC core alone: top-plate error after each step (mV), `signoff run signoff/cdac.toml` | at most 2.3 | 0.102 | 0.475 | 0.119 | extracted core | met |
| string subDAC alone: top-plate error 16 ns after each tap switch (mV), `signoff run signoff/rstring.toml` | at most 2.3 | 0.093 | 0.452 | 0.024 | extracted string | met |
| comparator alone: resolve time for 1 mV after 100 mV (ns), `signoff run signoff/comparator.toml` | at most 10 | 3.64 | 5.60 | 2.62 | extracted comparator | met |
| phases with the DAC core: sampled value after a full-scale step with every plate at the far rail (mV), `signoff run signoff/phases.toml` | at most 2.3 | 0.055 | 0.565 | 0.006 | extracted phases and core | met |
| DNL of the model without mismatch (LSB) | at most 0.5 | 0.041 | 0.052 | 0.046 | model | met |
| DNL yield, 40 samples at ss | at least 0.95 | | 1.00 | | model | met |
| INL in 40 samples at ss, worst (LSB, stretch) | at most 0.3 | | 0.124 | | model | met |
| SNDR, near-Nyquist sine (dB, stretch) | at least 41 | 43.54 | 43.23 | 43.51 | model | met |
| model against transistor codes, 16 inputs (LSB) | at most 1 | 0 | 0 | 0 | model and extracted | met |
| model against transistor top-plate residue within 4 LSB of vcm, referred to vin (LSB) | at most 0.25 | 0.020 | 0.158 | 0.010 | model and extracted | met |
| register bench failures, around the ideal model | 0 | 0 | | | RTL | met |
| register outputs unknown after reset | 0 | 0 | | | gate netlist | met |
| routed register: violations | 0 | 0 | | | OpenROAD | met |
| routed register: slack at the slow and fast pair, 5 % derate (ns) | at least 0 | 0.183, 0.120 | | | OpenROAD | met |
| routed register: die area (um2) | at most 2000 | 1831.8 | | | OpenROAD | met |

All 16 inputs convert to their ideal codes at every corner, and the model gives the same codes.
The same run catches the three planted faults of the converter. The StrongARM with one inner
precharge device left out of its schematic and its drawing together
(`tests/faults/latch_no_precharge.patch`, built with `make cells layout` so that the extraction
loses it too) gives 20 ns at tt, ss and ff, so spec:comparator fails. The string mux with taps 3
and 4 swapped (`tests/faults/string_swap.patch`) fails the model's DNL row at every corner. The
register that keeps every trial bit (`tests/faults/logic_keeps_trial.patch`) fails the register
bench.

## Drawn blocks

Every analog block is drawn (`make layout`), each from explicit tables in one Magic script with the
kit's generators (the scripts share their grid, rectangle, via and tap primitives in
`layout/primitives.tcl`). `make layout` deletes the old GDS and LEF before each drawing, and each
script exits non-zero on any error, since Magic itself exits 0 after an error in a script;
`tests/test_layout.tcl` breaks a table in a copy of the cdac script (`tests/cases/cdac_band_typo.patch`)
and checks that make fails and leaves no GDS. Each configuration of a drawn block finds no DRC
error (antenna rules aside), an LVS match with the block's schematic, and a LEF view. The sizes
and areas are the bounding boxes of the GDS, whose areas `signoff run` records in the CI run above.

| block | size (um) | area (um2) | configuration |
|---|---|---|---|
| cdac, the DAC core | 44.04 by 50.33 | 2216.3 | `signoff/cdac.toml` |
| rstring, the string subDAC | 18.99 by 43.66 | 829.1 | `signoff/rstring.toml` |
| bias | 22.80 by 15.16 | 345.7 | `signoff/comparator.toml` |
| preamp | 21.75 by 24.63 | 535.7 | `signoff/comparator.toml` |
| latch | 18.80 by 14.03 | 263.8 | `signoff/comparator.toml` |
| phases | 22.05 by 6.87 | 151.4 | `signoff/phases.toml` |
| analog blocks together | | 4341.9 | |
| sar_logic, the routed register's die | 42.80 by 42.80 | 1831.8 | `signoff/datsplice.toml` (flow) |

The analog blocks take 4342 um2, 342 um2 over the aim of 4000 um2; the DAC core is half of it. The
comparator's three cells take 1145 um2. With the register's die the blocks add up to 6174 um2,
under the aim of 6500 um2 for the assembled converter, before any wiring between them. The blocks
are not yet placed as one macro, so the wires between them keep their estimated loads.

The DAC core (`layout/cdac.tcl`) holds the 6 by 6 array of 4 by 4 um MIM units with its dummy ring
(3317 um2 in its first drawing) and, in one strip under the array in bit order, the bit switches
(the widest folded into fingers), the sampling gates and the top-plate reset. The buses that cross
the core run in one 3.3 um band under the array, and the top plate leaves the array between two
dummies with vss on both sides, straight down to the reset switch and the top port. The extracted
top plate couples 17.77, 8.97, 4.42, 2.29 and 2.29 fF to bottom6, bottom5, bottom4, bottom3 and bt
(8:4.04:1.99:1.03:1.03), and 7.64 fF to vss; no switching net other than the bottom plates reaches
0.12 fF (design note "Switching nets coupled to the drawn top plate"). `signoff run
signoff/cdac.toml` also catches the planted unit swap (`tests/faults/cdac_unit_swap.patch`) by LVS.

![DAC core layout](doc/cdac_layout.png)

The string subDAC (`layout/rstring.tcl`) holds eight res_high_po segments of 0.69 by 38.7 um in one
row, all upright, with a dummy segment of the same size at each end, and beside the taps eight mux
slices stacked from tap 0, each a transmission gate, its inverter and a nand of sel and cnv. The
string fault patches the schematic and the drawing together, so LVS still matches and the
extraction carries the swap.

![String subDAC layout](doc/rstring_layout.png)

The comparator is three cells (`layout/bias.tcl`, `layout/preamp.tcl`, `layout/latch.tcl`), shown
left to right at one scale:

![Comparator: bias, preamplifier and latch](doc/comparator_layout.png)

- bias: the mirror units share one size and orientation (2/2 um nfets, 4/2 um lvt pfets, source
  on the left), the four degenerated nfets around the diode unit; the two start-up trickle
  devices (0.42/20 um) run across the cell, and both res_high_po degeneration resistors lie under
  the vss rail.
- preamp: the lvt input pair is a common centroid in two rows, MI1 MI2 MI2 MI1 over MI2 MI1 MI1 MI2,
  two 5 um fingers a place with a dummy at each end of each row (8 fingers a side); the diode loads
  likewise, ML1 ML2 ML2 ML1 over ML2 ML1 ML1 ML2, one 1.25 um finger a place with end dummies. The
  seven tail units are the bias cell's mirror size, the outer two dummies, and the 3 by 3 um MIM
  capacitor that limits the noise bandwidth lies over the load channel.
- latch: the input pair is ten 2 um fingers on one diffusion, D A A B B A A B B D; each
  regeneration pair is interdigitated A B A B, one finger an island, with a dummy island at each
  end; the output tracks of out_p and out_n run between a vdda and a vss shield in metal2 (design
  note "The drawn latch's output tracks saw different neighbours"), and the output buffers and the
  NAND SR latch sit beside the core.

`signoff run signoff/comparator.toml` lists the three cells with their layouts and gives the
comparator row on their extractions. The extracted comparator's offset without mismatch, from the
offset bench (`signoff sim signoff/datsplice.toml offset --samples 0` on commit c494cb0), is
-0.28, +0.09 and -0.22 mV at tt, ss and ff (-0.030, +0.010 and -0.023 LSB), against -0.03 mV on
the schematics at tt: the drawing adds under 0.03 LSB. With mismatch its sigma is 0.39 to 0.42 LSB
against 0.35 on the schematics (`signoff sim signoff/datsplice.toml offset --corner tt --samples 30
--schematic` on commit ed967fa gives 0.346 LSB): the extraction gives each finger of the
preamplifier as its own device, and the kit's mismatch for eight 5 um fingers and four 1.25 um
load fingers is wider than for the schematic's single instances with nf. With the preamplifier
alone extracted the tt sigma is 0.412 LSB (same command, with only the preamp's layout listed).

The phases (`layout/phases.tcl`) are one row of gate columns between the vss and vdda rails, from
one table of columns: the clock and lclk inverters, the trk inverter, the nand and nor that make cnv
and rst_top, the long-channel delay inverters, and the smp, smp_b and cnv drivers, each driver split
into two parallel columns to keep the row low. Every port leaves the top edge in metal2. `signoff run signoff/phases.toml` lists the phases
and the DAC core with their layouts and gives the sampling row from `benches/sampling.sp`: vin
through 1 kOhm steps from 0 to 1.2 V and back, every bottom plate at the far rail before each
step, with the preamplifier's input devices from the kit on the top plate, and the sampled value's
error is read just before rst_top falls (design note "The sampling bench loaded bit lines at the
sampling instant").

Offset. The offset bench's trial includes the reset pedestal, so its figure is the converter's
offset before trim, not the comparator's alone. The bench carries a copy of the cdac's reset
group, and a test reads its devices against the cdac netlist. The model takes the comparator's
share as the offset bench's figure less the pedestal from the weights deck, so the pedestal is
counted once; its transfer's offset without mismatch, in the CI run above, is -0.024, +0.012 and
-0.018 LSB at tt, ss and ff. The converter's systematic offset is thus under 0.03 LSB at every
corner, and its spread is the sigma of 0.39 to 0.42 LSB above; over the 30 samples at each corner
it ranged from -1.04 to +0.68 LSB. The converter has no trim.

Reference. vref feeds the string (eight res_high_po segments, 150 kOhm at typical), which draws 8 uA
at 1.2 V, plus the DAC's switching charge: 12.2 uW from vref at tt is a mean current of 10.2 uA.
Through a reference source of 50 Ohm, as the benches assume, the string's 8 uA lowers vref by 0.4 mV.
That is a gain error of -0.033 %, -0.04 LSB at full scale.

Crossings. Each block's shortest bench also runs once at five crossings of the supply, temperature and
passive ranges (`make crossings`, on the extractions of every drawn block); the table with its
failures is in `doc/crossings.md`, and at commit a6e4d80 every row is met at every crossing. Two
crossings where dac_settle first missed and was mended are kept as the project's rows
dac_settle_ff_low_supply (ff, 1.62 V, 85 C) and dac_settle_ss_hot (ss, 1.62 V, 85 C), which every
sign-off run checks.

Model. `scripts/model_bench.tcl` runs the weights, offset, noise and track decks of each corner and
sample, turns their figures into the model's parameters (`scripts/blocks.tcl`), and runs the model
(`model/datsplice_model.sv`, around `rtl/sar_logic.sv`) once in Icarus for the transition levels, by
bisection with the noise off, and a 1024-sample sine of 509 cycles. `scripts/linearity.tcl` gives
DNL, INL and SNDR. Each weight and tap is the sampled vin that returns the top plate to vcm at the
latch instant, as the weights deck takes it. The comparator offset is the offset bench's less the
reset pedestal, which the weights deck's all-zero level holds already. The sampling lag is the
track time constant against vin. A model sample took 45 to 63 s at ss in the sign-off run.

Two checks see the model itself, since the 16 inputs sit at code centres and a model error moves a
code only beyond 0.5 LSB. The agree bench compares the model's top-plate residue with the
transistors' at every latch instant within 4 LSB of vcm, for decisions of the same trial code,
referred to vin (`scripts/residue.tcl`), and the project's row agree_residue holds it within
0.25 LSB. The model on its ideal parameters reads 0.587 LSB there at tt, while its codes still
agree (`make agree-ideal`, `doc/records/agree-ideal-tt.txt`, from an earlier commit on which only the
split DAC was drawn). At ss the worst of 0.158 LSB falls on the input that follows a full-scale step (code
127 after code 0), where the transistors' top plate has not quite returned to vcm by the sampling
instant, the same effect that the track
row reads at ss (0.63 mV), and the model has no term for it.
`tests/test_model.tcl` runs the model in Icarus on typed parameter files and checks the transition
levels that the charge equation gives, with errors of both signs and a noise case, and a copy with
the offset's sign flipped (`tests/cases/model_offset_sign.patch`) must fail it.

The comparator's input noise is an estimate from .noise of the preamplifier, with the latch as its
load (`benches/noise.sp`): 0.296, 0.284 and 0.321 mV rms at tt, ss and ff on the extracted cells
(the model's block runs in the CI run above), against 0.346 mV at tt on the schematics (`signoff
sim signoff/datsplice.toml noise --corner tt --schematic` on commit ed967fa): the extracted wiring
on the preamplifier's outputs narrows the noise bandwidth. The plan's aim of 0.3 mV is not a row.
The latch's own noise is left out, and the preamplifier's gain of 1.29 to 1.46 hardly divides it.
With the latch at 0.52 mV rms at its input the true figure is up to 1.74 times the estimate,
worst at ss (0.49 mV rms over a gain of 1.29), against 1.63 at tt and 1.49 at ff. The model adds the
estimate, referred to vin, at each decision of the sine.

The first review's case of a register that loads its first trial at the edge that ends track was run
on a patched copy (`make trial-copy`, `doc/records/trial-copy.txt`, from an earlier commit on which only the
DAC core was drawn). The top plate stayed in range, because cnv rises about 1 ns after the bit lines
settle; the register keeps the safer order. The track bench still loads its far-rail bit levels
0.3 ns after the edge that ends track, which the register never does, so its row measures a harder
case than the converter sees.

The sign-off verdict is SIGNOFF PASS for datsplice.toml, cdac.toml, rstring.toml, comparator.toml
and phases.toml, and SIGNOFF OPEN for converter.toml, whose convert row and macro layout stand in
`signoff/pending`.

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
| bias | `cells/bias.sch`, `layout/bias.tcl` | constant-gm reference with res_high_po degeneration in two segments and a start-up branch that turns itself off |
| preamp | `cells/preamp.sch`, `layout/preamp.tcl` | pfet_01v8_lvt pair of 40/1 um in 8 fingers, nfet_01v8 diode loads of 5/3 um in 4 fingers (gain about 1.3), 10 uA tail mirrored from vbp |
| latch | `cells/latch.sch`, `layout/latch.tcl` | StrongARM with an nfet_01v8 input pair of 8/0.5 um and regeneration devices of 4/0.3 um (NMOS) and 2/0.3 um (PMOS), all four inner nodes precharged, and a NAND SR latch |
| phases | `cells/phases.sch`, `layout/phases.tcl` | interlocked inverter chains that order rst_top, smp, smp_b and cnv, and make lclk |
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
with the string_settle deck on its extraction. `signoff run signoff/comparator.toml` checks the bias,
preamplifier and latch likewise, with the comparator deck on their extractions, and `signoff run
signoff/phases.toml` checks the phases and the DAC core, with the sampling deck on their extractions.
`signoff run signoff/converter.toml` holds the locked convert row for the converter drawn as one
macro; the macro and its bench are not built yet, so it ends SIGNOFF OPEN with that row pending.
`.ci/run` builds from source, runs the six configurations side by side, each in its own
build/signoff/NAME, prints the pending list, runs the tests and prints its wall and CPU time.

Other targets:

```
make layout             # the GDS and LEF of every analog block (layout/cdac.tcl, rstring, bias, preamp, latch, phases), in build/layout
make layout-plot        # doc/cdac_layout.png, doc/rstring_layout.png and doc/comparator_layout.png, Magic under Xvfb
make crossings          # each block's shortest bench at five crossings, into doc/crossings.md
make weights-mismatch   # 40 mismatch samples of the weights deck at ss, into doc/records
make schematics         # rewrites the cdac, rstring and phases sheets from their scripts
make flow               # the register's OpenROAD flow and its slack, in build/flow
make flow-plot          # doc/sar_logic_routed.png, OpenROAD under Xvfb, after make flow
make trial-copy         # the convert bench on a register that loads its first trial at the end of track
make agree-ideal        # the agree bench at tt with the model on ideal parameters, into doc/records
make comparator-schematic  # the comparator row on the schematics of bias, preamp and latch at tt, ss, ff, into doc/records
make datasheet          # the datasheet's plots from the last sign-off run, with gnuplot-nox
```

## Run times

Measured on this project's 8-core machine with one thread per ngspice run.

| run | time |
|---|---|
| `.ci/run` with an empty HOME on a clean clone of commit ed967fa: build, the five `signoff run`s side by side, tests | 1227 s wall (1200 s to the end of sign-off), 122 CPU minutes (user) |
| the same on commit bda6948, whose layout scripts share their wire, port and output primitives (every GDS and LEF unchanged), with the same figures | 1328 s wall (1302 s to the end of sign-off), 138 CPU minutes (user) |
| the same on commit 5bc2fba, six `signoff run`s (the converter's has no bench yet and takes 0 s), with the same figures, on a slower 8-core machine | 2491 s wall (2451 s to the end of sign-off), 247 CPU minutes (user) |
| convert bench alone at tt, `signoff sim signoff/datsplice.toml convert --corner tt`, on that slower machine after that run (commit 5bc2fba) | 1263 s wall, 1263 s user |
| convert bench with every analog block extracted, in the run of commit bda6948, at tt, ss and ff | 650 s, 671 s and 639 s |
| agree bench (block runs, convert deck and model), in that run, at tt, ss and ff | 578 s, 595 s and 558 s |
| model bench, one sample at ss, in that run | 45 to 63 s |
| offset bench, one mismatch sample, in that run | 5 to 9 s |
| convert bench alone at tt, `signoff sim signoff/datsplice.toml convert --corner tt`, every analog block extracted (commit ed967fa), on an otherwise idle machine | 598 s wall, 598 s user |
| the same with only the split DAC drawn and extracted (commit 53adc6e) | 372 s |

The agree and convert benches dominate CI. Their corners run side by side, beside the 43 model runs,
and the five small configurations run beside them. The times of single runs are read from their run
folders and include the load of the whole run.

The run of commit 5bc2fba missed the CI budget of 30 minutes and 180 CPU minutes. It did the same
work as the run of bda6948, but on a machine where the convert bench alone at tt took 1263 s against
598 s, so every run took about twice as long. The miss stands in `signoff/pending`.
