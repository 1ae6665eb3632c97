Comparator resolve time for 1 mV after 100 mV of the other sign

* SUPPLY AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply vdda 1
vcommon common 0 {vcm}
rcommon common vcm 200

* CLOCK
* The latch evaluates while clk is low, from 60 ns on every 40 ns.
vclock clock_source 0 pulse({vdd} 0 60n 200p 200p 19.8n 40n)
rclock clock_source clk 50
xclock clk 0 0 vdda vdda lclk sky130_fd_sc_hd__inv_2
clclk lclk 0 2f

* DAC UNITS
* Each bottom-plate step is placed 3 ns after a rising clk edge, as the bit switches would be.
* The reset leaves the top plate 0.5 to 1.3 mV below vcm, so a first run measures that pedestal
* and the top-plate divider, and the 1 mV levels are then set so that the comparator input
* itself is 1 mV.
.param step_rise = -0.001
.param step_fall = 0.001
vbottom bottom_source 0 pwl(0 {vcm} 42n {vcm} 43n {vcm+0.1} 82n {vcm+0.1} 83n {vcm+step_rise}
+ 122n {vcm+step_rise} 123n {vcm-0.1} 162n {vcm-0.1} 163n {vcm+step_fall})
rbottom bottom_source bottom 50
cbottom bottom 0 10f  $ five bottom-plate lines
xunit1 top bottom sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xunit2 top bottom sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xunit3 top bottom sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xunit4 top bottom sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xunit5 top bottom sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xunit6 top bottom sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xunit7 top bottom sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xunit8 top bottom sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xunit9 top bottom sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xunit10 top bottom sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xunit11 top bottom sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xunit12 top bottom sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xunit13 top bottom sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xunit14 top bottom sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xunit15 top bottom sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xunit16 top bottom sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
ctop top 0 6f

* TOP PLATE RESET
* rst_top is high until 30 ns and the top plate floats from then on.
vreset reset_source 0 pwl(0 0 30n 0 30.2n {vdd})
rreset reset_source reset_in 50
xresetdrive reset_in 0 0 vdda vdda rst_top sky130_fd_sc_hd__inv_2
crst rst_top 0 2f
xreset top rst_top vcm 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0

* COMPARATOR
xbias vbp vdda 0 bias
xpreamp top vcm outp outn vbp vdda 0 preamp
xlatch outp outn lclk cmp vdda 0 latch

* REGISTER INPUT
ccmp cmp 0 2f
xregister clk cmp vdda 0 0 vdda vdda q sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
save v(vdda) v(lclk) v(cmp) v(top) v(vcm)

* PEDESTAL AND DIVIDER
tran 10p 60n 0 50p
let input = v(top) - v(vcm)
meas tran pedestal find input at=41n
meas tran stepped find input at=59n
let alpha = (stepped - pedestal)/0.1
let level = (-0.001 - pedestal)/alpha
alterparam step_rise = $&level
let level = (0.001 - pedestal)/alpha
alterparam step_fall = $&level
let pedestal_mv = pedestal*1e3
print alpha pedestal_mv
reset

* DECISIONS
tran 10p 201n 0 50p
let lclk_level = v(lclk)/v(vdda)
let cmp_level = v(cmp)/v(vdda)
let input = v(top) - v(vcm)

* LATCH EDGES OF THE 1 MV DECISIONS
meas tran edge_rise when lclk_level=0.5 rise=1 from=95n to=105n
meas tran edge_fall when lclk_level=0.5 rise=1 from=175n to=185n
meas tran input_rise find input at=99n
meas tran input_fall find input at=179n

* FULL SWING
* A wrong or missing decision never crosses, so its measure keeps -1 and prints the whole window.
let cmp_rise = -1
let cmp_fall = -1
meas tran cmp_rise when cmp_level=0.9 rise=1 from=100n to=120n
meas tran cmp_fall when cmp_level=0.1 fall=1 from=180n to=200n
let resolve_rise_ns = 20
let resolve_fall_ns = 20
if cmp_rise > 0
  let resolve_rise_ns = (cmp_rise - edge_rise)*1e9
end
if cmp_fall > 0
  let resolve_fall_ns = (cmp_fall - edge_fall)*1e9
end
let resolve_ns = resolve_rise_ns
if resolve_fall_ns > resolve_ns
  let resolve_ns = resolve_fall_ns
end
let input_rise_mv = input_rise*1e3
let input_fall_mv = input_fall*1e3
print resolve_ns resolve_rise_ns resolve_fall_ns input_rise_mv input_fall_mv
.endc
.end
