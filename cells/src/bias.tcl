port opin vbp
port iopin vdda
port iopin vss

group "core"
mos pfet_01v8_lvt MP1 4 2 {ngate vbp vdda vdda} "2 uA unit, lvt for headroom at 1.62 V, long for the mirror"
mos pfet_01v8_lvt MP2 4 2 {vbp vbp vdda vdda} "diode unit, the preamp tail repeats it five times"
mos nfet_01v8 MN1 2 2 {ngate ngate vss vss} "moderate inversion at 2 uA"
mos nfet_01v8 MN2 2 2 {vbp ngate degen vss} "one of four units, ratio 4 against MN1"
mos nfet_01v8 MN3 2 2 {vbp ngate degen vss} "one of four units"
mos nfet_01v8 MN4 2 2 {vbp ngate degen vss} "one of four units"
mos nfet_01v8 MN5 2 2 {vbp ngate degen vss} "one of four units"
resistor R1 0.35 16.6 {degen rmid vss} "sets 2 uA, tail 10 uA at tt"
resistor R2 0.35 16.6 {rmid vss vss} "second half of the degeneration"

group "start-up"
mos pfet_01v8 MS1 0.42 20 {weak vss vdda vdda} "trickle, two in series keep it near 0.3 uA"
mos pfet_01v8 MS2 0.42 20 {kick vss weak vdda} "second trickle device"
mos nfet_01v8 MS3 0.42 1 {kick ngate vss vss} "holds kick low once the core runs"
mos nfet_01v8 MS4 0.42 0.5 {vbp kick vss vss} "pulls vbp down while the core is dead"
