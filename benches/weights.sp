* weights: bit weights and tap steps as the sampled vin that returns the top plate to vcm

.param b6 = 0
.param b5 = 0
.param b4 = 0
.param b3 = 0
.param tap = 0
.param level = {vref/2 - 0.01}

* SUPPLIES AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply vdda 1
vlogic logic_supply 0 {vddd}
rlogic logic_supply vddd 1
vreference reference_source 0 {vref}
rreference reference_source vref 50
vcommon common_source 0 {vcm}
rcommon common_source vcm 200
vinput input_source 0 {level}
rinput input_source vin 1k

* CLOCK AND TRACK FLAG
* trk comes from a kit flip-flop held set until 5 ns, so the operating point is the end of a
* long track phase and the rising edge at 10 ns ends it. The latch instant follows the falling
* edge near 30 ns.
vclock clock_source 0 pulse(0 {vddd} 10n 200p 200p 19.8n 40n)
rclock clock_source clk 50
vset set_source 0 pwl(0 0 5n 0 5.2n {vddd})
rset set_source set_b 1k
xflag clk 0 set_b 0 0 vddd vddd trk sky130_fd_sc_hd__dfstp_1

* REGISTER OUTPUTS
* The trial pattern is held from the start of track, as the register holds it.
vb6 b6_in 0 {b6*vddd}
vb5 b5_in 0 {b5*vddd}
vb4 b4_in 0 {b4*vddd}
vb3 b3_in 0 {b3*vddd}
vsel0 sel0_in 0 {tap == 0 ? vddd : 0}
vsel1 sel1_in 0 {tap == 1 ? vddd : 0}
vsel2 sel2_in 0 {tap == 2 ? vddd : 0}
vsel3 sel3_in 0 {tap == 3 ? vddd : 0}
vsel4 sel4_in 0 {tap == 4 ? vddd : 0}
vsel5 sel5_in 0 {tap == 5 ? vddd : 0}
vsel6 sel6_in 0 {tap == 6 ? vddd : 0}
vsel7 sel7_in 0 {tap == 7 ? vddd : 0}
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

* DAC, STRING, PHASES AND PREAMP LOAD
xphases clk trk rst_top smp smp_b cnv lclk vdda 0 phases
xdac top vin vref vcm bt b6 b5 b4 b3 rst_top smp smp_b cnv vdda 0 cdac
xstring vref 0 bt sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 cnv vdda rstring
xbias vbp vdda 0 bias
xpreamp top vcm outp outn vbp vdda 0 preamp
xlatch outp outn lclk cmp vdda 0 latch

* WIRES BETWEEN BLOCKS
ctop top 0 6f
cbt bt 0 4f
crst rst_top 0 4f
csmp smp 0 4f
csmpb smp_b 0 4f
ccnv cnv 0 4f
clclk lclk 0 2f

.options reltol=1e-5

.control
set num_threads=1
save v(top) v(vcm) v(bt) v(lclk) v(supply) v(reference_source)

* PATTERNS
* Each run samples vin at the pattern's nominal threshold and reads the top plate at the latch
* instant. The pattern columns are b6 b5 b4 b3 tap and the nominal threshold in LSB.
let pattern_b6 = vector(13) * 0
let pattern_b5 = vector(13) * 0
let pattern_b4 = vector(13) * 0
let pattern_b3 = vector(13) * 0
let pattern_tap = vector(13) * 0
let nominal = vector(13) * 0
let equivalent = vector(13) * 0
let termination = vector(13) * 0
let pattern_b6[1] = 1
let nominal[1] = 64
let pattern_b5[2] = 1
let nominal[2] = 32
let pattern_b4[3] = 1
let nominal[3] = 16
let pattern_b3[4] = 1
let nominal[4] = 8
let k = 1
while k <= 7
  let pattern_tap[k + 4] = k
  let nominal[k + 4] = k
  let k = k + 1
end

