v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tracking-compensated OTA} -200 -800 0 0 0.5 0.5 {}
T {First stage} -200 -720 0 0 0.3 0.3 {}
T {Second stage} 700 -720 0 0 0.3 0.3 {}
T {M3, M4 lvt W/L 7.5/5:
headroom at ss, L for
first-stage gain} -200 -580 0 0 0.2 0.2 {}
T {M1, M2 W/L 16/8: weak
inversion for gm, area
for offset} 440 -320 0 0 0.2 0.2 {}
T {M5A-F: 6x NMOS unit W/L 2/8, tail 6 I_B} -40 420 0 0 0.2 0.2 {}
T {M7 lvt W/L 8/1, same type as M15/M16: gm7 tracks 1/R_B;
L=1 keeps the R_C C_1 pole above the unity-gain frequency.
Same current density as M3/M4, so rc_a rests at the mirror's
own level and the systematic offset stays in the microvolts.} 880 -600 0 0 0.2 0.2 {}
T {M8A-P: 16x NMOS unit W/L 2/8, sink 16 I_B, so a 0.9 pC dump into vx is absorbed within 150 ns} 660 420 0 0 0.2 0.2 {}
T {C_C 1.5 pF} 1040 -320 0 0 0.2 0.2 {}
T {R_C 91 kohm in medro_rarray,
from rc_a to rc_b} 880 -500 0 0 0.2 0.2 {}
N -200 -640 2300 -640 {lab=vdd}
N -200 380 2300 380 {lab=vss}
N 120 -640 120 -590 {lab=vdd}
N 320 -640 320 -590 {lab=vdd}
N 820 -640 820 -590 {lab=vdd}
N 160 -560 280 -560 {lab=mirror}
N 220 -560 220 -500 {lab=mirror}
N 220 -500 120 -500 {lab=mirror}
N 120 -530 120 -330 {lab=mirror}
N 320 -530 320 -330 {lab=rc_a}
N 320 -420 880 -420 {lab=rc_a}
N 700 -420 700 -560 {lab=rc_a}
N 700 -560 780 -560 {lab=rc_a}
N -200 -300 80 -300 {lab=inn}
N -200 -160 420 -160 {lab=inp}
N 420 -160 420 -300 {lab=inp}
N 420 -300 360 -300 {lab=inp}
N 120 -270 120 -240 {lab=tail}
N 320 -270 320 -240 {lab=tail}
N 120 -240 320 -240 {lab=tail}
N 220 -240 220 180 {lab=tail}
N 20 180 520 180 {lab=tail}
N 820 -530 820 180 {lab=out}
N 720 180 2220 180 {lab=out}
N 1000 -270 1000 -200 {lab=out}
N 820 -200 1100 -200 {lab=out}
N 1000 -330 1000 -420 {lab=rc_b}
N 1000 -420 1100 -420 {lab=rc_b}
N -200 230 2180 230 {lab=vbn}
N 20 270 20 180 {lab=tail}
N -20 300 -20 230 {lab=vbn}
N 20 330 20 380 {lab=vss}
N 120 270 120 180 {lab=tail}
N 80 300 80 230 {lab=vbn}
N 120 330 120 380 {lab=vss}
N 220 270 220 180 {lab=tail}
N 180 300 180 230 {lab=vbn}
N 220 330 220 380 {lab=vss}
N 320 270 320 180 {lab=tail}
N 280 300 280 230 {lab=vbn}
N 320 330 320 380 {lab=vss}
N 420 270 420 180 {lab=tail}
N 380 300 380 230 {lab=vbn}
N 420 330 420 380 {lab=vss}
N 520 270 520 180 {lab=tail}
N 480 300 480 230 {lab=vbn}
N 520 330 520 380 {lab=vss}
N 720 270 720 180 {lab=out}
N 680 300 680 230 {lab=vbn}
N 720 330 720 380 {lab=vss}
N 820 270 820 180 {lab=out}
N 780 300 780 230 {lab=vbn}
N 820 330 820 380 {lab=vss}
N 920 270 920 180 {lab=out}
N 880 300 880 230 {lab=vbn}
N 920 330 920 380 {lab=vss}
N 1020 270 1020 180 {lab=out}
N 980 300 980 230 {lab=vbn}
N 1020 330 1020 380 {lab=vss}
N 1120 270 1120 180 {lab=out}
N 1080 300 1080 230 {lab=vbn}
N 1120 330 1120 380 {lab=vss}
N 1220 270 1220 180 {lab=out}
N 1180 300 1180 230 {lab=vbn}
N 1220 330 1220 380 {lab=vss}
N 1320 270 1320 180 {lab=out}
N 1280 300 1280 230 {lab=vbn}
N 1320 330 1320 380 {lab=vss}
N 1420 270 1420 180 {lab=out}
N 1380 300 1380 230 {lab=vbn}
N 1420 330 1420 380 {lab=vss}
N 1520 270 1520 180 {lab=out}
N 1480 300 1480 230 {lab=vbn}
N 1520 330 1520 380 {lab=vss}
N 1620 270 1620 180 {lab=out}
N 1580 300 1580 230 {lab=vbn}
N 1620 330 1620 380 {lab=vss}
N 1720 270 1720 180 {lab=out}
N 1680 300 1680 230 {lab=vbn}
N 1720 330 1720 380 {lab=vss}
N 1820 270 1820 180 {lab=out}
N 1780 300 1780 230 {lab=vbn}
N 1820 330 1820 380 {lab=vss}
N 1920 270 1920 180 {lab=out}
N 1880 300 1880 230 {lab=vbn}
N 1920 330 1920 380 {lab=vss}
N 2020 270 2020 180 {lab=out}
N 1980 300 1980 230 {lab=vbn}
N 2020 330 2020 380 {lab=vss}
N 2120 270 2120 180 {lab=out}
N 2080 300 2080 230 {lab=vbn}
N 2120 330 2120 380 {lab=vss}
N 2220 270 2220 180 {lab=out}
N 2180 300 2180 230 {lab=vbn}
N 2220 330 2220 380 {lab=vss}
C {devices/iopin.sym} -200 -640 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 380 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -160 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -200 -300 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 1100 -200 0 0 {name=p5 lab=out}
C {devices/iopin.sym} 880 -420 0 0 {name=p6 lab=rc_a}
C {devices/iopin.sym} 1100 -420 0 0 {name=p7 lab=rc_b}
C {devices/ipin.sym} -200 230 0 0 {name=p8 lab=vbn}
C {devices/lab_wire.sym} 120 -440 0 0 {name=l1 lab=mirror}
C {devices/lab_wire.sym} 220 -100 0 0 {name=l2 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -560 0 1 {name=M3 W=7.5 L=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -560 0 0 {name=l3 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -560 0 0 {name=M4 W=7.5 L=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=M1 W=16 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 -300 0 1 {name=M2 W=16 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -560 0 0 {name=M7 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -560 0 1 {name=l7 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 0 0 {name=CC model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5A W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 300 0 1 {name=lt0 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=M5B W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 300 0 1 {name=lt1 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M5C W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 300 0 1 {name=lt2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M5D W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 300 0 1 {name=lt3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M5E W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 300 0 1 {name=lt4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M5F W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 300 0 1 {name=lt5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M8A W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 300 0 1 {name=ls0 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M8B W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 300 0 1 {name=ls1 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M8C W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 300 0 1 {name=ls2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M8D W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 300 0 1 {name=ls3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M8E W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 300 0 1 {name=ls4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M8F W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 300 0 1 {name=ls5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=M8G W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 300 0 1 {name=ls6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M8H W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 300 0 1 {name=ls7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M8I W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 300 0 1 {name=ls8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M8J W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 300 0 1 {name=ls9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=M8K W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 300 0 1 {name=ls10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M8L W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 300 0 1 {name=ls11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=M8M W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 300 0 1 {name=ls12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M8N W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 300 0 1 {name=ls13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=M8O W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 300 0 1 {name=ls14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=M8P W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 300 0 1 {name=ls15 lab=vss}
