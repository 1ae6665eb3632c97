* cdac_settle: top-plate settling of the drawn DAC core after every bit, tap and track step

* comparator input pair, follows the preamplifier's sizing
.param preamp_w=40 preamp_l=1

* SUPPLIES AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply vdda 1
vlogic logic_supply 0 {vddd}
rlogic logic_supply vddd 1
vreference reference_source 0 {vref}
rreference reference_source vref 50
vcommon common_source 0 {vcm}
rcommon common_source vcm 200
vinput input_source 0 pwl(0 0.6 1048n 0.6 1049n 0 1168n 0 1169n 1.2)
rinput input_source vin 1k

* PHASES
* Track until 50 ns, then the bit and tap steps of the dac_settle bench. Two more track phases
* follow, at vin = 0 V and 1.2 V, each ending in the first decision with pattern 1000 and tap 0.
* Track ends with rst_top, then smp and smp_b, then cnv. It starts with cnv, then rst_top, then smp.
vrst rst_in 0 pwl(0 {vddd} 50.3n {vddd} 50.5n 0 1050.8n 0 1051n {vddd} 1090.3n {vddd} 1090.5n 0
+ 1170.8n 0 1171n {vddd} 1210.3n {vddd} 1210.5n 0)
vsmp smp_in 0 pwl(0 {vddd} 50.8n {vddd} 51n 0 1051.3n 0 1051.5n {vddd} 1090.8n {vddd} 1091n 0
+ 1171.3n 0 1171.5n {vddd} 1210.8n {vddd} 1211n 0)
vsmpb smp_b_in 0 pwl(0 0 50.8n 0 51n {vddd} 1051.3n {vddd} 1051.5n 0 1090.8n 0 1091n {vddd}
+ 1171.3n {vddd} 1171.5n 0 1210.8n 0 1211n {vddd})
vcnv cnv_in 0 pwl(0 0 51.3n 0 51.5n {vddd} 1050.3n {vddd} 1050.5n 0 1091.3n 0 1091.5n {vddd}
+ 1170.3n {vddd} 1170.5n 0 1211.3n 0 1211.5n {vddd})

* REGISTER OUTPUTS
* Pattern 1000 from the start, then one step at every second rising edge from 90 ns.
vb6 b6_in 0 pwl(0 {vddd} 90.3n {vddd} 90.5n 0 170.3n 0 170.5n {vddd})
vb5 b5_in 0 pwl(0 0 250.3n 0 250.5n {vddd} 330.3n {vddd} 330.5n 0)
vb4 b4_in 0 pwl(0 0 410.3n 0 410.5n {vddd} 490.3n {vddd} 490.5n 0)
vb3 b3_in 0 pwl(0 0 570.3n 0 570.5n {vddd} 650.3n {vddd} 650.5n 0)

xdrive6 b6_in 0 0 vddd vddd b6 sky130_fd_sc_hd__buf_2
xdrive5 b5_in 0 0 vddd vddd b5 sky130_fd_sc_hd__buf_2
xdrive4 b4_in 0 0 vddd vddd b4 sky130_fd_sc_hd__buf_2
xdrive3 b3_in 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2
xdriverst rst_in 0 0 vdda vdda rst_top sky130_fd_sc_hd__buf_2
xdrivesmp smp_in 0 0 vdda vdda smp sky130_fd_sc_hd__buf_2
xdrivesmpb smp_b_in 0 0 vdda vdda smp_b sky130_fd_sc_hd__buf_2
xdrivecnv cnv_in 0 0 vdda vdda cnv sky130_fd_sc_hd__buf_2

* STRING TAP
* Mid-string Thevenin voltage behind two string segments (41.5 kOhm at ss), then the tap's
* mux gate enabled by cnv. Seven more gates, held off, load bt with their junctions.
vtap tap_source 0 pwl(0 0 730.3n 0 730.5n {7*vref/8} 810.3n {7*vref/8} 810.5n 0
+ 890.3n 0 890.5n {4*vref/8} 970.3n {4*vref/8} 970.5n {3*vref/8} 1060n {3*vref/8} 1060.2n 0)
xsegment1 tap_source tap_middle 0 sky130_fd_pr__res_high_po w=0.69 l=38.7
xsegment2 tap_middle tap 0 sky130_fd_pr__res_high_po w=0.69 l=38.7
xenable cnv_in 0 0 vdda vdda enable sky130_fd_sc_hd__buf_2
xenableb cnv_in 0 0 vdda vdda enable_b sky130_fd_sc_hd__inv_2
xmuxn bt enable tap 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmuxp bt enable_b tap vdda sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xoffn1 bt 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffn2 bt 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffn3 bt 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffn4 bt 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffn5 bt 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffn6 bt 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffn7 bt 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffp1 bt vdda 0 vdda sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xoffp2 bt vdda 0 vdda sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xoffp3 bt vdda 0 vdda sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xoffp4 bt vdda 0 vdda sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xoffp5 bt vdda 0 vdda sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xoffp6 bt vdda 0 vdda sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xoffp7 bt vdda 0 vdda sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* DAC CORE
xdac top vin vref vcm bt b6 b5 b4 b3 rst_top smp smp_b cnv vdda 0 cdac

* PREAMPLIFIER INPUT PAIR
* The pair and its diode loads give the top plate its gate load and Miller gain. A 70 kOhm
* tail from vdda stands in for the 10 uA mirror.
rtail vdda tail 70k
xinputp outp top tail vdda sky130_fd_pr__pfet_01v8_lvt w={preamp_w} l={preamp_l} nf=4
+ ad={preamp_w*0.145} as={preamp_w*0.2175} pd={4*(preamp_w/4+0.29)} ps={6*(preamp_w/4+0.29)}
xinputn outn vcm tail vdda sky130_fd_pr__pfet_01v8_lvt w={preamp_w} l={preamp_l} nf=4
+ ad={preamp_w*0.145} as={preamp_w*0.2175} pd={4*(preamp_w/4+0.29)} ps={6*(preamp_w/4+0.29)}
xloadp outp outp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloadn outn outn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58

.options reltol=1e-4

.control
set num_threads=1
save v(top) v(b6) v(b5) v(b4) v(b3) v(cnv) v(tap_source) v(vddd) v(vdda)
tran 20p 1290n 0 100p

* STEP INSTANTS
let half = v(vddd)[0]/2
let half_analog = v(vdda)[0]/2
meas tran cross1 when v(b6)=$&half fall=1
meas tran cross2 when v(b6)=$&half rise=1
meas tran cross3 when v(b5)=$&half rise=1
meas tran cross4 when v(b5)=$&half fall=1
meas tran cross5 when v(b4)=$&half rise=1
meas tran cross6 when v(b4)=$&half fall=1
meas tran cross7 when v(b3)=$&half rise=1
meas tran cross8 when v(b3)=$&half fall=1
* tap steps are timed where they cross their middle, with vref at 1.2 V at every corner
meas tran cross9 when v(tap_source)=0.5 rise=1
meas tran cross10 when v(tap_source)=0.5 fall=1
meas tran cross11 when v(tap_source)=0.3 rise=2
meas tran cross12 when v(tap_source)=0.525 fall=2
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
