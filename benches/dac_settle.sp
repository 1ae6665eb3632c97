* dac_settle: top-plate settling after every bit and tap step

* SUPPLIES AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply vdda 1
vlogic logic_supply 0 {vddd}
rlogic logic_supply vddd 1
vreference reference_source 0 {vref}
rreference reference_source vref 50
vcommon common_source 0 {vcm}
rcommon common_source vcm 200
* vin sits at 0.6 V through the bit and tap steps. It moves to 0 for the track phase from
* 1050 ns and to 1.2 V for the one from 1170 ns, each just after that phase's clock edge, so
* after the last reading of the step before at every corner, and while the input gates open.
vinput input_source 0 pwl(0 0.6 1050.3n 0.6 1051.3n 0 1170.3n 0 1171.3n 1.2)
rinput input_source vin 1k

* CLOCK AND TRACK FLAG
* Rising clock edges at 10 + 40k ns. trk comes from a kit flip-flop on the same clock and is
* high for the clocks from 10, 1050 and 1170 ns. Each first decision after track then runs
* two clocks, to the end of the run or the next track phase.
vclock clock_source 0 pulse(0 {vddd} 10n 200p 200p 19.8n 40n)
rclock clock_source clk 50
vnext next_source 0 pwl(0 {vddd} 30n {vddd} 30.2n 0 1030n 0 1030.2n {vddd} 1070n {vddd} 1070.2n 0
+ 1150n 0 1150.2n {vddd} 1190n {vddd} 1190.2n 0)
rnext next_source next 1k
vclear clear_source 0 pwl(0 0 5n 0 5.2n {vddd})
rclear clear_source clear 1k
xflag clk next clear 0 0 vddd vddd trk sky130_fd_sc_hd__dfrtp_1

* REGISTER OUTPUTS
* Trial pattern 1000 with tap 0 from the start of track, then one step at every second
* rising edge from 90 ns, each 0.3 ns after its edge. The register loads 1000 with tap 0 again
* at the start of the second track phase and holds it to the end.
vb6 b6_in 0 pwl(0 {vddd} 90.3n {vddd} 90.5n 0 170.3n 0 170.5n {vddd})
vb5 b5_in 0 pwl(0 0 250.3n 0 250.5n {vddd} 330.3n {vddd} 330.5n 0)
vb4 b4_in 0 pwl(0 0 410.3n 0 410.5n {vddd} 490.3n {vddd} 490.5n 0)
vb3 b3_in 0 pwl(0 0 570.3n 0 570.5n {vddd} 650.3n {vddd} 650.5n 0)
vsel0 sel0_in 0 pwl(0 {vddd} 730.3n {vddd} 730.5n 0 810.3n 0 810.5n {vddd} 890.3n {vddd} 890.5n 0
+ 1050.3n 0 1050.5n {vddd})
vsel1 sel1_in 0 0
vsel2 sel2_in 0 0
vsel3 sel3_in 0 pwl(0 0 970.3n 0 970.5n {vddd} 1050.3n {vddd} 1050.5n 0)
vsel4 sel4_in 0 pwl(0 0 890.3n 0 890.5n {vddd} 970.3n {vddd} 970.5n 0)
vsel5 sel5_in 0 0
vsel6 sel6_in 0 0
vsel7 sel7_in 0 pwl(0 0 730.3n 0 730.5n {vddd} 810.3n {vddd} 810.5n 0)

