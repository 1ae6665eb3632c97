# Unit sizes at ss (cap high, 40 fF a 4 by 4 um unit). Every switch is 1.75 times the width
# it had beside a 3 by 3 um unit, so each time constant stays where it was. Sampling gate: lvt
# NMOS 0.74/0.15 with lvt PMOS 1.47/0.35, 17 kOhm at worst (vin near 0.85 V), 0.7 ns on one
# unit. The vref switch (lvt PMOS 1.47/0.35) and the vss switch (NMOS 0.74/1) are matched
# within 26 % at every corner, 0.28 ns on one unit. A fast vss switch beside a slow
# vref switch lets the plates that go to vss drag the top plate and the vref plates below
# ground when cnv rises after a high input (-0.35 V seen at ss with 0.42/0.15).
set sample_nmos 0.74
set sample_pmos 1.47
set ref_pmos 1.47
set gnd_nmos 0.74
set gnd_length 1

# Switches scale with their group so that every bit settles with the same time constant
proc width {unit count} {
    return [format %g [expr {$unit * $count}]]
}

# PORTS
foreach {kind net} {
    iopin top ipin vin ipin vref ipin vcm iopin bt ipin b6 ipin b5 ipin b4 ipin b3
    ipin rst_top ipin smp ipin smp_b ipin cnv iopin vdda iopin vss
} {
    port $kind $net
}

group "unit array"
foreach {bit count} {6 8 5 4 4 2 3 1} {
    for {set i 1} {$i <= $count} {incr i} {
        mim C${bit}_$i 4 4 [list top bottom$bit] "bit $bit unit"
    }
}
mim Cterm 4 4 {top bt} "termination unit"

group "dummy ring"
for {set i 1} {$i <= 20} {incr i} {
    mim Cdummy$i 4 4 {vss vss} "dummy ring"
}

group "top plate reset"
mos nfet_01v8 Mreset 1.5 0.15 {top rst_top vcm vss} "3.4 kOhm at vcm at ss, leakage in LSB as at 0.9 um beside 3 um units"

# BIT SWITCHES AND DRIVERS
group "cnv inverter"
mos pfet_01v8 Mcnvp 0.84 0.15 {cnv_b cnv vdda vdda} "logic minimum"
mos nfet_01v8 Mcnvn 0.42 0.15 {cnv_b cnv vss vss} "logic minimum"

foreach {bit count} {6 8 5 4 4 2 3 1} {
    set units [expr {$count == 1 ? "1 unit" : "$count units"}]
    set bottom bottom$bit
    group "bit $bit switches and drivers"
    mos nfet_01v8_lvt Msample${bit}n [width $sample_nmos $count] 0.15 [list $bottom smp vin vss] \
        "sampling gate, $units of 17 kOhm worst at ss"
    mos pfet_01v8_lvt Msample${bit}p [width $sample_pmos $count] 0.35 [list $bottom smp_b vin vdda] \
        "sampling gate, $units of 17 kOhm worst at ss"
    mos pfet_01v8_lvt Mref$bit [width $ref_pmos $count] 0.35 [list $bottom ref_on_b$bit vref vdda] \
        "vref switch, $units of 6.7 kOhm at ss"
    mos nfet_01v8 Mgnd$bit [width $gnd_nmos $count] $gnd_length [list $bottom gnd_on$bit vss vss] \
        "vss switch, $units, long to match vref switch"

    # vref switch driver, nand of the bit and cnv
    set out ref_on_b$bit
    set stack refdrv${bit}_stack
    mos pfet_01v8 Mrefdrv${bit}pa 0.84 0.15 [list $out b$bit vdda vdda] "logic minimum"
    mos pfet_01v8 Mrefdrv${bit}pb 0.84 0.15 [list $out cnv vdda vdda] "logic minimum"
    mos nfet_01v8 Mrefdrv${bit}na 0.84 0.15 [list $out b$bit $stack vss] "stacked, twice minimum"
    mos nfet_01v8 Mrefdrv${bit}nb 0.84 0.15 [list $stack cnv vss vss] "stacked, twice minimum"

    # vss switch driver, nor of the bit and cnv_b
    set out gnd_on$bit
    set stack gnddrv${bit}_stack
    mos pfet_01v8 Mgnddrv${bit}pa 1.68 0.15 [list $stack cnv_b vdda vdda] "stacked, twice logic PMOS"
    mos pfet_01v8 Mgnddrv${bit}pb 1.68 0.15 [list $out b$bit $stack vdda] "stacked, twice logic PMOS"
    mos nfet_01v8 Mgnddrv${bit}na 0.42 0.15 [list $out b$bit vss vss] "logic minimum"
    mos nfet_01v8 Mgnddrv${bit}nb 0.42 0.15 [list $out cnv_b vss vss] "logic minimum"
}

group "termination sampling gate"
mos nfet_01v8_lvt Msampletn $sample_nmos 0.15 {bt smp vin vss} "sampling gate, termination unit"
mos pfet_01v8_lvt Msampletp $sample_pmos 0.35 {bt smp_b vin vdda} "sampling gate, termination unit"
