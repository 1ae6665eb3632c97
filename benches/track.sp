* track: sampled input after full-scale input steps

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
* is high for one clock from 10, 90 and 170 ns, and for six clocks from 250 ns.
vclock clock_source 0 pulse(0 {vddd} 10n 200p 200p 19.8n 40n)
rclock clock_source clk 50
vnext next_source 0 pwl(0 {vddd} 30n {vddd} 30.2n 0 70n 0 70.2n {vddd} 110n {vddd} 110.2n 0
+ 150n 0 150.2n {vddd} 190n {vddd} 190.2n 0 230n 0 230.2n {vddd} 470n {vddd} 470.2n 0)
rnext next_source next 1k
vclear clear_source 0 pwl(0 0 5n 0 5.2n {vddd})
rclear clear_source clear 1k
xflag clk next clear 0 0 vddd vddd trk sky130_fd_sc_hd__dfrtp_1

* INPUT
* Full-scale steps at the edges that start the second and third track phases, then 20 mV
* steps ending at 0.02, 0.6, 0.75, 0.85, 0.95 and 1.2 V in the long fourth phase for the time
* constants. The gates are weakest near 0.85 V, where the NMOS is nearly off and the PMOS weak.
vinput input_source 0 pwl(0 0 90n 0 91n 1.2 170n 1.2 171n 0
+ 280n 0 281n 0.02 300n 0.02 301n 0.58 315n 0.58 316n 0.6
+ 340n 0.6 341n 0.73 355n 0.73 356n 0.75 380n 0.75 381n 0.83 395n 0.83 396n 0.85
+ 420n 0.85 421n 0.93 435n 0.93 436n 0.95 460n 0.95 461n 1.18 475n 1.18 476n 1.2)
rinput input_source vin 1k

* REGISTER OUTPUTS
* As in the converter, the register holds the last conversion's code until the edge that starts
* track, then loads the MSB trial (b6..b3 = 1000, tap 0) and holds it through track. Each change
* comes 0.3 ns after its clock edge. The register keeps its last trial until track, so the
* conversion from 50 ns ends at code 0 with the LSB trial still on the string (0000, tap 1, bt at
* vref / 8) and all 16 units leave vss for the rising step at 90 ns. The one from 130 ns ends at
* code 127 (1111, tap 7), so all 16 leave vref (bt 7/8 of it) for the falling step at 170 ns.
* The MSB trial is held from 170 ns to the end, through the long fourth track phase.
vb6 b6_in 0 pwl(0 {vddd} 50.3n {vddd} 50.5n 0 90.3n 0 90.5n {vddd})
vb5 b5_in 0 pwl(0 0 130.3n 0 130.5n {vddd} 170.3n {vddd} 170.5n 0)
vb4 b4_in 0 pwl(0 0 130.3n 0 130.5n {vddd} 170.3n {vddd} 170.5n 0)
vb3 b3_in 0 pwl(0 0 130.3n 0 130.5n {vddd} 170.3n {vddd} 170.5n 0)
vsel0 sel0_in 0 pwl(0 {vddd} 50.3n {vddd} 50.5n 0 90.3n 0 90.5n {vddd} 130.3n {vddd} 130.5n 0
+ 170.3n 0 170.5n {vddd})
vsel1 sel1_in 0 pwl(0 0 50.3n 0 50.5n {vddd} 90.3n {vddd} 90.5n 0)
vsel7 sel7_in 0 pwl(0 0 130.3n 0 130.5n {vddd} 170.3n {vddd} 170.5n 0)
xdrive6 b6_in 0 0 vddd vddd b6 sky130_fd_sc_hd__buf_2
xdrive5 b5_in 0 0 vddd vddd b5 sky130_fd_sc_hd__buf_2
xdrive4 b4_in 0 0 vddd vddd b4 sky130_fd_sc_hd__buf_2
xdrive3 b3_in 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2
xselect0 sel0_in 0 0 vddd vddd sel0 sky130_fd_sc_hd__buf_2
xselect1 sel1_in 0 0 vddd vddd sel1 sky130_fd_sc_hd__buf_2
xselect2 0 0 0 vddd vddd sel2 sky130_fd_sc_hd__buf_2
xselect3 0 0 0 vddd vddd sel3 sky130_fd_sc_hd__buf_2
xselect4 0 0 0 vddd vddd sel4 sky130_fd_sc_hd__buf_2
xselect5 0 0 0 vddd vddd sel5 sky130_fd_sc_hd__buf_2
xselect6 0 0 0 vddd vddd sel6 sky130_fd_sc_hd__buf_2
xselect7 sel7_in 0 0 vddd vddd sel7 sky130_fd_sc_hd__buf_2

