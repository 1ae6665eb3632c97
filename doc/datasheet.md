# Datsplice datasheet

Datsplice is a 7-bit successive-approximation ADC for one channel of an X-ray readout chip in
SKY130. It samples a single-ended input of 0 to 1.2 V once every eight clocks of 25 MHz
(3.125 MS/s) and works from a 1.62 to 1.98 V supply over 0 to 85 C. The DAC is split: a 4-bit
array of MIM capacitors (8, 4, 2 and 1 units) and a 1-unit termination capacitor whose bottom
plate is driven by a 3-bit res_high_po string. The input is sampled on the bottom plates, and a
PMOS-input preamplifier with a StrongARM latch makes each decision. The converter has no trim.

```
 vin --+                       vcm --+--------------------+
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

The output code is floor(vin / LSB) with LSB = vref / 128 = 9.375 mV. At every decision
threshold the top plate is back at vcm, where it was sampled, so the nonlinear capacitance on the
top plate does not bend the transfer.

## Ports

| port | direction | description |
|---|---|---|
| vdda | supply | analog supply, 1.62 to 1.98 V |
| vddd | supply | logic supply, same range, a separate pin |
| vss | ground | the only ground |
| vref | input | 1.2 V reference, about 10 uA mean load |
| vcm | input | 0.6 V common mode |
| vin | input | 0 to 1.2 V, sampled onto 16 units of the DAC |
| clk | input | 25 MHz, about 50 % duty |
| rst_n | input | asynchronous reset, low active, released through a two-stage synchroniser |
| d6..d0 | output | code of the last conversion, changes at the rising edge that ends it |
| valid | output | high for one clock, rising at the edge at which d changes |

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| vdda, vddd | 1.62 | 1.8 | 1.98 | V |
| temperature | 0 | 27 | 85 | C |
| vref | | 1.2 | | V |
| vcm | | 0.6 | | V |
| vin | 0 | | 1.2 | V |
| clk | | 25 | | MHz |
| source impedance of vin, as simulated | | 1 | | kOhm |
| source impedance of vref, vcm, as simulated | | 50, 200 | | Ohm |

## Timing of a conversion

A conversion takes eight clocks. Clock 0 tracks, and clocks 1 to 7 decide bits 6 to 0. The
input is sampled when rst_top falls after the rising edge that ends track. Each bit decision is
made by the latch at the falling clock edge and taken by the register at the next rising edge.

| event | clock edge |
|---|---|
| register loads the MSB trial (1000, tap 0) | rising edge that starts track |
| sampling instant | rising edge that ends track, through the phases chain |
| latch decision of bit 6 .. bit 0 | falling edges of clocks 1 .. 7 |
| d changes, valid rises | rising edge that ends clock 7, which starts the next track |
| valid falls | next rising edge |

The latency from the sampling edge to a new code is seven clocks (280 ns). After rst_n rises the
first track phase lasts until the synchroniser has released the register, two clocks later.

## Results

Every figure below comes from `signoff run signoff/datsplice.toml` in `.ci/run` on a clean clone
of commit ed967fa (SIGNOFF PASS, run beside the other four configurations, all SIGNOFF PASS, 1227 s
for the whole of CI on 8 cores), unless its row says otherwise. The corners are tt (1.8 V, 27 C),
ss (1.62 V, 0 C, resistors and capacitors high) and ff (1.98 V, 85 C, resistors and capacitors
low). The source column says what was simulated. Every analog block is drawn: "extracted" is the
converter, or a bench of its blocks, with the DAC core, the string subDAC, the bias, the
preamplifier, the latch and the phases extracted from their Magic layouts, the register's gate
netlist and the kit's standard cells from their SPICE netlists, which carry no junction areas or
wiring, and estimated loads only on the wires between blocks. "Extracted core", "extracted
string", "extracted comparator" and "extracted phases and core" are blocks' extractions in their
own configurations (`signoff run signoff/cdac.toml`, `rstring.toml`, `comparator.toml` and
`phases.toml`, in the same CI run).
"Model" is the real-number SystemVerilog model, whose weights, taps, offset, noise and sampling lag
come from block runs of the same corner and sample on the extracted blocks.

| figure | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| code error of the 16 stepped inputs (LSB) | at most 1 | 0 | 0 | 0 | extracted |
| model codes against transistor codes, 16 inputs (LSB) | at most 1 | 0 | 0 | 0 | model and extracted |
| model against transistor top-plate residue within 4 LSB of vcm (LSB) | at most 0.25 | 0.020 | 0.158 | 0.010 | model and extracted |
| DNL without mismatch (LSB) | at most 0.5 | 0.041 | 0.052 | 0.046 | model |
| INL without mismatch (LSB) | | 0.038 | 0.085 | 0.036 | model |
| DNL yield, 40 mismatch samples within 0.5 LSB | at least 0.95 | | 1.00 (40 of 40) | | model |
| worst DNL of the 40 samples (LSB) | | | 0.077 | | model |
| worst INL of the 40 samples (LSB) | at most 0.3 | | 0.124 | | model |
| SNDR, 1.553 MHz sine of 0.59 V amplitude (dB) | at least 41 | 43.54 | 43.23 | 43.51 | model |
| SNDR over the 40 samples (dB) | | | 41.03 to 43.63 | | model |
| ENOB (bits) | | 6.94 | 6.89 | 6.94 | model |
| converter offset before trim, comparator mismatch and reset pedestal: mean of 30 samples (LSB) | | -0.026 | -0.025 | -0.026 | extracted |
| converter offset before trim: sigma of 30 samples (LSB) | at most 0.5 | 0.400 | 0.417 | 0.394 | extracted |
| offset of the transfer without mismatch (LSB) | | -0.024 | 0.012 | -0.018 | model |
| gain error of the transfer (%) | | -0.036 | -0.036 | -0.041 | model |
| comparator input noise, estimate from .noise without the latch's own noise (mV rms) | | 0.296 | 0.284 | 0.321 | extracted |
| the same referred to vin (LSB rms) | | 0.037 | 0.035 | 0.042 | extracted |
| power from vdda, vddd and vref, register cells without junction areas or wiring, so low (uW) | at most 150 at tt | 69.3 | 53.8 | 97.8 | extracted |
| of which vdda (uW) | | 39.5 | 28.8 | 59.8 | extracted |
| of which vddd, the register, the same, low (uW) | | 17.6 | 13.5 | 25.0 | extracted |
| of which vref (uW) | | 12.2 | 11.6 | 13.1 | extracted |
| comparator resolve time for 1 mV after 100 mV (ns) | at most 10 | 3.62 | 5.56 | 2.61 | extracted |
| DAC top-plate error 16 ns after a bit switch (mV) | at most 2.3 | 0.438 | 0.553 | 0.588 | extracted |
| the same at ff with 1.62 V, and at ss with 85 C (mV) | at most 2.3 | | 0.677 | 0.583 | extracted |
| sampled-input error after a 0 to 1.2 V step that moves all 16 units (mV) | at most 2.3 | 0.007 | 0.632 | 0.001 | extracted |
| largest bit-weight or tap-step error (LSB) | at most 0.25 | 0.043 | 0.051 | 0.049 | extracted |
| top-plate divider alpha | at least 0.8 | 0.847 | 0.863 | 0.822 | extracted |
| rst_top to smp at the end of track (ns) | at least 0.3 | 0.724 | 1.109 | 0.544 | extracted |
| smp and smp_b to cnv at the end of track (ns) | at least 0.2 | 0.480 | 0.680 | 0.393 | extracted |
| bias start-up after the supply ramp (us) | at most 2 | 0.028 | 0.143 | 0 | extracted |
| string subDAC alone: top-plate error 16 ns after the worst tap switch (mV) | at most 2.3 | 0.093 | 0.452 | 0.024 | extracted string |
| DAC core alone: top-plate error after each step (mV) | at most 2.3 | 0.102 | 0.475 | 0.119 | extracted core |
| comparator alone: resolve time for 1 mV after 100 mV (ns) | at most 10 | 3.64 | 5.60 | 2.62 | extracted comparator |
| phases with the DAC core: sampled value after a full-scale step, plates at the far rail (mV) | at most 2.3 | 0.055 | 0.565 | 0.006 | extracted phases and core |

Offset is given before trim. The offset bench decides with the DAC core's reset group on the top
plate, so its figure holds the reset pedestal as well as the comparator's mismatch, and it is the
converter's offset, not the comparator's alone. Its sigma of about 0.40 LSB (3.8 mV) is the spread
that a part shows, because the converter has no trim. Over the 30 samples at each corner it ranged
from -1.04 to +0.68 LSB. On the comparator's schematics the same bench gives a sigma of 0.35 LSB at
tt: the extraction gives each finger of the preamplifier as its own device, and the kit's mismatch
for those fingers is wider. Without mismatch the drawn comparator adds under 0.03 LSB of offset
(-0.28, +0.09 and -0.22 mV at tt, ss and ff, `signoff sim signoff/datsplice.toml offset --samples 0`
on commit c494cb0). The offset of the transfer without mismatch (model) is the same quantity at the
nominal part: the model takes the pedestal from the weights deck and the comparator's share as the
offset bench's figure less that pedestal, so the pedestal is counted once. It is under 0.03 LSB.
A positive offset reads high.

The noise is an estimate from .noise of the preamplifier, with the StrongARM's inputs as its
load: the output noise from 1 kHz to 100 GHz divided by the low-frequency gain. ngspice has no
periodic noise analysis, so the latch's own noise and the sampled kT/C noise (about 0.12 mV rms
on 16 units) are not in it. The preamplifier's gain of 1.29 to 1.46 hardly divides the latch's own
noise. With the latch at 0.52 mV rms at its input, the true input noise is up to 1.74 times the
estimate, worst at ss (0.49 mV rms over a gain of 1.29), and 1.63 and 1.49 times at tt and ff. The
model adds the estimate, referred to vin, as Gaussian noise at each decision of the sine. It is
about 0.04 LSB rms.

The register (sar_logic) goes through the kit's stock OpenROAD flow on sky130hd at a 40 ns clock
in the same run. It routes with no violation, on a die of 42.8 by 42.8 um (1831.8 um2, about 60 %
utilisation). With a 5 % derate its worst setup or hold slack is 0.183 ns over ss_n40C_1v60 and
ss_100C_1v60 and 0.120 ns over ff_100C_1v95 and ff_n40C_1v95. The port budgets count from the
registers' mean clock arrival. Its Icarus bench finds no failure in 492 conversions around the
ideal model, and the reset test finds no unknown output after the synchroniser releases.

Every analog block is drawn, each extracted in every bench of the converter. The sizes and areas
are the bounding boxes of the GDS, whose areas `signoff run` records in the same CI run. The blocks
are not yet placed as one macro, so the wires between them carry estimated loads.

| block | size (um) | area (um2) | contents |
|---|---|---|---|
| cdac, the DAC core | 44.04 by 50.33 | 2216.3 | 6 by 6 MIM array with dummy ring, bit switches, sampling gates, top-plate reset |
| rstring, the string subDAC | 18.99 by 43.66 | 829.1 | 8 res_high_po segments with end dummies, 8:1 mux with cnv gating |
| bias | 22.80 by 15.16 | 345.7 | constant-gm mirror units of one size, start-up trickle pair, res_high_po degeneration |
| preamp | 21.75 by 24.63 | 535.7 | pair and loads in common centroid with end dummies, seven tail units, MIM band limit |
| latch | 18.80 by 14.03 | 263.8 | StrongARM with interdigitated pairs and dummies, shielded output tracks, buffers, SR latch |
| phases | 22.05 by 6.87 | 151.4 | one row of gate columns: clock, trk, cnv and rst_top gates, delays, split drivers |
| analog blocks together | | 4341.9 | |
| sar_logic, the routed register's die | 42.80 by 42.80 | 1831.8 | |

`signoff run` finds no DRC error (antenna rules aside) and an LVS match for each analog block,
writes a LEF view of each, and gives the "alone" rows above on the extractions. The extracted top
plate of the core couples 17.77, 8.97, 4.42, 2.29 and 2.29 fF to the bottom plates of bits 6 to 3
and the termination (8:4.04:1.99:1.03:1.03), and 7.64 fF to vss.

## Plots

The plots are drawn by `make datasheet` from the data that the benches wrote in the sign-off run
above. Each says in its title that it is generated and from which run.

![DNL and INL of the worst sample at ss](datasheet_linearity.png)

DNL and INL against code for the sample at ss with the largest DNL (sample 30 of 40, model). The
step at the MSB (code 63, -0.077 LSB) is the largest.

![Spectrum of the near-Nyquist sine](datasheet_spectrum.png)

Spectrum of 1024 samples of a 509-cycle sine at tt (model, noise on).

![Top plate during one conversion](datasheet_transient.png)

Top plate during the track of 1.195 V after a code of 0 and its conversion, at tt (converter with
every analog block extracted, from the convert bench). rst_top holds the top plate at vcm in track, and
each bit step then halves the distance to vcm.

![DAC core layout](cdac_layout.png)

![String subDAC layout](rstring_layout.png)

![Comparator: bias, preamplifier and latch at one scale](comparator_layout.png)

![Register after routing](sar_logic_routed.png)

## Not measured

- SNDR, DNL and INL on transistors: they come from the model alone, which the 16-input bench
  compares with the transistors code for code and by the top-plate residue near each threshold.
- The latch's own noise, the sampled kT/C noise and any noise in transient simulation.
- The converter as one macro: the blocks are drawn one by one, so there is no converter area
  beyond the sum of the blocks' areas, and the wires between blocks (top plate, bt, phase and bit
  lines) carry estimated loads. The register's netlist in the converter benches is the
  synthesised one, without its clock tree and without its routed wiring.
- The register's power with its cells' junction areas and wiring. The power rows leave both out,
  so the vddd share and the total read low.
- Supply and reference rejection, a reference source other than 50 Ohm, clock jitter, input
  frequencies other than the one sine, and metastability rates.
- Mismatch at tt and ff for the linearity, which is judged at ss only, and process corners other
  than tt, ss and ff (the crossings of `make crossings` cover the block benches once, outside CI).
