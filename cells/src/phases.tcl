port ipin clk
port ipin trk
port opin rst_top
port opin smp
port opin smp_b
port opin cnv
port opin lclk
port iopin vdda
port iopin vss

group "trk inverter"
mos nfet_01v8 MNtrk 0.42 0.15 {trk_b trk vss vss} "minimum, trk_b feeds two gates"
mos pfet_01v8 MPtrk 0.84 0.15 {trk_b trk vdda vdda} "minimum, twice the NMOS for equal edges"

group "rst_top gate"
mos nfet_01v8 MNrst_trk 0.42 0.15 {rst_top trk_b vss vss} "drops rst_top first as trk falls, load one 0.9 um gate"
mos nfet_01v8 MNrst_cnv 0.42 0.15 {rst_top cnv vss vss} "holds rst_top low while cnv is high"
mos pfet_01v8 MPrst_cnv 1.68 0.15 {rst_middle cnv vdda vdda} "series pair, rst_top rises only once cnv has fallen"
mos pfet_01v8 MPrst_trk 1.68 0.15 {rst_top trk_b rst_middle vdda} "series pair, twice width for the stack"

group "smp and smp_b"
mos nfet_01v8 MNdelay1 0.42 0.6 {delay1 rst_top vss vss} "L 0.6 sets the rst_top to smp gap, 0.40 ns at ff 0 C"
mos pfet_01v8 MPdelay1 0.42 0.6 {delay1 rst_top vdda vdda} "L 0.6, also delays smp after rst_top at track start"
mos nfet_01v8 MNdelay2 0.42 0.6 {delay2 delay1 vss vss} "second long stage of the smp gap"
mos pfet_01v8 MPdelay2 0.42 0.6 {delay2 delay1 vdda vdda} "second long stage of the smp gap"
mos nfet_01v8 MNsmp_pre 0.64 0.15 {smp_pre delay2 vss vss} "squares up the slow edge"
mos pfet_01v8 MPsmp_pre 1.28 0.15 {smp_pre delay2 vdda vdda} "squares up the slow edge"
mos nfet_01v8 MNsmp 1.68 0.15 {smp smp_pre vss vss} "five NMOS sampling gates and the smp_b driver, 60 ps edge"
mos pfet_01v8 MPsmp 3.36 0.15 {smp smp_pre vdda vdda} "five NMOS sampling gates and the smp_b driver"
mos nfet_01v8 MNsmp_b 2.52 0.15 {smp_b smp vss vss} "five PMOS sampling gates, 13 um at L 0.35, the largest load"
mos pfet_01v8 MPsmp_b 5.04 0.15 {smp_b smp vdda vdda} "driven from smp itself, so smp_b always crosses after smp"

group "cnv"
mos nfet_01v8 MNcnv_delay1 0.42 1.2 {cnv_delay1 smp_b vss vss} "L 1.2 sets the smp_b to cnv gap, 0.24 ns at ff 0 C"
mos pfet_01v8 MPcnv_delay1 0.42 1.2 {cnv_delay1 smp_b vdda vdda} "L 1.2, only the cnv rise needs this delay"
mos nfet_01v8 MNcnv_delay2 0.42 0.15 {cnv_delay2 cnv_delay1 vss vss} "squares up the slow edge"
mos pfet_01v8 MPcnv_delay2 0.84 0.15 {cnv_delay2 cnv_delay1 vdda vdda} "squares up the slow edge"
mos nfet_01v8 MNcnv_late 0.84 0.15 {cnv_b cnv_delay2 cnv_middle vss} "series pair, the late input next to the output"
mos nfet_01v8 MNcnv_trk 0.84 0.15 {cnv_middle trk_b vss vss} "series pair, twice width for the stack"
mos pfet_01v8 MPcnv_late 0.84 0.15 {cnv_b cnv_delay2 vdda vdda} "parallel pull-up"
mos pfet_01v8 MPcnv_trk 0.84 0.15 {cnv_b trk_b vdda vdda} "ends cnv straight from trk, first event at track start"
mos nfet_01v8 MNcnv 1.68 0.15 {cnv cnv_b vss vss} "DAC switch drivers and string mux enables, about 35 fF"
mos pfet_01v8 MPcnv 3.36 0.15 {cnv cnv_b vdda vdda} "DAC switch drivers and string mux enables, about 35 fF"

group "lclk"
mos nfet_01v8 MNclock1 0.42 0.15 {clock1 clk vss vss} "minimum load on the clock line"
mos pfet_01v8 MPclock1 0.84 0.15 {clock1 clk vdda vdda} "minimum load on the clock line"
mos nfet_01v8 MNclock2 0.64 0.15 {clock2 clock1 vss vss} "taper"
mos pfet_01v8 MPclock2 1.28 0.15 {clock2 clock1 vdda vdda} "taper"
mos nfet_01v8 MNlclk 1.26 0.15 {lclk clock2 vss vss} "StrongARM tail and four precharge gates, about 15 fF"
mos pfet_01v8 MPlclk 2.52 0.15 {lclk clock2 vdda vdda} "lclk high while clk is low"
