* Datsplice convert bench
* 16 conversions at 25 MHz after reset; each vin step lands at the start of its track phase.
.include $ROOT/netlist/datsplice.spice

* SUPPLIES AND REFERENCES
vsa sa 0 {vdd}
rsa sa vdda 1
vsd sd 0 {vddd}
rsd sd vddd 1
vsr sr 0 {vref}
rsr sr vref 50
vsc sc 0 {vcm}
rsc sc vcm 200

* CLOCK AND RESET
vclk sclk 0 pulse(0 {vddd} 0 200p 200p 19.8n 40n)
rclk sclk clk 50
vrst srst 0 pwl(0 0 10n 0 10.2n {vddd})
rrst srst rst_n 50

* INPUT
* Codes 0, 127, 9, 118, 18, 109, 27, 100, 36, 91, 45, 82, 54, 73, 63, 64 at their centres
vin sin 0 pwl(
+ 0 {0.5*vref/128}
+ 400n {0.5*vref/128} 401n {127.5*vref/128}
+ 720n {127.5*vref/128} 721n {9.5*vref/128}
+ 1040n {9.5*vref/128} 1041n {118.5*vref/128}
+ 1360n {118.5*vref/128} 1361n {18.5*vref/128}
+ 1680n {18.5*vref/128} 1681n {109.5*vref/128}
+ 2000n {109.5*vref/128} 2001n {27.5*vref/128}
+ 2320n {27.5*vref/128} 2321n {100.5*vref/128}
+ 2640n {100.5*vref/128} 2641n {36.5*vref/128}
+ 2960n {36.5*vref/128} 2961n {91.5*vref/128}
+ 3280n {91.5*vref/128} 3281n {45.5*vref/128}
+ 3600n {45.5*vref/128} 3601n {82.5*vref/128}
+ 3920n {82.5*vref/128} 3921n {54.5*vref/128}
+ 4240n {54.5*vref/128} 4241n {73.5*vref/128}
+ 4560n {73.5*vref/128} 4561n {63.5*vref/128}
+ 4880n {63.5*vref/128} 4881n {64.5*vref/128}
+ )
rin sin vin 1k

xdut vdda vddd 0 vref vcm vin clk rst_n d6 d5 d4 d3 d2 d1 d0 valid datsplice

* OUTPUT LOADS
* one readout flip-flop input and 20 um of wire each
cd6 d6 0 5f
cd5 d5 0 5f
cd4 d4 0 5f
cd3 d3 0 5f
cd2 d2 0 5f
cd1 d1 0 5f
cd0 d0 0 5f
cvalid valid 0 5f

.control
set num_threads=1
save valid d6 d5 d4 d3 d2 d1 d0 xdut.top xdut.rst_top sa sd sr vsa#branch vsd#branch vsr#branch
+ clk vcm xdut.b6 xdut.b5 xdut.b4 xdut.b3 xdut.sel0 xdut.sel1 xdut.sel2 xdut.sel3 xdut.sel4 xdut.sel5
+ xdut.sel6 xdut.sel7
tran 0.2n 5.4u

* POWER
* Conversions 2 to 16 run from 400 ns to 5200 ns
let power_a = -v(sa)*vsa#branch
let power_d = -v(sd)*vsd#branch
let power_r = -v(sr)*vsr#branch
meas tran mean_a avg power_a from=400n to=5200n
meas tran mean_d avg power_d from=400n to=5200n
meas tran mean_r avg power_r from=400n to=5200n
let power_uw = (mean_a + mean_d + mean_r)*1e6
let power_vdda_uw = mean_a*1e6
let power_vddd_uw = mean_d*1e6
let power_vref_uw = mean_r*1e6
print power_uw power_vdda_uw power_vddd_uw power_vref_uw

* WAVEFORMS FOR THE CODE AND RESIDUE READERS
linearize valid d6 d5 d4 d3 d2 d1 d0 xdut.top xdut.rst_top clk vcm xdut.b6 xdut.b5 xdut.b4 xdut.b3
+ xdut.sel0 xdut.sel1 xdut.sel2 xdut.sel3 xdut.sel4 xdut.sel5 xdut.sel6 xdut.sel7
set wr_singlescale
set wr_vecnames
wrdata convert.txt valid d6 d5 d4 d3 d2 d1 d0 xdut.top xdut.rst_top clk vcm xdut.b6 xdut.b5 xdut.b4
+ xdut.b3 xdut.sel0 xdut.sel1 xdut.sel2 xdut.sel3 xdut.sel4 xdut.sel5 xdut.sel6 xdut.sel7
.endc
.end
