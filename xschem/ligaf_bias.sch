v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/mksch.py from ligaf_bias.cell; edit that file, not this one.} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=avdd}
C {iopin.sym} -200 40 0 0 {name=p1 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p2 lab=dvdd}
C {ipin.sym} -200 120 0 0 {name=p3 lab=iref}
C {ipin.sym} -200 160 0 0 {name=p4 lab=osc_en}
C {opin.sym} -200 200 0 0 {name=p5 lab=vcm}
C {opin.sym} -200 240 0 0 {name=p6 lab=ibdac}
C {opin.sym} -200 280 0 0 {name=p7 lab=ibcomp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0D sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l0G sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l0S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l0B sig_type=std_logic lab=vss}
T {0.25 nA unit, four units take iref} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=MN2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l1D sig_type=std_logic lab=iref}
C {lab_pin.sym} 500 0 0 0 {name=l1G sig_type=std_logic lab=iref}
C {lab_pin.sym} 540 30 0 1 {name=l1S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l1B sig_type=std_logic lab=vss}
T {unit} 580 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=MN3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l2D sig_type=std_logic lab=iref}
C {lab_pin.sym} 1020 0 0 0 {name=l2G sig_type=std_logic lab=iref}
C {lab_pin.sym} 1060 30 0 1 {name=l2S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l2B sig_type=std_logic lab=vss}
T {unit} 1100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 0 0 0 {name=MN4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l3D sig_type=std_logic lab=iref}
C {lab_pin.sym} 1540 0 0 0 {name=l3G sig_type=std_logic lab=iref}
C {lab_pin.sym} 1580 30 0 1 {name=l3S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l3B sig_type=std_logic lab=vss}
T {unit} 1620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MN5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l4D sig_type=std_logic lab=ibdac}
C {lab_pin.sym} -20 200 0 0 {name=l4G sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 230 0 1 {name=l4S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4B sig_type=std_logic lab=vss}
T {two units, 0.5 nA} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 200 0 0 {name=MN6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l5D sig_type=std_logic lab=ibdac}
C {lab_pin.sym} 500 200 0 0 {name=l5G sig_type=std_logic lab=iref}
C {lab_pin.sym} 540 230 0 1 {name=l5S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l5B sig_type=std_logic lab=vss}
T {unit} 580 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 200 0 0 {name=MN7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l6D sig_type=std_logic lab=compsink}
C {lab_pin.sym} 1020 200 0 0 {name=l6G sig_type=std_logic lab=iref}
C {lab_pin.sym} 1060 230 0 1 {name=l6S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 200 0 1 {name=l6B sig_type=std_logic lab=vss}
T {eight units, 2 nA} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 200 0 0 {name=MN8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l7D sig_type=std_logic lab=compsink}
C {lab_pin.sym} 1540 200 0 0 {name=l7G sig_type=std_logic lab=iref}
C {lab_pin.sym} 1580 230 0 1 {name=l7S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 200 0 1 {name=l7B sig_type=std_logic lab=vss}
T {unit} 1620 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MN9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l8D sig_type=std_logic lab=compsink}
C {lab_pin.sym} -20 400 0 0 {name=l8G sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 430 0 1 {name=l8S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l8B sig_type=std_logic lab=vss}
T {unit} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 400 0 0 {name=MN10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l9D sig_type=std_logic lab=compsink}
C {lab_pin.sym} 500 400 0 0 {name=l9G sig_type=std_logic lab=iref}
C {lab_pin.sym} 540 430 0 1 {name=l9S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 400 0 1 {name=l9B sig_type=std_logic lab=vss}
T {unit} 580 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 400 0 0 {name=MN11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l10D sig_type=std_logic lab=compsink}
C {lab_pin.sym} 1020 400 0 0 {name=l10G sig_type=std_logic lab=iref}
C {lab_pin.sym} 1060 430 0 1 {name=l10S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 400 0 1 {name=l10B sig_type=std_logic lab=vss}
T {unit} 1100 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 400 0 0 {name=MN12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l11D sig_type=std_logic lab=compsink}
C {lab_pin.sym} 1540 400 0 0 {name=l11G sig_type=std_logic lab=iref}
C {lab_pin.sym} 1580 430 0 1 {name=l11S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 400 0 1 {name=l11B sig_type=std_logic lab=vss}
T {unit} 1620 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MN13 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l12D sig_type=std_logic lab=compsink}
C {lab_pin.sym} -20 600 0 0 {name=l12G sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 630 0 1 {name=l12S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l12B sig_type=std_logic lab=vss}
T {unit} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 600 0 0 {name=MN14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l13D sig_type=std_logic lab=compsink}
C {lab_pin.sym} 500 600 0 0 {name=l13G sig_type=std_logic lab=iref}
C {lab_pin.sym} 540 630 0 1 {name=l13S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 600 0 1 {name=l13B sig_type=std_logic lab=vss}
T {unit} 580 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 600 0 0 {name=MN15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l14D sig_type=std_logic lab=compmid}
C {lab_pin.sym} 1020 600 0 0 {name=l14G sig_type=std_logic lab=osc_en}
C {lab_pin.sym} 1060 630 0 1 {name=l14S sig_type=std_logic lab=compsink}
C {lab_pin.sym} 1060 600 0 1 {name=l14B sig_type=std_logic lab=vss}
T {off: Vgs near 0, long for leakage} 1100 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 600 0 0 {name=MN16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l15D sig_type=std_logic lab=ibcomp}
C {lab_pin.sym} 1540 600 0 0 {name=l15G sig_type=std_logic lab=osc_en}
C {lab_pin.sym} 1580 630 0 1 {name=l15S sig_type=std_logic lab=compmid}
C {lab_pin.sym} 1580 600 0 1 {name=l15B sig_type=std_logic lab=vss}
T {stacked so the upper switch sees negative Vgs when off} 1620 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MN17 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l16D sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 800 0 0 {name=l16G sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 830 0 1 {name=l16S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l16B sig_type=std_logic lab=vss}
T {one unit, 0.25 nA} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=MP1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 830 0 1 {name=l17D sig_type=std_logic lab=pgate}
C {lab_pin.sym} 500 800 0 0 {name=l17G sig_type=std_logic lab=pgate}
C {lab_pin.sym} 540 770 0 1 {name=l17S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 800 0 1 {name=l17B sig_type=std_logic lab=avdd}
T {0.125 nA unit, two units form the diode} 580 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 800 0 0 {name=MP2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 830 0 1 {name=l18D sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1020 800 0 0 {name=l18G sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1060 770 0 1 {name=l18S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1060 800 0 1 {name=l18B sig_type=std_logic lab=avdd}
T {unit} 1100 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 800 0 0 {name=MP7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 830 0 1 {name=l19D sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1540 800 0 0 {name=l19G sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1580 770 0 1 {name=l19S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1580 800 0 1 {name=l19B sig_type=std_logic lab=avdd}
T {two units, 0.25 nA} 1620 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MP8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l20D sig_type=std_logic lab=vcm}
C {lab_pin.sym} -20 1000 0 0 {name=l20G sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 970 0 1 {name=l20S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 1000 0 1 {name=l20B sig_type=std_logic lab=avdd}
T {unit} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1000 0 0 {name=MN18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l21D sig_type=std_logic lab=vcm}
C {lab_pin.sym} 500 1000 0 0 {name=l21G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 540 1030 0 1 {name=l21S sig_type=std_logic lab=vcm1}
C {lab_pin.sym} 540 1000 0 1 {name=l21B sig_type=std_logic lab=vss}
T {high density keeps the drift small} 580 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1000 0 0 {name=MN19 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l22D sig_type=std_logic lab=vcm1}
C {lab_pin.sym} 1020 1000 0 0 {name=l22G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1060 1030 0 1 {name=l22S sig_type=std_logic lab=vcm2}
C {lab_pin.sym} 1060 1000 0 1 {name=l22B sig_type=std_logic lab=vss}
T {stack} 1100 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1000 0 0 {name=MN20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 970 0 1 {name=l23D sig_type=std_logic lab=vcm2}
C {lab_pin.sym} 1540 1000 0 0 {name=l23G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1580 1030 0 1 {name=l23S sig_type=std_logic lab=vcm3}
C {lab_pin.sym} 1580 1000 0 1 {name=l23B sig_type=std_logic lab=vss}
T {stack} 1620 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MN21 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l24D sig_type=std_logic lab=vcm3}
C {lab_pin.sym} -20 1200 0 0 {name=l24G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 1230 0 1 {name=l24S sig_type=std_logic lab=vcm4}
C {lab_pin.sym} 20 1200 0 1 {name=l24B sig_type=std_logic lab=vss}
T {stack} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1200 0 0 {name=MN22 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l25D sig_type=std_logic lab=vcm4}
C {lab_pin.sym} 500 1200 0 0 {name=l25G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 540 1230 0 1 {name=l25S sig_type=std_logic lab=vcm5}
C {lab_pin.sym} 540 1200 0 1 {name=l25B sig_type=std_logic lab=vss}
T {stack} 580 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1200 0 0 {name=MN23 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l26D sig_type=std_logic lab=vcm5}
C {lab_pin.sym} 1020 1200 0 0 {name=l26G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1060 1230 0 1 {name=l26S sig_type=std_logic lab=vcm6}
C {lab_pin.sym} 1060 1200 0 1 {name=l26B sig_type=std_logic lab=vss}
T {stack} 1100 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1200 0 0 {name=MN24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l27D sig_type=std_logic lab=vcm6}
C {lab_pin.sym} 1540 1200 0 0 {name=l27G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1580 1230 0 1 {name=l27S sig_type=std_logic lab=vcm7}
C {lab_pin.sym} 1580 1200 0 1 {name=l27B sig_type=std_logic lab=vss}
T {stack} 1620 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=MN25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l28D sig_type=std_logic lab=vcm7}
C {lab_pin.sym} -20 1400 0 0 {name=l28G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 1430 0 1 {name=l28S sig_type=std_logic lab=vcm8}
C {lab_pin.sym} 20 1400 0 1 {name=l28B sig_type=std_logic lab=vss}
T {stack} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1400 0 0 {name=MN26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l29D sig_type=std_logic lab=vcm8}
C {lab_pin.sym} 500 1400 0 0 {name=l29G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 540 1430 0 1 {name=l29S sig_type=std_logic lab=vcm9}
C {lab_pin.sym} 540 1400 0 1 {name=l29B sig_type=std_logic lab=vss}
T {stack} 580 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1400 0 0 {name=MN27 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l30D sig_type=std_logic lab=vcm9}
C {lab_pin.sym} 1020 1400 0 0 {name=l30G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1060 1430 0 1 {name=l30S sig_type=std_logic lab=vcm10}
C {lab_pin.sym} 1060 1400 0 1 {name=l30B sig_type=std_logic lab=vss}
T {stack} 1100 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1400 0 0 {name=MN28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 1 {name=l31D sig_type=std_logic lab=vcm10}
C {lab_pin.sym} 1540 1400 0 0 {name=l31G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1580 1430 0 1 {name=l31S sig_type=std_logic lab=vcm11}
C {lab_pin.sym} 1580 1400 0 1 {name=l31B sig_type=std_logic lab=vss}
T {stack} 1620 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=MN29 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l32D sig_type=std_logic lab=vcm11}
C {lab_pin.sym} -20 1600 0 0 {name=l32G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 1630 0 1 {name=l32S sig_type=std_logic lab=vcm12}
C {lab_pin.sym} 20 1600 0 1 {name=l32B sig_type=std_logic lab=vss}
T {stack} 60 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1600 0 0 {name=MN30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l33D sig_type=std_logic lab=vcm12}
C {lab_pin.sym} 500 1600 0 0 {name=l33G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 540 1630 0 1 {name=l33S sig_type=std_logic lab=vcm13}
C {lab_pin.sym} 540 1600 0 1 {name=l33B sig_type=std_logic lab=vss}
T {stack} 580 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1600 0 0 {name=MN31 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l34D sig_type=std_logic lab=vcm13}
C {lab_pin.sym} 1020 1600 0 0 {name=l34G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1060 1630 0 1 {name=l34S sig_type=std_logic lab=vcm14}
C {lab_pin.sym} 1060 1600 0 1 {name=l34B sig_type=std_logic lab=vss}
T {stack} 1100 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1600 0 0 {name=MN32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1570 0 1 {name=l35D sig_type=std_logic lab=vcm14}
C {lab_pin.sym} 1540 1600 0 0 {name=l35G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1580 1630 0 1 {name=l35S sig_type=std_logic lab=vcm15}
C {lab_pin.sym} 1580 1600 0 1 {name=l35B sig_type=std_logic lab=vss}
T {stack} 1620 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=MN33 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l36D sig_type=std_logic lab=vcm15}
C {lab_pin.sym} -20 1800 0 0 {name=l36G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 1830 0 1 {name=l36S sig_type=std_logic lab=vcm16}
C {lab_pin.sym} 20 1800 0 1 {name=l36B sig_type=std_logic lab=vss}
T {stack} 60 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1800 0 0 {name=MN34 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1770 0 1 {name=l37D sig_type=std_logic lab=vcm16}
C {lab_pin.sym} 500 1800 0 0 {name=l37G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 540 1830 0 1 {name=l37S sig_type=std_logic lab=vcm17}
C {lab_pin.sym} 540 1800 0 1 {name=l37B sig_type=std_logic lab=vss}
T {stack} 580 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1800 0 0 {name=MN35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 1 {name=l38D sig_type=std_logic lab=vcm17}
C {lab_pin.sym} 1020 1800 0 0 {name=l38G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1060 1830 0 1 {name=l38S sig_type=std_logic lab=vcm18}
C {lab_pin.sym} 1060 1800 0 1 {name=l38B sig_type=std_logic lab=vss}
T {stack} 1100 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1800 0 0 {name=MN36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 1 {name=l39D sig_type=std_logic lab=vcm18}
C {lab_pin.sym} 1540 1800 0 0 {name=l39G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1580 1830 0 1 {name=l39S sig_type=std_logic lab=vcm19}
C {lab_pin.sym} 1580 1800 0 1 {name=l39B sig_type=std_logic lab=vss}
T {stack} 1620 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2000 0 0 {name=MN37 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l40D sig_type=std_logic lab=vcm19}
C {lab_pin.sym} -20 2000 0 0 {name=l40G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 2030 0 1 {name=l40S sig_type=std_logic lab=vcm20}
C {lab_pin.sym} 20 2000 0 1 {name=l40B sig_type=std_logic lab=vss}
T {stack} 60 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2000 0 0 {name=MN38 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1970 0 1 {name=l41D sig_type=std_logic lab=vcm20}
C {lab_pin.sym} 500 2000 0 0 {name=l41G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 540 2030 0 1 {name=l41S sig_type=std_logic lab=vcm21}
C {lab_pin.sym} 540 2000 0 1 {name=l41B sig_type=std_logic lab=vss}
T {stack} 580 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 2000 0 0 {name=MN39 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 1 {name=l42D sig_type=std_logic lab=vcm21}
C {lab_pin.sym} 1020 2000 0 0 {name=l42G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1060 2030 0 1 {name=l42S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2000 0 1 {name=l42B sig_type=std_logic lab=vss}
T {stack} 1100 2040 0 0 0.2 0.2 {}
C {capa.sym} 1560 2000 0 0 {name=C1 m=1 value=10f}
C {lab_pin.sym} 1560 1970 0 1 {name=l43p sig_type=std_logic lab=iref}
C {lab_pin.sym} 1560 2030 0 0 {name=l43m sig_type=std_logic lab=vss}
T {gate line to 17 devices} 1620 2040 0 0 0.2 0.2 {}
C {capa.sym} 0 2200 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 0 2170 0 1 {name=l44p sig_type=std_logic lab=pgate}
C {lab_pin.sym} 0 2230 0 0 {name=l44m sig_type=std_logic lab=vss}
T {pfet gate line} 60 2240 0 0 0.2 0.2 {}
C {capa.sym} 520 2200 0 0 {name=C3 m=1 value=2f}
C {lab_pin.sym} 520 2170 0 1 {name=l45p sig_type=std_logic lab=compsink}
C {lab_pin.sym} 520 2230 0 0 {name=l45m sig_type=std_logic lab=vss}
T {switch node} 580 2240 0 0 0.2 0.2 {}
C {capa.sym} 1040 2200 0 0 {name=C4 m=1 value=1f}
C {lab_pin.sym} 1040 2170 0 1 {name=l46p sig_type=std_logic lab=compmid}
C {lab_pin.sym} 1040 2230 0 0 {name=l46m sig_type=std_logic lab=vss}
T {switch node} 1100 2240 0 0 0.2 0.2 {}
C {capa.sym} 1560 2200 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 1560 2170 0 1 {name=l47p sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1560 2230 0 0 {name=l47m sig_type=std_logic lab=vss}
T {route to four CMFB gates} 1620 2240 0 0 0.2 0.2 {}
