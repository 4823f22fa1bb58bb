v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer} -400 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -380 -360 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -380 -330 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -380 -300 0 0 {name=p3 lab=osc}
C {devices/iopin.sym} -380 -270 0 0 {name=p4 lab=clk_out}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=b1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=osc}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
T {light load on osc} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -200 0 0 {name=MP1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -230 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l6 lab=osc}
C {devices/lab_pin.sym} 280 -170 0 1 {name=l7 lab=b1}
C {devices/lab_pin.sym} 280 -200 0 1 {name=l8 lab=vdd}
T {light load on osc} 300 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -200 0 0 {name=MN2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -230 0 1 {name=l9 lab=b2}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l10 lab=b1}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 -200 0 1 {name=l12 lab=vss}
T {taper about 2.5} 560 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -200 0 0 {name=MP2 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 -230 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l14 lab=b1}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l15 lab=b2}
C {devices/lab_pin.sym} 800 -200 0 1 {name=l16 lab=vdd}
T {taper about 2.5} 820 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -200 0 0 {name=MN3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -230 0 1 {name=l17 lab=b3}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l18 lab=b2}
C {devices/lab_pin.sym} 1060 -170 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1060 -200 0 1 {name=l20 lab=vss}
T {taper about 2.5} 1080 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -200 0 0 {name=MP3 W=5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l22 lab=b2}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l23 lab=b3}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l24 lab=vdd}
T {taper about 2.5} 1340 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MN4 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l25 lab=clk_out}
C {devices/lab_pin.sym} -20 20 0 0 {name=l26 lab=b3}
C {devices/lab_pin.sym} 20 50 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 20 0 1 {name=l28 lab=vss}
T {1 pF under 5 ns at ss} 40 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 20 0 0 {name=MP4 W=12 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -10 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 240 20 0 0 {name=l30 lab=b3}
C {devices/lab_pin.sym} 280 50 0 1 {name=l31 lab=clk_out}
C {devices/lab_pin.sym} 280 20 0 1 {name=l32 lab=vdd}
T {1 pF under 5 ns at ss} 300 70 0 0 0.2 0.2 {}
T {clk_out is in phase with osc.} 0 300 0 0 0.2 0.2 {}
T {PMOS are lvt at L=0.5, which drives well at 1.4 V and leaks five times less at ff than L=0.35.} 0 335 0 0 0.2 0.2 {}
