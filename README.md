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

Every figure below comes from the schematic (transistor level, with junction areas and the estimated
wire loads of `netlist/datsplice.spice`). No layout is drawn yet, and the model does not exist yet.

The figures come from `signoff run signoff/datsplice.toml` inside `.ci/run`, on a clean clone of
commit 21fe94a. The corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C, resistors and capacitors high)
and ff (1.98 V, 85 C, resistors and capacitors low).

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| comparator resolve time for 1 mV after 100 mV (ns) | at most 10 | 0.94 | 2.11 | 0.54 | met |
| DAC top-plate error 16 ns after a bit switch (mV) | at most 2.3 | 0.046 | 0.115 | 0.007 | met |
| sampled-input error after a 0 to 1.2 V step (mV) | at most 2.3 | 0.0004 | 0.580 | 0.001 | met |
| largest code error of the 16 inputs (LSB) | at most 1 | 0 | 0 | 0 | met |
| power from vdda, vddd and vref (uW) | at most 150, tt | 60.1 | 46.4 | 86.3 | met |
| of which vddd, the register (uW) | | 17.3 | 13.4 | 24.3 | |
| bias start-up after the supply ramp (us) | at most 2 | 0 | 0.097 | 0 | met |
| final preamplifier tail current (uA) | 5 to 20 | 10.07 | 7.84 | 13.97 | met |
| lowest top-plate voltage during conversion (V) | at least -0.1 | 0.036 | 0.026 | 0.053 | met |
| highest top-plate voltage during conversion (V) | at most vdda + 0.1 | 1.277 | 1.298 | 1.221 | met |
| rst_top to smp at the end of track (ns) | at least 0.3 | 0.550 | 0.823 | 0.421 | met |
| smp and smp_b to cnv at the end of track (ns) | at least 0.2 | 0.328 | 0.451 | 0.264 | met |
| DNL yield, 40 samples at ss (model) | at least 0.95 | | | | not built |
| model against transistor codes (LSB) | at most 1 | | | | not built |
| SNDR, near-Nyquist sine (model, stretch) | at least 41 dB | | | | not built |
| INL in 40 samples (model, stretch) | at most 0.3 LSB | | | | not built |
| register bench, reset test and flow slack | | | | | not built |

All 16 inputs convert to their ideal codes at every corner.

The StrongARM with one inner precharge device left out (`tests/faults/latch_no_precharge.patch`) gives
20 ns at tt, ss and ff in the same run, so spec:comparator catches it.

The preamplifier's input-referred noise is an estimate from .noise of the preamplifier alone, with the
latch as its load: 0.42 mV rms at tt, 0.36 mV at ss and 0.65 mV at ff. It was run in a scratch deck
outside the project, so it stays open until a bench of the project prints it. The plan aimed below
0.3 mV, and no row of the specification limits it.

The sign-off verdict is SIGNOFF OPEN: every row that fails is on the pending list
(`signoff/pending`), which also names each part of the specification not built yet.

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
| valid | output | high for the clock after d changes |

## Blocks

| block | file | contents |
|---|---|---|
| cdac | `cells/cdac.sch` | 16 active 4 by 4 um MIM units (8, 4, 2, 1 and the termination) and 20 dummies, lvt sampling gates, matched vref and vss switches, top-plate reset NMOS |
| rstring | `cells/rstring.sch` | eight res_high_po segments (150 kOhm at typical) and an 8:1 lvt mux onto bt, enabled by cnv |
| bias | `cells/bias.sch` | constant-gm reference with a res_high_po resistor and a start-up branch that turns itself off |
| preamp | `cells/preamp.sch` | pfet_01v8_lvt pair of 40/1 um, nfet_01v8 diode loads of 1.5/3 um (gain about 2.4), 10 uA tail mirrored from vbp |
| latch | `cells/latch.sch` | StrongARM with an nfet_01v8 input pair of 8/0.5 um, all four inner nodes precharged, and a NAND SR latch |
| phases | `cells/phases.sch` | interlocked inverter chains that order rst_top, smp, smp_b and cnv, and make lclk |
| sar_logic | `rtl/sar_logic.sv` | state counter, trial and result registers, tap decoder, output register, reset synchroniser |

bias, preamp and latch are drawn by hand in xschem, with each sub-circuit in a labelled box, the
reason for each size beside its device and the typical operating point beside the branch. The
regular sheets, cdac, rstring and phases, are written by a short script each beside the sheet
(`cells/*_sheet.tcl`); `make schematics` rewrites them, and a test checks that the committed sheets
equal what the scripts write. Yosys maps the register to
sky130_fd_sc_hd (`scripts/synth.tcl`), and `scripts/gate_spice.tcl` writes the gate netlist as a SPICE
subcircuit with the pin order of the kit's cell netlists. `netlist/datsplice.spice` is hand-written
and joins the leaves.

## Use

The project needs ngspice 45, xschem, Yosys with read_slang, tclsh 8.6, make, and `signoff`, the
project's sign-off command, with the SKY130 kit in `$PDK_ROOT`. Only a last line of SIGNOFF PASS from
`signoff run` is signed off.

Two commands do all the set-up and work:

```
make convert   # builds everything and converts the 16 bench inputs at typical, printing their codes
make test      # builds everything and runs the project's own tests
```

`signoff run signoff/datsplice.toml` runs every bench at the tt, ss and ff corners, the planted faults
and the checks of the locked limits. `.ci/run` builds from source, runs it, prints the pending list
and runs the tests.

## Run times

Measured on this project's 8-core machine with one thread per ngspice run. The single runs are
`signoff sim` runs of commit 56e4284, before the bottom-plate wire loads were added to the netlist.

| run | time |
|---|---|
| `.ci/run` on a clean clone, build and sign-off | 777 s (about 13 minutes, against a 25-minute aim) |
| convert bench at tt, single thread (`signoff sim signoff/datsplice.toml convert --corner tt`) | 626 s (the plan aims under 600 s) |
| convert bench at ss and at ff, single thread | 716 s and 685 s |
| one comparator run at tt | 4.1 s |

The convert bench dominates CI. Its three corners run side by side.
