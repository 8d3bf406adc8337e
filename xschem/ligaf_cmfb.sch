v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1, M2: two units in series give half a branch,
so the loop scales with the setting} -130 -110 0 0 0.22 0.22 {layer=8}
T {lower unit} -130 15 0 0 0.22 0.22 {layer=8}
T {M3, M4: second tail, half a branch} 310 -110 0 0 0.22 0.22 {layer=8}
T {lower unit} 310 15 0 0 0.22 0.22 {layer=8}
T {M5: senses outp; small W/L lifts the tail
for headroom under the diode} -740 -370 0 0 0.22 0.22 {layer=8}
T {M6: reference side, feeds the diode} -330 -395 0 0 0.22 0.22 {layer=8}
T {M8: reference side} 100 -395 0 0 0.22 0.22 {layer=8}
T {M7: senses outn} 450 -290 0 0 0.22 0.22 {layer=8}
T {M9: diode, same unit as the section loads,
which run at twice its current} 110 -560 0 0 0.22 0.22 {layer=8}
T {C1, C2: wiring} 370 -175 0 0 0.22 0.22 {layer=8}
T {ligaf_cmfb: common-mode feedback} -800 -720 0 0 0.4 0.4 {}
C {ipin.sym} -800 -300 0 0 {name=p1 lab=sp}
C {ipin.sym} -800 -190 0 0 {name=p2 lab=sn}
C {ipin.sym} -800 -230 0 0 {name=p3 lab=vref}
C {ipin.sym} -800 90 0 0 {name=p4 lab=ib}
C {opin.sym} 640 -420 0 0 {name=p5 lab=cmc}
C {iopin.sym} -800 -620 0 1 {name=p6 lab=avdd}
C {iopin.sym} -800 150 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -240 -130 0 0 {name=M1 text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -240 0 0 0 {name=M2 text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -130 0 0 {name=M3 text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M4 text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -380 -300 0 0 {name=M5 text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=8 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -60 -300 0 1 {name=M6 text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=8 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -300 0 1 {name=M7 text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=8 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 -300 0 0 {name=M8 text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=8 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -20 -520 0 0 {name=M9 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=50 L=1 model=pfet_01v8 spiceprefix=X}
C {capa.sym} -120 -160 0 0 {name=C1 m=1 value=5f}
C {capa.sym} 320 -160 0 0 {name=C2 m=1 value=5f}
C {lab_wire.sym} -220 -65 0 0 {name=l8 sig_type=std_logic lab=stacka}
C {lab_pin.sym} -220 -130 0 1 {name=l9 sig_type=std_logic lab=vss}
C {gnd.sym} -220 50 0 0 {name=l10 lab=vss global=false}
C {lab_wire.sym} 220 -65 0 0 {name=l11 sig_type=std_logic lab=stackb}
C {lab_pin.sym} 220 -130 0 1 {name=l12 sig_type=std_logic lab=vss}
C {gnd.sym} 220 50 0 0 {name=l13 lab=vss global=false}
C {lab_pin.sym} -360 -300 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -300 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 -300 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -300 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_wire.sym} -220 -175 0 0 {name=l18 sig_type=std_logic lab=taila}
C {lab_wire.sym} 220 -175 0 0 {name=l19 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 400 -300 0 1 {name=l20 sig_type=std_logic lab=sn}
C {vdd.sym} -360 -330 0 0 {name=l21 lab=avdd global=false}
C {vdd.sym} 360 -330 0 0 {name=l22 lab=avdd global=false}
C {vdd.sym} 0 -550 0 0 {name=l23 lab=avdd global=false}
C {gnd.sym} -120 -130 0 0 {name=l24 lab=vss global=false}
C {gnd.sym} 320 -130 0 0 {name=l25 lab=vss global=false}
N -220 -100 -220 -30 {}
N -220 0 -220 30 {}
N -220 30 -220 50 {}
N -260 -130 -280 -130 {}
N -260 0 -280 0 {}
N -280 -130 -280 90 {}
N 220 -100 220 -30 {}
N 220 0 220 30 {}
N 220 30 220 50 {}
N 180 -130 160 -130 {}
N 180 0 160 0 {}
N 160 -130 160 90 {}
N -800 90 -280 90 {}
N -280 90 160 90 {}
N -360 -270 -360 -250 {}
N -360 -250 -80 -250 {}
N -80 -250 -80 -270 {}
N -220 -250 -220 -160 {}
N 80 -270 80 -250 {}
N 80 -250 360 -250 {}
N 360 -250 360 -270 {}
N 220 -250 220 -160 {}
N -800 -300 -400 -300 {}
N -40 -300 40 -300 {}
N -800 -230 0 -230 {}
N 0 -230 0 -300 {}
N 0 -520 0 -550 {}
N -80 -330 -80 -420 {}
N -80 -420 80 -420 {}
N 80 -420 80 -330 {}
N 0 -490 0 -420 {}
N -40 -520 -60 -520 {}
N -60 -520 -60 -460 {}
N -60 -460 0 -460 {}
N 80 -420 640 -420 {}
N -120 -190 -120 -190 {}
N -120 -190 -220 -190 {}
N 320 -190 320 -190 {}
N 320 -190 220 -190 {}