xdrive6 b6_in 0 0 vddd vddd b6 sky130_fd_sc_hd__buf_2
xdrive5 b5_in 0 0 vddd vddd b5 sky130_fd_sc_hd__buf_2
xdrive4 b4_in 0 0 vddd vddd b4 sky130_fd_sc_hd__buf_2
xdrive3 b3_in 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2
xselect0 sel0_in 0 0 vddd vddd sel0 sky130_fd_sc_hd__buf_2
xselect1 sel1_in 0 0 vddd vddd sel1 sky130_fd_sc_hd__buf_2
xselect2 sel2_in 0 0 vddd vddd sel2 sky130_fd_sc_hd__buf_2
xselect3 sel3_in 0 0 vddd vddd sel3 sky130_fd_sc_hd__buf_2
xselect4 sel4_in 0 0 vddd vddd sel4 sky130_fd_sc_hd__buf_2
xselect5 sel5_in 0 0 vddd vddd sel5 sky130_fd_sc_hd__buf_2
xselect6 sel6_in 0 0 vddd vddd sel6 sky130_fd_sc_hd__buf_2
xselect7 sel7_in 0 0 vddd vddd sel7 sky130_fd_sc_hd__buf_2

* DAC, STRING, PHASES, PREAMP AND LATCH
* lclk is held low, so the StrongARM stays in precharge and its inputs load the preamplifier as
* they do between latch edges in the converter, without its kickback.
xphases clk trk rst_top smp smp_b cnv lclk vdda 0 phases
xdac top vin vref vcm bt b6 b5 b4 b3 rst_top smp smp_b cnv vdda 0 cdac
xstring vref 0 bt sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 cnv vdda rstring
xpreamp top vcm outp outn vbp vdda 0 preamp
xlatch outp outn 0 cmp vdda 0 latch
xbias vbp vdda 0 bias

* WIRE ESTIMATES
ctop top 0 6f
cbt bt 0 4f
cwire_p outp 0 2f
cwire_n outn 0 2f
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
save v(top) v(b6) v(b5) v(b4) v(b3) v(sel0) v(sel3) v(sel4) v(sel7) v(cnv) v(vdda) v(vddd)
tran 20p 1290n 0 100p

* STEP INSTANTS
let half = v(vddd)[0]/2
meas tran cross1 when v(b6)=$&half fall=1
meas tran cross2 when v(b6)=$&half rise=1
meas tran cross3 when v(b5)=$&half rise=1
meas tran cross4 when v(b5)=$&half fall=1
meas tran cross5 when v(b4)=$&half rise=1
meas tran cross6 when v(b4)=$&half fall=1
meas tran cross7 when v(b3)=$&half rise=1
meas tran cross8 when v(b3)=$&half fall=1
meas tran cross9 when v(sel7)=$&half rise=1
meas tran cross10 when v(sel0)=$&half rise=1 from=800n
meas tran cross11 when v(sel4)=$&half rise=1
meas tran cross12 when v(sel3)=$&half rise=1

* The first decisions after track at vin = 0 and 1.2 V, where every bottom plate leaves vin at
* once when cnv rises.
let half_analog = v(vdda)[0]/2
meas tran cross13 when v(cnv)=$&half_analog rise=1 from=1080n
meas tran cross14 when v(cnv)=$&half_analog rise=1 from=1200n

* ERROR 16 NS AFTER EACH STEP
* The settled value is taken 76 ns after the step, just before the next one.
let error = vector(15) * 0
foreach step 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let early = cross$step + 16n
  let late = cross$step + 76n
  meas tran top_early find v(top) at=$&early
  meas tran top_late find v(top) at=$&late
  let error[$step] = abs(top_early - top_late) * 1000
end

let error_b6_mv = (error[1] + error[2] + abs(error[1] - error[2])) / 2
let error_b5_mv = (error[3] + error[4] + abs(error[3] - error[4])) / 2
let error_b4_mv = (error[5] + error[6] + abs(error[5] - error[6])) / 2
let error_b3_mv = (error[7] + error[8] + abs(error[7] - error[8])) / 2
let tap_first = (error[9] + error[10] + abs(error[9] - error[10])) / 2
let tap_second = (error[11] + error[12] + abs(error[11] - error[12])) / 2
let error_tap_mv = (tap_first + tap_second + abs(tap_first - tap_second)) / 2
let error_first0_mv = error[13]
let error_first12_mv = error[14]
let error_mv = vecmax(error)
print error_b6_mv error_b5_mv error_b4_mv error_b3_mv error_tap_mv error_first0_mv error_first12_mv error_mv
.endc
.end
