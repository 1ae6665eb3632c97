* string_settle: top-plate settling of the drawn string subDAC after every tap switch

* SUPPLIES AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply vdda 1
vlogic logic_supply 0 {vddd}
rlogic logic_supply vddd 1
vreference reference_source 0 {vref}
rreference reference_source vref 50
vcommon common_source 0 {vcm}
rcommon common_source vcm 200

* TOP-PLATE RESET AND CONVERT
* The top plate is reset to vcm until 50 ns with tap 7 on bt, then floats. cnv stays high.
vreset reset_in 0 pwl(0 {vddd} 50.3n {vddd} 50.5n 0)
vconvert convert_in 0 {vddd}
xdrivereset reset_in 0 0 vdda vdda rst_top sky130_fd_sc_hd__buf_2
xdriveconvert convert_in 0 0 vdda vdda cnv sky130_fd_sc_hd__buf_2
xreset vcm rst_top top 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* REGISTER SELECTS
* One tap switch at every second rising edge from 90 ns, each 0.3 ns after its edge, in the
* order 7 0 1 0 2 0 3 0 4 0 5 0 6 5 4 3 2 1 0 7 1 2 3 4 5 6 7 2 7 3 7 4 7 5 7 6. Every tap k is
* reached from k - 1, k + 1, 0 and 7.
vsel0 sel0_in 0 pwl(0 0 90.3n 0 90.5n {vddd} 170.3n {vddd} 170.5n 0 250.3n 0 250.5n {vddd}
+ 330.3n {vddd} 330.5n 0 410.3n 0 410.5n {vddd} 490.3n {vddd} 490.5n 0 570.3n 0 570.5n {vddd}
+ 650.3n {vddd} 650.5n 0 730.3n 0 730.5n {vddd} 810.3n {vddd} 810.5n 0 890.3n 0 890.5n {vddd}
+ 970.3n {vddd} 970.5n 0 1450.3n 0 1450.5n {vddd} 1530.3n {vddd} 1530.5n 0)
vsel1 sel1_in 0 pwl(0 0 170.3n 0 170.5n {vddd} 250.3n {vddd} 250.5n 0 1370.3n 0 1370.5n {vddd}
+ 1450.3n {vddd} 1450.5n 0 1610.3n 0 1610.5n {vddd} 1690.3n {vddd} 1690.5n 0)
vsel2 sel2_in 0 pwl(0 0 330.3n 0 330.5n {vddd} 410.3n {vddd} 410.5n 0 1290.3n 0 1290.5n {vddd}
+ 1370.3n {vddd} 1370.5n 0 1690.3n 0 1690.5n {vddd} 1770.3n {vddd} 1770.5n 0 2170.3n 0 2170.5n
+ {vddd} 2250.3n {vddd} 2250.5n 0)
vsel3 sel3_in 0 pwl(0 0 490.3n 0 490.5n {vddd} 570.3n {vddd} 570.5n 0 1210.3n 0 1210.5n {vddd}
+ 1290.3n {vddd} 1290.5n 0 1770.3n 0 1770.5n {vddd} 1850.3n {vddd} 1850.5n 0 2330.3n 0 2330.5n
+ {vddd} 2410.3n {vddd} 2410.5n 0)
vsel4 sel4_in 0 pwl(0 0 650.3n 0 650.5n {vddd} 730.3n {vddd} 730.5n 0 1130.3n 0 1130.5n {vddd}
+ 1210.3n {vddd} 1210.5n 0 1850.3n 0 1850.5n {vddd} 1930.3n {vddd} 1930.5n 0 2490.3n 0 2490.5n
+ {vddd} 2570.3n {vddd} 2570.5n 0)
vsel5 sel5_in 0 pwl(0 0 810.3n 0 810.5n {vddd} 890.3n {vddd} 890.5n 0 1050.3n 0 1050.5n {vddd}
+ 1130.3n {vddd} 1130.5n 0 1930.3n 0 1930.5n {vddd} 2010.3n {vddd} 2010.5n 0 2650.3n 0 2650.5n
+ {vddd} 2730.3n {vddd} 2730.5n 0)
vsel6 sel6_in 0 pwl(0 0 970.3n 0 970.5n {vddd} 1050.3n {vddd} 1050.5n 0 2010.3n 0 2010.5n {vddd}
+ 2090.3n {vddd} 2090.5n 0 2810.3n 0 2810.5n {vddd})
vsel7 sel7_in 0 pwl(0 {vddd} 90.3n {vddd} 90.5n 0 1530.3n 0 1530.5n {vddd} 1610.3n {vddd}
+ 1610.5n 0 2090.3n 0 2090.5n {vddd} 2170.3n {vddd} 2170.5n 0 2250.3n 0 2250.5n {vddd} 2330.3n
+ {vddd} 2330.5n 0 2410.3n 0 2410.5n {vddd} 2490.3n {vddd} 2490.5n 0 2570.3n 0 2570.5n {vddd}
+ 2650.3n {vddd} 2650.5n 0 2730.3n 0 2730.5n {vddd} 2810.3n {vddd} 2810.5n 0)

