v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {k' generator with rail-referenced start-up} -420 -860 0 0 0.5 0.5 {}
T {Start-up} -420 -790 0 0 0.3 0.3 {}
T {k' generator} 360 -790 0 0 0.3 0.3 {}
T {vbn and vbp} 940 -790 0 0 0.3 0.3 {}
T {MS3A-H: 8x lvt W/L 0.42/20 in series,
gates on vbn. With vbn at vss they
pull sense up with 46 to 196 nA.
Once I_B runs, V_SG falls by vbn
and the stack carries 0.4 to 67 nA.} -420 -660 0 0 0.2 0.2 {}
T {MS2 W/L 2/8, a copy of M11:
sinks about I_B, several times
the stack, so sense sits at vss
once the bias runs} -420 100 0 0 0.2 0.2 {}
T {MS1 W/L 0.42/1: while sense is high it
pulls rb_top, and through R_B rb_bot, low.
Pulling the M16 gates cannot latch the
loop, however hard it pulls.} 60 250 0 0 0.2 0.2 {}
T {sense compares the stack against a copy of I_B, so a stall with the
supply up is seen wherever rb_top and rb_bot have been left.} -420 330 0 0 0.2 0.2 {}
T {M15 lvt W/L 1/13: strong inversion,
Vov above 0.15 V at ss} 440 -540 0 0 0.2 0.2 {}
T {4x M16 lvt W/L 1/13, repeated for the layout's
2 M16, M15, 2 M16 row: K = 4, I_B about 0.45 uA} 580 -760 0 0 0.2 0.2 {}
T {R_B 562 kohm in medro_rarray} 540 -360 0 0 0.2 0.2 {}
T {M10 W/L 2/8: L=8 matches CLM
against M11 at V_DS = rb_bot} 440 230 0 0 0.2 0.2 {}
T {M11 W/L 2/8: NMOS unit,
vbn reference for I_B} 800 230 0 0 0.2 0.2 {}
T {M12 W/L 2/8: copy of
the unit, I_B into M13} 1060 230 0 0 0.2 0.2 {}
T {M13 lvt W/L 4/13:
vbp diode, carries I_B} 1180 -560 0 0 0.2 0.2 {}
N -100 -720 1200 -720 {lab=vdd}
N -100 220 1200 220 {lab=vss}
N 20 -720 20 -690 {lab=vdd}
N 20 -630 20 -610 {}
N 20 -550 20 -530 {}
N 20 -470 20 -450 {}
N 20 -390 20 -370 {}
N 20 -310 20 -290 {}
N 20 -230 20 -210 {}
N 20 -150 20 -130 {}
N -60 -660 -20 -660 {lab=vbn}
N -60 -580 -20 -580 {lab=vbn}
N -60 -500 -20 -500 {lab=vbn}
N -60 -420 -20 -420 {lab=vbn}
N -60 -340 -20 -340 {lab=vbn}
N -60 -260 -20 -260 {lab=vbn}
N -60 -180 -20 -180 {lab=vbn}
N -60 -100 -20 -100 {lab=vbn}
N -60 -660 -60 160 {lab=vbn}
N -60 160 -20 160 {lab=vbn}
N 20 -70 20 130 {lab=sense}
N 20 190 20 220 {lab=vss}
N 20 40 100 40 {lab=sense}
N 100 40 100 160 {lab=sense}
N 100 160 140 160 {lab=sense}
N 180 190 180 220 {lab=vss}
N 180 130 180 -400 {lab=rb_top}
N 180 -400 420 -400 {lab=rb_top}
N 420 -720 420 -690 {lab=vdd}
N 420 -630 420 -400 {lab=rb_top}
N 420 -400 520 -400 {lab=rb_top}
N 340 -660 380 -660 {lab=rb_bot}
N 340 -660 340 -300 {lab=rb_bot}
N 340 -300 520 -300 {lab=rb_bot}
N 420 130 420 -300 {lab=rb_bot}
N 420 190 420 220 {lab=vss}
N 620 -720 620 -690 {lab=vdd}
N 720 -720 720 -690 {lab=vdd}
N 820 -720 820 -690 {lab=vdd}
N 920 -720 920 -690 {lab=vdd}
N 580 -660 580 -560 {lab=rb_top}
N 680 -660 680 -560 {lab=rb_top}
N 780 -660 780 -560 {lab=rb_top}
N 880 -660 880 -560 {lab=rb_top}
N 420 -560 880 -560 {lab=rb_top}
N 620 -630 620 -480 {lab=vbn}
N 720 -630 720 -480 {lab=vbn}
N 820 -630 820 -480 {lab=vbn}
N 920 -630 920 -480 {lab=vbn}
N 620 -480 1000 -480 {lab=vbn}
N 1000 -480 1000 130 {lab=vbn}
N 960 160 960 100 {lab=vbn}
N 960 100 1000 100 {lab=vbn}
N 1000 190 1000 220 {lab=vss}
N -60 80 1000 80 {lab=vbn}
N 1000 80 1120 80 {lab=vbn}
N 380 160 380 80 {lab=vbn}
N 1120 160 1120 80 {lab=vbn}
N 1000 -200 1060 -200 {lab=vbn}
N 1160 -720 1160 -690 {lab=vdd}
N 1160 -630 1160 130 {lab=vbp}
N 1120 -660 1120 -600 {lab=vbp}
N 1120 -600 1160 -600 {lab=vbp}
N 1160 -300 1240 -300 {lab=vbp}
N 1160 190 1160 220 {lab=vss}
C {devices/iopin.sym} -100 -720 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 220 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 520 -400 0 0 {name=p3 lab=rb_top}
C {devices/iopin.sym} 520 -300 0 0 {name=p4 lab=rb_bot}
C {devices/iopin.sym} 1060 -200 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} 1240 -300 0 0 {name=p6 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -660 0 0 {name=MS3A W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -660 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -580 0 0 {name=MS3B W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -580 0 1 {name=l2 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=MS3C W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l3 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -420 0 0 {name=MS3D W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -340 0 0 {name=MS3E W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -340 0 1 {name=l5 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -260 0 0 {name=MS3F W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l6 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -180 0 0 {name=MS3G W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l7 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MS3H W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 lab=vdd}
C {devices/lab_wire.sym} 60 40 0 0 {name=l9 lab=sense}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MS2 W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 160 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 160 0 0 {name=MS1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 160 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -660 0 0 {name=M15 W=1 L=13 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -660 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -660 0 0 {name=M16A W=1 L=13 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -660 0 1 {name=l13 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -660 0 0 {name=M16B W=1 L=13 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -660 0 1 {name=l14 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -660 0 0 {name=M16C W=1 L=13 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -660 0 1 {name=l15 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -660 0 0 {name=M16D W=1 L=13 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -660 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=M10 W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 160 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 160 0 0 {name=M11 W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 160 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 160 0 0 {name=M12 W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 160 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -660 0 0 {name=M13 W=4 L=13 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 -660 0 1 {name=l20 lab=vdd}