* DAC, STRING, PHASES, PREAMP AND LATCH
* The StrongARM runs on the phases' lclk as in the converter. It evaluates in the second half
* of every track clock and resets at the edge that ends track, 0.5 ns before rst_top falls,
* so its kickback reaches the top plate while the reset switch still holds it.
xphases clk trk rst_top smp smp_b cnv lclk vdda 0 phases
xdac top vin vref vcm bt b6 b5 b4 b3 rst_top smp smp_b cnv vdda 0 cdac
xstring vref 0 bt sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 cnv vdda rstring
xpreamp top vcm outp outn vbp vdda 0 preamp
xlatch outp outn lclk cmp vdda 0 latch
xbias vbp vdda 0 bias

* WIRE ESTIMATES
ctop top 0 6f
cbt bt 0 4f
cwire_p outp 0 2f
cwire_n outn 0 2f
cvin vin 0 2f
cb6 b6 0 2f
cb5 b5 0 2f
cb4 b4 0 2f
cb3 b3 0 2f
csel0 sel0 0 2f
csel1 sel1 0 2f
csel2 sel2 0 2f
csel3 sel3 0 2f
csel4 sel4 0 2f
csel5 sel5 0 2f
csel6 sel6 0 2f
csel7 sel7 0 2f
crst rst_top 0 2f
csmp smp 0 2f
csmpb smp_b 0 2f
ccnv cnv 0 2f
ctrk trk 0 2f
clclk lclk 0 2f

.options reltol=1e-4

.control
set num_threads=1
save v(supply) v(input_source) v(top) v(common_source) v(rst_top) v(bt) v(xdac.bottom6) v(xdac.bottom5) v(xdac.bottom4) v(xdac.bottom3)
tran 20p 500n 0 100p

* SAMPLED VALUES
* Plates are read 0.5 ns before rst_top crosses half supply. During the edge the reset gate's
* own feedthrough moves them by about 1 mV, the same for every input, and reading early can
* only overstate the tracking error.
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

* The top plate counts too. A slow reset switch leaves the bottom plates on vin while the
* top plate is still far from vcm, and the sampled charge is wrong.
let error_mv = (plate_error_mv + top_error_mv + abs(plate_error_mv - top_error_mv)) / 2

* TIME CONSTANTS
* The tail of a small step from 90 % to 99 % spans ln(10) time constants.
compose step_start values 280n 315n 355n 395n 435n 475n
compose step_base values 0 0.58 0.73 0.83 0.93 1.18
let tau = vector(6) * 0
foreach step 0 1 2 3 4 5
  let start = step_start[$step]
  let level90 = step_base[$step] + 0.018
  let level99 = step_base[$step] + 0.0198
  foreach plate xdac.bottom6 xdac.bottom5 xdac.bottom4 xdac.bottom3 bt
    meas tran tail90 when v($plate)=$&level90 rise=1 from=$&start
    meas tran tail99 when v($plate)=$&level99 rise=1 from=$&start
    let plate_tau = (tail99 - tail90) / ln(10) * 1e9
    let tau[$step] = (tau[$step] + plate_tau + abs(tau[$step] - plate_tau)) / 2
  end
end

let tau_0_ns = tau[0]
let tau_mid_ns = tau[1]
let tau_075_ns = tau[2]
let tau_085_ns = tau[3]
let tau_095_ns = tau[4]
let tau_top_ns = tau[5]
let tau_max_ns = vecmax(tau)
print error_mv plate_error_mv top_error_mv tau_0_ns tau_mid_ns tau_075_ns tau_085_ns tau_095_ns tau_top_ns tau_max_ns
.endc
.end
