v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=s}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=r}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=q}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vss}
N 20 -170 20 -150 {lab=sb}
N -20 -200 -20 -120 {lab=s}
N 620 -170 620 -150 {lab=rb}
N 580 -200 580 -120 {lab=r}
N 220 -170 320 -170 {lab=q}
N 220 -170 220 -130 {lab=q}
N 220 -70 220 -50 {lab=stackq}
N 820 -170 920 -170 {lab=qb}
N 820 -170 820 -130 {lab=qb}
N 820 -70 820 -50 {lab=stackqb}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=lM2S lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=lM2B lab=vdd}
T {M2 input inverter, same load on outp and outn} 40 -164 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=lM1S lab=vss}
C {lab_pin.sym} 20 -120 0 0 {name=lM1B lab=vss}
T {M1 input inverter, same load on outp and outn} 40 -84 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=lM4S lab=vdd}
C {lab_pin.sym} 620 -200 0 0 {name=lM4B lab=vdd}
T {M4 input inverter, same load on outp and outn} 640 -164 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -120 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -90 0 0 {name=lM3S lab=vss}
C {lab_pin.sym} 620 -120 0 0 {name=lM3B lab=vss}
T {M3 input inverter, same load on outp and outn} 640 -84 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M5 L=0.18 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -200 0 1 {name=lM5G lab=sb}
C {lab_pin.sym} 220 -230 0 0 {name=lM5S lab=vdd}
C {lab_pin.sym} 220 -200 0 0 {name=lM5B lab=vdd}
T {M5 nand pull-up, drives the encoder input; 0.18 long against power-down leakage} 240 -164 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 -200 0 1 {name=M6 L=0.18 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -200 0 0 {name=lM6G lab=qb}
C {lab_pin.sym} 320 -230 0 1 {name=lM6S lab=vdd}
C {lab_pin.sym} 320 -200 0 1 {name=lM6B lab=vdd}
T {M6 nand pull-up, drives the encoder input; 0.18 long against power-down leakage} 190 -164 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -100 0 1 {name=lM7G lab=sb}
C {lab_pin.sym} 220 -70 0 0 {name=lM7S lab=stackq}
C {lab_pin.sym} 220 -100 0 0 {name=lM7B lab=vss}
T {M7 nand stack} 240 -64 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -20 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -50 0 0 {name=lM8D lab=stackq}
C {lab_pin.sym} 180 -20 0 1 {name=lM8G lab=qb}
C {lab_pin.sym} 220 10 0 0 {name=lM8S lab=vss}
C {lab_pin.sym} 220 -20 0 0 {name=lM8B lab=vss}
T {M8 nand stack} 240 16 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M9 L=0.18 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -200 0 1 {name=lM9G lab=rb}
C {lab_pin.sym} 820 -230 0 0 {name=lM9S lab=vdd}
C {lab_pin.sym} 820 -200 0 0 {name=lM9B lab=vdd}
T {M9 nand pull-up, drives the encoder input; 0.18 long against power-down leakage} 840 -164 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -200 0 1 {name=M10 L=0.18 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -200 0 0 {name=lM10G lab=q}
C {lab_pin.sym} 920 -230 0 1 {name=lM10S lab=vdd}
C {lab_pin.sym} 920 -200 0 1 {name=lM10B lab=vdd}
T {M10 nand pull-up, drives the encoder input; 0.18 long against power-down leakage} 790 -164 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -100 0 1 {name=lM11G lab=rb}
C {lab_pin.sym} 820 -70 0 0 {name=lM11S lab=stackqb}
C {lab_pin.sym} 820 -100 0 0 {name=lM11B lab=vss}
T {M11 nand stack} 840 -64 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -20 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -50 0 0 {name=lM12D lab=stackqb}
C {lab_pin.sym} 780 -20 0 1 {name=lM12G lab=q}
C {lab_pin.sym} 820 10 0 0 {name=lM12S lab=vss}
C {lab_pin.sym} 820 -20 0 0 {name=lM12B lab=vss}
T {M12 nand stack} 840 16 0 0 0.16 0.16 {}
C {lab_pin.sym} 20 -160 0 0 {name=lw20x160 lab=sb}
C {lab_pin.sym} -20 -160 0 1 {name=lw20x160 lab=s}
C {lab_pin.sym} 620 -160 0 0 {name=lw620x160 lab=rb}
C {lab_pin.sym} 580 -160 0 1 {name=lw580x160 lab=r}
C {lab_pin.sym} 220 -150 0 0 {name=lw220x150 lab=q}
C {lab_pin.sym} 820 -150 0 0 {name=lw820x150 lab=qb}
T {input inverters and nand latch} 0 -300 0 0 0.4 0.4 {}
