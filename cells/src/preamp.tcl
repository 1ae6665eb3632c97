port ipin inp
port ipin inn
port opin outp
port opin outn
port ipin vbp
port iopin vdda
port iopin vss

group "tail"
mos pfet_01v8_lvt MT1 4 2 {tail vbp vdda vdda} "five bias units give 10 uA"
mos pfet_01v8_lvt MT2 4 2 {tail vbp vdda vdda} "tail unit"
mos pfet_01v8_lvt MT3 4 2 {tail vbp vdda vdda} "tail unit"
mos pfet_01v8_lvt MT4 4 2 {tail vbp vdda vdda} "tail unit"
mos pfet_01v8_lvt MT5 4 2 {tail vbp vdda vdda} "tail unit"

group "pair"
mos pfet_01v8_lvt MI1 8 0.5 {outp inp tail tail} "near weak inversion, about 7 fF on the top plate"
mos pfet_01v8_lvt MI2 8 0.5 {outn inn tail tail} "matches MI1"

group "loads"
mos nfet_01v8_lvt ML1 1 2 {outp outp vss vss} "output near 0.75 V, the highest that keeps gain at ff"
mos nfet_01v8_lvt ML2 1 2 {outn outn vss vss} "matches ML1"

group "bandwidth"
mim C1 3 3 {outp outn} "limits the noise bandwidth to about 100 MHz"
