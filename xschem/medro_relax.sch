v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Relaxation core} -600 -760 0 0 0.5 0.5 {}
T {MPD, MPS lvt W/L 2/4: headroom at
1.4 V, L=4 for matching. MPS is the
+I source, a copy of MPD.
MVI W/L 1/8: L=8 with 100 k in its
source, lock near 0.82 V.
RS1 1/307: R_S 100 k. The V-to-I gain
no longer follows the device's
inversion level, so the loop tau stays
within 2 to 6 us over the corners.} -580 -530 0 0 0.2 0.2 {}
T {RF 1/600: R_F 195 k, with C_F
a 0.36 us lowpass.
CF 30x30: C_F 1.85 pF, keeps the dump
steps on vctrl out of the V-to-I.} -580 -290 0 0 0.2 0.2 {}
T {MPW lvt W/L 0.84/1: L=1 for off
leakage at ff
MNW W/L 0.5/0.15: discharge switch
MNS W/L 1/8 and RS2 1/307: the -I sink,
same size and source resistor as MVI} 90 -530 0 0 0.2 0.2 {}
T {CR 14x14: C_R 0.4 pF,
0.55 pF with gates} 240 -230 0 0 0.2 0.2 {}
T {MNL1, MNL2 W/L 0.42/15:
bleed, about 30 nA,
in series for low current} 240 110 0 0 0.2 0.2 {}
T {MP1 lvt, MN1 W/L 0.42/15: L=15 keeps
the crossbar current under 1 uA
MP2 lvt 0.42/0.35, MN2 0.42/0.5:
output devices
MP3 lvt 0.42/15: ratio to MP1 sets VL
MN3 0.42/15: ratio to MN1 sets VH} 510 -30 0 0 0.2 0.2 {}
T {MPI1 lvt 0.42/1,
MNI1 0.42/0.5:
L=1 and L=0.5 for
leakage at ff} 850 -90 0 0 0.2 0.2 {}
T {MPI2 lvt 1/1,
MNI2 0.5/0.5:
drive the feedback
gates and osc} 1050 -90 0 0 0.2 0.2 {}
T {Feedback gates MP3 and MN3 are driven from osc, not from sch, so that the Schmitt output
carries only one gate and its edges stay fast.
MNL1 and MNL2 pull the ramp to vss once I stops, to avoid the Schmitt trigger idling
inside its window with crossbar current. They add about 2% to the duty cycle.
L=15 is the longest input length, because the ss models fail to converge at L=20.
vbp is not used. The long input devices limit the crossbar current instead.
osc is high while the ramp rises.} -600 300 0 0 0.2 0.2 {}
N -600 -560 1180 -560 {lab=vdd}
N -600 240 1180 240 {lab=vss}
N -600 -100 -510 -100 {lab=vctrl}
N -450 -100 -380 -100 {lab=vgate}
N -380 -100 -300 -100 {lab=vgate}
N -300 -100 -260 -100 {lab=vgate}
N -380 -100 -380 30 {lab=vgate}
N -380 90 -380 240 {lab=vss}
N -220 -70 -220 30 {lab=ndeg}
N -220 90 -220 240 {lab=vss}
N -220 -560 -220 -490 {lab=vdd}
N -40 -560 -40 -490 {lab=vdd}
N -180 -460 -110 -460 {lab=ndi}
N -110 -460 -80 -460 {lab=ndi}
N -110 -460 -110 -400 {lab=ndi}
N -110 -400 -220 -400 {lab=ndi}
N -220 -430 -220 -400 {lab=ndi}
N -220 -400 -220 -130 {lab=ndi}
N -40 -430 -40 -370 {lab=nsrc}
N -40 -310 -40 -260 {lab=ramp}
N -40 -260 -40 -210 {lab=ramp}
N -80 -340 -80 -260 {lab=swb}
N -80 -260 -80 -180 {lab=swb}
N -40 -150 -40 -70 {lab=nsnk}
N -300 -100 -300 -40 {lab=vgate}
N -300 -40 -80 -40 {lab=vgate}
N -40 -10 -40 30 {lab=sdeg}
N -40 90 -40 240 {lab=vss}
N -40 -260 60 -260 {lab=ramp}
N 60 -260 220 -260 {lab=ramp}
N 220 -260 460 -260 {lab=ramp}
N 60 -260 60 -130 {lab=ramp}
N 60 -70 60 240 {lab=vss}
N 220 -260 220 -90 {lab=ramp}
N 220 -30 220 30 {lab=nbl}
N 220 90 220 240 {lab=vss}
N 180 -60 180 0 {lab=vbn}
N 180 0 180 60 {lab=vbn}
N 500 -560 500 -500 {lab=vdd}
N 500 -440 500 -410 {lab=xp}
N 500 -410 500 -380 {lab=xp}
N 500 -410 700 -410 {lab=xp}
N 500 -320 500 -280 {lab=sch}
N 500 -280 500 -240 {lab=sch}
N 500 -180 500 -150 {lab=xn}
N 500 -150 500 -120 {lab=xn}
N 500 -150 700 -150 {lab=xn}
N 500 -60 500 240 {lab=vss}
N 460 -470 460 -350 {lab=ramp}
N 460 -350 460 -260 {lab=ramp}
N 460 -260 460 -210 {lab=ramp}
N 460 -210 460 -90 {lab=ramp}
N 700 -350 700 -320 {lab=vss}
N 700 -210 700 -240 {lab=vdd}
N 840 -560 840 -430 {lab=vdd}
N 840 -370 840 -280 {lab=swb}
N 840 -280 840 -190 {lab=swb}
N 840 -130 840 240 {lab=vss}
N 800 -400 800 -280 {lab=sch}
N 800 -280 800 -160 {lab=sch}
N 1040 -560 1040 -430 {lab=vdd}
N 1040 -370 1040 -280 {lab=osc}
N 1040 -280 1040 -190 {lab=osc}
N 1040 -130 1040 240 {lab=vss}
N 1000 -400 1000 -280 {lab=swb}
N 1000 -280 1000 -160 {lab=swb}
N 500 -280 800 -280 {lab=sch}
N 840 -280 1000 -280 {lab=swb}
N 1040 -280 1180 -280 {lab=osc}
C {devices/iopin.sym} -600 -560 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 240 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -100 0 0 {name=p3 lab=vctrl}
C {devices/ipin.sym} -600 140 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -600 180 0 0 {name=p5 lab=vbp}
C {devices/opin.sym} 1180 -280 0 0 {name=p6 lab=osc}
C {devices/lab_wire.sym} -340 -100 0 0 {name=l2 lab=vgate}
C {devices/lab_wire.sym} -220 0 0 0 {name=l5 lab=ndeg}
C {devices/lab_wire.sym} -220 -260 0 0 {name=l8 lab=ndi}
C {devices/lab_wire.sym} -40 -400 0 0 {name=l12 lab=nsrc}
C {devices/lab_pin.sym} -80 -260 0 0 {name=l13 lab=swb}
C {devices/lab_wire.sym} -40 -110 0 0 {name=l14 lab=nsnk}
C {devices/lab_wire.sym} -40 20 0 0 {name=l16 lab=sdeg}
C {devices/lab_wire.sym} 300 -260 0 0 {name=l17 lab=ramp}
C {devices/lab_wire.sym} 220 0 0 0 {name=l20 lab=nbl}
C {devices/lab_pin.sym} 180 0 0 0 {name=l21 lab=vbn}
C {devices/lab_wire.sym} 600 -410 0 0 {name=l28 lab=xp}
C {devices/lab_wire.sym} 600 -150 0 0 {name=l29 lab=xn}
C {devices/lab_wire.sym} 740 -280 0 0 {name=l38 lab=sch}
C {devices/lab_wire.sym} 940 -280 0 0 {name=l39 lab=swb}
C {sky130_fd_pr/nfet_01v8.sym} -240 -100 0 0 {name=MVI W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 -100 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -460 0 1 {name=MPD W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -220 -460 0 0 {name=l6 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -60 -460 0 0 {name=MPS W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -40 -460 0 1 {name=l7 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -60 -340 0 0 {name=MPW W=0.84 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -40 -340 0 1 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -60 -180 0 0 {name=MNW W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 -180 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -60 -40 0 0 {name=MNS W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 -40 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -100 0 0 {name=CR model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -470 0 0 {name=MP1 W=0.42 L=15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 -470 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -350 0 0 {name=MP2 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 -350 0 1 {name=l23 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -380 0 0 {name=MP3 W=0.42 L=15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 -380 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 700 -320 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 660 -380 0 0 {name=l31 lab=osc}
C {sky130_fd_pr/nfet_01v8.sym} 480 -90 0 0 {name=MN1 W=0.42 L=15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -90 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 -210 0 0 {name=MN2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -210 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 -180 0 0 {name=MN3 W=0.42 L=15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -180 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 700 -240 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 660 -180 0 0 {name=l33 lab=osc}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=MNL1 W=0.42 L=15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MNL2 W=0.42 L=15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 60 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 -160 0 0 {name=MNI1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -160 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -400 0 0 {name=MPI1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -400 0 1 {name=l35 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -160 0 0 {name=MNI2 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -160 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -400 0 0 {name=MPI2 W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 -400 0 1 {name=l37 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} -480 -100 3 0 {name=RF W=1 L=600 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -480 -80 0 1 {name=l1 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -380 60 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -220 60 0 0 {name=RS1 W=1 L=307 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -240 60 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -40 60 0 0 {name=RS2 W=1 L=307 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -60 60 0 0 {name=l15 lab=vss}
