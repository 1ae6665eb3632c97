port ipin inp
port ipin inn
port ipin lclk
port opin cmp
port iopin vdda
port iopin vss

group "StrongARM"
mos nfet_01v8 MC 2 0.15 {tail lclk vss vss} "tail, sets about 1 ns for 1 mV at tt"
mos nfet_01v8_lvt MI1 1 0.15 {drain_p inp tail vss} "lvt for a 0.75 V input common mode"
mos nfet_01v8_lvt MI2 1 0.15 {drain_n inn tail vss} "matches MI1"
mos nfet_01v8 MN1 1 0.15 {out_p out_n drain_p vss} "regeneration, small to keep the nodes light"
mos nfet_01v8 MN2 1 0.15 {out_n out_p drain_n vss} "regeneration, small to keep the nodes light"
mos pfet_01v8 MP1 1 0.15 {out_p out_n vdda vdda} "regeneration, small to keep the nodes light"
mos pfet_01v8 MP2 1 0.15 {out_n out_p vdda vdda} "regeneration, small to keep the nodes light"

group "precharge"
mos pfet_01v8 MR1 0.42 0.15 {out_p lclk vdda vdda} "precharge, minimum"
mos pfet_01v8 MR2 0.42 0.15 {out_n lclk vdda vdda} "precharge, minimum"
mos pfet_01v8 MR3 0.42 0.15 {drain_p lclk vdda vdda} "precharge, minimum"
mos pfet_01v8 MR4 0.42 0.15 {drain_n lclk vdda vdda} "precharge, minimum"

group "output buffers"
mos pfet_01v8 MU1 0.42 0.15 {sense_p out_p vdda vdda} "same load on both outputs whatever cmp holds"
mos nfet_01v8 MU2 0.42 0.15 {sense_p out_p vss vss} "minimum"
mos pfet_01v8 MU3 0.42 0.15 {set_b sense_p vdda vdda} "minimum"
mos nfet_01v8 MU4 0.42 0.15 {set_b sense_p vss vss} "minimum"
mos pfet_01v8 MV1 0.42 0.15 {sense_n out_n vdda vdda} "matches MU1"
mos nfet_01v8 MV2 0.42 0.15 {sense_n out_n vss vss} "minimum"
mos pfet_01v8 MV3 0.42 0.15 {reset_b sense_n vdda vdda} "minimum"
mos nfet_01v8 MV4 0.42 0.15 {reset_b sense_n vss vss} "minimum"

group "SR latch"
mos pfet_01v8 MA1 0.42 0.15 {cmp set_b vdda vdda} "nand, minimum"
mos pfet_01v8 MA2 0.42 0.15 {cmp cmp_b vdda vdda} "nand, minimum"
mos nfet_01v8 MA3 0.84 0.15 {cmp set_b stack_p vss} "series pair, twice as wide"
mos nfet_01v8 MA4 0.84 0.15 {stack_p cmp_b vss vss} "series pair"
mos pfet_01v8 MB1 0.42 0.15 {cmp_b reset_b vdda vdda} "nand, minimum"
mos pfet_01v8 MB2 0.42 0.15 {cmp_b cmp vdda vdda} "nand, minimum"
mos nfet_01v8 MB3 0.84 0.15 {cmp_b reset_b stack_n vss} "series pair"
mos nfet_01v8 MB4 0.84 0.15 {stack_n cmp vss vss} "series pair"
