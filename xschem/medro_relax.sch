v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Relaxation core} -400 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -380 -360 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -380 -330 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -380 -300 0 0 {name=p3 lab=vctrl}
C {devices/iopin.sym} -380 -270 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -380 -240 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} -380 -210 0 0 {name=p6 lab=osc}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MVI W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=ndi}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=vgate}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=ndeg}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
T {L=8 with 100 k in its source: lock near 0.82 V} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -200 0 0 {name=MPD W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -230 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l6 lab=ndi}
C {devices/lab_pin.sym} 280 -170 0 1 {name=l7 lab=ndi}
C {devices/lab_pin.sym} 280 -200 0 1 {name=l8 lab=vdd}
T {lvt: headroom at 1.4 V, L=4: matching} 300 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -200 0 0 {name=MPS W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -230 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l10 lab=ndi}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l11 lab=nsrc}
C {devices/lab_pin.sym} 540 -200 0 1 {name=l12 lab=vdd}
T {+I, copy of MPD} 560 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -200 0 0 {name=MPW W=0.84 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 -230 0 1 {name=l13 lab=nsrc}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l14 lab=swb}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l15 lab=ramp}
C {devices/lab_pin.sym} 800 -200 0 1 {name=l16 lab=vdd}
T {L=1: off leakage at ff} 820 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -200 0 0 {name=MNW W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -230 0 1 {name=l17 lab=ramp}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l18 lab=swb}
C {devices/lab_pin.sym} 1060 -170 0 1 {name=l19 lab=nsnk}
C {devices/lab_pin.sym} 1060 -200 0 1 {name=l20 lab=vss}
T {discharge switch} 1080 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=MNS W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l21 lab=nsnk}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l22 lab=vgate}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l23 lab=sdeg}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l24 lab=vss}
T {-I, same size and source resistor as MVI} 1340 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 20 0 0 {name=CR model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -10 0 1 {name=l25 lab=ramp}
C {devices/lab_pin.sym} 0 50 0 1 {name=l26 lab=vss}
T {C_R 0.4 pF, 0.55 pF with gates} 40 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 20 0 0 {name=MP1 W=0.42 L=15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -10 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 240 20 0 0 {name=l28 lab=ramp}
C {devices/lab_pin.sym} 280 50 0 1 {name=l29 lab=xp}
C {devices/lab_pin.sym} 280 20 0 1 {name=l30 lab=vdd}
T {L=15: crossbar under 1 uA} 300 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 20 0 0 {name=MP2 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -10 0 1 {name=l31 lab=xp}
C {devices/lab_pin.sym} 500 20 0 0 {name=l32 lab=ramp}
C {devices/lab_pin.sym} 540 50 0 1 {name=l33 lab=sch}
C {devices/lab_pin.sym} 540 20 0 1 {name=l34 lab=vdd}
T {output device} 560 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 20 0 0 {name=MP3 W=0.42 L=15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 -10 0 1 {name=l35 lab=xp}
C {devices/lab_pin.sym} 760 20 0 0 {name=l36 lab=osc}
C {devices/lab_pin.sym} 800 50 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 800 20 0 1 {name=l38 lab=vdd}
T {ratio to MP1 sets VL} 820 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 20 0 0 {name=MN1 W=0.42 L=15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -10 0 1 {name=l39 lab=xn}
C {devices/lab_pin.sym} 1020 20 0 0 {name=l40 lab=ramp}
C {devices/lab_pin.sym} 1060 50 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1060 20 0 1 {name=l42 lab=vss}
T {L=15: crossbar under 1 uA} 1080 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 20 0 0 {name=MN2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -10 0 1 {name=l43 lab=sch}
C {devices/lab_pin.sym} 1280 20 0 0 {name=l44 lab=ramp}
C {devices/lab_pin.sym} 1320 50 0 1 {name=l45 lab=xn}
C {devices/lab_pin.sym} 1320 20 0 1 {name=l46 lab=vss}
T {output device} 1340 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MN3 W=0.42 L=15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} -20 240 0 0 {name=l48 lab=osc}
C {devices/lab_pin.sym} 20 270 0 1 {name=l49 lab=xn}
C {devices/lab_pin.sym} 20 240 0 1 {name=l50 lab=vss}
T {ratio to MN1 sets VH} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 240 0 0 {name=MNL1 W=0.42 L=15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 1 {name=l51 lab=ramp}
C {devices/lab_pin.sym} 240 240 0 0 {name=l52 lab=vbn}
C {devices/lab_pin.sym} 280 270 0 1 {name=l53 lab=nbl}
C {devices/lab_pin.sym} 280 240 0 1 {name=l54 lab=vss}
T {bleed, about 30 nA} 300 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 240 0 0 {name=MNL2 W=0.42 L=15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 210 0 1 {name=l55 lab=nbl}
C {devices/lab_pin.sym} 500 240 0 0 {name=l56 lab=vbn}
C {devices/lab_pin.sym} 540 270 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 540 240 0 1 {name=l58 lab=vss}
T {bleed, series for low current} 560 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 240 0 0 {name=MNI1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 210 0 1 {name=l59 lab=swb}
C {devices/lab_pin.sym} 760 240 0 0 {name=l60 lab=sch}
C {devices/lab_pin.sym} 800 270 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 800 240 0 1 {name=l62 lab=vss}
T {L=0.5: leakage at ff} 820 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 240 0 0 {name=MPI1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 210 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l64 lab=sch}
C {devices/lab_pin.sym} 1060 270 0 1 {name=l65 lab=swb}
C {devices/lab_pin.sym} 1060 240 0 1 {name=l66 lab=vdd}
T {L=1: leakage at ff} 1080 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 240 0 0 {name=MNI2 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 210 0 1 {name=l67 lab=osc}
C {devices/lab_pin.sym} 1280 240 0 0 {name=l68 lab=swb}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1320 240 0 1 {name=l70 lab=vss}
T {drives feedback gates and osc} 1340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 460 0 0 {name=MPI2 W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} -20 460 0 0 {name=l72 lab=swb}
C {devices/lab_pin.sym} 20 490 0 1 {name=l73 lab=osc}
C {devices/lab_pin.sym} 20 460 0 1 {name=l74 lab=vdd}
T {drives feedback gates and osc} 40 510 0 0 0.2 0.2 {}
T {Feedback gates MP3 and MN3 are driven from osc, not from sch, so that the Schmitt output} 0 620 0 0 0.2 0.2 {}
T {carries only one gate and its edges stay fast.} 0 645 0 0 0.2 0.2 {}
T {MNL1 and MNL2 pull the ramp to vss once I stops, to avoid the Schmitt trigger idling} 0 680 0 0 0.2 0.2 {}
T {inside its window with crossbar current. They add about 2% to the duty cycle.} 0 705 0 0 0.2 0.2 {}
T {L=15 is the longest input length, because the ss models fail to converge at L=20.} 0 740 0 0 0.2 0.2 {}
T {vbp is not used. The long input devices limit the crossbar current instead.} 0 775 0 0 0.2 0.2 {}
T {osc is high while the ramp rises.} 0 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 -100 0 0 {name=RF W=1 L=600 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 -130 0 1 {name=l90 lab=vctrl}
C {devices/lab_pin.sym} -200 -70 0 1 {name=l91 lab=vgate}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l92 lab=vss}
T {R_F 195 k, with C_F a 0.36 us lowpass} -180 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 60 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 30 0 1 {name=l93 lab=vgate}
C {devices/lab_pin.sym} -200 90 0 1 {name=l94 lab=vss}
T {C_F 1.85 pF: keeps the dump steps on vctrl out of the V-to-I} -180 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 -300 0 0 {name=RS1 W=1 L=307 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 -330 0 1 {name=l95 lab=ndeg}
C {devices/lab_pin.sym} -200 -270 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l97 lab=vss}
T {R_S 100 k: the V-to-I gain no longer follows the device's inversion level, so the loop tau stays within 2 to 6 us over the corners} -180 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -300 0 0 {name=RS2 W=1 L=307 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -330 0 1 {name=l98 lab=sdeg}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l100 lab=vss}
T {R_S of the -I sink, matched to RS1} 1520 -300 0 0 0.2 0.2 {}