* DIVIDER
* The MSB pattern 10 mV either side of its threshold gives alpha at the top plate's own level.
* Vectors made after a transient live in its plot, so every result is copied to the constants
* plot before the next run.
alterparam b6 = 1
reset
tran 20p 40n 0 100p
let half_now = v(supply)[0]/2
let lsb_now = v(reference_source)[0]/128
meas tran latch_instant when v(lclk)=$&half_now rise=1 from=25n
meas tran top_below find v(top) at=latch_instant
set half_text = "$&half_now"
set lsb_text = "$&lsb_now"
set below_text = "$&top_below"
setplot const
let half = $half_text
let lsb = $lsb_text
let top_below = $below_text
let applied = 64*lsb + 0.01
alterparam level = $&applied
reset
tran 20p 40n 0 100p
meas tran latch_instant when v(lclk)=$half_text rise=1 from=25n
meas tran top_above find v(top) at=latch_instant
set above_text = "$&top_above"
setplot const
let alpha = (top_below - $above_text)/0.02

* RESIDUALS
* A pattern's level is the vin for which the top plate would sit at vcm at the latch instant:
* v(top) - vcm = alpha (level - vin), so level = vin + residual / alpha.
let run = 0
while run <= 11
  let bit = pattern_b6[run]
  alterparam b6 = $&bit
  let bit = pattern_b5[run]
  alterparam b5 = $&bit
  let bit = pattern_b4[run]
  alterparam b4 = $&bit
  let bit = pattern_b3[run]
  alterparam b3 = $&bit
  let bit = pattern_tap[run]
  alterparam tap = $&bit
  let applied = nominal[run] * lsb
  alterparam level = $&applied
  reset
  tran 20p 40n 0 100p
  meas tran latch_instant when v(lclk)=$half_text rise=1 from=25n
  meas tran top_latch find v(top) at=latch_instant
  meas tran common_latch find v(vcm) at=latch_instant
  meas tran bt_latch find v(bt) at=latch_instant
  let residual = top_latch - common_latch
  set residual_text = "$&residual"
  set bt_text = "$&bt_latch"
  setplot const
  let equivalent[run] = applied + $residual_text/alpha
  let termination[run] = $bt_text
  let run = run + 1
end

* ERRORS IN LSB
* Weights and tap steps are taken from the all-zero pattern and the tap below, so the
* converter's offset stays out of them and is printed on its own.
let offset_dac_lsb = equivalent[0]/lsb
let error_b6_lsb = (equivalent[1] - equivalent[0])/lsb - 64
let error_b5_lsb = (equivalent[2] - equivalent[0])/lsb - 32
let error_b4_lsb = (equivalent[3] - equivalent[0])/lsb - 16
let error_b3_lsb = (equivalent[4] - equivalent[0])/lsb - 8
let step = vector(8) * 0
let step[1] = (equivalent[5] - equivalent[0])/lsb - 1
let k = 2
while k <= 7
  let step[k] = (equivalent[k + 4] - equivalent[k + 3])/lsb - 1
  let k = k + 1
end
let error_tap1_lsb = step[1]
let error_tap2_lsb = step[2]
let error_tap3_lsb = step[3]
let error_tap4_lsb = step[4]
let error_tap5_lsb = step[5]
let error_tap6_lsb = step[6]
let error_tap7_lsb = step[7]
let worst = vecmax(abs(step))
let bits = abs(error_b6_lsb)
let bits = (bits + abs(error_b5_lsb) + abs(bits - abs(error_b5_lsb)))/2
let bits = (bits + abs(error_b4_lsb) + abs(bits - abs(error_b4_lsb)))/2
let bits = (bits + abs(error_b3_lsb) + abs(bits - abs(error_b3_lsb)))/2
let error_lsb = (worst + bits + abs(worst - bits))/2
print alpha offset_dac_lsb error_b6_lsb error_b5_lsb error_b4_lsb error_b3_lsb
print error_tap1_lsb error_tap2_lsb error_tap3_lsb error_tap4_lsb error_tap5_lsb error_tap6_lsb error_tap7_lsb
print error_lsb

* TERMINATION LEVELS
* bt at the latch instant with taps 0 and 7, from which the model takes the termination weight
let bt_zero_v = termination[0]
let bt_top_v = termination[11]
print bt_zero_v bt_top_v
.endc
.end
