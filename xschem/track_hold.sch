v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Track and hold, bootstrapped switch: tracks while clk is high, holds while clk is low} -1300 -560 0 0 0.5 0.5 {}
T {Ports} -1300 -500 0 0 0.4 0.4 {}
T {Clock buffer} -1300 -340 0 0 0.4 0.4 {}
T {Bootstrap} -840 -340 0 0 0.4 0.4 {}
T {Switch} 60 -340 0 0 0.4 0.4 {}
T {Hold capacitor} 460 -340 0 0 0.4 0.4 {}
T {w: isolated p-well of MS, MB1, M3
n: isolated p-well of M7 (nfet_01v8_lvt)
q: n-well of M2 and M4} -840 100 0 0 0.25 0.25 {}
T {CC_RISE and CC_FALL cancel the
pedestal: phibd rises and phid falls
after the gate of MS has let go} 460 60 0 0 0.25 0.25 {}
C {ipin.sym} -1240 -440 0 0 {name=p1 lab=vin}
C {opin.sym} -1120 -440 0 0 {name=p2 lab=vout}
C {ipin.sym} -1240 -400 0 0 {name=p3 lab=clk}
C {iopin.sym} -1120 -400 0 0 {name=p4 lab=vdd}
C {iopin.sym} -1120 -360 0 0 {name=p5 lab=vss}
N -1220 -130 -1220 -100 {lab=phib}
N -1220 -100 -1220 -70 {lab=phib}
N -1220 -100 -1150 -100 {lab=phib}
N -1150 -100 -1080 -100 {lab=phib}
N -1260 -160 -1260 -100 {lab=clk}
N -1260 -100 -1260 -40 {lab=clk}
N -1300 -100 -1260 -100 {lab=clk}
N -1080 -160 -1080 -100 {lab=phib}
N -1080 -100 -1080 -40 {lab=phib}
N -1040 -130 -1040 -100 {lab=phi}
N -1040 -100 -1040 -70 {lab=phi}
N -1040 -100 -980 -100 {lab=phi}
N -1220 -210 -1220 -190 {lab=vdd}
N -1220 10 -1220 -10 {lab=vss}
N -1040 -210 -1040 -190 {lab=vdd}
N -1040 10 -1040 -10 {lab=vss}
C {lab_pin.sym} -1300 -100 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_wire.sym} -1150 -100 0 0 {name=l2 sig_type=std_logic lab=phib}
C {lab_pin.sym} -980 -100 0 1 {name=l3 sig_type=std_logic lab=phi}
C {lab_pin.sym} -1220 -210 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1220 -160 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1220 10 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1220 -40 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1040 -210 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1040 -160 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1040 10 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1040 -40 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1240 -160 0 0 {name=MCP1[1:0]
W=0.75
L=0.15
nf=1
mult=1
ad=0.2175
pd=2.08
as=0.2175
ps=2.08
nrd=0.186667
nrs=0.186667
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1240 -40 0 0 {name=MCN1
W=0.75
L=0.15
nf=1
mult=1
ad=0.2175
pd=2.08
as=0.2175
ps=2.08
nrd=0.186667
nrs=0.186667
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -1060 -160 0 0 {name=MCP2[1:0]
W=0.75
L=0.15
nf=1
mult=1
ad=0.2175
pd=2.08
as=0.2175
ps=2.08
nrd=0.186667
nrs=0.186667
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1060 -40 0 0 {name=MCN2
W=0.75
L=0.15
nf=1
mult=1
ad=0.2175
pd=2.08
as=0.2175
ps=2.08
nrd=0.186667
nrs=0.186667
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
N -760 -250 -760 -230 {lab=vdd}
N -760 -170 -760 -150 {lab=q}
N -760 -150 -760 -130 {lab=q}
N -760 -70 -760 -50 {lab=p}
N -760 -50 -760 -30 {lab=p}
N -760 -50 -540 -50 {lab=p}
N -540 -50 -540 -30 {lab=p}
N -760 30 -760 50 {lab=vss}
N -800 -200 -820 -200 {lab=g}
N -800 0 -820 0 {lab=phibd}
N -580 0 -600 0 {lab=g}
N -540 30 -540 50 {lab=vin}
N -380 -250 -380 -230 {lab=vdd}
N -380 -170 -380 -150 {lab=x}
N -380 -150 -380 -130 {lab=x}
N -420 -200 -420 -150 {lab=phi}
N -420 -150 -420 -100 {lab=phi}
N -420 -150 -460 -150 {lab=phi}
N -380 -70 -380 -50 {lab=p}
N -380 -150 -300 -150 {lab=x}
N -300 -150 -300 -200 {lab=x}
N -300 -200 -220 -200 {lab=x}
N -180 -250 -180 -230 {lab=q}
N -180 -170 -180 -150 {lab=g}
N -180 -150 -180 -130 {lab=g}
N -180 -150 -100 -150 {lab=g}
N -220 -100 -240 -100 {lab=vdd}
N -180 -70 -180 -50 {lab=n}
N -180 -50 -180 -30 {lab=n}
N -220 0 -240 0 {lab=phib}
N -180 30 -180 50 {lab=vss}
C {lab_pin.sym} -760 -250 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -760 -200 0 1 {name=l21 sig_type=std_logic lab=q}
C {lab_pin.sym} -820 -200 0 0 {name=l22 sig_type=std_logic lab=g}
C {lab_pin.sym} -760 -150 0 0 {name=l23 sig_type=std_logic lab=q}
C {lab_pin.sym} -760 -50 0 0 {name=l24 sig_type=std_logic lab=p}
C {lab_pin.sym} -820 0 0 0 {name=l25 sig_type=std_logic lab=phibd}
C {lab_pin.sym} -760 0 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -760 50 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -600 0 0 0 {name=l28 sig_type=std_logic lab=g}
C {lab_pin.sym} -540 0 0 1 {name=l29 sig_type=std_logic lab=w}
C {lab_pin.sym} -540 50 0 1 {name=l30 sig_type=std_logic lab=vin}
C {lab_pin.sym} -380 -250 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 -200 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -460 -150 0 0 {name=l33 sig_type=std_logic lab=phi}
C {lab_pin.sym} -380 -100 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -50 0 1 {name=l35 sig_type=std_logic lab=p}
C {lab_pin.sym} -300 -150 0 1 {name=l36 sig_type=std_logic lab=x}
C {lab_pin.sym} -180 -250 0 1 {name=l37 sig_type=std_logic lab=q}
C {lab_pin.sym} -180 -200 0 1 {name=l38 sig_type=std_logic lab=q}
C {lab_pin.sym} -100 -150 0 1 {name=l39 sig_type=std_logic lab=g}
C {lab_pin.sym} -240 -100 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -100 0 1 {name=l41 sig_type=std_logic lab=n}
C {lab_pin.sym} -180 -50 0 1 {name=l42 sig_type=std_logic lab=n}
C {lab_pin.sym} -240 0 0 0 {name=l43 sig_type=std_logic lab=phib}
C {lab_pin.sym} -180 0 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 50 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -780 -200 0 0 {name=M2
W=2
L=0.2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.07
nrs=0.07
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} -760 -100 0 0 {name=CB
model=cap_mim_m3_1
W=10.5
L=10.5
MF=1
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -780 0 0 0 {name=M1
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.07
nrs=0.07
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -560 0 0 0 {name=M3
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.07
nrs=0.07
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -400 -200 0 0 {name=M6
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.28
nrs=0.28
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -400 -100 0 0 {name=M5
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.28
nrs=0.28
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -200 -200 0 0 {name=M4
W=0.5
L=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.28
nrs=0.28
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -100 0 0 {name=M7[3:0]
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.07
nrs=0.07
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=M8
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.07
nrs=0.07
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
N 80 -160 60 -160 {lab=g}
N 60 -160 60 -100 {lab=g}
N 60 -100 60 -40 {lab=g}
N 60 -40 80 -40 {lab=g}
N 120 -190 120 -220 {lab=vout}
N 120 -220 460 -220 {lab=vout}
N 120 -130 120 -110 {lab=vin}
N 120 -10 120 10 {lab=vin}
N 120 110 120 90 {lab=w}
N 80 140 60 140 {lab=phib}
N 120 170 120 190 {lab=vss}
C {lab_pin.sym} 60 -100 0 0 {name=l50 sig_type=std_logic lab=g}
C {lab_pin.sym} 120 -160 0 1 {name=l51 sig_type=std_logic lab=w}
C {lab_pin.sym} 120 -110 0 1 {name=l52 sig_type=std_logic lab=vin}
C {lab_pin.sym} 120 -70 0 1 {name=l53 sig_type=std_logic lab=w}
C {lab_pin.sym} 120 -40 0 1 {name=l54 sig_type=std_logic lab=w}
C {lab_pin.sym} 120 10 0 1 {name=l55 sig_type=std_logic lab=vin}
C {lab_pin.sym} 120 90 0 1 {name=l56 sig_type=std_logic lab=w}
C {lab_pin.sym} 60 140 0 0 {name=l57 sig_type=std_logic lab=phib}
C {lab_pin.sym} 120 140 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 190 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -160 0 0 {name=MS
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.07
nrs=0.07
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 -40 0 0 {name=MB1
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.07
nrs=0.07
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 140 0 0 {name=MB2
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.07
nrs=0.07
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
N 460 -220 460 -120 {lab=vout}
N 460 -120 460 -90 {lab=vout}
N 460 -120 600 -120 {lab=vout}
N 600 -120 600 -90 {lab=vout}
N 600 -120 740 -120 {lab=vout}
N 740 -120 740 -90 {lab=vout}
N 460 -30 460 -10 {lab=vss}
N 600 -30 600 -10 {lab=phibd}
N 740 -30 740 -10 {lab=phid}
C {lab_pin.sym} 460 -220 0 1 {name=l60 sig_type=std_logic lab=vout}
C {lab_pin.sym} 460 -10 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -10 0 1 {name=l62 sig_type=std_logic lab=phibd}
C {lab_pin.sym} 740 -10 0 1 {name=l63 sig_type=std_logic lab=phid}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -60 0 0 {name=CH
model=cap_mim_m3_1
W=22.3
L=22.3
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -60 0 0 {name=CC_RISE
model=cap_mim_m3_1
W=2
L=2.65
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 -60 0 0 {name=CC_FALL
model=cap_mim_m3_1
W=2
L=2
MF=1
spiceprefix=X
}
T {Delayed phases for M1 and the cancellation pair} -1300 160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -1240 260 0 0 {name=MCP3
W=0.75
L=0.15
nf=1
mult=1
ad=0.2175
pd=2.08
as=0.2175
ps=2.08
nrd=0.186667
nrs=0.186667
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1220 230 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1260 260 0 0 {name=l66 sig_type=std_logic lab=phi}
C {lab_pin.sym} -1220 290 0 1 {name=l67 sig_type=std_logic lab=phibd}
C {lab_pin.sym} -1220 260 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1240 380 0 0 {name=MCN3
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.28
nrs=0.28
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1220 350 0 1 {name=l69 sig_type=std_logic lab=phibd}
C {lab_pin.sym} -1260 380 0 0 {name=l70 sig_type=std_logic lab=phi}
C {lab_pin.sym} -1220 410 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1220 380 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1060 260 0 0 {name=MCP4
W=0.75
L=0.15
nf=1
mult=1
ad=0.2175
pd=2.08
as=0.2175
ps=2.08
nrd=0.186667
nrs=0.186667
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1040 230 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1080 260 0 0 {name=l74 sig_type=std_logic lab=phibd}
C {lab_pin.sym} -1040 290 0 1 {name=l75 sig_type=std_logic lab=phid}
C {lab_pin.sym} -1040 260 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1060 380 0 0 {name=MCN4
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.28
nrs=0.28
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1040 350 0 1 {name=l77 sig_type=std_logic lab=phid}
C {lab_pin.sym} -1080 380 0 0 {name=l78 sig_type=std_logic lab=phibd}
C {lab_pin.sym} -1040 410 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1040 380 0 1 {name=l80 sig_type=std_logic lab=vss}
T {Keeper, take-back and x follower} -840 160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -780 260 0 0 {name=MK
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.28
nrs=0.28
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -760 230 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -800 260 0 0 {name=l82 sig_type=std_logic lab=phib}
C {lab_pin.sym} -760 290 0 1 {name=l83 sig_type=std_logic lab=n}
C {lab_pin.sym} -760 260 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -560 260 0 0 {name=MT[1:0]
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.28
nrs=0.28
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -540 230 0 1 {name=l85 sig_type=std_logic lab=n}
C {lab_pin.sym} -580 260 0 0 {name=l86 sig_type=std_logic lab=phi}
C {lab_pin.sym} -540 290 0 1 {name=l87 sig_type=std_logic lab=n}
C {lab_pin.sym} -540 260 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -340 260 0 0 {name=M5B
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.28
nrs=0.28
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -320 230 0 1 {name=l89 sig_type=std_logic lab=x}
C {lab_pin.sym} -360 260 0 0 {name=l90 sig_type=std_logic lab=g}
C {lab_pin.sym} -320 290 0 1 {name=l91 sig_type=std_logic lab=p}
C {lab_pin.sym} -320 260 0 1 {name=l92 sig_type=std_logic lab=w}
