* phases: switch ordering at the start and end of track

* SUPPLIES AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply vdda 1
vlogic logic_supply 0 {vddd}
rlogic logic_supply vddd 1
vreference reference_source 0 {vref}
rreference reference_source vref 50
vcommon common_source 0 {vcm}
rcommon common_source vcm 200
vinput input_source 0 {vcm}
rinput input_source vin 1k

* CLOCK AND TRACK FLAG
* trk comes from a kit flip-flop on the same clock. It rises at the edges at 50 ns and
* 210 ns and falls at 90 ns and 250 ns.
vclock clock_source 0 pulse(0 {vddd} 10n 200p 200p 19.8n 40n)
rclock clock_source clk 50
vnext next_source 0 pulse(0 {vddd} 30n 200p 200p 39.8n 160n)
rnext next_source next 1k
vclear clear_source 0 pwl(0 0 5n 0 5.2n {vddd})
rclear clear_source clear 1k
xflag clk next clear 0 0 vddd vddd trk sky130_fd_sc_hd__dfrtp_1

* DUT
xphases clk trk rst_top smp smp_b cnv lclk vdda 0 phases

* LOADS
* MSB trial pattern 1000 with tap 0, as during track
vhigh high 0 {vddd}
xdrive6 high 0 0 vddd vddd b6 sky130_fd_sc_hd__buf_2
xdrive5 0 0 0 vddd vddd b5 sky130_fd_sc_hd__buf_2
xdrive4 0 0 0 vddd vddd b4 sky130_fd_sc_hd__buf_2
xdrive3 0 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2
xselect0 high 0 0 vddd vddd sel0 sky130_fd_sc_hd__buf_2
xselect1 0 0 0 vddd vddd sel1 sky130_fd_sc_hd__buf_2
xselect2 0 0 0 vddd vddd sel2 sky130_fd_sc_hd__buf_2
xselect3 0 0 0 vddd vddd sel3 sky130_fd_sc_hd__buf_2
xselect4 0 0 0 vddd vddd sel4 sky130_fd_sc_hd__buf_2
xselect5 0 0 0 vddd vddd sel5 sky130_fd_sc_hd__buf_2
xselect6 0 0 0 vddd vddd sel6 sky130_fd_sc_hd__buf_2
xselect7 0 0 0 vddd vddd sel7 sky130_fd_sc_hd__buf_2
xdac top vin vref vcm bt b6 b5 b4 b3 rst_top smp smp_b cnv vdda 0 cdac
xstring vref 0 bt sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 cnv vdda rstring
* Latch inputs sit near the preamp output common mode with a small difference.
vlatchp latch_p_source 0 0.72
rlatchp latch_p_source latch_p 1k
vlatchn latch_n_source 0 0.70
rlatchn latch_n_source latch_n 1k
xlatch latch_p latch_n lclk cmp vdda 0 latch

* WIRE ESTIMATES
ctop top 0 6f
cbt bt 0 4f
crst rst_top 0 2f
csmp smp 0 2f
csmpb smp_b 0 2f
ccnv cnv 0 2f
clclk lclk 0 2f

.control
set num_threads=1
save v(supply) v(clk) v(rst_top) v(smp) v(smp_b) v(cnv) v(lclk)
tran 5p 270n 0 20p

* CROSSINGS
* Start of track at the 210 ns edge, end of track at the 250 ns edge
let half = v(supply)[0] / 2
meas tran cnv_fall when v(cnv)=$&half fall=1 from=200n
meas tran rst_rise when v(rst_top)=$&half rise=1 from=200n
meas tran smp_rise when v(smp)=$&half rise=1 from=200n
meas tran edge_end when v(clk)=$&half rise=1 from=240n
meas tran rst_fall when v(rst_top)=$&half fall=1 from=240n
meas tran smp_fall when v(smp)=$&half fall=1 from=240n
meas tran smpb_rise when v(smp_b)=$&half rise=1 from=240n
meas tran cnv_rise when v(cnv)=$&half rise=1 from=240n
meas tran clk_fall when v(clk)=$&half fall=1 from=220n
meas tran lclk_rise when v(lclk)=$&half rise=1 from=220n

* GAPS
let opened = (smp_fall + smpb_rise + abs(smp_fall - smpb_rise)) / 2
let gap_smp_ns = (smp_fall - rst_fall) * 1e9
let gap_cnv_ns = (cnv_rise - opened) * 1e9
let gap_clamp_ns = (rst_rise - cnv_fall) * 1e9
let gap_open_ns = (smp_rise - rst_rise) * 1e9
let cnv_delay_ns = (cnv_rise - edge_end) * 1e9
let lclk_delay_ns = (lclk_rise - clk_fall) * 1e9
print gap_smp_ns gap_cnv_ns gap_clamp_ns gap_open_ns cnv_delay_ns lclk_delay_ns
.endc
.end
