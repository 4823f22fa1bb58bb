v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Non-overlap generator} -400 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -380 -360 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -380 -330 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -380 -300 0 0 {name=p3 lab=osc}
C {devices/iopin.sym} -380 -270 0 0 {name=p4 lab=phi1}
C {devices/iopin.sym} -380 -240 0 0 {name=p5 lab=phi1b}
C {devices/iopin.sym} -380 -210 0 0 {name=p6 lab=phi2}
C {devices/iopin.sym} -380 -180 0 0 {name=p7 lab=phi2b}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MN0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=oscb}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=osc}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
T {input inverter} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -200 0 0 {name=MP0 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -230 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l6 lab=osc}
C {devices/lab_pin.sym} 280 -170 0 1 {name=l7 lab=oscb}
C {devices/lab_pin.sym} 280 -200 0 1 {name=l8 lab=vdd}
T {input inverter} 300 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -200 0 0 {name=MN1A W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -230 0 1 {name=l9 lab=a1}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l10 lab=osc}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l11 lab=n1}
C {devices/lab_pin.sym} 540 -200 0 1 {name=l12 lab=vss}
T {NAND, 2x for series stack} 560 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -200 0 0 {name=MN1B W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -230 0 1 {name=l13 lab=n1}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l14 lab=phi2b}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 -200 0 1 {name=l16 lab=vss}
T {NAND, 2x for series stack} 820 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -200 0 0 {name=MP1A W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -230 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l18 lab=osc}
C {devices/lab_pin.sym} 1060 -170 0 1 {name=l19 lab=a1}
C {devices/lab_pin.sym} 1060 -200 0 1 {name=l20 lab=vdd}
T {NAND} 1080 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -200 0 0 {name=MP1B W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l22 lab=phi2b}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l23 lab=a1}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l24 lab=vdd}
T {NAND} 1340 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MN1D W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l25 lab=phi1}
C {devices/lab_pin.sym} -20 20 0 0 {name=l26 lab=a1}
C {devices/lab_pin.sym} 20 50 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 20 0 1 {name=l28 lab=vss}
T {L=4: dead time} 40 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 20 0 0 {name=MP1D W=0.84 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -10 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 240 20 0 0 {name=l30 lab=a1}
C {devices/lab_pin.sym} 280 50 0 1 {name=l31 lab=phi1}
C {devices/lab_pin.sym} 280 20 0 1 {name=l32 lab=vdd}
T {L=4: dead time} 300 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 20 0 0 {name=CD1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -10 0 1 {name=l33 lab=phi1}
C {devices/lab_pin.sym} 520 50 0 1 {name=l34 lab=vss}
T {delay load, 35 fF} 560 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 20 0 0 {name=MN1O W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -10 0 1 {name=l35 lab=phi1b}
C {devices/lab_pin.sym} 760 20 0 0 {name=l36 lab=phi1}
C {devices/lab_pin.sym} 800 50 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 800 20 0 1 {name=l38 lab=vss}
T {drives four PMOS switch gates} 820 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 20 0 0 {name=MP1O W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -10 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1020 20 0 0 {name=l40 lab=phi1}
C {devices/lab_pin.sym} 1060 50 0 1 {name=l41 lab=phi1b}
C {devices/lab_pin.sym} 1060 20 0 1 {name=l42 lab=vdd}
T {drives four PMOS switch gates} 1080 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 20 0 0 {name=MN2A W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -10 0 1 {name=l43 lab=a2}
C {devices/lab_pin.sym} 1280 20 0 0 {name=l44 lab=oscb}
C {devices/lab_pin.sym} 1320 50 0 1 {name=l45 lab=n2}
C {devices/lab_pin.sym} 1320 20 0 1 {name=l46 lab=vss}
T {NAND, 2x for series stack} 1340 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MN2B W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l47 lab=n2}
C {devices/lab_pin.sym} -20 240 0 0 {name=l48 lab=phi1b}
C {devices/lab_pin.sym} 20 270 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l50 lab=vss}
T {NAND, 2x for series stack} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 240 0 0 {name=MP2A W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 240 240 0 0 {name=l52 lab=oscb}
C {devices/lab_pin.sym} 280 270 0 1 {name=l53 lab=a2}
C {devices/lab_pin.sym} 280 240 0 1 {name=l54 lab=vdd}
T {NAND} 300 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 240 0 0 {name=MP2B W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 210 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 500 240 0 0 {name=l56 lab=phi1b}
C {devices/lab_pin.sym} 540 270 0 1 {name=l57 lab=a2}
C {devices/lab_pin.sym} 540 240 0 1 {name=l58 lab=vdd}
T {NAND} 560 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 240 0 0 {name=MN2D W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 210 0 1 {name=l59 lab=phi2}
C {devices/lab_pin.sym} 760 240 0 0 {name=l60 lab=a2}
C {devices/lab_pin.sym} 800 270 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 800 240 0 1 {name=l62 lab=vss}
T {L=4: dead time} 820 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 240 0 0 {name=MP2D W=0.84 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 210 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l64 lab=a2}
C {devices/lab_pin.sym} 1060 270 0 1 {name=l65 lab=phi2}
C {devices/lab_pin.sym} 1060 240 0 1 {name=l66 lab=vdd}
T {L=4: dead time} 1080 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 240 0 0 {name=CD2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 210 0 1 {name=l67 lab=phi2}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l68 lab=vss}
T {delay load, 35 fF} 1340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=MN2O W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l69 lab=phi2b}
C {devices/lab_pin.sym} -20 460 0 0 {name=l70 lab=phi2}
C {devices/lab_pin.sym} 20 490 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 20 460 0 1 {name=l72 lab=vss}
T {drives four PMOS switch gates} 40 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 460 0 0 {name=MP2O W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 430 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 240 460 0 0 {name=l74 lab=phi2}
C {devices/lab_pin.sym} 280 490 0 1 {name=l75 lab=phi2b}
C {devices/lab_pin.sym} 280 460 0 1 {name=l76 lab=vdd}
T {drives four PMOS switch gates} 300 510 0 0 0.2 0.2 {}
T {Each NAND takes the other phase from its complement (phi1b, phi2b), so a phase can} 0 620 0 0 0.2 0.2 {}
T {start only after the other has settled inactive at the switch gates.} 0 645 0 0 0.2 0.2 {}
T {The slow L=4 stage with its MIM load sets the dead time, about 4.5 ns at ff and 11.5 ns at ss.} 0 680 0 0 0.2 0.2 {}
