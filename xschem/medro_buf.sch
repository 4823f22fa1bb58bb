v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer} -200 -460 0 0 0.5 0.5 {}
T {MN1 0.42/0.15
MP1 lvt 1/0.5:
light load on osc} -60 160 0 0 0.2 0.2 {}
T {MN2 0.84/0.15
MP2 lvt 2/0.5:
taper about 2.5} 240 160 0 0 0.2 0.2 {}
T {MN3 2/0.15
MP3 lvt 5/0.5:
taper about 2.5} 540 160 0 0 0.2 0.2 {}
T {MN4 5/0.15
MP4 lvt 12/0.5:
1 pF under 5 ns at ss} 840 160 0 0 0.2 0.2 {}
T {clk_out is in phase with osc.
PMOS are lvt at L=0.5, which drives well at 1.4 V and leaks five times less at ff than L=0.35.} -200 260 0 0 0.2 0.2 {}
N -200 -320 1060 -320 {lab=vdd}
N -200 120 1060 120 {lab=vss}
N -200 -100 -20 -100 {lab=osc}
N 20 -100 280 -100 {lab=b1}
N 320 -100 580 -100 {lab=b2}
N 620 -100 880 -100 {lab=b3}
N 920 -100 1060 -100 {lab=clk_out}
N 20 -320 20 -210 {lab=vdd}
N 20 -150 20 -100 {lab=b1}
N 20 -100 20 -50 {lab=b1}
N 20 10 20 120 {lab=vss}
N -20 -180 -20 -100 {lab=osc}
N -20 -100 -20 -20 {lab=osc}
N 320 -320 320 -210 {lab=vdd}
N 320 -150 320 -100 {lab=b2}
N 320 -100 320 -50 {lab=b2}
N 320 10 320 120 {lab=vss}
N 280 -180 280 -100 {lab=b1}
N 280 -100 280 -20 {lab=b1}
N 620 -320 620 -210 {lab=vdd}
N 620 -150 620 -100 {lab=b3}
N 620 -100 620 -50 {lab=b3}
N 620 10 620 120 {lab=vss}
N 580 -180 580 -100 {lab=b2}
N 580 -100 580 -20 {lab=b2}
N 920 -320 920 -210 {lab=vdd}
N 920 -150 920 -100 {lab=clk_out}
N 920 -100 920 -50 {lab=clk_out}
N 920 10 920 120 {lab=vss}
N 880 -180 880 -100 {lab=b3}
N 880 -100 880 -20 {lab=b3}
C {devices/iopin.sym} -200 -320 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 120 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -100 0 0 {name=p3 lab=osc}
C {devices/opin.sym} 1060 -100 0 0 {name=p4 lab=clk_out}
C {devices/lab_wire.sym} 160 -100 0 0 {name=l1 lab=b1}
C {devices/lab_wire.sym} 460 -100 0 0 {name=l2 lab=b2}
C {devices/lab_wire.sym} 760 -100 0 0 {name=l3 lab=b3}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -180 0 0 {name=MP1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l5 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -20 0 0 {name=MN2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -180 0 0 {name=MP2 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l7 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -20 0 0 {name=MN3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -180 0 0 {name=MP3 W=5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -20 0 0 {name=MN4 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -20 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -180 0 0 {name=MP4 W=12 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l11 lab=vdd}
