v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -260 -180 0 0 {name=p_inp lab=inp}
C {ipin.sym} 920 -180 0 1 {name=p_inn lab=inn}
C {ipin.sym} -260 -60 0 0 {name=p_lclk lab=lclk}
C {opin.sym} 1760 -390 0 0 {name=p_cmp lab=cmp}
C {iopin.sym} -260 -520 0 1 {name=p_vdda lab=vdda}
C {iopin.sym} -260 0 0 1 {name=p_vss lab=vss}
N -260 -520 900 -520 {}
N -260 0 900 0 {}
B 4 100 -500 560 40 {fill=0 dash=5}
T {StrongARM core} 110 -492 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -420 0 1 {name=MP1
W=2
L=0.3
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -420 0 0 {name=MP2
W=2
L=0.3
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
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 1 {name=MN1
W=4
L=0.3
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MN2
W=4
L=0.3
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
C {sky130_fd_pr/nfet_01v8.sym} 160 -180 0 0 {name=MI1
W=8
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
C {sky130_fd_pr/nfet_01v8.sym} 440 -180 0 1 {name=MI2
W=8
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
C {sky130_fd_pr/nfet_01v8.sym} 280 -60 0 0 {name=MC
W=2
L=0.15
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
N 180 -450 180 -520 {}
N 420 -450 420 -520 {}
N 180 -390 180 -330 {}
N 420 -390 420 -330 {}
N 220 -420 220 -300 {}
N 380 -420 380 -300 {}
N 220 -330 420 -380 {}
N 380 -330 180 -380 {}
C {lab_wire.sym} 180 -340 0 0 {name=l_out_p sig_type=std_logic lab=out_p}
C {lab_wire.sym} 420 -340 0 0 {name=l_out_n sig_type=std_logic lab=out_n}
N 180 -270 180 -210 {}
N 420 -270 420 -210 {}
N 180 -150 180 -120 {}
N 180 -120 420 -120 {}
N 420 -120 420 -150 {}
N 300 -120 300 -90 {}
N 300 -30 300 0 {}
N -260 -180 140 -180 {}
N 460 -180 920 -180 {}
N -260 -60 260 -60 {}
C {lab_pin.sym} 180 -420 0 0 {name=l_MP1_b lab=vdda}
C {lab_pin.sym} 420 -420 0 1 {name=l_MP2_b lab=vdda}
C {lab_pin.sym} 180 -300 0 0 {name=l_MN1_b lab=vss}
C {lab_pin.sym} 420 -300 0 1 {name=l_MN2_b lab=vss}
C {lab_pin.sym} 180 -180 0 1 {name=l_MI1_b lab=vss}
C {lab_pin.sym} 420 -180 0 0 {name=l_MI2_b lab=vss}
C {lab_pin.sym} 300 -60 0 1 {name=l_MC_b lab=vss}
T {regular nfet, 4 um2 for 1.7 mV sigma;} -240 -160 0 0 0.2 0.2 {}
T {needs the 0.70 V preamp output} -240 -145 0 0 0.2 0.2 {}
T {matches MI1} 580 -160 0 0 0.2 0.2 {}
T {tail, minimum} 400 -70 0 0 0.2 0.2 {}
T {1 mV resolves in 2.8 ns at tt} 110 15 0 0 0.2 0.2 {}
T {4 / 0.3 for matching} 235 -290 0 0 0.2 0.2 {}
T {regeneration,} 250 -465 0 0 0.2 0.2 {}
T {2 / 0.3 for matching} 250 -450 0 0 0.2 0.2 {}
T {inputs at 0.70 V at tt} -240 -120 0 0 0.2 0.2 {}
B 4 -230 -500 90 -195 {fill=0 dash=5}
T {precharge} -220 -492 0 0 0.4 0.4 {}
B 4 570 -500 875 -195 {fill=0 dash=5}
T {precharge} 580 -492 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -40 -420 0 0 {name=MR1
W=0.42
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 680 -420 0 1 {name=MR2
W=0.42
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} -160 -300 0 0 {name=MR3
W=0.42
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 1 {name=MR4
W=0.42
L=0.15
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
N -20 -450 -20 -520 {}
N 660 -450 660 -520 {}
N -140 -330 -140 -520 {}
N 780 -330 780 -520 {}
N -20 -390 -20 -370 {}
N -20 -370 180 -370 {}
N 660 -390 660 -370 {}
N 660 -370 420 -370 {}
N -140 -270 -140 -240 {}
N -140 -240 180 -240 {}
N 780 -270 780 -240 {}
N 780 -240 420 -240 {}
C {lab_pin.sym} -60 -420 0 0 {name=l_MR1_g lab=lclk}
C {lab_pin.sym} 700 -420 0 1 {name=l_MR2_g lab=lclk}
C {lab_pin.sym} -180 -300 0 0 {name=l_MR3_g lab=lclk}
C {lab_pin.sym} 820 -300 0 1 {name=l_MR4_g lab=lclk}
C {lab_pin.sym} -20 -420 0 1 {name=l_MR1_b lab=vdda}
C {lab_pin.sym} 660 -420 0 0 {name=l_MR2_b lab=vdda}
C {lab_pin.sym} -140 -300 0 1 {name=l_MR3_b lab=vdda}
C {lab_pin.sym} 780 -300 0 0 {name=l_MR4_b lab=vdda}
T {minimum, all four nodes} -220 -225 0 0 0.2 0.2 {}
T {at vdda while lclk is low} -220 -210 0 0 0.2 0.2 {}
B 4 885 -510 1240 30 {fill=0 dash=5}
T {output buffers} 895 -502 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -420 0 0 {name=MU1
W=0.42
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 -320 0 0 {name=MU2
W=0.42
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 1160 -420 0 0 {name=MU3
W=0.42
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 1160 -320 0 0 {name=MU4
W=0.42
L=0.15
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
N 1020 -390 1020 -350 {}
N 1180 -390 1180 -350 {}
N 980 -420 980 -320 {}
N 1140 -420 1140 -320 {}
N 920 -370 980 -370 {}
C {lab_pin.sym} 920 -370 0 0 {name=l_MU_in lab=out_p}
N 1020 -370 1140 -370 {}
N 1020 -450 1020 -480 {}
N 1020 -480 1180 -480 {}
N 1180 -480 1180 -450 {}
N 1020 -290 1020 -260 {}
N 1020 -260 1180 -260 {}
N 1180 -260 1180 -290 {}
C {lab_pin.sym} 1100 -480 0 1 {name=l_MU_vdda lab=vdda}
C {lab_pin.sym} 1100 -260 0 1 {name=l_MU_vss lab=vss}
C {lab_pin.sym} 1020 -420 0 1 {name=l_MU1_b lab=vdda}
C {lab_pin.sym} 1020 -320 0 1 {name=l_MU2_b lab=vss}
C {lab_pin.sym} 1180 -420 0 1 {name=l_MU3_b lab=vdda}
C {lab_pin.sym} 1180 -320 0 1 {name=l_MU4_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -160 0 0 {name=MV1
W=0.42
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 -60 0 0 {name=MV2
W=0.42
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 1160 -160 0 0 {name=MV3
W=0.42
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 1160 -60 0 0 {name=MV4
W=0.42
L=0.15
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
N 1020 -130 1020 -90 {}
N 1180 -130 1180 -90 {}
N 980 -160 980 -60 {}
N 1140 -160 1140 -60 {}
N 920 -110 980 -110 {}
C {lab_pin.sym} 920 -110 0 0 {name=l_MV_in lab=out_n}
N 1020 -110 1140 -110 {}
N 1020 -190 1020 -220 {}
N 1020 -220 1180 -220 {}
N 1180 -220 1180 -190 {}
N 1020 -30 1020 0 {}
N 1020 0 1180 0 {}
N 1180 0 1180 -30 {}
C {lab_pin.sym} 1100 -220 0 1 {name=l_MV_vdda lab=vdda}
C {lab_pin.sym} 1100 0 0 1 {name=l_MV_vss lab=vss}
C {lab_pin.sym} 1020 -160 0 1 {name=l_MV1_b lab=vdda}
C {lab_pin.sym} 1020 -60 0 1 {name=l_MV2_b lab=vss}
C {lab_pin.sym} 1180 -160 0 1 {name=l_MV3_b lab=vdda}
C {lab_pin.sym} 1180 -60 0 1 {name=l_MV4_b lab=vss}
T {minimum; the same load on out_p and} 890 -250 0 0 0.2 0.2 {}
T {out_n whatever cmp holds} 890 -235 0 0 0.2 0.2 {}
B 4 1260 -540 1700 130 {fill=0 dash=5}
T {SR latch} 1270 -532 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -440 0 0 {name=MA1
W=0.42
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 1560 -440 0 1 {name=MA2
W=0.42
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 1320 -340 0 0 {name=MA3
W=0.84
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 1360 -260 0 1 {name=MA4
W=0.84
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 1320 -120 0 0 {name=MB1
W=0.42
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 1560 -120 0 1 {name=MB2
W=0.42
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 1320 -20 0 0 {name=MB3
W=0.84
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 1360 60 0 1 {name=MB4
W=0.84
L=0.15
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
N 1340 -470 1340 -490 {}
N 1340 -490 1540 -490 {}
N 1540 -490 1540 -470 {}
C {lab_pin.sym} 1440 -490 0 1 {name=l_MA_vdda lab=vdda}
N 1340 -410 1340 -370 {}
N 1540 -410 1540 -390 {}
N 1340 -390 1760 -390 {}
N 1340 -310 1340 -290 {}
N 1340 -230 1340 -210 {}
C {lab_pin.sym} 1340 -210 0 1 {name=l_MA_vss lab=vss}
N 1300 -440 1300 -340 {}
N 1180 -370 1300 -370 {}
N 1340 -150 1340 -170 {}
N 1340 -170 1540 -170 {}
N 1540 -170 1540 -150 {}
C {lab_pin.sym} 1440 -170 0 1 {name=l_MB_vdda lab=vdda}
N 1340 -90 1340 -50 {}
N 1540 -90 1540 -70 {}
N 1340 -70 1610 -70 {}
N 1340 10 1340 30 {}
N 1340 90 1340 110 {}
C {lab_pin.sym} 1340 110 0 1 {name=l_MB_vss lab=vss}
N 1300 -120 1300 -20 {}
N 1180 -110 1300 -110 {}
N 1610 -70 1610 -440 {}
N 1610 -440 1580 -440 {}
N 1610 -260 1380 -260 {}
N 1640 -390 1640 60 {}
N 1640 60 1380 60 {}
N 1640 -120 1580 -120 {}
C {lab_pin.sym} 1340 -440 0 1 {name=l_MA1_b lab=vdda}
C {lab_pin.sym} 1540 -440 0 0 {name=l_MA2_b lab=vdda}
C {lab_pin.sym} 1340 -340 0 1 {name=l_MA3_b lab=vss}
C {lab_pin.sym} 1340 -260 0 0 {name=l_MA4_b lab=vss}
C {lab_pin.sym} 1340 -120 0 1 {name=l_MB1_b lab=vdda}
C {lab_pin.sym} 1540 -120 0 0 {name=l_MB2_b lab=vdda}
C {lab_pin.sym} 1340 -20 0 1 {name=l_MB3_b lab=vss}
C {lab_pin.sym} 1340 60 0 0 {name=l_MB4_b lab=vss}
T {series pair, twice as wide} 1430 -300 0 0 0.2 0.2 {}
T {pull-ups minimum} 1430 -520 0 0 0.2 0.2 {}
C {lab_wire.sym} 40 -240 0 0 {name=l_drain_p sig_type=std_logic lab=drain_p}
C {lab_wire.sym} 640 -240 0 0 {name=l_drain_n sig_type=std_logic lab=drain_n}
C {lab_wire.sym} 240 -120 0 0 {name=l_tail sig_type=std_logic lab=tail}
C {lab_wire.sym} 1080 -370 0 0 {name=l_sense_p sig_type=std_logic lab=sense_p}
C {lab_wire.sym} 1080 -110 0 0 {name=l_sense_n sig_type=std_logic lab=sense_n}
C {lab_wire.sym} 1240 -370 0 0 {name=l_set_b sig_type=std_logic lab=set_b}
C {lab_wire.sym} 1240 -110 0 0 {name=l_reset_b sig_type=std_logic lab=reset_b}
C {lab_wire.sym} 1480 -70 0 0 {name=l_cmp_b sig_type=std_logic lab=cmp_b}
C {lab_wire.sym} 1340 -300 3 0 {name=l_stack_p sig_type=std_logic lab=stack_p}
C {lab_wire.sym} 1340 20 3 0 {name=l_stack_n sig_type=std_logic lab=stack_n}
