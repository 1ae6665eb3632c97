* sampling: sampled input of the drawn phases and DAC core after full-scale input steps

* SUPPLIES AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply vdda 1
vlogic logic_supply 0 {vddd}
rlogic logic_supply vddd 1
vreference reference_source 0 {vref}
rreference reference_source vref 50
vcommon common_source 0 {vcm}
rcommon common_source vcm 200

* CLOCK AND TRACK FLAG
* Rising clock edges at 10 + 40k ns. trk comes from a kit flip-flop on the same clock and
* is high for one clock from 10, 90 and 170 ns.
vclock clock_source 0 pulse(0 {vddd} 10n 200p 200p 19.8n 40n)
rclock clock_source clk 50
vnext next_source 0 pwl(0 {vddd} 30n {vddd} 30.2n 0 70n 0 70.2n {vddd} 110n {vddd} 110.2n 0
+ 150n 0 150.2n {vddd} 190n {vddd} 190.2n 0)
rnext next_source next 1k
vclear clear_source 0 pwl(0 0 5n 0 5.2n {vddd})
rclear clear_source clear 1k
xflag clk next clear 0 0 vddd vddd trk sky130_fd_sc_hd__dfrtp_1

* INPUT
* Full-scale steps at the edges that start the second and third track phases
vinput input_source 0 pwl(0 0 90n 0 91n 1.2 170n 1.2 171n 0)
rinput input_source vin 1k

* BIT LINES AND TERMINATION
* Every bottom plate sits at the far rail before each step: all on vss through the conversion
* from 50 ns before the rising step, all on vref through the one from 130 ns before the
* falling step. The register's MSB trial is loaded 0.3 ns after each edge that starts track.
* The register changes no bit line at the edge that ends track: its first decision comes a
* clock later. The far-rail levels are therefore loaded 20.3 ns into each conversion, where
* the register's later edges would load them, and not at the sampling instant. Loaded 0.3 ns
* after the edge that ends track, they kicked the bottom plates by 2 mV through the switch
* drivers just before rst_top fell, which the converter never does.
* The string is not part of this bench, so a kit transmission gate on cnv, as in the string
* mux, puts the termination plate on the same rail.
vb6 b6_in 0 pwl(0 {vddd} 70.3n {vddd} 70.5n 0 90.3n 0 90.5n {vddd})
vb5 b5_in 0 pwl(0 0 150.3n 0 150.5n {vddd} 170.3n {vddd} 170.5n 0)
vb4 b4_in 0 pwl(0 0 150.3n 0 150.5n {vddd} 170.3n {vddd} 170.5n 0)
vb3 b3_in 0 pwl(0 0 150.3n 0 150.5n {vddd} 170.3n {vddd} 170.5n 0)
xdrive6 b6_in 0 0 vddd vddd b6 sky130_fd_sc_hd__buf_2
xdrive5 b5_in 0 0 vddd vddd b5 sky130_fd_sc_hd__buf_2
xdrive4 b4_in 0 0 vddd vddd b4 sky130_fd_sc_hd__buf_2
xdrive3 b3_in 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2
vterm term_source 0 pwl(0 0 150.3n 0 150.5n {vref} 170.3n {vref} 170.5n 0)
rterm term_source term 50
xinvert cnv 0 0 vdda vdda cnv_b sky130_fd_sc_hd__inv_1
xtermn term cnv bt 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtermp term cnv_b bt vdda sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* PHASES AND DAC CORE
xphases clk trk rst_top smp smp_b cnv lclk vdda 0 phases
xdac top vin vref vcm bt b6 b5 b4 b3 rst_top smp smp_b cnv vdda 0 cdac

* PREAMPLIFIER INPUT PAIR
* The pair and its diode loads give the top plate its gate load and Miller gain. A 70 kOhm
* tail from vdda stands in for the 10 uA mirror.
rtail vdda tail 70k
xinputp outp top tail vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
xinputn outn vcm tail vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
xloadp outp outp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=3 nf=4 ad=0.725 as=1.0875 pd=6.16 ps=9.24
xloadn outn outn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=3 nf=4 ad=0.725 as=1.0875 pd=6.16 ps=9.24

* WIRE ESTIMATES BETWEEN BLOCKS
* lclk also carries the gates of the latch's tail and precharge devices, about 4 fF.
ctop top 0 6f
cbt bt 0 4f
cvin vin 0 2f
cb6 b6 0 2f
cb5 b5 0 2f
cb4 b4 0 2f
cb3 b3 0 2f
crst rst_top 0 2f
csmp smp 0 2f
csmpb smp_b 0 2f
ccnv cnv 0 2f
ctrk trk 0 2f
clclk lclk 0 6f

.options reltol=1e-4

.control
set num_threads=1
save v(supply) v(input_source) v(top) v(common_source) v(rst_top) v(bt) v(xdac.bottom6) v(xdac.bottom5) v(xdac.bottom4) v(xdac.bottom3)
tran 20p 230n 0 100p

* SAMPLED VALUES
* Plates are read 0.5 ns before rst_top crosses half supply, as in the track bench.
let half = v(supply)[0] / 2
meas tran edge_rise when v(rst_top)=$&half fall=1 from=125n
meas tran edge_fall when v(rst_top)=$&half fall=1 from=205n
let sample_rise = edge_rise - 0.5n
let sample_fall = edge_fall - 0.5n
let plate_error_mv = 0
let top_error_mv = 0
foreach instant sample_rise sample_fall
  let moment = $instant
  meas tran final find v(input_source) at=$&moment
  meas tran common find v(common_source) at=$&moment
  meas tran top_sampled find v(top) at=$&moment
  let deviation = abs(top_sampled - common) * 1000
  let top_error_mv = (top_error_mv + deviation + abs(top_error_mv - deviation)) / 2
  foreach plate xdac.bottom6 xdac.bottom5 xdac.bottom4 xdac.bottom3 bt
    meas tran sampled find v($plate) at=$&moment
    let deviation = abs(sampled - final) * 1000
    let plate_error_mv = (plate_error_mv + deviation + abs(plate_error_mv - deviation)) / 2
  end
end
let error_mv = (plate_error_mv + top_error_mv + abs(plate_error_mv - top_error_mv)) / 2
print error_mv plate_error_mv top_error_mv
.endc
.end
