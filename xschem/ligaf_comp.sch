v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/mksch.py from ligaf_comp.cell; edit that file, not this one.} 0 -160 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p1 lab=inn}
C {ipin.sym} -200 80 0 0 {name=p2 lab=ib}
C {ipin.sym} -200 120 0 0 {name=p3 lab=en}
C {opin.sym} -200 160 0 0 {name=p4 lab=out}
C {iopin.sym} -200 200 0 0 {name=p5 lab=avdd}
C {iopin.sym} -200 240 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l0D sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l0G sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -30 0 1 {name=l0S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 0 0 1 {name=l0B sig_type=std_logic lab=avdd}
T {2 nA diode, W/L of 20 leaves the bias block's sink 0.15 V at 0.9 V} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MB2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l1D sig_type=std_logic lab=ib}
C {lab_pin.sym} 500 0 0 0 {name=l1G sig_type=std_logic lab=en}
C {lab_pin.sym} 540 -30 0 1 {name=l1S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 0 0 1 {name=l1B sig_type=std_logic lab=avdd}
T {parks ib at avdd while disabled} 580 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MB3 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l2D sig_type=std_logic lab=nb}
C {lab_pin.sym} 1020 0 0 0 {name=l2G sig_type=std_logic lab=ib}
C {lab_pin.sym} 1060 -30 0 1 {name=l2S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1060 0 0 1 {name=l2B sig_type=std_logic lab=avdd}
T {10 nA, same density as MB1} 1100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 0 0 0 {name=MB4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l3D sig_type=std_logic lab=nb}
C {lab_pin.sym} 1540 0 0 0 {name=l3G sig_type=std_logic lab=nb}
C {lab_pin.sym} 1580 30 0 1 {name=l3S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l3B sig_type=std_logic lab=vss}
T {tail mirror diode} 1620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MBS1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l4D sig_type=std_logic lab=pf}
C {lab_pin.sym} -20 200 0 0 {name=l4G sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 230 0 1 {name=l4S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4B sig_type=std_logic lab=vss}
T {10 nA sink unit for the fold diode} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 200 0 0 {name=MBS2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l5D sig_type=std_logic lab=pf}
C {lab_pin.sym} 500 200 0 0 {name=l5G sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 230 0 1 {name=l5S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l5B sig_type=std_logic lab=vss}
T {sink unit} 580 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MBF1 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l6D sig_type=std_logic lab=pf}
C {lab_pin.sym} 1020 200 0 0 {name=l6G sig_type=std_logic lab=pf}
C {lab_pin.sym} 1060 170 0 1 {name=l6S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1060 200 0 1 {name=l6B sig_type=std_logic lab=avdd}
T {fold diode unit, same density as MB1} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=MBF2 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 230 0 1 {name=l7D sig_type=std_logic lab=pf}
C {lab_pin.sym} 1540 200 0 0 {name=l7G sig_type=std_logic lab=pf}
C {lab_pin.sym} 1580 170 0 1 {name=l7S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1580 200 0 1 {name=l7B sig_type=std_logic lab=avdd}
T {fold diode unit} 1620 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MBP nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l8D sig_type=std_logic lab=pf}
C {lab_pin.sym} -20 400 0 0 {name=l8G sig_type=std_logic lab=en}
C {lab_pin.sym} 20 370 0 1 {name=l8S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 400 0 1 {name=l8B sig_type=std_logic lab=avdd}
T {parks pf at avdd while disabled} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 400 0 0 {name=MT1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l9D sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 400 0 0 {name=l9G sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 430 0 1 {name=l9S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 400 0 1 {name=l9B sig_type=std_logic lab=vss}
T {tail unit, twelve give 120 nA} 580 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 400 0 0 {name=MT2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l10D sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 400 0 0 {name=l10G sig_type=std_logic lab=nb}
C {lab_pin.sym} 1060 430 0 1 {name=l10S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 400 0 1 {name=l10B sig_type=std_logic lab=vss}
T {tail unit} 1100 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 400 0 0 {name=MT3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l11D sig_type=std_logic lab=tail}
C {lab_pin.sym} 1540 400 0 0 {name=l11G sig_type=std_logic lab=nb}
C {lab_pin.sym} 1580 430 0 1 {name=l11S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 400 0 1 {name=l11B sig_type=std_logic lab=vss}
T {tail unit} 1620 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MT4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l12D sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 600 0 0 {name=l12G sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 630 0 1 {name=l12S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l12B sig_type=std_logic lab=vss}
T {tail unit} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 600 0 0 {name=MT5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l13D sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 600 0 0 {name=l13G sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 630 0 1 {name=l13S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 600 0 1 {name=l13B sig_type=std_logic lab=vss}
T {tail unit} 580 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 600 0 0 {name=MT6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l14D sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 600 0 0 {name=l14G sig_type=std_logic lab=nb}
C {lab_pin.sym} 1060 630 0 1 {name=l14S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 600 0 1 {name=l14B sig_type=std_logic lab=vss}
T {tail unit} 1100 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 600 0 0 {name=MT7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l15D sig_type=std_logic lab=tail}
C {lab_pin.sym} 1540 600 0 0 {name=l15G sig_type=std_logic lab=nb}
C {lab_pin.sym} 1580 630 0 1 {name=l15S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 600 0 1 {name=l15B sig_type=std_logic lab=vss}
T {tail unit} 1620 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MT8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l16D sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 800 0 0 {name=l16G sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 830 0 1 {name=l16S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l16B sig_type=std_logic lab=vss}
T {tail unit} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 800 0 0 {name=MT9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l17D sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 800 0 0 {name=l17G sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 830 0 1 {name=l17S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 800 0 1 {name=l17B sig_type=std_logic lab=vss}
T {tail unit} 580 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 800 0 0 {name=MT10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l18D sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 800 0 0 {name=l18G sig_type=std_logic lab=nb}
C {lab_pin.sym} 1060 830 0 1 {name=l18S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 800 0 1 {name=l18B sig_type=std_logic lab=vss}
T {tail unit} 1100 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 800 0 0 {name=MT11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l19D sig_type=std_logic lab=tail}
C {lab_pin.sym} 1540 800 0 0 {name=l19G sig_type=std_logic lab=nb}
C {lab_pin.sym} 1580 830 0 1 {name=l19S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 800 0 1 {name=l19B sig_type=std_logic lab=vss}
T {tail unit} 1620 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MT12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l20D sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 1000 0 0 {name=l20G sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 1030 0 1 {name=l20S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l20B sig_type=std_logic lab=vss}
T {tail unit} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1000 0 0 {name=M1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=10 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l21D sig_type=std_logic lab=fa}
C {lab_pin.sym} 500 1000 0 0 {name=l21G sig_type=std_logic lab=inp}
C {lab_pin.sym} 540 1030 0 1 {name=l21S sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 1000 0 1 {name=l21B sig_type=std_logic lab=vss}
T {200 um2 against offset, under 1 pF on the ramp in weak inversion} 580 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1000 0 0 {name=M2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=10 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l22D sig_type=std_logic lab=fb}
C {lab_pin.sym} 1020 1000 0 0 {name=l22G sig_type=std_logic lab=inn}
C {lab_pin.sym} 1060 1030 0 1 {name=l22S sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 1000 0 1 {name=l22B sig_type=std_logic lab=vss}
T {200 um2} 1100 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1000 0 0 {name=MFA1 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1030 0 1 {name=l23D sig_type=std_logic lab=fa}
C {lab_pin.sym} 1540 1000 0 0 {name=l23G sig_type=std_logic lab=pf}
C {lab_pin.sym} 1580 970 0 1 {name=l23S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1580 1000 0 1 {name=l23B sig_type=std_logic lab=avdd}
T {fold source unit, fifteen give 150 nA a side on 1500 um2, same density as MBF1} 1620 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MFA2 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l24D sig_type=std_logic lab=fa}
C {lab_pin.sym} -20 1200 0 0 {name=l24G sig_type=std_logic lab=pf}
C {lab_pin.sym} 20 1170 0 1 {name=l24S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 1200 0 1 {name=l24B sig_type=std_logic lab=avdd}
T {fold source unit} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=MFA3 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1230 0 1 {name=l25D sig_type=std_logic lab=fa}
C {lab_pin.sym} 500 1200 0 0 {name=l25G sig_type=std_logic lab=pf}
C {lab_pin.sym} 540 1170 0 1 {name=l25S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 1200 0 1 {name=l25B sig_type=std_logic lab=avdd}
T {fold source unit} 580 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1200 0 0 {name=MFA4 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1230 0 1 {name=l26D sig_type=std_logic lab=fa}
C {lab_pin.sym} 1020 1200 0 0 {name=l26G sig_type=std_logic lab=pf}
C {lab_pin.sym} 1060 1170 0 1 {name=l26S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1060 1200 0 1 {name=l26B sig_type=std_logic lab=avdd}
T {fold source unit} 1100 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1200 0 0 {name=MFA5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1230 0 1 {name=l27D sig_type=std_logic lab=fa}
C {lab_pin.sym} 1540 1200 0 0 {name=l27G sig_type=std_logic lab=pf}
C {lab_pin.sym} 1580 1170 0 1 {name=l27S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1580 1200 0 1 {name=l27B sig_type=std_logic lab=avdd}
T {fold source unit} 1620 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MFA6 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l28D sig_type=std_logic lab=fa}
C {lab_pin.sym} -20 1400 0 0 {name=l28G sig_type=std_logic lab=pf}
C {lab_pin.sym} 20 1370 0 1 {name=l28S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 1400 0 1 {name=l28B sig_type=std_logic lab=avdd}
T {fold source unit} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1400 0 0 {name=MFA7 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1430 0 1 {name=l29D sig_type=std_logic lab=fa}
C {lab_pin.sym} 500 1400 0 0 {name=l29G sig_type=std_logic lab=pf}
C {lab_pin.sym} 540 1370 0 1 {name=l29S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 1400 0 1 {name=l29B sig_type=std_logic lab=avdd}
T {fold source unit} 580 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1400 0 0 {name=MFA8 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1430 0 1 {name=l30D sig_type=std_logic lab=fa}
C {lab_pin.sym} 1020 1400 0 0 {name=l30G sig_type=std_logic lab=pf}
C {lab_pin.sym} 1060 1370 0 1 {name=l30S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1060 1400 0 1 {name=l30B sig_type=std_logic lab=avdd}
T {fold source unit} 1100 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1400 0 0 {name=MFA9 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1430 0 1 {name=l31D sig_type=std_logic lab=fa}
C {lab_pin.sym} 1540 1400 0 0 {name=l31G sig_type=std_logic lab=pf}
C {lab_pin.sym} 1580 1370 0 1 {name=l31S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1580 1400 0 1 {name=l31B sig_type=std_logic lab=avdd}
T {fold source unit} 1620 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MFA10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l32D sig_type=std_logic lab=fa}
C {lab_pin.sym} -20 1600 0 0 {name=l32G sig_type=std_logic lab=pf}
C {lab_pin.sym} 20 1570 0 1 {name=l32S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 1600 0 1 {name=l32B sig_type=std_logic lab=avdd}
T {fold source unit} 60 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1600 0 0 {name=MFA11 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1630 0 1 {name=l33D sig_type=std_logic lab=fa}
C {lab_pin.sym} 500 1600 0 0 {name=l33G sig_type=std_logic lab=pf}
C {lab_pin.sym} 540 1570 0 1 {name=l33S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 1600 0 1 {name=l33B sig_type=std_logic lab=avdd}
T {fold source unit} 580 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1600 0 0 {name=MFA12 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1630 0 1 {name=l34D sig_type=std_logic lab=fa}
C {lab_pin.sym} 1020 1600 0 0 {name=l34G sig_type=std_logic lab=pf}
C {lab_pin.sym} 1060 1570 0 1 {name=l34S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1060 1600 0 1 {name=l34B sig_type=std_logic lab=avdd}
T {fold source unit} 1100 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1600 0 0 {name=MFA13 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1630 0 1 {name=l35D sig_type=std_logic lab=fa}
C {lab_pin.sym} 1540 1600 0 0 {name=l35G sig_type=std_logic lab=pf}
C {lab_pin.sym} 1580 1570 0 1 {name=l35S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1580 1600 0 1 {name=l35B sig_type=std_logic lab=avdd}
T {fold source unit} 1620 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MFA14 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l36D sig_type=std_logic lab=fa}
C {lab_pin.sym} -20 1800 0 0 {name=l36G sig_type=std_logic lab=pf}
C {lab_pin.sym} 20 1770 0 1 {name=l36S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 1800 0 1 {name=l36B sig_type=std_logic lab=avdd}
T {fold source unit} 60 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1800 0 0 {name=MFA15 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1830 0 1 {name=l37D sig_type=std_logic lab=fa}
C {lab_pin.sym} 500 1800 0 0 {name=l37G sig_type=std_logic lab=pf}
C {lab_pin.sym} 540 1770 0 1 {name=l37S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 1800 0 1 {name=l37B sig_type=std_logic lab=avdd}
T {fold source unit} 580 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1800 0 0 {name=MFB1 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1830 0 1 {name=l38D sig_type=std_logic lab=fb}
C {lab_pin.sym} 1020 1800 0 0 {name=l38G sig_type=std_logic lab=pf}
C {lab_pin.sym} 1060 1770 0 1 {name=l38S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1060 1800 0 1 {name=l38B sig_type=std_logic lab=avdd}
T {fold source unit} 1100 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1800 0 0 {name=MFB2 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1830 0 1 {name=l39D sig_type=std_logic lab=fb}
C {lab_pin.sym} 1540 1800 0 0 {name=l39G sig_type=std_logic lab=pf}
C {lab_pin.sym} 1580 1770 0 1 {name=l39S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1580 1800 0 1 {name=l39B sig_type=std_logic lab=avdd}
T {fold source unit} 1620 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MFB3 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l40D sig_type=std_logic lab=fb}
C {lab_pin.sym} -20 2000 0 0 {name=l40G sig_type=std_logic lab=pf}
C {lab_pin.sym} 20 1970 0 1 {name=l40S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 2000 0 1 {name=l40B sig_type=std_logic lab=avdd}
T {fold source unit} 60 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2000 0 0 {name=MFB4 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2030 0 1 {name=l41D sig_type=std_logic lab=fb}
C {lab_pin.sym} 500 2000 0 0 {name=l41G sig_type=std_logic lab=pf}
C {lab_pin.sym} 540 1970 0 1 {name=l41S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 2000 0 1 {name=l41B sig_type=std_logic lab=avdd}
T {fold source unit} 580 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2000 0 0 {name=MFB5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2030 0 1 {name=l42D sig_type=std_logic lab=fb}
C {lab_pin.sym} 1020 2000 0 0 {name=l42G sig_type=std_logic lab=pf}
C {lab_pin.sym} 1060 1970 0 1 {name=l42S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1060 2000 0 1 {name=l42B sig_type=std_logic lab=avdd}
T {fold source unit} 1100 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2000 0 0 {name=MFB6 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2030 0 1 {name=l43D sig_type=std_logic lab=fb}
C {lab_pin.sym} 1540 2000 0 0 {name=l43G sig_type=std_logic lab=pf}
C {lab_pin.sym} 1580 1970 0 1 {name=l43S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1580 2000 0 1 {name=l43B sig_type=std_logic lab=avdd}
T {fold source unit} 1620 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MFB7 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l44D sig_type=std_logic lab=fb}
C {lab_pin.sym} -20 2200 0 0 {name=l44G sig_type=std_logic lab=pf}
C {lab_pin.sym} 20 2170 0 1 {name=l44S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 2200 0 1 {name=l44B sig_type=std_logic lab=avdd}
T {fold source unit} 60 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2200 0 0 {name=MFB8 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2230 0 1 {name=l45D sig_type=std_logic lab=fb}
C {lab_pin.sym} 500 2200 0 0 {name=l45G sig_type=std_logic lab=pf}
C {lab_pin.sym} 540 2170 0 1 {name=l45S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 2200 0 1 {name=l45B sig_type=std_logic lab=avdd}
T {fold source unit} 580 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2200 0 0 {name=MFB9 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2230 0 1 {name=l46D sig_type=std_logic lab=fb}
C {lab_pin.sym} 1020 2200 0 0 {name=l46G sig_type=std_logic lab=pf}
C {lab_pin.sym} 1060 2170 0 1 {name=l46S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1060 2200 0 1 {name=l46B sig_type=std_logic lab=avdd}
T {fold source unit} 1100 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2200 0 0 {name=MFB10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2230 0 1 {name=l47D sig_type=std_logic lab=fb}
C {lab_pin.sym} 1540 2200 0 0 {name=l47G sig_type=std_logic lab=pf}
C {lab_pin.sym} 1580 2170 0 1 {name=l47S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1580 2200 0 1 {name=l47B sig_type=std_logic lab=avdd}
T {fold source unit} 1620 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MFB11 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l48D sig_type=std_logic lab=fb}
C {lab_pin.sym} -20 2400 0 0 {name=l48G sig_type=std_logic lab=pf}
C {lab_pin.sym} 20 2370 0 1 {name=l48S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 2400 0 1 {name=l48B sig_type=std_logic lab=avdd}
T {fold source unit} 60 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2400 0 0 {name=MFB12 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2430 0 1 {name=l49D sig_type=std_logic lab=fb}
C {lab_pin.sym} 500 2400 0 0 {name=l49G sig_type=std_logic lab=pf}
C {lab_pin.sym} 540 2370 0 1 {name=l49S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 2400 0 1 {name=l49B sig_type=std_logic lab=avdd}
T {fold source unit} 580 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2400 0 0 {name=MFB13 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2430 0 1 {name=l50D sig_type=std_logic lab=fb}
C {lab_pin.sym} 1020 2400 0 0 {name=l50G sig_type=std_logic lab=pf}
C {lab_pin.sym} 1060 2370 0 1 {name=l50S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1060 2400 0 1 {name=l50B sig_type=std_logic lab=avdd}
T {fold source unit} 1100 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2400 0 0 {name=MFB14 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2430 0 1 {name=l51D sig_type=std_logic lab=fb}
C {lab_pin.sym} 1540 2400 0 0 {name=l51G sig_type=std_logic lab=pf}
C {lab_pin.sym} 1580 2370 0 1 {name=l51S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1580 2400 0 1 {name=l51B sig_type=std_logic lab=avdd}
T {fold source unit} 1620 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MFB15 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2630 0 1 {name=l52D sig_type=std_logic lab=fb}
C {lab_pin.sym} -20 2600 0 0 {name=l52G sig_type=std_logic lab=pf}
C {lab_pin.sym} 20 2570 0 1 {name=l52S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 2600 0 1 {name=l52B sig_type=std_logic lab=avdd}
T {fold source unit} 60 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2600 0 0 {name=MCA nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=0.25 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2630 0 1 {name=l53D sig_type=std_logic lab=ma}
C {lab_pin.sym} 500 2600 0 0 {name=l53G sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2570 0 1 {name=l53S sig_type=std_logic lab=fa}
C {lab_pin.sym} 540 2600 0 1 {name=l53B sig_type=std_logic lab=avdd}
T {cascode, gate on vss, short so fa stays 0.1 V under avdd at ss} 580 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2600 0 0 {name=MCB nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=0.25 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2630 0 1 {name=l54D sig_type=std_logic lab=z}
C {lab_pin.sym} 1020 2600 0 0 {name=l54G sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2570 0 1 {name=l54S sig_type=std_logic lab=fb}
C {lab_pin.sym} 1060 2600 0 1 {name=l54B sig_type=std_logic lab=avdd}
T {cascode} 1100 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 2600 0 0 {name=MMA1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=10 L=10 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 2570 0 1 {name=l55D sig_type=std_logic lab=ma}
C {lab_pin.sym} 1540 2600 0 0 {name=l55G sig_type=std_logic lab=ma}
C {lab_pin.sym} 1580 2630 0 1 {name=l55S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 2600 0 1 {name=l55B sig_type=std_logic lab=vss}
T {mirror diode unit, four give 400 um2 and put ma near r1} 1620 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2800 0 0 {name=MMA2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=10 L=10 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l56D sig_type=std_logic lab=ma}
C {lab_pin.sym} -20 2800 0 0 {name=l56G sig_type=std_logic lab=ma}
C {lab_pin.sym} 20 2830 0 1 {name=l56S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2800 0 1 {name=l56B sig_type=std_logic lab=vss}
T {mirror diode unit} 60 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2800 0 0 {name=MMA3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=10 L=10 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2770 0 1 {name=l57D sig_type=std_logic lab=ma}
C {lab_pin.sym} 500 2800 0 0 {name=l57G sig_type=std_logic lab=ma}
C {lab_pin.sym} 540 2830 0 1 {name=l57S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2800 0 1 {name=l57B sig_type=std_logic lab=vss}
T {mirror diode unit} 580 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 2800 0 0 {name=MMA4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=10 L=10 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2770 0 1 {name=l58D sig_type=std_logic lab=ma}
C {lab_pin.sym} 1020 2800 0 0 {name=l58G sig_type=std_logic lab=ma}
C {lab_pin.sym} 1060 2830 0 1 {name=l58S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2800 0 1 {name=l58B sig_type=std_logic lab=vss}
T {mirror diode unit} 1100 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 2800 0 0 {name=MMB1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=10 L=10 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 2770 0 1 {name=l59D sig_type=std_logic lab=z}
C {lab_pin.sym} 1540 2800 0 0 {name=l59G sig_type=std_logic lab=ma}
C {lab_pin.sym} 1580 2830 0 1 {name=l59S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 2800 0 1 {name=l59B sig_type=std_logic lab=vss}
T {mirror output unit, z rises when inp rises above inn} 1620 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3000 0 0 {name=MMB2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=10 L=10 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l60D sig_type=std_logic lab=z}
C {lab_pin.sym} -20 3000 0 0 {name=l60G sig_type=std_logic lab=ma}
C {lab_pin.sym} 20 3030 0 1 {name=l60S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3000 0 1 {name=l60B sig_type=std_logic lab=vss}
T {mirror output unit} 60 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 3000 0 0 {name=MMB3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=10 L=10 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2970 0 1 {name=l61D sig_type=std_logic lab=z}
C {lab_pin.sym} 500 3000 0 0 {name=l61G sig_type=std_logic lab=ma}
C {lab_pin.sym} 540 3030 0 1 {name=l61S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 3000 0 1 {name=l61B sig_type=std_logic lab=vss}
T {mirror output unit} 580 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 3000 0 0 {name=MMB4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=10 L=10 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2970 0 1 {name=l62D sig_type=std_logic lab=z}
C {lab_pin.sym} 1020 3000 0 0 {name=l62G sig_type=std_logic lab=ma}
C {lab_pin.sym} 1060 3030 0 1 {name=l62S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 3000 0 1 {name=l62B sig_type=std_logic lab=vss}
T {mirror output unit} 1100 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 3000 0 0 {name=MZS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=40 L=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3030 0 1 {name=l63D sig_type=std_logic lab=vg}
C {lab_pin.sym} 1540 3000 0 0 {name=l63G sig_type=std_logic lab=ib}
C {lab_pin.sym} 1580 2970 0 1 {name=l63S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1580 3000 0 1 {name=l63B sig_type=std_logic lab=avdd}
T {4 nA replica current} 1620 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3200 0 0 {name=MRU nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l64D sig_type=std_logic lab=vg}
C {lab_pin.sym} -20 3200 0 0 {name=l64G sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 3230 0 1 {name=l64S sig_type=std_logic lab=r1}
C {lab_pin.sym} 20 3200 0 1 {name=l64B sig_type=std_logic lab=vss}
T {replica of MZU and MWU} 60 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 3200 0 0 {name=MRD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 3170 0 1 {name=l65D sig_type=std_logic lab=r1}
C {lab_pin.sym} 500 3200 0 0 {name=l65G sig_type=std_logic lab=r1}
C {lab_pin.sym} 540 3230 0 1 {name=l65S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 3200 0 1 {name=l65B sig_type=std_logic lab=vss}
T {replica of MZD and MWD} 580 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 3200 0 0 {name=MZU nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 3170 0 1 {name=l66D sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1020 3200 0 0 {name=l66G sig_type=std_logic lab=vg}
C {lab_pin.sym} 1060 3230 0 1 {name=l66S sig_type=std_logic lab=z}
C {lab_pin.sym} 1060 3200 0 1 {name=l66B sig_type=std_logic lab=vss}
T {sources current into z below r1} 1100 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 3200 0 0 {name=MZD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 3170 0 1 {name=l67D sig_type=std_logic lab=z}
C {lab_pin.sym} 1540 3200 0 0 {name=l67G sig_type=std_logic lab=z}
C {lab_pin.sym} 1580 3230 0 1 {name=l67S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 3200 0 1 {name=l67B sig_type=std_logic lab=vss}
T {sinks current from z above r1} 1620 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3400 0 0 {name=MWU nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l68D sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 3400 0 0 {name=l68G sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 3430 0 1 {name=l68S sig_type=std_logic lab=w}
C {lab_pin.sym} 20 3400 0 1 {name=l68B sig_type=std_logic lab=vss}
T {sources current into w below r1} 60 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 3400 0 0 {name=MWD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 3370 0 1 {name=l69D sig_type=std_logic lab=w}
C {lab_pin.sym} 500 3400 0 0 {name=l69G sig_type=std_logic lab=w}
C {lab_pin.sym} 540 3430 0 1 {name=l69S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 3400 0 1 {name=l69B sig_type=std_logic lab=vss}
T {sinks current from w above r1} 580 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 3400 0 0 {name=MW nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=10 L=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 3370 0 1 {name=l70D sig_type=std_logic lab=w}
C {lab_pin.sym} 1020 3400 0 0 {name=l70G sig_type=std_logic lab=z}
C {lab_pin.sym} 1060 3430 0 1 {name=l70S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 3400 0 1 {name=l70B sig_type=std_logic lab=vss}
T {takes about 24 nA with z at r1, w falls as z rises} 1100 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 3400 0 0 {name=MWL nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=40 L=0.5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3430 0 1 {name=l71D sig_type=std_logic lab=w}
C {lab_pin.sym} 1540 3400 0 0 {name=l71G sig_type=std_logic lab=ib}
C {lab_pin.sym} 1580 3370 0 1 {name=l71S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1580 3400 0 1 {name=l71B sig_type=std_logic lab=avdd}
T {about 24 nA, balances MW at r1} 1620 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3600 0 0 {name=MO nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=10 L=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l72D sig_type=std_logic lab=out}
C {lab_pin.sym} -20 3600 0 0 {name=l72G sig_type=std_logic lab=w}
C {lab_pin.sym} 20 3630 0 1 {name=l72S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3600 0 1 {name=l72B sig_type=std_logic lab=vss}
T {takes about 24 nA with w at r1, lets go of out as w falls} 60 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 3600 0 0 {name=MOL nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=40 L=0.5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3630 0 1 {name=l73D sig_type=std_logic lab=out}
C {lab_pin.sym} 500 3600 0 0 {name=l73G sig_type=std_logic lab=ib}
C {lab_pin.sym} 540 3570 0 1 {name=l73S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 3600 0 1 {name=l73B sig_type=std_logic lab=avdd}
T {about 24 nA load, off while disabled, so out is left low} 580 3640 0 0 0.2 0.2 {}
C {capa.sym} 1040 3600 0 0 {name=C1 m=1 value=20f}
C {lab_pin.sym} 1040 3570 0 1 {name=l74p sig_type=std_logic lab=fa}
C {lab_pin.sym} 1040 3630 0 0 {name=l74m sig_type=std_logic lab=vss}
T {fold source array} 1100 3640 0 0 0.2 0.2 {}
C {capa.sym} 1560 3600 0 0 {name=C2 m=1 value=20f}
C {lab_pin.sym} 1560 3570 0 1 {name=l75p sig_type=std_logic lab=fb}
C {lab_pin.sym} 1560 3630 0 0 {name=l75m sig_type=std_logic lab=vss}
T {fold source array} 1620 3640 0 0 0.2 0.2 {}
C {capa.sym} 0 3800 0 0 {name=C3 m=1 value=3f}
C {lab_pin.sym} 0 3770 0 1 {name=l76p sig_type=std_logic lab=z}
C {lab_pin.sym} 0 3830 0 0 {name=l76m sig_type=std_logic lab=vss}
C {capa.sym} 520 3800 0 0 {name=C4 m=1 value=3f}
C {lab_pin.sym} 520 3770 0 1 {name=l77p sig_type=std_logic lab=w}
C {lab_pin.sym} 520 3830 0 0 {name=l77m sig_type=std_logic lab=vss}
C {capa.sym} 1040 3800 0 0 {name=C5 m=1 value=3f}
C {lab_pin.sym} 1040 3770 0 1 {name=l78p sig_type=std_logic lab=tail}
C {lab_pin.sym} 1040 3830 0 0 {name=l78m sig_type=std_logic lab=vss}
C {capa.sym} 1560 3800 0 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} 1560 3770 0 1 {name=l79p sig_type=std_logic lab=nb}
C {lab_pin.sym} 1560 3830 0 0 {name=l79m sig_type=std_logic lab=vss}
T {gate line to the tail and sink units} 1620 3840 0 0 0.2 0.2 {}
C {capa.sym} 0 4000 0 0 {name=C7 m=1 value=3f}
C {lab_pin.sym} 0 3970 0 1 {name=l80p sig_type=std_logic lab=ma}
C {lab_pin.sym} 0 4030 0 0 {name=l80m sig_type=std_logic lab=vss}
C {capa.sym} 520 4000 0 0 {name=C8 m=1 value=5f}
C {lab_pin.sym} 520 3970 0 1 {name=l81p sig_type=std_logic lab=ib}
C {lab_pin.sym} 520 4030 0 0 {name=l81m sig_type=std_logic lab=vss}
C {capa.sym} 1040 4000 0 0 {name=C9 m=1 value=20f}
C {lab_pin.sym} 1040 3970 0 1 {name=l82p sig_type=std_logic lab=pf}
C {lab_pin.sym} 1040 4030 0 0 {name=l82m sig_type=std_logic lab=vss}
T {gate line to the fold arrays} 1100 4040 0 0 0.2 0.2 {}
C {capa.sym} 1560 4000 0 0 {name=C10 m=1 value=3f}
C {lab_pin.sym} 1560 3970 0 1 {name=l83p sig_type=std_logic lab=out}
C {lab_pin.sym} 1560 4030 0 0 {name=l83m sig_type=std_logic lab=vss}
