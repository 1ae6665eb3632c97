v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
B 4 -360 -400 960 360 {dash=4 fill=false}
T {constant-gm core} -350 -395 0 0 0.4 0.4 {}
T {typical operating point: tt, 1.8 V, 27 C, .op of bias alone} -350 330 0 0 0.2 0.2 {}
B 4 1060 -400 1840 160 {dash=4 fill=false}
T {start-up} 1070 -395 0 0 0.4 0.4 {}
C {opin.sym} 880 -180 0 0 {name=p1 lab=vbp}
C {iopin.sym} -200 -420 0 1 {name=p2 lab=vdda}
C {iopin.sym} -200 520 0 1 {name=p3 lab=vss}
N -200 -420 1820 -420 {lab=vdda}
N -200 520 1820 520 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 1 {name=MP1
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
T {2 uA unit, lvt for headroom
at 1.62 V, long for the mirror} -330 -335 0 0 0.2 0.2 {}
T {2.06 uA} -120 -250 0 0 0.2 0.2 {}
N -20 -420 -20 -360 {lab=vdda}
N -20 -360 -20 -330 {lab=vdda}
N -20 -300 -60 -300 {lab=vdda}
N -60 -300 -60 -360 {lab=vdda}
N -60 -360 -20 -360 {lab=vdda}
N 20 -300 100 -300 {lab=vbp}
N 100 -300 180 -300 {lab=vbp}
N -20 -270 -20 -200 {lab=ngate}
N -20 -200 -20 -130 {lab=ngate}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=MP2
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
T {diode unit, the preamp tail
repeats it five times} 300 -335 0 0 0.2 0.2 {}
T {vbp 1.148 V} 110 -232 0 0 0.2 0.2 {}
T {2.01 uA} 230 -235 0 0 0.2 0.2 {}
N 220 -420 220 -360 {lab=vdda}
N 220 -360 220 -330 {lab=vdda}
N 220 -300 260 -300 {lab=vdda}
N 260 -300 260 -360 {lab=vdda}
N 260 -360 220 -360 {lab=vdda}
N 220 -270 220 -240 {lab=vbp}
N 220 -240 220 -180 {lab=vbp}
N 220 -240 100 -240 {lab=vbp}
N 100 -240 100 -300 {lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 1 {name=MN1
W=2
L=2
nf=1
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
T {moderate inversion
at 2 uA} -250 -115 0 0 0.2 0.2 {}
T {0.687 V} 70 -175 0 0 0.2 0.2 {}
C {lab_wire.sym} 60 -200 0 0 {name=l8 lab=ngate}
N -20 -100 -60 -100 {lab=vss}
N -60 -100 -60 -40 {lab=vss}
N -60 -40 -20 -40 {lab=vss}
N -20 -70 -20 -40 {lab=vss}
N -20 -40 -20 520 {lab=vss}
N 20 -100 60 -100 {lab=ngate}
N 60 -100 60 -200 {lab=ngate}
N 60 -200 -20 -200 {lab=ngate}
N 60 -100 60 -40 {lab=ngate}
N 60 -40 180 -40 {lab=ngate}
N 180 -40 360 -40 {lab=ngate}
N 360 -40 540 -40 {lab=ngate}
N 540 -40 720 -40 {lab=ngate}
N 220 -180 400 -180 {lab=vbp}
N 400 -180 580 -180 {lab=vbp}
N 580 -180 760 -180 {lab=vbp}
N 760 -180 880 -180 {lab=vbp}
N 220 20 400 20 {lab=degen}
N 400 20 490 20 {lab=degen}
N 490 20 580 20 {lab=degen}
N 580 20 760 20 {lab=degen}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MN2
W=2
L=2
nf=1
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
T {one of four units,
ratio 4 against MN1} 230 -172 0 0 0.2 0.2 {}
N 220 -130 220 -180 {lab=vbp}
N 180 -100 180 -40 {lab=ngate}
N 220 -70 220 20 {lab=degen}
N 220 -100 250 -100 {lab=vss}
C {lab_pin.sym} 250 -100 0 1 {name=l1 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 -100 0 0 {name=MN3
W=2
L=2
nf=1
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
T {one of four units} 410 -172 0 0 0.2 0.2 {}
N 400 -130 400 -180 {lab=vbp}
N 360 -100 360 -40 {lab=ngate}
N 400 -70 400 20 {lab=degen}
N 400 -100 430 -100 {lab=vss}
C {lab_pin.sym} 430 -100 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 -100 0 0 {name=MN4
W=2
L=2
nf=1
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
T {one of four units} 590 -172 0 0 0.2 0.2 {}
N 580 -130 580 -180 {lab=vbp}
N 540 -100 540 -40 {lab=ngate}
N 580 -70 580 20 {lab=degen}
N 580 -100 610 -100 {lab=vss}
C {lab_pin.sym} 610 -100 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 -100 0 0 {name=MN5
W=2
L=2
nf=1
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
T {one of four units} 770 -172 0 0 0.2 0.2 {}
N 760 -130 760 -180 {lab=vbp}
N 720 -100 720 -40 {lab=ngate}
N 760 -70 760 20 {lab=degen}
N 760 -100 790 -100 {lab=vss}
C {lab_pin.sym} 790 -100 0 1 {name=l4 lab=vss}
T {70 mV} 500 35 0 0 0.2 0.2 {}
C {lab_wire.sym} 490 20 0 0 {name=l9 lab=degen}
C {sky130_fd_pr/res_high_po.sym} 490 120 0 0 {name=R1
W=0.35
L=16.6
model=res_high_po
spiceprefix=X
mult=1}
T {sets 2 uA, tail 10 uA at tt} 620 100 0 0 0.2 0.2 {}
N 490 20 490 90 {lab=degen}
N 490 150 490 210 {lab=rmid}
C {lab_wire.sym} 490 150 0 0 {name=l10 lab=rmid}
C {sky130_fd_pr/res_high_po.sym} 490 240 0 0 {name=R2
W=0.35
L=16.6
model=res_high_po
spiceprefix=X
mult=1}
T {second half of the degeneration} 620 220 0 0 0.2 0.2 {}
N 490 270 490 320 {lab=vss}
N 490 320 490 520 {lab=vss}
N 470 120 430 120 {lab=vss}
N 430 120 430 240 {lab=vss}
N 470 240 430 240 {lab=vss}
N 430 240 430 320 {lab=vss}
N 430 320 490 320 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MS1
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {trickle, two in series
keep it near 0.3 uA} 1340 -330 0 0 0.2 0.2 {}
N 1220 -420 1220 -360 {lab=vdda}
N 1220 -360 1220 -330 {lab=vdda}
N 1220 -300 1260 -300 {lab=vdda}
N 1260 -300 1260 -360 {lab=vdda}
N 1260 -360 1220 -360 {lab=vdda}
N 1220 -270 1220 -240 {lab=weak}
N 1220 -240 1220 -210 {lab=weak}
C {lab_wire.sym} 1220 -240 0 0 {name=l11 lab=weak}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -180 0 0 {name=MS2
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {second trickle device} 1340 -200 0 0 0.2 0.2 {}
N 1220 -180 1260 -180 {lab=vdda}
N 1260 -180 1260 -300 {lab=vdda}
N 1180 -300 1140 -300 {lab=vss}
N 1140 -300 1140 -240 {lab=vss}
N 1140 -240 1140 -180 {lab=vss}
N 1180 -180 1140 -180 {lab=vss}
N 1140 -240 1100 -240 {lab=vss}
C {lab_pin.sym} 1100 -240 0 0 {name=l5 lab=vss}
N 1220 -150 1220 -90 {lab=kick}
C {lab_wire.sym} 1220 -90 0 0 {name=l12 lab=kick}
N 1220 -90 1220 -30 {lab=kick}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MS3
W=0.42
L=1
nf=1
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
T {holds kick low once
the core runs} 1330 10 0 0 0.2 0.2 {}
N 1180 0 1140 0 {lab=ngate}
C {lab_pin.sym} 1140 0 0 0 {name=l6 lab=ngate}
N 1220 0 1260 0 {lab=vss}
N 1260 0 1260 60 {lab=vss}
N 1260 60 1220 60 {lab=vss}
N 1220 30 1220 60 {lab=vss}
N 1220 60 1220 520 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MS4
W=0.42
L=0.5
nf=1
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
T {pulls vbp down while
the core is dead} 1640 10 0 0 0.2 0.2 {}
T {0.27 uA, 37 mV on kick, MS4 off} 1280 100 0 0 0.2 0.2 {}
N 1220 -90 1440 -90 {lab=kick}
N 1440 -90 1440 0 {lab=kick}
N 1440 0 1480 0 {lab=kick}
N 1520 -30 1520 -120 {lab=vbp}
N 1520 -120 1560 -120 {lab=vbp}
C {lab_pin.sym} 1560 -120 0 1 {name=l7 lab=vbp}
N 1520 0 1560 0 {lab=vss}
N 1560 0 1560 60 {lab=vss}
N 1560 60 1520 60 {lab=vss}
N 1520 30 1520 60 {lab=vss}
N 1520 60 1520 520 {lab=vss}
