v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alsib_pump.sch    ALSIB pump core and six-phase drivers} -1200 -1480 0 0 0.4 0.4 {}
C {iopin.sym} -1180 -1400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1180 -1380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1180 -1360 0 0 {name=p3 lab=GCLK}
C {iopin.sym} -1180 -1340 0 0 {name=p4 lab=VBB}
T {Delay line, sky130_fd_sc_hd cells in one row} -1200 -1330 0 0 0.25 0.25 {}
T {G0 to G3 step about 0.6, 0.3 and 0.6 ns at ss, so each switch settles before the next moves} -1200 -1305 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} -1100 -1250 0 0 {name=xi0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -1140 -1250 0 0 {name=l1 lab=GCLK}
C {lab_pin.sym} -1060 -1250 0 1 {name=l2 lab=G0B}
T {light load for the dlclkp_2} -1140 -1220 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} -1000 -1250 0 0 {name=xi1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -1040 -1250 0 0 {name=l3 lab=G0B}
C {lab_pin.sym} -960 -1250 0 1 {name=l4 lab=G0}
C {sky130_stdcells/clkdlybuf4s50_1.sym} -880 -1250 0 0 {name=xd1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -920 -1250 0 0 {name=l5 lab=G0}
C {lab_pin.sym} -840 -1250 0 1 {name=l6 lab=G1}
C {sky130_stdcells/inv_1.sym} -770 -1250 0 0 {name=xd1b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -810 -1250 0 0 {name=l7 lab=G1}
C {lab_pin.sym} -730 -1250 0 1 {name=l8 lab=G1B}
C {sky130_stdcells/clkdlybuf4s15_1.sym} -640 -1250 0 0 {name=xd2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -680 -1250 0 0 {name=l9 lab=G1}
C {lab_pin.sym} -600 -1250 0 1 {name=l10 lab=G2}
C {sky130_stdcells/inv_1.sym} -530 -1250 0 0 {name=xd2b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -570 -1250 0 0 {name=l11 lab=G2}
C {lab_pin.sym} -490 -1250 0 1 {name=l12 lab=G2B}
C {sky130_stdcells/clkdlybuf4s50_1.sym} -400 -1250 0 0 {name=xd3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 -1250 0 0 {name=l13 lab=G2}
C {lab_pin.sym} -360 -1250 0 1 {name=l14 lab=G3}
C {sky130_stdcells/inv_1.sym} -290 -1250 0 0 {name=xd3b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -330 -1250 0 0 {name=l15 lab=G3}
C {lab_pin.sym} -250 -1250 0 1 {name=l16 lab=G3B}
T {Phase logic} -1200 -1130 0 0 0.25 0.25 {}
T {GCLK rise: N5 down and N3 up (G0), N1 down (G1), N2 up (G2), N6 up and N4 down (G3); the fall in reverse} -1200 -1105 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} -1100 -1050 0 0 {name=xl1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -1160 -1070 0 0 {name=l17 lab=G1B}
C {lab_pin.sym} -1160 -1030 0 0 {name=l18 lab=G2B}
C {lab_pin.sym} -1040 -1050 0 1 {name=l19 lab=X1}
C {sky130_stdcells/nand2_1.sym} -900 -1050 0 0 {name=xl2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -960 -1070 0 0 {name=l20 lab=G1}
C {lab_pin.sym} -960 -1030 0 0 {name=l21 lab=G2}
C {lab_pin.sym} -840 -1050 0 1 {name=l22 lab=X2}
C {sky130_stdcells/nor2_1.sym} -700 -1050 0 0 {name=xl3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -760 -1070 0 0 {name=l23 lab=G0}
C {lab_pin.sym} -760 -1030 0 0 {name=l24 lab=G3}
C {lab_pin.sym} -640 -1050 0 1 {name=l25 lab=X3}
C {sky130_stdcells/nor2_1.sym} -500 -1050 0 0 {name=xl4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -560 -1070 0 0 {name=l26 lab=G0B}
C {lab_pin.sym} -560 -1030 0 0 {name=l27 lab=G3B}
C {lab_pin.sym} -440 -1050 0 1 {name=l28 lab=X4}
C {sky130_stdcells/nand2_1.sym} -300 -1050 0 0 {name=xl5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -360 -1070 0 0 {name=l29 lab=G0B}
C {lab_pin.sym} -360 -1030 0 0 {name=l30 lab=G3B}
C {lab_pin.sym} -240 -1050 0 1 {name=l31 lab=X5}
C {sky130_stdcells/nand2_1.sym} -100 -1050 0 0 {name=xl6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -160 -1070 0 0 {name=l32 lab=G0}
C {lab_pin.sym} -160 -1030 0 0 {name=l33 lab=G3}
C {lab_pin.sym} -40 -1050 0 1 {name=l34 lab=X6}
T {Drivers, three inversions from each phase gate} -1200 -930 0 0 0.25 0.25 {}
T {P1 and P2 end in inv_16 and nand2_4 in parallel, 24 um of PMOS for the rise and 11.7 um of NMOS for the fall} -1200 -905 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} -1100 -850 0 0 {name=xb1a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -1140 -850 0 0 {name=l35 lab=X1}
C {lab_pin.sym} -1060 -850 0 1 {name=l36 lab=B1A}
C {sky130_stdcells/inv_4.sym} -1100 -780 0 0 {name=xb1b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -1140 -780 0 0 {name=l37 lab=B1A}
C {lab_pin.sym} -1060 -780 0 1 {name=l38 lab=B1B}
C {sky130_stdcells/inv_16.sym} -1100 -710 0 0 {name=xb1c VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -1140 -710 0 0 {name=l39 lab=B1B}
C {lab_pin.sym} -1060 -710 0 1 {name=l40 lab=P1}
C {sky130_stdcells/nand2_4.sym} -1100 -640 0 0 {name=xb1d VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -1160 -660 0 0 {name=l41 lab=B1B}
C {lab_pin.sym} -1160 -620 0 0 {name=l175 lab=B1B}
C {lab_pin.sym} -1040 -640 0 1 {name=l42 lab=P1}
C {sky130_stdcells/inv_1.sym} -900 -850 0 0 {name=xb2a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -940 -850 0 0 {name=l43 lab=X2}
C {lab_pin.sym} -860 -850 0 1 {name=l44 lab=B2A}
C {sky130_stdcells/inv_4.sym} -900 -780 0 0 {name=xb2b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -940 -780 0 0 {name=l45 lab=B2A}
C {lab_pin.sym} -860 -780 0 1 {name=l46 lab=B2B}
C {sky130_stdcells/inv_16.sym} -900 -710 0 0 {name=xb2c VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -940 -710 0 0 {name=l47 lab=B2B}
C {lab_pin.sym} -860 -710 0 1 {name=l48 lab=P2}
C {sky130_stdcells/nand2_4.sym} -900 -640 0 0 {name=xb2d VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -960 -660 0 0 {name=l49 lab=B2B}
C {lab_pin.sym} -960 -620 0 0 {name=l176 lab=B2B}
C {lab_pin.sym} -840 -640 0 1 {name=l50 lab=P2}
C {sky130_stdcells/inv_1.sym} -700 -850 0 0 {name=xb3a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -740 -850 0 0 {name=l51 lab=X3}
C {lab_pin.sym} -660 -850 0 1 {name=l52 lab=B3A}
C {sky130_stdcells/inv_2.sym} -700 -780 0 0 {name=xb3b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -740 -780 0 0 {name=l53 lab=B3A}
C {lab_pin.sym} -660 -780 0 1 {name=l54 lab=B3B}
C {sky130_stdcells/inv_8.sym} -700 -710 0 0 {name=xb3c VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -740 -710 0 0 {name=l55 lab=B3B}
C {lab_pin.sym} -660 -710 0 1 {name=l56 lab=P3}
C {sky130_stdcells/inv_1.sym} -500 -850 0 0 {name=xb4a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -540 -850 0 0 {name=l57 lab=X4}
C {lab_pin.sym} -460 -850 0 1 {name=l58 lab=B4A}
C {sky130_stdcells/inv_2.sym} -500 -780 0 0 {name=xb4b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -540 -780 0 0 {name=l59 lab=B4A}
C {lab_pin.sym} -460 -780 0 1 {name=l60 lab=B4B}
C {sky130_stdcells/inv_8.sym} -500 -710 0 0 {name=xb4c VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -540 -710 0 0 {name=l61 lab=B4B}
C {lab_pin.sym} -460 -710 0 1 {name=l62 lab=P4}
C {sky130_stdcells/inv_1.sym} -300 -850 0 0 {name=xb5a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -340 -850 0 0 {name=l63 lab=X5}
C {lab_pin.sym} -260 -850 0 1 {name=l64 lab=B5A}
C {sky130_stdcells/inv_2.sym} -300 -780 0 0 {name=xb5b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -340 -780 0 0 {name=l65 lab=B5A}
C {lab_pin.sym} -260 -780 0 1 {name=l66 lab=B5B}
C {sky130_stdcells/inv_8.sym} -300 -710 0 0 {name=xb5c VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -340 -710 0 0 {name=l67 lab=B5B}
C {lab_pin.sym} -260 -710 0 1 {name=l68 lab=Q5}
C {sky130_stdcells/inv_1.sym} -100 -850 0 0 {name=xb6a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -140 -850 0 0 {name=l69 lab=X6}
C {lab_pin.sym} -60 -850 0 1 {name=l70 lab=B6A}
C {sky130_stdcells/inv_2.sym} -100 -780 0 0 {name=xb6b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -140 -780 0 0 {name=l71 lab=B6A}
C {lab_pin.sym} -60 -780 0 1 {name=l72 lab=B6B}
C {sky130_stdcells/inv_8.sym} -100 -710 0 0 {name=xb6c VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -140 -710 0 0 {name=l73 lab=B6B}
C {lab_pin.sym} -60 -710 0 1 {name=l74 lab=Q6}
T {Boost of P5 and P6 to about 1.85 VDD: cross-coupled doubler, g5v0d10v5 last stage} -1200 -530 0 0 0.25 0.25 {}
T {T5 is precharged to VDD while T6 is boosted; MH5 passes T5 to P5 while Q5 is high, ML5 holds P5 low otherwise} -1200 -505 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 -450 0 0 {name=CB5 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} -1100 -480 0 1 {name=l75 lab=T5}
C {lab_pin.sym} -1100 -420 0 1 {name=l76 lab=Q5}
C {sky130_fd_pr/cap_mim_m3_1.sym} -950 -450 0 0 {name=CB6 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} -950 -480 0 1 {name=l77 lab=T6}
C {lab_pin.sym} -950 -420 0 1 {name=l78 lab=Q6}
T {1.59 pF: P5 still reaches 2.9 V at ss with 60 fF added on T5 and P5} -1080 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -800 -450 0 0 {name=MB5 W=6 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -780 -480 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} -820 -450 0 0 {name=l80 lab=T6}
C {lab_pin.sym} -780 -420 0 1 {name=l81 lab=T5}
C {lab_pin.sym} -780 -450 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -650 -450 0 0 {name=MB6 W=6 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -630 -480 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} -670 -450 0 0 {name=l84 lab=T5}
C {lab_pin.sym} -630 -420 0 1 {name=l85 lab=T6}
C {lab_pin.sym} -630 -450 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 -450 0 0 {name=MH5 W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -480 -420 0 1 {name=l87 lab=P5}
C {lab_pin.sym} -520 -450 0 0 {name=l88 lab=T6}
C {lab_pin.sym} -480 -480 0 1 {name=l89 lab=T5}
C {lab_pin.sym} -480 -450 0 1 {name=l90 lab=T5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -350 -450 0 0 {name=MH6 W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -330 -420 0 1 {name=l91 lab=P6}
C {lab_pin.sym} -370 -450 0 0 {name=l92 lab=T5}
C {lab_pin.sym} -330 -480 0 1 {name=l93 lab=T6}
C {lab_pin.sym} -330 -450 0 1 {name=l94 lab=T6}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -450 0 0 {name=ML5 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -480 0 1 {name=l95 lab=P5}
C {lab_pin.sym} -220 -450 0 0 {name=l96 lab=B5B}
C {lab_pin.sym} -180 -420 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} -180 -450 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -50 -450 0 0 {name=ML6 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -30 -480 0 1 {name=l99 lab=P6}
C {lab_pin.sym} -70 -450 0 0 {name=l100 lab=B6B}
C {lab_pin.sym} -30 -420 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} -30 -450 0 1 {name=l102 lab=VSS}
T {Pump capacitors, top plate on the pumped node} -1200 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 -100 0 0 {name=C1 model=cap_mim_m3_1 W=34 L=34 MF=1 spiceprefix=X}
C {lab_pin.sym} -1100 -130 0 1 {name=l103 lab=N1}
C {lab_pin.sym} -1100 -70 0 1 {name=l104 lab=P1}
T {2.33 pF: 4.5 pC a period at ff} -1080 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -850 -100 0 0 {name=C2 model=cap_mim_m3_1 W=34 L=34 MF=1 spiceprefix=X}
C {lab_pin.sym} -850 -130 0 1 {name=l105 lab=N2}
C {lab_pin.sym} -850 -70 0 1 {name=l106 lab=P2}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -100 0 0 {name=C3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} -600 -130 0 1 {name=l107 lab=N3}
C {lab_pin.sym} -600 -70 0 1 {name=l108 lab=P3}
T {0.25 pF: N3 swings 0.89 VDD} -580 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -100 0 0 {name=C4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 -130 0 1 {name=l109 lab=N4}
C {lab_pin.sym} -400 -70 0 1 {name=l110 lab=P4}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -100 0 0 {name=C5 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 -130 0 1 {name=l111 lab=N5}
C {lab_pin.sym} -200 -70 0 1 {name=l112 lab=P5}
T {0.46 pF against MN2's gate} -180 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=C6 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 1 {name=l113 lab=N6}
C {lab_pin.sym} 0 -70 0 1 {name=l114 lab=P6}
T {Transfer NMOS in deep n-well: gate from VBB to about VBB + 1.7 VDD} -1200 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1100 250 0 0 {name=MN1 W=10 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1080 220 0 1 {name=l115 lab=N1}
C {lab_pin.sym} -1120 250 0 0 {name=l116 lab=N6}
C {lab_pin.sym} -1080 280 0 1 {name=l117 lab=VBB}
C {lab_pin.sym} -1080 250 0 1 {name=l118 lab=PW1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -950 250 0 0 {name=MN2 W=10 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -930 220 0 1 {name=l119 lab=N2}
C {lab_pin.sym} -970 250 0 0 {name=l120 lab=N5}
C {lab_pin.sym} -930 280 0 1 {name=l121 lab=VBB}
C {lab_pin.sym} -930 250 0 1 {name=l122 lab=PW2}
T {P-well switches: A and B follow the lower terminal, C ties the well while the transfer NMOS is on} -1200 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -800 250 0 0 {name=MW1A W=90 L=0.5 nf=12 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -780 220 0 1 {name=l123 lab=PW1}
C {lab_pin.sym} -820 250 0 0 {name=l124 lab=VBB}
C {lab_pin.sym} -780 280 0 1 {name=l125 lab=N1}
C {lab_pin.sym} -780 250 0 1 {name=l126 lab=PW1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -650 250 0 0 {name=MW1B W=96 L=0.5 nf=8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -630 220 0 1 {name=l127 lab=PW1}
C {lab_pin.sym} -670 250 0 0 {name=l128 lab=N1}
C {lab_pin.sym} -630 280 0 1 {name=l129 lab=VBB}
C {lab_pin.sym} -630 250 0 1 {name=l130 lab=PW1}
T {90 um: the well follows N1 below VBB, and with B both first edges of a pump-down stay under 0.47 V} -820 310 0 0 0.2 0.2 {}
T {96 um: the well back on VBB as N1 rises, which with A costs 13 uA at ss} -820 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -500 250 0 0 {name=MW1C W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -480 220 0 1 {name=l131 lab=PW1}
C {lab_pin.sym} -520 250 0 0 {name=l132 lab=N6}
C {lab_pin.sym} -480 280 0 1 {name=l133 lab=N1}
C {lab_pin.sym} -480 250 0 1 {name=l134 lab=PW1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -350 250 0 0 {name=MW2A W=90 L=0.5 nf=12 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -330 220 0 1 {name=l135 lab=PW2}
C {lab_pin.sym} -370 250 0 0 {name=l136 lab=VBB}
C {lab_pin.sym} -330 280 0 1 {name=l137 lab=N2}
C {lab_pin.sym} -330 250 0 1 {name=l138 lab=PW2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 250 0 0 {name=MW2B W=96 L=0.5 nf=8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 220 0 1 {name=l139 lab=PW2}
C {lab_pin.sym} -220 250 0 0 {name=l140 lab=N2}
C {lab_pin.sym} -180 280 0 1 {name=l141 lab=VBB}
C {lab_pin.sym} -180 250 0 1 {name=l142 lab=PW2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -50 250 0 0 {name=MW2C W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -30 220 0 1 {name=l143 lab=PW2}
C {lab_pin.sym} -70 250 0 0 {name=l144 lab=N5}
C {lab_pin.sym} -30 280 0 1 {name=l145 lab=N2}
C {lab_pin.sym} -30 250 0 1 {name=l146 lab=PW2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 250 0 0 {name=CPW1 model=cap_mim_m3_1 W=5.75 L=5.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 220 0 1 {name=l147 lab=PW1}
C {lab_pin.sym} 150 280 0 1 {name=l148 lab=N1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 250 0 0 {name=CPW2 model=cap_mim_m3_1 W=5.75 L=5.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 220 0 1 {name=l149 lab=PW2}
C {lab_pin.sym} 300 280 0 1 {name=l150 lab=N2}
T {70 fF: the well follows the fall of N1 before switch A turns on} 130 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 250 0 0 {name=MW1D W=1 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 220 0 1 {name=l177 lab=PW1}
C {lab_pin.sym} 430 250 0 0 {name=l178 lab=P2}
C {lab_pin.sym} 470 280 0 1 {name=l179 lab=N1}
C {lab_pin.sym} 470 250 0 1 {name=l180 lab=PW1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 250 0 0 {name=MW2D W=1 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l181 lab=PW2}
C {lab_pin.sym} 580 250 0 0 {name=l182 lab=P1}
C {lab_pin.sym} 620 280 0 1 {name=l183 lab=N2}
C {lab_pin.sym} 620 250 0 1 {name=l184 lab=PW2}
T {1/2 um: the well on its main node while the other driver is high, against the deep n-well drag of a supply ramp. Wider leaks into VBB once VBB is at -1 V} 430 310 0 0 0.2 0.2 {}
T {N5 and N6 held low at VBB by a cross-coupled NMOS pair in the VBB p-well} -1200 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1100 600 0 0 {name=MN3 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1080 570 0 1 {name=l151 lab=N5}
C {lab_pin.sym} -1120 600 0 0 {name=l152 lab=N6}
C {lab_pin.sym} -1080 630 0 1 {name=l153 lab=VBB}
C {lab_pin.sym} -1080 600 0 1 {name=l154 lab=VBB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -950 600 0 0 {name=MN4 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -930 570 0 1 {name=l155 lab=N6}
C {lab_pin.sym} -970 600 0 0 {name=l156 lab=N5}
C {lab_pin.sym} -930 630 0 1 {name=l157 lab=VBB}
C {lab_pin.sym} -930 600 0 1 {name=l158 lab=VBB}
T {Discharge PMOS, gates N3 and N4 from VBB to VBB - 0.89 VDD} -800 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -750 600 0 0 {name=MP1 W=16 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -730 630 0 1 {name=l159 lab=N1}
C {lab_pin.sym} -770 600 0 0 {name=l160 lab=N3}
C {lab_pin.sym} -730 570 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} -730 600 0 1 {name=l162 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -600 600 0 0 {name=MP2 W=16 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -580 630 0 1 {name=l163 lab=N2}
C {lab_pin.sym} -620 600 0 0 {name=l164 lab=N4}
C {lab_pin.sym} -580 570 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} -580 600 0 1 {name=l166 lab=VDD}
T {Auxiliary pump on N3 and N4: high level held at VBB, n-well on VSS} -400 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -350 600 0 0 {name=MP3 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -330 630 0 1 {name=l167 lab=N3}
C {lab_pin.sym} -370 600 0 0 {name=l168 lab=N4}
C {lab_pin.sym} -330 570 0 1 {name=l169 lab=VBB}
C {lab_pin.sym} -330 600 0 1 {name=l170 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 600 0 0 {name=MP4 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 630 0 1 {name=l171 lab=N4}
C {lab_pin.sym} -220 600 0 0 {name=l172 lab=N3}
C {lab_pin.sym} -180 570 0 1 {name=l173 lab=VBB}
C {lab_pin.sym} -180 600 0 1 {name=l174 lab=VSS}
