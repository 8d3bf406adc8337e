v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/mksch.py from ligaf_lvlup.cell; edit that file, not this one.} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=avdd}
C {iopin.sym} -200 40 0 0 {name=p1 lab=dvdd}
C {iopin.sym} -200 80 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 120 0 0 {name=p3 lab=in}
C {opin.sym} -200 160 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l0D sig_type=std_logic lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=l0G sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l0S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 0 0 1 {name=l0B sig_type=std_logic lab=avdd}
T {static, drives one latch gate} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=MIN nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.5 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l1D sig_type=std_logic lab=inb}
C {lab_pin.sym} 500 0 0 0 {name=l1G sig_type=std_logic lab=in}
C {lab_pin.sym} 540 30 0 1 {name=l1S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l1B sig_type=std_logic lab=vss}
T {static} 580 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=MA nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=0.5 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l2D sig_type=std_logic lab=na}
C {lab_pin.sym} 1020 0 0 0 {name=l2G sig_type=std_logic lab=in}
C {lab_pin.sym} 1060 30 0 1 {name=l2S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l2B sig_type=std_logic lab=vss}
T {pulls the 0.5 pF on na down within 0.2 us from a 0.5 V input} 1100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 0 0 0 {name=MB nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=2 L=0.5 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l3D sig_type=std_logic lab=nb}
C {lab_pin.sym} 1540 0 0 0 {name=l3G sig_type=std_logic lab=inb}
C {lab_pin.sym} 1580 30 0 1 {name=l3S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l3B sig_type=std_logic lab=vss}
T {wins over MPB with avdd on its gate} 1620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPA1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=10 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l4D sig_type=std_logic lab=na}
C {lab_pin.sym} -20 200 0 0 {name=l4G sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 170 0 1 {name=l4S sig_type=std_logic lab=pa1}
C {lab_pin.sym} 20 200 0 1 {name=l4B sig_type=std_logic lab=dvdd}
T {weak pull-up, its slow rise on na stretches the output pulse} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MPA2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=10 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l5D sig_type=std_logic lab=pa1}
C {lab_pin.sym} 500 200 0 0 {name=l5G sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 170 0 1 {name=l5S sig_type=std_logic lab=pa2}
C {lab_pin.sym} 540 200 0 1 {name=l5B sig_type=std_logic lab=dvdd}
T {stack unit} 580 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MPA3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=10 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l6D sig_type=std_logic lab=pa2}
C {lab_pin.sym} 1020 200 0 0 {name=l6G sig_type=std_logic lab=nb}
C {lab_pin.sym} 1060 170 0 1 {name=l6S sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 1060 200 0 1 {name=l6B sig_type=std_logic lab=dvdd}
T {stack unit} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=MPB nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 230 0 1 {name=l7D sig_type=std_logic lab=nb}
C {lab_pin.sym} 1540 200 0 0 {name=l7G sig_type=std_logic lab=na}
C {lab_pin.sym} 1580 170 0 1 {name=l7S sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 1580 200 0 1 {name=l7B sig_type=std_logic lab=dvdd}
T {turns MPA off within 0.1 us, so a short input pulse still sets the latch} 1620 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l8c0 sig_type=std_logic lab=na}
C {lab_pin.sym} 0 430 0 0 {name=l8c1 sig_type=std_logic lab=vss}
T {0.5 pF on na, over 1 us with MPA at every corner} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=MO1P nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l9D sig_type=std_logic lab=o1}
C {lab_pin.sym} 500 400 0 0 {name=l9G sig_type=std_logic lab=na}
C {lab_pin.sym} 540 370 0 1 {name=l9S sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 540 400 0 1 {name=l9B sig_type=std_logic lab=dvdd}
T {long, limits crowbar current on the slow na edge} 580 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 400 0 0 {name=MO1N nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l10D sig_type=std_logic lab=o1}
C {lab_pin.sym} 1020 400 0 0 {name=l10G sig_type=std_logic lab=na}
C {lab_pin.sym} 1060 430 0 1 {name=l10S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 400 0 1 {name=l10B sig_type=std_logic lab=vss}
T {long, limits crowbar current} 1100 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 400 0 0 {name=MO2P nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 430 0 1 {name=l11D sig_type=std_logic lab=o2}
C {lab_pin.sym} 1540 400 0 0 {name=l11G sig_type=std_logic lab=o1}
C {lab_pin.sym} 1580 370 0 1 {name=l11S sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 1580 400 0 1 {name=l11B sig_type=std_logic lab=dvdd}
T {sharpens the edge} 1620 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MO2N nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.5 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l12D sig_type=std_logic lab=o2}
C {lab_pin.sym} -20 600 0 0 {name=l12G sig_type=std_logic lab=o1}
C {lab_pin.sym} 20 630 0 1 {name=l12S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l12B sig_type=std_logic lab=vss}
T {off while idle, long against leakage} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=MO3P nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=2 L=0.5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l13D sig_type=std_logic lab=out}
C {lab_pin.sym} 500 600 0 0 {name=l13G sig_type=std_logic lab=o2}
C {lab_pin.sym} 540 570 0 1 {name=l13S sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 540 600 0 1 {name=l13B sig_type=std_logic lab=dvdd}
T {drives osc_out and the reset switch, not shorter: at L=0.15 it leaks 50 nA at ff, 70 C} 580 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 600 0 0 {name=MO3N nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.5 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l14D sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 600 0 0 {name=l14G sig_type=std_logic lab=o2}
C {lab_pin.sym} 1060 630 0 1 {name=l14S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 600 0 1 {name=l14B sig_type=std_logic lab=vss}
T {holds osc_out low while idle} 1100 640 0 0 0.2 0.2 {}
C {capa.sym} 1560 600 0 0 {name=C2 m=1 value=2f}
C {lab_pin.sym} 1560 570 0 1 {name=l15p sig_type=std_logic lab=inb}
C {lab_pin.sym} 1560 630 0 0 {name=l15m sig_type=std_logic lab=vss}
C {capa.sym} 0 800 0 0 {name=C3 m=1 value=2f}
C {lab_pin.sym} 0 770 0 1 {name=l16p sig_type=std_logic lab=nb}
C {lab_pin.sym} 0 830 0 0 {name=l16m sig_type=std_logic lab=vss}
C {capa.sym} 520 800 0 0 {name=C4 m=1 value=2f}
C {lab_pin.sym} 520 770 0 1 {name=l17p sig_type=std_logic lab=o1}
C {lab_pin.sym} 520 830 0 0 {name=l17m sig_type=std_logic lab=vss}
C {capa.sym} 1040 800 0 0 {name=C5 m=1 value=2f}
C {lab_pin.sym} 1040 770 0 1 {name=l18p sig_type=std_logic lab=o2}
C {lab_pin.sym} 1040 830 0 0 {name=l18m sig_type=std_logic lab=vss}
C {capa.sym} 1560 800 0 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} 1560 770 0 1 {name=l19p sig_type=std_logic lab=out}
C {lab_pin.sym} 1560 830 0 0 {name=l19m sig_type=std_logic lab=vss}
T {route to the reset switch in ligaf_osc} 1620 840 0 0 0.2 0.2 {}
