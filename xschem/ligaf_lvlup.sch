v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ligaf_lvlup: comparator output to a dvdd pulse (latch with a slow na side)} -800 -700 0 0 0.4 0.4 {}
T {Input inverter on avdd; latch and output chain on dvdd.
Only the na side is slow. Its pull-up is a stack of three L=10 devices,
since a single W=0.42, L=20 pfet fails the kit's model check at ss.} -800 -640 0 0 0.22 0.22 {layer=8}
T {MIP: static, drives
one latch gate} -780 -330 0 0 0.22 0.22 {layer=8}
T {MIN: static} -780 -100 0 0 0.22 0.22 {layer=8}
T {MPB: turns MPA off within 0.1 us, so a
short input pulse still sets the latch} -330 -390 0 0 0.22 0.22 {layer=8}
T {MB: wins over MPB with
avdd on its gate} -400 -80 0 0 0.22 0.22 {layer=8}
T {MPA1: weak pull-up, its slow rise on na
stretches the output pulse
MPA2, MPA3: stack units} 60 -480 0 0 0.22 0.22 {layer=8}
T {MA: pulls the 0.5 pF on na down
within 0.2 us from a 0.5 V input} 60 -110 0 0 0.22 0.22 {layer=8}
T {C1: 0.5 pF on na, over 1 us
with MPA at every corner} 60 -70 0 0 0.22 0.22 {layer=8}
T {C2-C8: wiring; C6 is
the route to the reset
switch in ligaf_osc} 760 -90 0 0 0.22 0.22 {layer=8}
T {MO1P: long, limits crowbar current
on the slow na edge
MO1N: long, limits crowbar current} 260 -400 0 0 0.22 0.22 {layer=8}
T {MO2P: sharpens the edge
MO2N: off while idle,
long against leakage} 500 -400 0 0 0.22 0.22 {layer=8}
T {MO3P: drives osc_out and the reset
switch, not shorter: at L=0.15 it
leaks 50 nA at ff, 70 C
MO3N: holds osc_out low while idle} 740 -420 0 0 0.22 0.22 {layer=8}
C {iopin.sym} -800 -560 0 1 {name=p1 lab=avdd}
C {iopin.sym} -800 -520 0 1 {name=p2 lab=dvdd}
C {iopin.sym} -800 40 0 1 {name=p3 lab=vss}
C {ipin.sym} -800 -200 0 0 {name=p4 lab=in}
C {opin.sym} 1000 -200 0 0 {name=p5 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} -600 -260 0 0 {name=MIP text_size_7=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.5 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 -140 0 0 {name=MIN text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.5 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -140 0 0 {name=MA text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=0.5 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -340 -140 0 0 {name=MB text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=2 L=0.5 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MPA1 text_size_7=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=10 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -340 0 0 {name=MPA2 text_size_7=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=10 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -420 0 0 {name=MPA3 text_size_7=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=10 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 1 {name=MPB text_size_7=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=2 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -170 0 0 {name=C1 text_size_2=0 text_size_5=0 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -260 0 0 {name=MO1P text_size_7=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -140 0 0 {name=MO1N text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=2 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 540 -260 0 0 {name=MO2P text_size_7=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.5 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -140 0 0 {name=MO2N text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.5 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 -260 0 0 {name=MO3P text_size_7=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=2 L=0.5 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 -140 0 0 {name=MO3N text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.5 model=nfet_01v8_lvt spiceprefix=X}
C {capa.sym} -470 -140 0 0 {name=C2 text_size_6=0 m=1 value=2f}
C {capa.sym} -220 -160 0 0 {name=C3 text_size_6=0 m=1 value=2f}
C {capa.sym} 420 -140 0 0 {name=C4 text_size_6=0 m=1 value=2f}
C {capa.sym} 660 -140 0 0 {name=C5 text_size_6=0 m=1 value=2f}
C {capa.sym} 900 -140 0 0 {name=C6 text_size_6=0 m=1 value=5f}
C {vdd.sym} -580 -290 0 0 {name=l1 lab=avdd global=false}
C {lab_pin.sym} -580 -260 0 1 {name=l2 sig_type=std_logic lab=avdd}
C {gnd.sym} -580 -110 0 0 {name=l3 lab=vss global=false}
C {lab_pin.sym} -580 -140 0 1 {name=l4 sig_type=std_logic lab=vss}
C {vdd.sym} -320 -330 0 0 {name=l5 lab=dvdd global=false}
C {lab_pin.sym} -320 -300 0 0 {name=l6 sig_type=std_logic lab=dvdd}
C {gnd.sym} -320 -110 0 0 {name=l7 lab=vss global=false}
C {lab_pin.sym} -320 -140 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_wire.sym} -470 -200 0 0 {name=l9 sig_type=std_logic lab=inb}
C {vdd.sym} 20 -450 0 0 {name=l10 lab=dvdd global=false}
C {lab_pin.sym} 20 -420 0 1 {name=l11 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 20 -340 0 1 {name=l12 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 20 -260 0 1 {name=l13 sig_type=std_logic lab=dvdd}
C {lab_wire.sym} 20 -380 0 0 {name=l14 sig_type=std_logic lab=pa2}
C {lab_wire.sym} 20 -300 0 0 {name=l15 sig_type=std_logic lab=pa1}
C {gnd.sym} 20 -110 0 0 {name=l16 lab=vss global=false}
C {lab_pin.sym} 20 -140 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_wire.sym} -260 -220 0 0 {name=l18 sig_type=std_logic lab=nb}
C {lab_wire.sym} 80 -200 0 0 {name=l19 sig_type=std_logic lab=na}
C {gnd.sym} 200 -140 0 0 {name=l20 lab=vss global=false}
C {gnd.sym} -470 -110 0 0 {name=l21 lab=vss global=false}
C {gnd.sym} -220 -130 0 0 {name=l22 lab=vss global=false}
C {vdd.sym} 320 -290 0 0 {name=l23 lab=dvdd global=false}
C {lab_pin.sym} 320 -260 0 1 {name=l24 sig_type=std_logic lab=dvdd}
C {gnd.sym} 320 -110 0 0 {name=l25 lab=vss global=false}
C {lab_pin.sym} 320 -140 0 1 {name=l26 sig_type=std_logic lab=vss}
C {gnd.sym} 420 -110 0 0 {name=l27 lab=vss global=false}
C {lab_wire.sym} 370 -200 0 0 {name=l28 sig_type=std_logic lab=o1}
C {vdd.sym} 560 -290 0 0 {name=l29 lab=dvdd global=false}
C {lab_pin.sym} 560 -260 0 1 {name=l30 sig_type=std_logic lab=dvdd}
C {gnd.sym} 560 -110 0 0 {name=l31 lab=vss global=false}
C {lab_pin.sym} 560 -140 0 1 {name=l32 sig_type=std_logic lab=vss}
C {gnd.sym} 660 -110 0 0 {name=l33 lab=vss global=false}
C {lab_wire.sym} 610 -200 0 0 {name=l34 sig_type=std_logic lab=o2}
C {vdd.sym} 800 -290 0 0 {name=l35 lab=dvdd global=false}
C {lab_pin.sym} 800 -260 0 1 {name=l36 sig_type=std_logic lab=dvdd}
C {gnd.sym} 800 -110 0 0 {name=l37 lab=vss global=false}
C {lab_pin.sym} 800 -140 0 1 {name=l38 sig_type=std_logic lab=vss}
C {gnd.sym} 900 -110 0 0 {name=l39 lab=vss global=false}
C {capa.sym} 120 -270 0 0 {name=C7 text_size_6=0 m=1 value=1f}
C {gnd.sym} 120 -240 0 0 {name=l40 lab=vss global=false}
C {capa.sym} 190 -350 0 0 {name=C8 text_size_6=0 m=1 value=1f}
C {gnd.sym} 190 -320 0 0 {name=l41 lab=vss global=false}
N -580 -230 -580 -200 {}
N -580 -200 -580 -170 {}
N -620 -260 -640 -260 {}
N -640 -260 -640 -200 {}
N -640 -200 -640 -140 {}
N -640 -140 -620 -140 {}
N -800 -200 -700 -200 {}
N -700 -200 -640 -200 {}
N -320 -270 -320 -220 {}
N -320 -220 -320 -170 {}
N -580 -200 -470 -200 {}
N -470 -200 -400 -200 {}
N -400 -200 -400 -140 {}
N -400 -140 -360 -140 {}
N 20 -390 20 -380 {}
N 20 -380 20 -370 {}
N 20 -310 20 -300 {}
N 20 -300 20 -290 {}
N 20 -230 20 -200 {}
N 20 -200 20 -170 {}
N -20 -420 -40 -420 {}
N -40 -420 -40 -340 {}
N -40 -340 -40 -260 {}
N -40 -260 -40 -220 {}
N -20 -340 -40 -340 {}
N -20 -260 -40 -260 {}
N -320 -220 -220 -220 {}
N -220 -220 -40 -220 {}
N -280 -300 -160 -300 {}
N -160 -300 -160 -200 {}
N -160 -200 20 -200 {}
N -700 -200 -700 -20 {}
N -700 -20 -60 -20 {}
N -60 -20 -60 -140 {}
N -60 -140 -20 -140 {}
N 20 -200 200 -200 {}
N 200 -200 260 -200 {}
N -470 -200 -470 -170 {}
N -220 -220 -220 -190 {}
N 280 -260 260 -260 {}
N 260 -260 260 -200 {}
N 260 -200 260 -140 {}
N 260 -140 280 -140 {}
N 320 -230 320 -200 {}
N 320 -200 320 -170 {}
N 320 -200 420 -200 {}
N 420 -200 500 -200 {}
N 420 -200 420 -170 {}
N 520 -260 500 -260 {}
N 500 -260 500 -200 {}
N 500 -200 500 -140 {}
N 500 -140 520 -140 {}
N 560 -230 560 -200 {}
N 560 -200 560 -170 {}
N 560 -200 660 -200 {}
N 660 -200 740 -200 {}
N 660 -200 660 -170 {}
N 760 -260 740 -260 {}
N 740 -260 740 -200 {}
N 740 -200 740 -140 {}
N 740 -140 760 -140 {}
N 800 -230 800 -200 {}
N 800 -200 800 -170 {}
N 800 -200 900 -200 {}
N 900 -200 980 -200 {}
N 900 -200 900 -170 {}
N 980 -200 1000 -200 {}
N 20 -300 120 -300 {}
N 20 -380 190 -380 {}
