v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alsib_comp.sch    ALSIB StrongARM comparator, PMOS inputs} -400 -640 0 0 0.4 0.4 {}
C {iopin.sym} -380 -580 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -380 -540 0 0 {name=p3 lab=CLK}
C {ipin.sym} -380 -520 0 0 {name=p4 lab=INP}
C {ipin.sym} -380 -500 0 0 {name=p5 lab=INN}
C {opin.sym} -300 -580 0 0 {name=p6 lab=DEC}
T {own clock inverter: CLK_B falls at the rising edge of CLK, which turns the tail on (reset while CLK is low)} -400 -460 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_2.sym} -300 -400 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -340 -400 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} -260 -400 0 1 {name=l2 lab=CLK_B}
C {capa.sym} -160 -400 0 0 {name=CW1 m=1 value=3f}
C {lab_pin.sym} -160 -430 0 1 {name=l3 lab=CLK_B}
C {lab_pin.sym} -160 -370 0 1 {name=l4 lab=VSS}
T {estimated wire load,
tail and reset gates} -220 -350 0 0 0.2 0.2 {}
T {tail: 4 / 0.15 decides 1 mV in 1.74 ns at ss_m40_1v62} 180 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 -480 0 0 {name=M1
L=0.15
W=4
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
C {lab_pin.sym} 180 -510 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -450 0 1 {name=l6 lab=TAIL}
C {lab_pin.sym} 140 -480 0 0 {name=l7 lab=CLK_B}
C {lab_pin.sym} 180 -480 0 1 {name=l8 lab=VDD}
T {input pair: 6 / 0.5 (3 um2) each, about 6.5 mV sigma; separate instances} 320 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -360 0 0 {name=M2
L=0.5
W=6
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
C {lab_pin.sym} 60 -390 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 60 -330 0 1 {name=l10 lab=P}
C {lab_pin.sym} 20 -360 0 0 {name=l11 lab=INP}
C {lab_pin.sym} 60 -360 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 280 -360 0 0 {name=M3
L=0.5
W=6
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
C {lab_pin.sym} 300 -390 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 300 -330 0 1 {name=l14 lab=Q}
C {lab_pin.sym} 260 -360 0 0 {name=l15 lab=INN}
C {lab_pin.sym} 300 -360 0 1 {name=l16 lab=VDD}
T {cross-coupled PMOS} 320 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -240 0 0 {name=M4
L=0.15
W=2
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
C {lab_pin.sym} 60 -270 0 1 {name=l17 lab=P}
C {lab_pin.sym} 60 -210 0 1 {name=l18 lab=XP}
C {lab_pin.sym} 20 -240 0 0 {name=l19 lab=XN}
C {lab_pin.sym} 60 -240 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 280 -240 0 0 {name=M5
L=0.15
W=2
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
C {lab_pin.sym} 300 -270 0 1 {name=l21 lab=Q}
C {lab_pin.sym} 300 -210 0 1 {name=l22 lab=XN}
C {lab_pin.sym} 260 -240 0 0 {name=l23 lab=XP}
C {lab_pin.sym} 300 -240 0 1 {name=l24 lab=VDD}
T {nfet_01v8 latch, 0.3 long to trim its share of the offset} 320 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -120 0 0 {name=M6
L=0.3
W=1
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
C {lab_pin.sym} 60 -150 0 1 {name=l25 lab=XP}
C {lab_pin.sym} 60 -90 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 20 -120 0 0 {name=l27 lab=XN}
C {lab_pin.sym} 60 -120 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 -120 0 0 {name=M7
L=0.3
W=1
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
C {lab_pin.sym} 300 -150 0 1 {name=l29 lab=XN}
C {lab_pin.sym} 300 -90 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 260 -120 0 0 {name=l31 lab=XP}
C {lab_pin.sym} 300 -120 0 1 {name=l32 lab=VSS}
T {reset to VSS while CLK is low; 1 / 0.3 so that their release skew stays small} -100 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M8
L=0.3
W=1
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
C {lab_pin.sym} 20 10 0 1 {name=l33 lab=P}
C {lab_pin.sym} 20 70 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} -20 40 0 0 {name=l35 lab=CLK_B}
C {lab_pin.sym} 20 40 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 40 0 0 {name=M9
L=0.3
W=1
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
C {lab_pin.sym} 140 10 0 1 {name=l37 lab=XP}
C {lab_pin.sym} 140 70 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 100 40 0 0 {name=l39 lab=CLK_B}
C {lab_pin.sym} 140 40 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 40 0 0 {name=M10
L=0.3
W=1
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
C {lab_pin.sym} 260 10 0 1 {name=l41 lab=XN}
C {lab_pin.sym} 260 70 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 220 40 0 0 {name=l43 lab=CLK_B}
C {lab_pin.sym} 260 40 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 40 0 0 {name=M11
L=0.3
W=1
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
C {lab_pin.sym} 380 10 0 1 {name=l45 lab=Q}
C {lab_pin.sym} 380 70 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 340 40 0 0 {name=l47 lab=CLK_B}
C {lab_pin.sym} 380 40 0 1 {name=l48 lab=VSS}
T {equal inverter loads on XP and XN; XN rises when INP is above INN} 520 -460 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 620 -400 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 580 -400 0 0 {name=l49 lab=XN}
C {lab_pin.sym} 660 -400 0 1 {name=l50 lab=SET_N}
C {sky130_stdcells/inv_1.sym} 620 -300 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 580 -300 0 0 {name=l51 lab=XP}
C {lab_pin.sym} 660 -300 0 1 {name=l52 lab=RESET_N}
T {NAND SR latch holds DEC through the reset} 520 -220 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 640 -140 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 580 -160 0 0 {name=l53 lab=SET_N}
C {lab_pin.sym} 580 -120 0 0 {name=l54 lab=DEC_N}
C {lab_pin.sym} 700 -140 0 1 {name=l55 lab=DEC}
C {sky130_stdcells/nand2_1.sym} 640 -20 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 580 -40 0 0 {name=l56 lab=RESET_N}
C {lab_pin.sym} 580 0 0 0 {name=l57 lab=DEC}
C {lab_pin.sym} 700 -20 0 1 {name=l58 lab=DEC_N}
