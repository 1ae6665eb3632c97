v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -180 0 0 {name=p_inp lab=inp}
C {ipin.sym} 900 -180 0 1 {name=p_inn lab=inn}
C {opin.sym} -200 -120 0 1 {name=p_outp lab=outp}
C {opin.sym} 900 -120 0 0 {name=p_outn lab=outn}
C {ipin.sym} -200 -340 0 0 {name=p_vbp lab=vbp}
C {iopin.sym} -200 -500 0 1 {name=p_vdda lab=vdda}
C {iopin.sym} -200 100 0 1 {name=p_vss lab=vss}
N -200 -500 900 -500 {}
N -200 100 900 100 {}
B 4 -120 -560 960 -270 {fill=0 dash=5}
T {tail} -110 -552 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MT1
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 -430 20 -500 {}
N 20 -370 20 -300 {}
C {lab_pin.sym} 20 -400 0 1 {name=l_MT1_b lab=vdda}
N -20 -400 -40 -400 {}
N -40 -400 -40 -340 {}
T {five bias units give 10 uA} 40 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=MT2
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 220 -430 220 -500 {}
N 220 -370 220 -300 {}
C {lab_pin.sym} 220 -400 0 1 {name=l_MT2_b lab=vdda}
N 180 -400 160 -400 {}
N 160 -400 160 -340 {}
T {unit of the tail} 240 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=MT3
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 420 -430 420 -500 {}
N 420 -370 420 -300 {}
C {lab_pin.sym} 420 -400 0 1 {name=l_MT3_b lab=vdda}
N 380 -400 360 -400 {}
N 360 -400 360 -340 {}
T {unit of the tail} 440 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=MT4
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 620 -430 620 -500 {}
N 620 -370 620 -300 {}
C {lab_pin.sym} 620 -400 0 1 {name=l_MT4_b lab=vdda}
N 580 -400 560 -400 {}
N 560 -400 560 -340 {}
T {unit of the tail} 640 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=MT5
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 820 -430 820 -500 {}
N 820 -370 820 -300 {}
C {lab_pin.sym} 820 -400 0 1 {name=l_MT5_b lab=vdda}
N 780 -400 760 -400 {}
N 760 -400 760 -340 {}
T {unit of the tail} 840 -470 0 0 0.2 0.2 {}
N -200 -340 760 -340 {}
N 20 -300 820 -300 {}
T {10.0 uA, vbp 1.15 V at tt} -100 -320 0 0 0.2 0.2 {}
B 4 140 -260 740 -130 {fill=0 dash=5}
T {pair} 150 -252 0 0 0.4 0.4 {}
N 420 -300 420 -240 {}
N 320 -240 520 -240 {}
N 320 -240 320 -210 {}
N 520 -240 520 -210 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -180 0 0 {name=MI1
W=40
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -180 0 1 {name=MI2
W=40
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 -180 0 1 {name=l_MI1_b lab=vdda}
C {lab_pin.sym} 520 -180 0 0 {name=l_MI2_b lab=vdda}
N -200 -180 280 -180 {}
N 560 -180 900 -180 {}
T {40 um2 a device, 1.7 mV sigma;} -100 -240 0 0 0.2 0.2 {}
T {well on vdda for headroom at ff} -100 -225 0 0 0.2 0.2 {}
T {matches MI1} 600 -240 0 0 0.2 0.2 {}
T {5 uA a side, tail 1.21 V at tt} 150 -150 0 0 0.2 0.2 {}
B 4 140 -108 740 70 {fill=0 dash=5}
T {loads} 150 -100 0 0 0.4 0.4 {}
N 320 -150 320 -30 {}
N 520 -150 520 -30 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=ML1
W=5
L=3
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 540 0 0 1 {name=ML2
W=5
L=3
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 280 0 260 0 {}
N 260 0 260 -60 {}
N 260 -60 320 -60 {}
N 560 0 580 0 {}
N 580 0 580 -60 {}
N 580 -60 520 -60 {}
C {lab_pin.sym} 320 0 0 1 {name=l_ML1_b lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l_ML2_b lab=vss}
N 320 30 320 100 {}
N 520 30 520 100 {}
N -200 -120 320 -120 {}
N 520 -120 900 -120 {}
T {regular nfet 5/3: matches better than lvt, and its} -190 10 0 0 0.2 0.2 {}
T {0.70 V suits the StrongARM pair; gain 1.3 at tt} -190 25 0 0 0.2 0.2 {}
T {whole tail on one side at ff, 1.62 V, 85 C, inp 0.1 V:} -190 40 0 0 0.2 0.2 {}
T {pair in triode (VSD 32 mV), top plate within 0.31 mV} -190 55 0 0 0.2 0.2 {}
T {16 ns after the step} -190 70 0 0 0.2 0.2 {}
T {matches ML1} 600 20 0 0 0.2 0.2 {}
T {outp, outn 0.70 V at tt} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -60 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
N 420 -90 320 -90 {}
N 420 -30 520 -30 {}
T {limits the noise bandwidth} 600 -95 0 0 0.2 0.2 {}
C {lab_wire.sym} 420 -270 3 0 {name=l_tail sig_type=std_logic lab=tail}
