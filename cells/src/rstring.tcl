# PORTS
foreach {kind net} {
    ipin vref iopin vss iopin bt ipin sel0 ipin sel1 ipin sel2 ipin sel3 ipin sel4
    ipin sel5 ipin sel6 ipin sel7 ipin cnv iopin vdda
} {
    port $kind $net
}

# Segment at tt: 324.5 Ohm/sq body over (L + 0.25)/0.69 plus the 410 Ohm head is 18.75 kOhm,
# 150 kOhm in all. At ss (res high, 0 C) a segment is 20.7 kOhm and mid-string is 41.5 kOhm.
group "string"
for {set k 8} {$k >= 1} {incr k -1} {
    set upper [expr {$k == 8 ? "vref" : "tap$k"}]
    set lower [expr {$k == 1 ? "vss" : "tap[expr {$k - 1}]"}]
    resistor Rsegment$k 0.69 38.7 [list $upper $lower vss] "18.75 kOhm at tt, 8 uA from vref"
}

# MUX
# Mux gate at ss: lvt NMOS 0.42/0.15 with lvt PMOS 1.26/0.35 is at most 22.5 kOhm over taps 0 to 7,
# under the 42 kOhm string Thevenin resistance, and adds about 1.5 fF a tap to bt.
for {set k 0} {$k <= 7} {incr k} {
    set tap [expr {$k == 0 ? "vss" : "tap$k"}]
    group "tap $k mux"
    mos nfet_01v8_lvt Mmux${k}n 0.42 0.15 [list bt enable$k $tap vss] \
        "mux gate, 22.5 kOhm worst at ss, under the 41.5 kOhm string"
    mos pfet_01v8_lvt Mmux${k}p 1.26 0.35 [list bt enable_b$k $tap vdda] \
        "mux gate, 22.5 kOhm worst at ss, under the 41.5 kOhm string"

    # select, nand of sel and cnv, then its inverse
    set stack select${k}_stack
    mos pfet_01v8 Mselect${k}pa 0.84 0.15 [list enable_b$k sel$k vdda vdda] "logic minimum"
    mos pfet_01v8 Mselect${k}pb 0.84 0.15 [list enable_b$k cnv vdda vdda] "logic minimum"
    mos nfet_01v8 Mselect${k}na 0.84 0.15 [list enable_b$k sel$k $stack vss] "stacked, twice minimum"
    mos nfet_01v8 Mselect${k}nb 0.84 0.15 [list $stack cnv vss vss] "stacked, twice minimum"
    mos pfet_01v8 Menable${k}p 0.84 0.15 [list enable$k enable_b$k vdda vdda] "logic minimum"
    mos nfet_01v8 Menable${k}n 0.42 0.15 [list enable$k enable_b$k vss vss] "logic minimum"
}
