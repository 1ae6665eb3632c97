Comparator offset referred to vin, by bisection on the DAC bottom plate

.param before = -0.1
.param level = 0
.csparam lsb_mv = {vref/128*1e3}

* SUPPLY AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply vdda 1
vcommon common 0 {vcm}
rcommon common vcm 200

* CLOCK
* The latch evaluates while clk is low: the 100 mV decision from 20 ns, the trial from 60 ns.
vclock clock_source 0 pulse({vdd} 0 20n 200p 200p 19.8n 40n)
rclock clock_source clk 50
xclock clk 0 0 vdda vdda lclk sky130_fd_sc_hd__inv_2
clclk lclk 0 2f

* DAC UNITS
* The bottom plate takes the 100 mV level 3 ns after the top plate is released and the trial
* level 3 ns after the rising clk edge, as the bit switches would.
vbottom bottom_source 0 pwl(0 {vcm} 9n {vcm} 10n {vcm+before} 42n {vcm+before} 43n {vcm+level})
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
* Top-plate wiring, from the extraction of the drawn DAC core: 7.64 fF to vss, 0.05 fF to
* rst_top and 0.11 fF to rst_b
ctop top 0 7.64f
ctoprst top rst_top 0.05f
ctoprstb top rst_b 0.11f

* TOP PLATE RESET
* The cdac's reset group: the reset NMOS, and the dummy on the top plate that its inverter turns on
* as rst_top falls, so that the pedestal is the one the converter sees.
vreset reset_source 0 pwl(0 0 6n 0 6.2n {vdd})
rreset reset_source reset_in 50
xresetdrive reset_in 0 0 vdda vdda rst_top sky130_fd_sc_hd__inv_2
crst rst_top 0 2f
xreset top rst_top vcm 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xrstinvp rst_b rst_top vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436
+ pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xrstinvn rst_b rst_top 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218
+ pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xrstdummy top rst_b top 0 sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 nf=1 ad=0.203 as=0.203
+ pd=1.98 ps=1.98 nrd=0.414 nrs=0.414 sa=0 sb=0 sd=0

* COMPARATOR
xbias vbp vdda 0 bias
xpreamp top vcm outp outn vbp vdda 0 preamp
xlatch outp outn lclk cmp vdda 0 latch

* REGISTER INPUT
ccmp cmp 0 2f
xregister clk cmp vdda 0 0 vdda vdda q sky130_fd_sc_hd__dfrtp_1

* offset_lsb is the bottom-plate level, relative to vcm, below which cmp keeps the trial bit.
* A positive offset makes the converter read high.
.control
set num_threads=1
* A 100 ps largest step moves the offset by at most one 0.0625 mV step of the bisection against
* 50 ps, and halves the run time.
save v(vdda) v(top) v(vcm) v(outp) v(outn) v(cmp) v(xlatch.out_p) v(xlatch.out_n)

* PEDESTAL AND GAIN
* Both levels stay within 2 mV, so the preamplifier is read in its linear range before each edge.
alterparam before = -0.002
alterparam level = 0.002
reset
tran 100p 79.5n 0 100p
let input = v(top) - v(vcm)
let output = v(outp) - v(outn)
meas tran pedestal find input at=9n
meas tran input_low find input at=19.5n
meas tran input_high find input at=59.5n
meas tran output_low find output at=19.5n
meas tran output_high find output at=59.5n
let pedestal_mv = pedestal*1e3
let preamp_gain = -(output_high - output_low)/(input_high - input_low)
set pedestal_keep = $&pedestal_mv
set gain_keep = $&preamp_gain

* BISECTION
* Each trial follows a 100 mV decision of the other sign. A trial whose StrongARM outputs do
* not split, or whose cmp disagrees with them, stops the bench with an error.
set low = -0.064
set high = 0.064
set failed = 0
let trial = 0
while trial lt 11
  let middle = ($low + $high)/2
  let before = -0.1
  if middle lt 0
    let before = 0.1
  end
  alterparam before = $&before
  alterparam level = $&middle
  set trial_keep = $&trial
  set middle_keep = $&middle
  set before_keep = $&before
  reset
  tran 100p 79.5n 0 100p
  meas tran supply find v(vdda) at=79n
  meas tran first_p find v(xlatch.out_p) at=39n
  meas tran first_n find v(xlatch.out_n) at=39n
  meas tran first_cmp find v(cmp) at=39n
  meas tran trial_p find v(xlatch.out_p) at=79n
  meas tran trial_n find v(xlatch.out_n) at=79n
  meas tran trial_cmp find v(cmp) at=79n
  let first_kept = first_cmp gt supply/2
  let first_split = (first_n - first_p)*(2*first_kept - 1) gt supply/2
  let first_right = first_kept eq ($before_keep lt 0)
  let kept = trial_cmp gt supply/2
  let split = (trial_n - trial_p)*(2*kept - 1) gt supply/2
  if first_split and first_right and split
    if kept
      set low = $middle_keep
    else
      set high = $middle_keep
    end
  else
    echo "offset trial $trial_keep at $middle_keep V gave no decision"
    set failed = 1
    break
  end
  let trial = $trial_keep + 1
end

if $failed
  meas tran no_decision when v(vdda)=100
  let offset_lsb = no_decision
  print offset_lsb
else
  let offset_mv = ($low + $high)/2*1e3
  let offset_lsb = offset_mv/lsb_mv
  let pedestal_mv = $pedestal_keep
  let preamp_gain = $gain_keep
  print offset_lsb offset_mv preamp_gain pedestal_mv
end
.endc
.end
