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
T {R_B: k'-generator, sets I_B and gm7} 0 50 0 0 0.2 0.2 {}
T {R_C = (1 + C_L/C_C)/gm7, same type as R_B} 0 80 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=RB W=1 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 130 0 1 {name=l12 lab=rb_top}
C {devices/lab_pin.sym} 0 190 0 1 {name=l13 lab=rb_bot}
C {devices/lab_pin.sym} -20 160 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 150 160 0 0 {name=RC W=1 L=100 model=res_high_po spiceprefix=X mult=1}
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