xselect0 sel0_in 0 0 vddd vddd sel0 sky130_fd_sc_hd__buf_2
xselect1 sel1_in 0 0 vddd vddd sel1 sky130_fd_sc_hd__buf_2
xselect2 sel2_in 0 0 vddd vddd sel2 sky130_fd_sc_hd__buf_2
xselect3 sel3_in 0 0 vddd vddd sel3 sky130_fd_sc_hd__buf_2
xselect4 sel4_in 0 0 vddd vddd sel4 sky130_fd_sc_hd__buf_2
xselect5 sel5_in 0 0 vddd vddd sel5 sky130_fd_sc_hd__buf_2
xselect6 sel6_in 0 0 vddd vddd sel6 sky130_fd_sc_hd__buf_2
xselect7 sel7_in 0 0 vddd vddd sel7 sky130_fd_sc_hd__buf_2

* STRING
xstring vref 0 bt sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 cnv vdda rstring

* UNIT ARRAY
* The termination unit on bt, and the other fifteen units with their bottom plates held at
* the MSB trial's levels: eight on vref, seven on vss.
xterm top bt sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit1 top vref sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit2 top vref sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit3 top vref sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit4 top vref sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit5 top vref sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit6 top vref sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit7 top vref sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit8 top vref sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit9 top 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit10 top 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit11 top 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit12 top 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit13 top 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit14 top 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit15 top 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* WIRE ESTIMATES BETWEEN BLOCKS
* bt from the string mux to the termination unit, and top to the preamplifier gates
cbt bt 0 4f
ctop top 0 6f

* PREAMPLIFIER INPUT PAIR
* The pair and its diode loads give the top plate its gate load and Miller gain. A 70 kOhm
* tail from vdda stands in for the 10 uA mirror.
rtail vdda tail 70k
xinputp outp top tail vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xinputn outn vcm tail vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xloadp outp outp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloadn outn outn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58

.options reltol=1e-4

.control
set num_threads=1
save v(top) v(bt) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(vddd)
tran 20p 2900n 0 100p

* SWITCH INSTANTS
* Each switch is timed where the new tap's select crosses half supply.
let half = v(vddd)[0]/2
meas tran cross1 when v(sel0)=$&half rise=1
meas tran cross2 when v(sel1)=$&half rise=1
meas tran cross3 when v(sel0)=$&half rise=2
meas tran cross4 when v(sel2)=$&half rise=1
meas tran cross5 when v(sel0)=$&half rise=3
meas tran cross6 when v(sel3)=$&half rise=1
meas tran cross7 when v(sel0)=$&half rise=4
meas tran cross8 when v(sel4)=$&half rise=1
meas tran cross9 when v(sel0)=$&half rise=5
meas tran cross10 when v(sel5)=$&half rise=1
meas tran cross11 when v(sel0)=$&half rise=6
meas tran cross12 when v(sel6)=$&half rise=1
meas tran cross13 when v(sel5)=$&half rise=2
meas tran cross14 when v(sel4)=$&half rise=2
meas tran cross15 when v(sel3)=$&half rise=2
meas tran cross16 when v(sel2)=$&half rise=2
meas tran cross17 when v(sel1)=$&half rise=2
meas tran cross18 when v(sel0)=$&half rise=7
meas tran cross19 when v(sel7)=$&half rise=1
meas tran cross20 when v(sel1)=$&half rise=3
meas tran cross21 when v(sel2)=$&half rise=3
meas tran cross22 when v(sel3)=$&half rise=3
meas tran cross23 when v(sel4)=$&half rise=3
meas tran cross24 when v(sel5)=$&half rise=3
meas tran cross25 when v(sel6)=$&half rise=2
meas tran cross26 when v(sel7)=$&half rise=2
meas tran cross27 when v(sel2)=$&half rise=4
meas tran cross28 when v(sel7)=$&half rise=3
meas tran cross29 when v(sel3)=$&half rise=4
meas tran cross30 when v(sel7)=$&half rise=4
meas tran cross31 when v(sel4)=$&half rise=4
meas tran cross32 when v(sel7)=$&half rise=5
meas tran cross33 when v(sel5)=$&half rise=4
meas tran cross34 when v(sel7)=$&half rise=6
meas tran cross35 when v(sel6)=$&half rise=3

* ERROR 16 NS AFTER EACH SWITCH
* The settled value is taken 76 ns after the switch, just before the next one.
let error = vector(36) * 0
foreach step 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35
  let early = cross$step + 16n
  let late = cross$step + 76n
  meas tran top_early find v(top) at=$&early
  meas tran top_late find v(top) at=$&late
  let error[$step] = abs(top_early - top_late) * 1000
end
let error_mv = vecmax(error)
print error_mv
.endc
.end
