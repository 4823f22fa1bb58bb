v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tracking-compensated OTA} -400 -520 0 0 0.5 0.5 {}
T {W/L 16/8: weak inversion for gm, area for offset} -60 -120 0 0 0.2 0.2 {}
T {lvt W/L 7.5/5: headroom at ss, L for first-stage gain} -60 -440 0 0 0.2 0.2 {}
T {6x NMOS unit: tail 6 I_B} -60 120 0 0 0.2 0.2 {}
T {lvt W/L 8/1, same type as M15/M16: gm7 tracks 1/R_B; L=1 keeps the R_C C_1 pole above the unity-gain frequency} 560 -440 0 0 0.2 0.2 {}
T {Same current density as M3/M4, so rc_a rests at the mirror's own level and the systematic offset stays in the microvolts.} 560 -410 0 0 0.2 0.2 {}
T {16x NMOS unit: sink 16 I_B, so a 0.9 pC dump into vx is absorbed within 150 ns} 560 120 0 0 0.2 0.2 {}
T {C_C 1.5 pF, with R_C in medro_rarray} 960 -120 0 0 0.2 0.2 {}
C {devices/iopin.sym} -380 -460 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -380 -430 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -380 -400 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -380 -370 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -380 -340 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -380 -310 0 0 {name=p6 lab=rc_a}
C {devices/iopin.sym} -380 -280 0 0 {name=p7 lab=rc_b}
C {devices/ipin.sym} -380 -250 0 0 {name=p8 lab=vbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -360 0 0 {name=M3 W=7.5 L=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l2 lab=mirror}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l3 lab=mirror}
C {devices/lab_pin.sym} 20 -360 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -360 0 0 {name=M4 W=7.5 L=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -390 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 -360 0 0 {name=l6 lab=mirror}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l7 lab=rc_a}
C {devices/lab_pin.sym} 320 -360 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M1 W=16 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l9 lab=mirror}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M2 W=16 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l13 lab=rc_a}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M5A W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} -20 40 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 20 70 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 40 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 40 0 0 {name=M5B W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 10 0 1 {name=l21 lab=tail}
C {devices/lab_pin.sym} 80 40 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 120 70 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 120 40 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=M5C W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 10 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 180 40 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 220 70 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 220 40 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 40 0 0 {name=M5D W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 10 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} 280 40 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 320 70 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 320 40 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=M5E W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 10 0 1 {name=l33 lab=tail}
C {devices/lab_pin.sym} 380 40 0 0 {name=l34 lab=vbn}
C {devices/lab_pin.sym} 420 70 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 420 40 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 40 0 0 {name=M5F W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 10 0 1 {name=l37 lab=tail}
C {devices/lab_pin.sym} 480 40 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 520 70 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 520 40 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -360 0 0 {name=M7 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 -390 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 620 -360 0 0 {name=l42 lab=rc_a}
C {devices/lab_pin.sym} 660 -330 0 1 {name=l43 lab=out}
C {devices/lab_pin.sym} 660 -360 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 40 0 0 {name=M8A W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 10 0 1 {name=l45 lab=out}
C {devices/lab_pin.sym} 620 40 0 0 {name=l46 lab=vbn}
C {devices/lab_pin.sym} 660 70 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 660 40 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 40 0 0 {name=M8B W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 10 0 1 {name=l49 lab=out}
C {devices/lab_pin.sym} 720 40 0 0 {name=l50 lab=vbn}
C {devices/lab_pin.sym} 760 70 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 760 40 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 40 0 0 {name=M8C W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 10 0 1 {name=l53 lab=out}
C {devices/lab_pin.sym} 820 40 0 0 {name=l54 lab=vbn}
C {devices/lab_pin.sym} 860 70 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 860 40 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 40 0 0 {name=M8D W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 10 0 1 {name=l57 lab=out}
C {devices/lab_pin.sym} 920 40 0 0 {name=l58 lab=vbn}
C {devices/lab_pin.sym} 960 70 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 960 40 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 40 0 0 {name=M8E W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 10 0 1 {name=l61 lab=out}
C {devices/lab_pin.sym} 1020 40 0 0 {name=l62 lab=vbn}
C {devices/lab_pin.sym} 1060 70 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1060 40 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 40 0 0 {name=M8F W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 10 0 1 {name=l65 lab=out}
C {devices/lab_pin.sym} 1120 40 0 0 {name=l66 lab=vbn}
C {devices/lab_pin.sym} 1160 70 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1160 40 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -200 0 0 {name=CC model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -230 0 1 {name=l69 lab=rc_b}
C {devices/lab_pin.sym} 1000 -170 0 1 {name=l70 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=M8G W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 170 0 1 {name=l201 lab=out}
C {devices/lab_pin.sym} 620 200 0 0 {name=l202 lab=vbn}
C {devices/lab_pin.sym} 660 230 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 660 200 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 200 0 0 {name=M8H W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 170 0 1 {name=l205 lab=out}
C {devices/lab_pin.sym} 720 200 0 0 {name=l206 lab=vbn}
C {devices/lab_pin.sym} 760 230 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 760 200 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=M8I W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 1 {name=l209 lab=out}
C {devices/lab_pin.sym} 820 200 0 0 {name=l210 lab=vbn}
C {devices/lab_pin.sym} 860 230 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 860 200 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 200 0 0 {name=M8J W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 170 0 1 {name=l213 lab=out}
C {devices/lab_pin.sym} 920 200 0 0 {name=l214 lab=vbn}
C {devices/lab_pin.sym} 960 230 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 960 200 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=M8K W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l217 lab=out}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l218 lab=vbn}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 200 0 0 {name=M8L W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 170 0 1 {name=l221 lab=out}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l222 lab=vbn}
C {devices/lab_pin.sym} 1160 230 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1160 200 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 360 0 0 {name=M8M W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 330 0 1 {name=l225 lab=out}
C {devices/lab_pin.sym} 620 360 0 0 {name=l226 lab=vbn}
C {devices/lab_pin.sym} 660 390 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 660 360 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 360 0 0 {name=M8N W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 330 0 1 {name=l229 lab=out}
C {devices/lab_pin.sym} 720 360 0 0 {name=l230 lab=vbn}
C {devices/lab_pin.sym} 760 390 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 760 360 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 360 0 0 {name=M8O W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 330 0 1 {name=l233 lab=out}
C {devices/lab_pin.sym} 820 360 0 0 {name=l234 lab=vbn}
C {devices/lab_pin.sym} 860 390 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} 860 360 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 360 0 0 {name=M8P W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 330 0 1 {name=l237 lab=out}
C {devices/lab_pin.sym} 920 360 0 0 {name=l238 lab=vbn}
C {devices/lab_pin.sym} 960 390 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 960 360 0 1 {name=l240 lab=vss}
