v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Non-overlap generator} -560 -860 0 0 0.5 0.5 {}
T {MN1A, MN1B 0.84/0.15:
NAND, 2x for series stack
MP1A, MP1B lvt 0.42/0.35} 60 -200 0 0 0.2 0.2 {}
T {MN1D 0.42/4, MP1D lvt 0.84/4:
L=4: dead time
CD1 4x4: delay load, 35 fF} 440 -200 0 0 0.2 0.2 {}
T {MN1O 1/0.15, MP1O lvt 2/0.35:
drives four PMOS switch gates} 860 -200 0 0 0.2 0.2 {}
T {MN0 0.42/0.15
MP0 lvt 0.84/0.35:
input inverter} -360 420 0 0 0.2 0.2 {}
T {MN2A, MN2B 0.84/0.15:
NAND, 2x for series stack
MP2A, MP2B lvt 0.42/0.35} 60 420 0 0 0.2 0.2 {}
T {MN2D 0.42/4, MP2D lvt 0.84/4:
L=4: dead time
CD2 4x4: delay load, 35 fF} 440 420 0 0 0.2 0.2 {}
T {MN2O 1/0.15, MP2O lvt 2/0.35:
drives four PMOS switch gates} 860 420 0 0 0.2 0.2 {}
T {Each NAND takes the other phase from its complement (phi1b, phi2b), so a phase can
start only after the other has settled inactive at the switch gates.
The slow L=4 stage with its MIM load sets the dead time, about 4.5 ns at ff and 11.5 ns at ss.} -560 540 0 0 0.2 0.2 {}
N -560 -700 980 -700 {lab=vdd}
N -340 -220 980 -220 {lab=vss}
N -340 -100 980 -100 {lab=vdd}
N -560 400 980 400 {lab=vss}
N -560 -480 -440 -480 {lab=osc}
N -440 -480 -20 -480 {lab=osc}
N -440 -480 -440 120 {lab=osc}
N -440 120 -320 120 {lab=osc}
N 20 -700 20 -610 {lab=vdd}
N 220 -700 220 -610 {lab=vdd}
N 20 -550 20 -480 {lab=a1}
N 20 -480 20 -410 {lab=a1}
N 220 -550 220 -480 {lab=a1}
N 20 -480 220 -480 {lab=a1}
N 220 -480 480 -480 {lab=a1}
N 20 -350 20 -310 {lab=n1}
N 20 -250 20 -220 {lab=vss}
N -20 -580 -20 -480 {lab=osc}
N -20 -480 -20 -380 {lab=osc}
N 520 -700 520 -610 {lab=vdd}
N 520 -550 520 -480 {lab=phi1}
N 520 -480 520 -410 {lab=phi1}
N 520 -350 520 -220 {lab=vss}
N 480 -580 480 -480 {lab=a1}
N 480 -480 480 -380 {lab=a1}
N 520 -480 680 -480 {lab=phi1}
N 680 -480 760 -480 {lab=phi1}
N 760 -480 880 -480 {lab=phi1}
N 680 -480 680 -410 {lab=phi1}
N 680 -350 680 -220 {lab=vss}
N 760 -480 760 -290 {lab=phi1}
N 760 -290 1120 -290 {lab=phi1}
N 920 -700 920 -610 {lab=vdd}
N 920 -550 920 -480 {lab=phi1b}
N 920 -480 920 -410 {lab=phi1b}
N 920 -350 920 -220 {lab=vss}
N 880 -580 880 -480 {lab=phi1}
N 880 -480 880 -380 {lab=phi1}
N 920 -480 1120 -480 {lab=phi1b}
N -280 -100 -280 -10 {lab=vdd}
N -280 50 -280 120 {lab=oscb}
N -280 120 -280 190 {lab=oscb}
N -280 250 -280 400 {lab=vss}
N -320 20 -320 120 {lab=osc}
N -320 120 -320 220 {lab=osc}
N -280 120 -20 120 {lab=oscb}
N 20 -100 20 -10 {lab=vdd}
N 220 -100 220 -10 {lab=vdd}
N 20 50 20 120 {lab=a2}
N 20 120 20 190 {lab=a2}
N 220 50 220 120 {lab=a2}
N 20 120 220 120 {lab=a2}
N 220 120 480 120 {lab=a2}
N 20 250 20 290 {lab=n2}
N 20 350 20 400 {lab=vss}
N -20 20 -20 120 {lab=oscb}
N -20 120 -20 220 {lab=oscb}
N 520 -100 520 -10 {lab=vdd}
N 520 50 520 120 {lab=phi2}
N 520 120 520 190 {lab=phi2}
N 520 250 520 400 {lab=vss}
N 480 20 480 120 {lab=a2}
N 480 120 480 220 {lab=a2}
N 520 120 680 120 {lab=phi2}
N 680 120 760 120 {lab=phi2}
N 760 120 880 120 {lab=phi2}
N 680 120 680 190 {lab=phi2}
N 680 250 680 400 {lab=vss}
N 760 120 760 310 {lab=phi2}
N 760 310 1120 310 {lab=phi2}
N 920 -100 920 -10 {lab=vdd}
N 920 50 920 120 {lab=phi2b}
N 920 120 920 190 {lab=phi2b}
N 920 250 920 400 {lab=vss}
N 880 20 880 120 {lab=phi2}
N 880 120 880 220 {lab=phi2}
N 920 120 1120 120 {lab=phi2b}
C {devices/iopin.sym} -560 -700 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -560 400 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -560 -480 0 0 {name=p3 lab=osc}
C {devices/opin.sym} 1120 -290 0 0 {name=p4 lab=phi1}
C {devices/opin.sym} 1120 -480 0 0 {name=p5 lab=phi1b}
C {devices/opin.sym} 1120 310 0 0 {name=p6 lab=phi2}
C {devices/opin.sym} 1120 120 0 0 {name=p7 lab=phi2b}
C {devices/lab_pin.sym} -340 -220 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} -340 -100 0 0 {name=l2 lab=vdd}
C {devices/lab_wire.sym} 360 -480 0 0 {name=l11 lab=a1}
C {devices/lab_wire.sym} 20 -330 0 0 {name=l12 lab=n1}
C {devices/lab_pin.sym} 180 -580 0 0 {name=l13 lab=phi2b}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l14 lab=phi2b}
C {devices/lab_wire.sym} -150 120 0 0 {name=l17 lab=oscb}
C {devices/lab_wire.sym} 360 120 0 0 {name=l26 lab=a2}
C {devices/lab_wire.sym} 20 270 0 0 {name=l27 lab=n2}
C {devices/lab_pin.sym} 180 20 0 0 {name=l28 lab=phi1b}
C {devices/lab_pin.sym} -20 320 0 0 {name=l29 lab=phi1b}
C {sky130_fd_pr/nfet_01v8.sym} -300 220 0 0 {name=MN0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 220 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 20 0 0 {name=MP0 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 20 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -380 0 0 {name=MN1A W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=MN1B W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -580 0 0 {name=MP1A W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -580 0 1 {name=l5 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -580 0 0 {name=MP1B W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -580 0 1 {name=l6 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -380 0 0 {name=MN1D W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -380 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -580 0 0 {name=MP1D W=0.84 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -580 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -380 0 0 {name=CD1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -380 0 0 {name=MN1O W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -380 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -580 0 0 {name=MP1O W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -580 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MN2A W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MN2B W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 320 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 20 0 0 {name=MP2A W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 20 0 0 {name=MP2B W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 20 0 1 {name=l21 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 220 0 0 {name=MN2D W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 220 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 20 0 0 {name=MP2D W=0.84 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 20 0 1 {name=l23 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 220 0 0 {name=CD2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=MN2O W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 20 0 0 {name=MP2O W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 20 0 1 {name=l25 lab=vdd}
