v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1500 -360 0 0 {name=p1 lab=inp}
C {iopin.sym} -1500 -320 0 0 {name=p2 lab=inn}
C {iopin.sym} -1500 -280 0 0 {name=p3 lab=clk}
C {iopin.sym} -1500 -240 0 0 {name=p4 lab=clkb}
C {iopin.sym} -1500 -200 0 0 {name=p5 lab=outp}
C {iopin.sym} -1500 -160 0 0 {name=p6 lab=outn}
C {iopin.sym} -1500 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -1500 -80 0 0 {name=p8 lab=vss}
N -240 -310 -100 -310 {lab=fn}
N -100 -310 -100 -250 {lab=fn}
N -100 -190 -100 -130 {lab=xn}
N -240 -130 -100 -130 {lab=xn}
N 240 -310 100 -310 {lab=fp}
N 100 -310 100 -250 {lab=fp}
N 100 -190 100 -130 {lab=xp}
N 240 -130 100 -130 {lab=xp}
N -100 -70 0 -70 {lab=tail}
N 100 -70 0 -70 {lab=tail}
N 0 -70 0 -50 {lab=tail}
N 0 10 0 30 {lab=tailc}
N -580 -340 -580 -240 {lab=inp}
N -580 -240 -580 -140 {lab=inp}
N -580 -140 -580 -40 {lab=inp}
N -880 -310 -880 -290 {lab=clki}
N -920 -340 -920 -260 {lab=clk}
N -880 -130 -880 -110 {lab=clkd}
N -920 -160 -920 -80 {lab=clki}
N -1270 -310 -1130 -310 {lab=tg}
N -1130 -310 -1130 -270 {lab=tg}
N 640 -290 720 -290 {lab=tail2}
N 800 -290 720 -290 {lab=tail2}
N 720 -330 720 -290 {lab=tail2}
N 640 -230 640 -190 {lab=outp}
N 800 -230 800 -190 {lab=outn}
N 500 -190 640 -190 {lab=outp}
N 940 -190 800 -190 {lab=outn}
N 1180 -330 1180 -290 {lab=nor_mid}
N 1180 -230 1180 -190 {lab=cut}
N 1180 -190 1280 -190 {lab=cut}
N 1540 -330 1540 -310 {lab=fnb}
N 1500 -360 1500 -280 {lab=fn}
N 1740 -330 1740 -310 {lab=fpb}
N 1700 -360 1700 -280 {lab=fp}
N 1540 -130 1540 -110 {lab=pb}
N 1500 -160 1500 -80 {lab=outp}
N 1740 -130 1740 -110 {lab=pbuf}
N 1700 -160 1700 -80 {lab=pb}
N 1940 -130 1940 -110 {lab=nb}
N 1900 -160 1900 -80 {lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -120 -340 0 0 {name=M11 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -140 -340 0 1 {name=lM11G lab=fp}
C {lab_pin.sym} -100 -370 0 0 {name=lM11S lab=vdd}
C {lab_pin.sym} -100 -340 0 0 {name=lM11B lab=vdd}
T {M11 lvt control pair, early regeneration} -80 -304 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -340 0 1 {name=M12 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 -340 0 0 {name=lM12G lab=fn}
C {lab_pin.sym} 100 -370 0 1 {name=lM12S lab=vdd}
C {lab_pin.sym} 100 -340 0 1 {name=lM12B lab=vdd}
T {M12 lvt control pair, early regeneration} -30 -304 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} -260 -340 0 0 {name=M7 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -340 0 1 {name=lM7G lab=clkd}
C {lab_pin.sym} -240 -370 0 0 {name=lM7S lab=vdd}
C {lab_pin.sym} -240 -340 0 0 {name=lM7B lab=vdd}
T {M7 precharge, holds fn/fp until release, 1.4 um2 for offset} -220 -304 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -340 0 1 {name=M8 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -340 0 0 {name=lM8G lab=clkd}
C {lab_pin.sym} 240 -370 0 1 {name=lM8S lab=vdd}
C {lab_pin.sym} 240 -340 0 1 {name=lM8B lab=vdd}
T {M8 precharge, holds fn/fp until release, 1.4 um2 for offset} 110 -304 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 -220 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -140 -220 0 1 {name=lM3G lab=fp}
C {lab_pin.sym} -100 -220 0 0 {name=lM3B lab=vss}
T {M3 lvt switch, drain headroom at the top tap} -80 -184 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 -220 0 1 {name=M4 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 -220 0 0 {name=lM4G lab=fn}
C {lab_pin.sym} 100 -220 0 1 {name=lM4B lab=vss}
T {M4 lvt switch, drain headroom at the top tap} -30 -184 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} -260 -160 0 0 {name=M9 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -160 0 1 {name=lM9G lab=clkd}
C {lab_pin.sym} -240 -190 0 0 {name=lM9S lab=vdd}
C {lab_pin.sym} -240 -160 0 0 {name=lM9B lab=vdd}
T {M9 drain reset, holds xn/xp until release, 1.4 um2 for offset} -220 -124 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -160 0 1 {name=M10 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -160 0 0 {name=lM10G lab=clkd}
C {lab_pin.sym} 240 -190 0 1 {name=lM10S lab=vdd}
C {lab_pin.sym} 240 -160 0 1 {name=lM10B lab=vdd}
T {M10 drain reset, holds xn/xp until release, 1.4 um2 for offset} 110 -124 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 -100 0 0 {name=M1 L=0.5 W=12 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -140 -100 0 1 {name=lM1G lab=inp}
C {lab_pin.sym} -100 -100 0 0 {name=lM1B lab=vss}
T {M1 input pair, 6 um2 per device for a 3.2 mV pair sigma} -80 -64 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 -100 0 1 {name=M2 L=0.5 W=12 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 -100 0 0 {name=lM2G lab=inn}
C {lab_pin.sym} 100 -100 0 1 {name=lM2B lab=vss}
T {M2 input pair, 6 um2 per device for a 3.2 mV pair sigma} -30 -64 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 -20 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -20 0 1 {name=lM5G lab=cut}
C {lab_pin.sym} 0 -20 0 0 {name=lM5B lab=vss}
T {M5 tail cut, stops the first stage at the decision} 20 16 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 60 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 60 0 1 {name=lM6G lab=clk}
C {lab_pin.sym} 0 90 0 0 {name=lM6S lab=vss}
C {lab_pin.sym} 0 60 0 0 {name=lM6B lab=vss}
T {M6 clocked tail in triode, its on-resistance sets the first-stage current, small gate for clock energy} 20 96 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -560 -340 0 0 {name=M42 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -540 -370 0 0 {name=lM42D lab=clk}
C {lab_pin.sym} -580 -340 0 1 {name=lM42G lab=inp}
C {lab_pin.sym} -540 -310 0 0 {name=lM42S lab=clk}
C {lab_pin.sym} -540 -340 0 0 {name=lM42B lab=vss}
T {M42 returns turn-on charge at the clock edge, small for the early bottom slices} -520 -304 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -560 -240 0 0 {name=M43 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -540 -270 0 0 {name=lM43D lab=clkd}
C {lab_pin.sym} -580 -240 0 1 {name=lM43G lab=inp}
C {lab_pin.sym} -540 -210 0 0 {name=lM43S lab=clkd}
C {lab_pin.sym} -540 -240 0 0 {name=lM43B lab=vss}
T {M43 returns charge at the release} -520 -204 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -560 -140 0 0 {name=M44 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -540 -170 0 0 {name=lM44D lab=fnb}
C {lab_pin.sym} -580 -140 0 1 {name=lM44G lab=inp}
C {lab_pin.sym} -540 -110 0 0 {name=lM44S lab=fnb}
C {lab_pin.sym} -540 -140 0 0 {name=lM44B lab=vss}
T {M44 returns part of the winning drain's charge; 12 um pulled tap 8 30 mV low once drawn} -520 -104 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -560 -40 0 0 {name=M45 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -540 -70 0 0 {name=lM45D lab=pbuf}
C {lab_pin.sym} -580 -40 0 1 {name=lM45G lab=inp}
C {lab_pin.sym} -540 -10 0 0 {name=lM45S lab=pbuf}
C {lab_pin.sym} -540 -40 0 0 {name=lM45B lab=vss}
T {M45 returns charge after the decision; with M44 sized to keep taps 8 and 15 within 10 mV} -520 -4 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 -340 0 0 {name=M14 L=0.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 -310 0 0 {name=lM14D lab=clki}
C {lab_pin.sym} -920 -340 0 1 {name=lM14G lab=clk}
C {lab_pin.sym} -880 -370 0 0 {name=lM14S lab=vdd}
C {lab_pin.sym} -880 -340 0 0 {name=lM14B lab=vdd}
T {M14 delay inverter pull-up} -860 -304 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 -260 0 0 {name=M13 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 -290 0 0 {name=lM13D lab=clki}
C {lab_pin.sym} -920 -260 0 1 {name=lM13G lab=clk}
C {lab_pin.sym} -880 -230 0 0 {name=lM13S lab=vss}
C {lab_pin.sym} -880 -260 0 0 {name=lM13B lab=vss}
T {M13 slow pull-down sets the release} -860 -224 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 -160 0 0 {name=M16 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 -130 0 0 {name=lM16D lab=clkd}
C {lab_pin.sym} -920 -160 0 1 {name=lM16G lab=clki}
C {lab_pin.sym} -880 -190 0 0 {name=lM16S lab=vdd}
C {lab_pin.sym} -880 -160 0 0 {name=lM16B lab=vdd}
T {M16 drives the clamp gates, sharp release} -860 -124 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 -80 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 -110 0 0 {name=lM15D lab=clkd}
C {lab_pin.sym} -920 -80 0 1 {name=lM15G lab=clki}
C {lab_pin.sym} -880 -50 0 0 {name=lM15S lab=vss}
C {lab_pin.sym} -880 -80 0 0 {name=lM15B lab=vss}
T {M15 clears clkd in reset, which has half a period} -860 -44 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} -1150 -340 0 0 {name=M17 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1170 -340 0 1 {name=lM17G lab=inn}
C {lab_pin.sym} -1130 -370 0 0 {name=lM17S lab=clk}
C {lab_pin.sym} -1130 -340 0 0 {name=lM17B lab=vdd}
T {M17 tap gate, on at the low taps} -1110 -304 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1290 -340 0 0 {name=M18 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1310 -340 0 1 {name=lM18G lab=inn}
C {lab_pin.sym} -1270 -370 0 0 {name=lM18S lab=clk}
C {lab_pin.sym} -1270 -340 0 0 {name=lM18B lab=vdd}
T {M18 lvt tap gate, weak, so the mid taps release late} -1250 -304 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -1150 -240 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1170 -240 0 1 {name=lM19G lab=clkb}
C {lab_pin.sym} -1130 -210 0 0 {name=lM19S lab=vss}
C {lab_pin.sym} -1130 -240 0 0 {name=lM19B lab=vss}
T {M19 clears tg in reset} -1110 -204 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -1150 -140 0 0 {name=M20 L=0.15 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1130 -170 0 0 {name=lM20D lab=clki}
C {lab_pin.sym} -1170 -140 0 1 {name=lM20G lab=tg}
C {lab_pin.sym} -1130 -110 0 0 {name=lM20S lab=vss}
C {lab_pin.sym} -1130 -140 0 0 {name=lM20B lab=vss}
T {M20 early release at the low taps} -1110 -104 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -360 0 0 {name=M21 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=lM21D lab=tail2}
C {lab_pin.sym} 680 -360 0 1 {name=lM21G lab=clki}
C {lab_pin.sym} 720 -390 0 0 {name=lM21S lab=vdd}
C {lab_pin.sym} 720 -360 0 0 {name=lM21B lab=vdd}
T {M21 second-stage tail, on from the release, so no crowbar before it} 740 -324 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -260 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -260 0 1 {name=lM22G lab=outn}
C {lab_pin.sym} 640 -290 0 0 {name=lM22S lab=tail2}
C {lab_pin.sym} 640 -260 0 0 {name=lM22B lab=vdd}
T {M22 latch pmos} 660 -224 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -260 0 1 {name=M23 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -260 0 0 {name=lM23G lab=outp}
C {lab_pin.sym} 800 -290 0 1 {name=lM23S lab=tail2}
C {lab_pin.sym} 800 -260 0 1 {name=lM23B lab=vdd}
T {M23 latch pmos} 670 -224 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -160 0 0 {name=M24 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -160 0 1 {name=lM24G lab=outn}
C {lab_pin.sym} 640 -130 0 0 {name=lM24S lab=vss}
C {lab_pin.sym} 640 -160 0 0 {name=lM24B lab=vss}
T {M24 latch nmos, 2 um for offset} 660 -124 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -160 0 1 {name=M25 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -160 0 0 {name=lM25G lab=outp}
C {lab_pin.sym} 800 -130 0 1 {name=lM25S lab=vss}
C {lab_pin.sym} 800 -160 0 1 {name=lM25B lab=vss}
T {M25 latch nmos, 2 um for offset} 670 -124 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -160 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -160 0 1 {name=lM26G lab=fn}
C {lab_pin.sym} 500 -130 0 0 {name=lM26S lab=vss}
C {lab_pin.sym} 500 -160 0 0 {name=lM26B lab=vss}
T {M26 fn/fp-driven reset, light for early release} 520 -124 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -160 0 1 {name=M27 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -160 0 0 {name=lM27G lab=fp}
C {lab_pin.sym} 940 -130 0 1 {name=lM27S lab=vss}
C {lab_pin.sym} 940 -160 0 1 {name=lM27B lab=vss}
T {M27 fn/fp-driven reset, light for early release} 810 -124 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -360 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -330 0 0 {name=lM28D lab=nor_mid}
C {lab_pin.sym} 1140 -360 0 1 {name=lM28G lab=outp}
C {lab_pin.sym} 1180 -390 0 0 {name=lM28S lab=vdd}
C {lab_pin.sym} 1180 -360 0 0 {name=lM28B lab=vdd}
T {M28 decision nor pull-up} 1200 -324 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -260 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -260 0 1 {name=lM29G lab=outn}
C {lab_pin.sym} 1180 -290 0 0 {name=lM29S lab=nor_mid}
C {lab_pin.sym} 1180 -260 0 0 {name=lM29B lab=vdd}
T {M29 decision nor pull-up} 1200 -224 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -160 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -160 0 1 {name=lM30G lab=outp}
C {lab_pin.sym} 1180 -130 0 0 {name=lM30S lab=vss}
C {lab_pin.sym} 1180 -160 0 0 {name=lM30B lab=vss}
T {M30 decision nor pull-down} 1200 -124 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -160 0 1 {name=M31 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -160 0 0 {name=lM31G lab=outn}
C {lab_pin.sym} 1280 -130 0 1 {name=lM31S lab=vss}
C {lab_pin.sym} 1280 -160 0 1 {name=lM31B lab=vss}
T {M31 decision nor pull-down} 1150 -124 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -360 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -390 0 0 {name=lM32S lab=vdd}
C {lab_pin.sym} 1540 -360 0 0 {name=lM32B lab=vdd}
T {M32 drives a compensation gate} 1560 -324 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -280 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -250 0 0 {name=lM33S lab=vss}
C {lab_pin.sym} 1540 -280 0 0 {name=lM33B lab=vss}
T {M33 drives a compensation gate} 1560 -244 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -360 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -390 0 0 {name=lM34S lab=vdd}
C {lab_pin.sym} 1740 -360 0 0 {name=lM34B lab=vdd}
T {M34 dummy, gives fp the load that fn sees} 1760 -324 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -280 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -250 0 0 {name=lM35S lab=vss}
C {lab_pin.sym} 1740 -280 0 0 {name=lM35B lab=vss}
T {M35 dummy, gives fp the load that fn sees} 1760 -244 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -160 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -190 0 0 {name=lM36S lab=vdd}
C {lab_pin.sym} 1540 -160 0 0 {name=lM36B lab=vdd}
T {M36 senses outp for the compensation buffer} 1560 -124 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -80 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -50 0 0 {name=lM37S lab=vss}
C {lab_pin.sym} 1540 -80 0 0 {name=lM37B lab=vss}
T {M37 senses outp for the compensation buffer} 1560 -44 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -160 0 0 {name=M38 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -190 0 0 {name=lM38S lab=vdd}
C {lab_pin.sym} 1740 -160 0 0 {name=lM38B lab=vdd}
T {M38 drives a compensation gate} 1760 -124 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -80 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -50 0 0 {name=lM39S lab=vss}
C {lab_pin.sym} 1740 -80 0 0 {name=lM39B lab=vss}
T {M39 drives a compensation gate} 1760 -44 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -160 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -190 0 0 {name=lM40S lab=vdd}
C {lab_pin.sym} 1940 -160 0 0 {name=lM40B lab=vdd}
T {M40 dummy, gives outn the load that outp sees} 1960 -124 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -80 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -50 0 0 {name=lM41S lab=vss}
C {lab_pin.sym} 1940 -80 0 0 {name=lM41B lab=vss}
T {M41 dummy, gives outn the load that outp sees} 1960 -44 0 0 0.16 0.16 {}
C {lab_pin.sym} -100 -310 0 0 {name=lw100x310 lab=fn}
C {lab_pin.sym} 100 -310 0 1 {name=lw100x310 lab=fp}
C {lab_pin.sym} -100 -160 0 0 {name=lw100x160 lab=xn}
C {lab_pin.sym} 100 -160 0 1 {name=lw100x160 lab=xp}
C {lab_pin.sym} 0 -70 0 0 {name=lw0x70 lab=tail}
C {lab_pin.sym} 0 20 0 0 {name=lw0x20 lab=tailc}
C {lab_pin.sym} -1130 -290 0 0 {name=lw1130x290 lab=tg}
C {lab_pin.sym} 640 -210 0 0 {name=lw640x210 lab=outp}
C {lab_pin.sym} 800 -210 0 1 {name=lw800x210 lab=outn}
C {lab_pin.sym} 1180 -210 0 0 {name=lw1180x210 lab=cut}
C {lab_pin.sym} 1540 -320 0 0 {name=lw1540x320 lab=fnb}
C {lab_pin.sym} 1500 -320 0 1 {name=lw1500x320 lab=fn}
C {lab_pin.sym} 1740 -320 0 0 {name=lw1740x320 lab=fpb}
C {lab_pin.sym} 1700 -320 0 1 {name=lw1700x320 lab=fp}
C {lab_pin.sym} 1540 -120 0 0 {name=lw1540x120 lab=pb}
C {lab_pin.sym} 1500 -120 0 1 {name=lw1500x120 lab=outp}
C {lab_pin.sym} 1740 -120 0 0 {name=lw1740x120 lab=pbuf}
C {lab_pin.sym} 1700 -120 0 1 {name=lw1700x120 lab=pb}
C {lab_pin.sym} 1940 -120 0 0 {name=lw1940x120 lab=nb}
C {lab_pin.sym} 1900 -120 0 1 {name=lw1900x120 lab=outn}
T {first stage} -140 -440 0 0 0.4 0.4 {}
T {charge compensation on inp} -680 -440 0 0 0.4 0.4 {}
T {delay chain and tap boost} -1300 -440 0 0 0.4 0.4 {}
T {second stage} 560 -460 0 0 0.4 0.4 {}
T {decision cut} 1100 -460 0 0 0.4 0.4 {}
T {compensation drivers, dummies on fp and outn} 1460 -460 0 0 0.4 0.4 {}
