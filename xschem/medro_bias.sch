v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {k' generator} -400 -520 0 0 0.5 0.5 {}
T {W/L 1/13: strong inversion, Vov above 0.15 V at ss} -60 -440 0 0 0.2 0.2 {}
T {4x M15 repeated: K = 4, I_B about 0.45 uA with R_B} 140 -440 0 0 0.2 0.2 {}
T {L=8: CLM match against M11 at V_DS = rb_bot} -60 -120 0 0 0.2 0.2 {}
T {NMOS unit W/L 2/8: vbn reference for I_B} 440 -120 0 0 0.2 0.2 {}
T {copy of the unit: I_B into the vbp diode} 740 -120 0 0 0.2 0.2 {}
T {vbp diode W/L 4/13: carries I_B} 740 -440 0 0 0.2 0.2 {}
T {Start-up} -400 120 0 0 0.3 0.3 {}
T {pulls rb_bot low while vbn is off} -60 280 0 0 0.2 0.2 {}
T {W/L 1/1: holds start low once I_B runs} 140 280 0 0 0.2 0.2 {}
T {L=10: off once biased, V_SG = rb_bot - vbn below Vt} 340 280 0 0 0.2 0.2 {}
T {50 fF against about 10 fF on start} 540 280 0 0 0.2 0.2 {}
T {MS3 takes its source from rb_bot, not vdd. In the zero state rb_bot sits near vdd and vbn at vss, so MS3 turns on and MS1 pulls rb_bot down. Once biased, its V_SG is vdd - V_SG15 - V_GS11, which stays below its threshold up to 1.98 V. At ss, -40 C and 1.4 V a stalled loop can leave rb_bot a threshold below vdd with MS3 still off, so CS also kicks start high during the supply ramp.} -400 360 0 0 0.2 0.2 {}
C {devices/iopin.sym} -380 -460 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -380 -430 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -380 -400 0 0 {name=p3 lab=rb_top}
C {devices/iopin.sym} -380 -370 0 0 {name=p4 lab=rb_bot}
C {devices/iopin.sym} -380 -340 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} -380 -310 0 0 {name=p6 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -360 0 0 {name=M15 W=1 L=13 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l2 lab=rb_bot}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l3 lab=rb_top}
C {devices/lab_pin.sym} 20 -360 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -360 0 0 {name=M16A W=1 L=13 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -390 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 180 -360 0 0 {name=l6 lab=rb_top}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l7 lab=vbn}
C {devices/lab_pin.sym} 220 -360 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -360 0 0 {name=M16B W=1 L=13 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 -390 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 300 -360 0 0 {name=l10 lab=rb_top}
C {devices/lab_pin.sym} 340 -330 0 1 {name=l11 lab=vbn}
C {devices/lab_pin.sym} 340 -360 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -360 0 0 {name=M16C W=1 L=13 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 -390 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 420 -360 0 0 {name=l14 lab=rb_top}
C {devices/lab_pin.sym} 460 -330 0 1 {name=l15 lab=vbn}
C {devices/lab_pin.sym} 460 -360 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -360 0 0 {name=M16D W=1 L=13 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -390 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 540 -360 0 0 {name=l18 lab=rb_top}
C {devices/lab_pin.sym} 580 -330 0 1 {name=l19 lab=vbn}
C {devices/lab_pin.sym} 580 -360 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -360 0 0 {name=M13 W=4 L=13 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -390 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 780 -360 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l23 lab=vbp}
C {devices/lab_pin.sym} 820 -360 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M10 W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l25 lab=rb_bot}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=M11 W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l29 lab=vbn}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M12 W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l33 lab=vbp}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l34 lab=vbn}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MS1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l37 lab=rb_bot}
C {devices/lab_pin.sym} -20 200 0 0 {name=l38 lab=start}
C {devices/lab_pin.sym} 20 230 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MS2 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l41 lab=start}
C {devices/lab_pin.sym} 180 200 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 220 230 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 220 200 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MS3 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l45 lab=rb_bot}
C {devices/lab_pin.sym} 380 200 0 0 {name=l46 lab=vbn}
C {devices/lab_pin.sym} 420 230 0 1 {name=l47 lab=start}
C {devices/lab_pin.sym} 420 200 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=CS model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 600 230 0 1 {name=l50 lab=start}
