v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alsib_ctrl.sch    ALSIB regulation logic, clock gate and CMP register} -400 -420 0 0 0.4 0.4 {}
T {CLK_N for the gate's latch and the CMP register} -400 -300 0 0 0.25 0.25 {}
T {EN registered on the rising edge, so it moves only while the latch is open} -400 -140 0 0 0.25 0.25 {}
T {GCLK high from 10 to 20 ns when DEC and EN_Q are high} -400 20 0 0 0.25 0.25 {}
T {CMP registered on the falling edge of CLK} -400 180 0 0 0.25 0.25 {}
C {iopin.sym} -380 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -380 -340 0 0 {name=p3 lab=CLK}
C {ipin.sym} -380 -320 0 0 {name=p4 lab=EN}
C {ipin.sym} -300 -380 0 0 {name=p5 lab=DEC}
C {opin.sym} -300 -360 0 0 {name=p6 lab=GCLK}
C {opin.sym} -300 -340 0 0 {name=p7 lab=CMP}
T {clkinv_2: drives the clocks of the gate and the CMP register} 60 -290 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_2.sym} 0 -260 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 -260 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 40 -260 0 1 {name=l2 lab=CLK_N}
T {dfxtp_1: one and2 input} 110 -130 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 0 -100 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 -110 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} -90 -90 0 0 {name=l4 lab=EN}
C {lab_pin.sym} 90 -110 0 1 {name=l5 lab=EN_Q}
T {and2_1: one latch input} 60 20 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 0 60 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 40 0 0 {name=l6 lab=DEC}
C {lab_pin.sym} -60 80 0 0 {name=l7 lab=EN_Q}
C {lab_pin.sym} 60 60 0 1 {name=l8 lab=GATE}
T {dlclkp_2: GCLK wire and the pump's input inverter} 410 20 0 0 0.2 0.2 {}
C {sky130_stdcells/dlclkp_2.sym} 300 60 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 210 50 0 0 {name=l9 lab=CLK_N}
C {lab_pin.sym} 210 70 0 0 {name=l10 lab=GATE}
C {lab_pin.sym} 390 50 0 1 {name=l11 lab=GCLK}
T {dfxtp_2: CMP leaves the macro} 110 190 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_2.sym} 0 220 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 210 0 0 {name=l12 lab=CLK_N}
C {lab_pin.sym} -90 230 0 0 {name=l13 lab=DEC}
C {lab_pin.sym} 90 210 0 1 {name=l14 lab=CMP}
