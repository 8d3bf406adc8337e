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
T {2 nA diode, W/L of 20 leaves the bias block's sink 0.13 V at 0.9 V} 60 40 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MB5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l4D sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l4G sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 230 0 1 {name=l4S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4B sig_type=std_logic lab=vss}
T {tail unit, three units give 30 nA} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 200 0 0 {name=MB6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l5D sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 200 0 0 {name=l5G sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 230 0 1 {name=l5S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l5B sig_type=std_logic lab=vss}
T {tail unit} 580 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 200 0 0 {name=MB7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l6D sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 200 0 0 {name=l6G sig_type=std_logic lab=nb}
C {lab_pin.sym} 1060 230 0 1 {name=l6S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 200 0 1 {name=l6B sig_type=std_logic lab=vss}
T {tail unit} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 200 0 0 {name=M1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=5 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l7D sig_type=std_logic lab=fa}
C {lab_pin.sym} 1540 200 0 0 {name=l7G sig_type=std_logic lab=inp}
C {lab_pin.sym} 1580 230 0 1 {name=l7S sig_type=std_logic lab=tail}
C {lab_pin.sym} 1580 200 0 1 {name=l7B sig_type=std_logic lab=vss}
T {100 um2} 1620 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=5 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l8D sig_type=std_logic lab=fb}
C {lab_pin.sym} -20 400 0 0 {name=l8G sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 430 0 1 {name=l8S sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 400 0 1 {name=l8B sig_type=std_logic lab=vss}
T {100 um2} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=M3A nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l9D sig_type=std_logic lab=fa}
C {lab_pin.sym} 500 400 0 0 {name=l9G sig_type=std_logic lab=ib}
C {lab_pin.sym} 540 370 0 1 {name=l9S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 400 0 1 {name=l9B sig_type=std_logic lab=avdd}
T {fold source half, two halves give 20 nA on 200 um2} 580 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=M3B nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l10D sig_type=std_logic lab=fa}
C {lab_pin.sym} 1020 400 0 0 {name=l10G sig_type=std_logic lab=ib}
C {lab_pin.sym} 1060 370 0 1 {name=l10S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1060 400 0 1 {name=l10B sig_type=std_logic lab=avdd}
T {fold source half} 1100 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 400 0 0 {name=M4A nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 430 0 1 {name=l11D sig_type=std_logic lab=fb}
C {lab_pin.sym} 1540 400 0 0 {name=l11G sig_type=std_logic lab=ib}
C {lab_pin.sym} 1580 370 0 1 {name=l11S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1580 400 0 1 {name=l11B sig_type=std_logic lab=avdd}
T {fold source half} 1620 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M4B nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l12D sig_type=std_logic lab=fb}
C {lab_pin.sym} -20 600 0 0 {name=l12G sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 570 0 1 {name=l12S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 600 0 1 {name=l12B sig_type=std_logic lab=avdd}
T {fold source half} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=M5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=0.5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l13D sig_type=std_logic lab=ma}
C {lab_pin.sym} 500 600 0 0 {name=l13G sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 570 0 1 {name=l13S sig_type=std_logic lab=fa}
C {lab_pin.sym} 540 600 0 1 {name=l13B sig_type=std_logic lab=avdd}
T {cascode, gate on vss, wide so the fold node stays 0.15 V under avdd} 580 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=M6 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=0.5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l14D sig_type=std_logic lab=z}
C {lab_pin.sym} 1020 600 0 0 {name=l14G sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 570 0 1 {name=l14S sig_type=std_logic lab=fb}
C {lab_pin.sym} 1060 600 0 1 {name=l14B sig_type=std_logic lab=avdd}
T {cascode} 1100 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 600 0 0 {name=M7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=10 L=10 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l15D sig_type=std_logic lab=ma}
C {lab_pin.sym} 1540 600 0 0 {name=l15G sig_type=std_logic lab=ma}
C {lab_pin.sym} 1580 630 0 1 {name=l15S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 600 0 1 {name=l15B sig_type=std_logic lab=vss}
T {mirror diode, 100 um2} 1620 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=M8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=10 L=10 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l16D sig_type=std_logic lab=z}
C {lab_pin.sym} -20 800 0 0 {name=l16G sig_type=std_logic lab=ma}
C {lab_pin.sym} 20 830 0 1 {name=l16S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l16B sig_type=std_logic lab=vss}
T {mirror output} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 800 0 0 {name=M9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=2 L=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l17D sig_type=std_logic lab=y}
C {lab_pin.sym} 500 800 0 0 {name=l17G sig_type=std_logic lab=z}
C {lab_pin.sym} 540 830 0 1 {name=l17S sig_type=std_logic lab=ye}
C {lab_pin.sym} 540 800 0 1 {name=l17B sig_type=std_logic lab=vss}
T {gain stage} 580 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 800 0 0 {name=M10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l18D sig_type=std_logic lab=ye}
C {lab_pin.sym} 1020 800 0 0 {name=l18G sig_type=std_logic lab=en}
C {lab_pin.sym} 1060 830 0 1 {name=l18S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 800 0 1 {name=l18B sig_type=std_logic lab=vss}
T {opens the stage while disabled, when z is left floating} 1100 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 800 0 0 {name=M11 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 830 0 1 {name=l19D sig_type=std_logic lab=y}
C {lab_pin.sym} 1540 800 0 0 {name=l19G sig_type=std_logic lab=ib}
C {lab_pin.sym} 1580 770 0 1 {name=l19S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1580 800 0 1 {name=l19B sig_type=std_logic lab=avdd}
T {10 nA load} 1620 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l20D sig_type=std_logic lab=y}
C {lab_pin.sym} -20 1000 0 0 {name=l20G sig_type=std_logic lab=en}
C {lab_pin.sym} 20 970 0 1 {name=l20S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 1000 0 1 {name=l20B sig_type=std_logic lab=avdd}
T {parks y high, out low, while disabled} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=M13 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1030 0 1 {name=l21D sig_type=std_logic lab=out}
C {lab_pin.sym} 500 1000 0 0 {name=l21G sig_type=std_logic lab=y}
C {lab_pin.sym} 540 970 0 1 {name=l21S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 1000 0 1 {name=l21B sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1000 0 0 {name=M14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.5 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l22D sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 1000 0 0 {name=l22G sig_type=std_logic lab=y}
C {lab_pin.sym} 1060 1030 0 1 {name=l22S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1000 0 1 {name=l22B sig_type=std_logic lab=vss}
C {capa.sym} 1560 1000 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} 1560 970 0 1 {name=l23p sig_type=std_logic lab=fa}
C {lab_pin.sym} 1560 1030 0 0 {name=l23m sig_type=std_logic lab=vss}
C {capa.sym} 0 1200 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 0 1170 0 1 {name=l24p sig_type=std_logic lab=fb}
C {lab_pin.sym} 0 1230 0 0 {name=l24m sig_type=std_logic lab=vss}
C {capa.sym} 520 1200 0 0 {name=C3 m=1 value=3f}
C {lab_pin.sym} 520 1170 0 1 {name=l25p sig_type=std_logic lab=z}
C {lab_pin.sym} 520 1230 0 0 {name=l25m sig_type=std_logic lab=vss}
C {capa.sym} 1040 1200 0 0 {name=C4 m=1 value=3f}
C {lab_pin.sym} 1040 1170 0 1 {name=l26p sig_type=std_logic lab=y}
C {lab_pin.sym} 1040 1230 0 0 {name=l26m sig_type=std_logic lab=vss}
C {capa.sym} 1560 1200 0 0 {name=C5 m=1 value=3f}
C {lab_pin.sym} 1560 1170 0 1 {name=l27p sig_type=std_logic lab=tail}
C {lab_pin.sym} 1560 1230 0 0 {name=l27m sig_type=std_logic lab=vss}
C {capa.sym} 0 1400 0 0 {name=C6 m=1 value=3f}
C {lab_pin.sym} 0 1370 0 1 {name=l28p sig_type=std_logic lab=nb}
C {lab_pin.sym} 0 1430 0 0 {name=l28m sig_type=std_logic lab=vss}
C {capa.sym} 520 1400 0 0 {name=C7 m=1 value=3f}
C {lab_pin.sym} 520 1370 0 1 {name=l29p sig_type=std_logic lab=ma}
C {lab_pin.sym} 520 1430 0 0 {name=l29m sig_type=std_logic lab=vss}
C {capa.sym} 1040 1400 0 0 {name=C8 m=1 value=5f}
C {lab_pin.sym} 1040 1370 0 1 {name=l30p sig_type=std_logic lab=ib}
C {lab_pin.sym} 1040 1430 0 0 {name=l30m sig_type=std_logic lab=vss}
