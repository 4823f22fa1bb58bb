v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Resistor array} -400 -420 0 0 0.5 0.5 {}
T {vref = 0.7 vdd: R_D/R_T = 7/3, 1.84 uA at 1.8 V} 0 -250 0 0 0.2 0.2 {}
T {R_H: 4.3 uA at vx = 1.26 V} 300 -250 0 0 0.2 0.2 {}
T {R_G: I_G/I_H = 0.6, where the two TC1 cancel in I_H - I_G} 300 -220 0 0 0.2 0.2 {}
T {R_B L=1720 (about 560k): I_B = 0.45 uA and V_ov16 near 0.25 V at tt} 0 50 0 0 0.2 0.2 {}
T {R_C/R_B from Low-voltage Tracking RC Compensated OTA, section 3.3, eq. 3.15, with PMOS M15/M16/M7: (1 + C_L/C_C) / (2 (1/sqrt(S15) - 1/sqrt(S16)) sqrt(S7 I7/I_B)). S15 = 1/13, S16 = 4/13, S7 = 8, I7/I_B = 16 give gm7 R_B = 2 x 1.80 x 11.3 = 40.8. The real load (C_int 30 pF in series with C_VX and a dumping half) is about 8.4 pF and C_C is 1.5 pF, so R_C/R_B = 6.6 / 40.8 = 0.162 and R_C = 91 k (L=278). Both are res_high_po, so the ratio holds at every corner.} 150 80 0 0 0.2 0.2 {}
T {end dummies, body at vss} 600 50 0 0 0.2 0.2 {}
C {devices/iopin.sym} -380 -360 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -380 -330 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -380 -300 0 0 {name=p3 lab=rb_top}
C {devices/iopin.sym} -380 -270 0 0 {name=p4 lab=rb_bot}
C {devices/iopin.sym} -380 -240 0 0 {name=p5 lab=rc_a}
C {devices/iopin.sym} -380 -210 0 0 {name=p6 lab=rc_b}
C {devices/iopin.sym} -380 -180 0 0 {name=p7 lab=vref}
C {devices/iopin.sym} -380 -150 0 0 {name=p8 lab=vx}
C {sky130_fd_pr/res_high_po.sym} 0 -160 0 0 {name=RT W=1 L=900 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -190 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l2 lab=vref}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 150 -160 0 0 {name=RD W=1 L=2100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 -190 0 1 {name=l4 lab=vref}
C {devices/lab_pin.sym} 150 -130 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 130 -160 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 300 -160 0 0 {name=RG W=1 L=4100 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -190 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l8 lab=vx}
C {sky130_fd_pr/res_high_po.sym} 450 -160 0 0 {name=RH W=1 L=900 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 -190 0 1 {name=l9 lab=vx}
C {devices/lab_pin.sym} 450 -130 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 430 -160 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=RB W=1 L=1720 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 130 0 1 {name=l12 lab=rb_top}
C {devices/lab_pin.sym} 0 190 0 1 {name=l13 lab=rb_bot}
C {devices/lab_pin.sym} -20 160 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 150 160 0 0 {name=RC W=1 L=278 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 130 0 1 {name=l15 lab=rc_a}
C {devices/lab_pin.sym} 150 190 0 1 {name=l16 lab=rc_b}
C {devices/lab_pin.sym} 130 160 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 160 0 0 {name=RDUM1 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 130 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 600 190 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 580 160 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 750 160 0 0 {name=RDUM2 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 130 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 750 190 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 730 160 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -340 0 0 {name=CREF1 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l30 lab=vref}
C {devices/lab_pin.sym} 0 -310 0 1 {name=l31 lab=vss}
T {C_REF 8 pF in two parts: holds vref against the input pair's kick from vx} 20 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 -340 0 0 {name=CREF2 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 -370 0 1 {name=l32 lab=vref}
C {devices/lab_pin.sym} 150 -310 0 1 {name=l33 lab=vss}
