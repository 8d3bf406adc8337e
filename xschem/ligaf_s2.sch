v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/mksch.py from ligaf_s2.cell; edit that file, not this one.} 0 -160 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p1 lab=inn}
C {ipin.sym} -200 80 0 0 {name=p2 lab=ib}
C {ipin.sym} -200 120 0 0 {name=p3 lab=cmc}
C {opin.sym} -200 160 0 0 {name=p4 lab=outp}
C {opin.sym} -200 200 0 0 {name=p5 lab=outn}
C {iopin.sym} -200 240 0 0 {name=p6 lab=avdd}
C {iopin.sym} -200 280 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1A nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0D sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l0G sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l0S sig_type=std_logic lab=refm}
C {lab_pin.sym} 20 0 0 1 {name=l0B sig_type=std_logic lab=vss}
T {reference diode, 2 x 2 units of the tail's size, one branch} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=M1B nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l1D sig_type=std_logic lab=ib}
C {lab_pin.sym} 500 0 0 0 {name=l1G sig_type=std_logic lab=ib}
C {lab_pin.sym} 540 30 0 1 {name=l1S sig_type=std_logic lab=refm}
C {lab_pin.sym} 540 0 0 1 {name=l1B sig_type=std_logic lab=vss}
T {parallel unit} 580 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=M1C nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l2D sig_type=std_logic lab=refm}
C {lab_pin.sym} 1020 0 0 0 {name=l2G sig_type=std_logic lab=ib}
C {lab_pin.sym} 1060 30 0 1 {name=l2S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l2B sig_type=std_logic lab=vss}
T {lower units} 1100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 0 0 0 {name=M1D nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l3D sig_type=std_logic lab=refm}
C {lab_pin.sym} 1540 0 0 0 {name=l3G sig_type=std_logic lab=ib}
C {lab_pin.sym} 1580 30 0 1 {name=l3S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l3B sig_type=std_logic lab=vss}
T {lower unit} 1620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M2PA nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l4D sig_type=std_logic lab=tailp}
C {lab_pin.sym} -20 200 0 0 {name=l4G sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 230 0 1 {name=l4S sig_type=std_logic lab=tailpm}
C {lab_pin.sym} 20 200 0 1 {name=l4B sig_type=std_logic lab=vss}
T {tail, 256 um2 so that Q1 holds the ripple window at 3 sigma} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 200 0 0 {name=M2PB nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l5D sig_type=std_logic lab=tailp}
C {lab_pin.sym} 500 200 0 0 {name=l5G sig_type=std_logic lab=ib}
C {lab_pin.sym} 540 230 0 1 {name=l5S sig_type=std_logic lab=tailpm}
C {lab_pin.sym} 540 200 0 1 {name=l5B sig_type=std_logic lab=vss}
T {parallel unit} 580 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 200 0 0 {name=M2PC nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l6D sig_type=std_logic lab=tailpm}
C {lab_pin.sym} 1020 200 0 0 {name=l6G sig_type=std_logic lab=ib}
C {lab_pin.sym} 1060 230 0 1 {name=l6S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 200 0 1 {name=l6B sig_type=std_logic lab=vss}
T {lower unit} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 200 0 0 {name=M2PD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l7D sig_type=std_logic lab=tailpm}
C {lab_pin.sym} 1540 200 0 0 {name=l7G sig_type=std_logic lab=ib}
C {lab_pin.sym} 1580 230 0 1 {name=l7S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 200 0 1 {name=l7B sig_type=std_logic lab=vss}
T {lower unit} 1620 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M2NA nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l8D sig_type=std_logic lab=tailn}
C {lab_pin.sym} -20 400 0 0 {name=l8G sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 430 0 1 {name=l8S sig_type=std_logic lab=tailnm}
C {lab_pin.sym} 20 400 0 1 {name=l8B sig_type=std_logic lab=vss}
T {tail, 256 um2 so that Q1 holds the ripple window at 3 sigma} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 400 0 0 {name=M2NB nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l9D sig_type=std_logic lab=tailn}
C {lab_pin.sym} 500 400 0 0 {name=l9G sig_type=std_logic lab=ib}
C {lab_pin.sym} 540 430 0 1 {name=l9S sig_type=std_logic lab=tailnm}
C {lab_pin.sym} 540 400 0 1 {name=l9B sig_type=std_logic lab=vss}
T {parallel unit} 580 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 400 0 0 {name=M2NC nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l10D sig_type=std_logic lab=tailnm}
C {lab_pin.sym} 1020 400 0 0 {name=l10G sig_type=std_logic lab=ib}
C {lab_pin.sym} 1060 430 0 1 {name=l10S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 400 0 1 {name=l10B sig_type=std_logic lab=vss}
T {lower unit} 1100 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 400 0 0 {name=M2ND nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l11D sig_type=std_logic lab=tailnm}
C {lab_pin.sym} 1540 400 0 0 {name=l11G sig_type=std_logic lab=ib}
C {lab_pin.sym} 1580 430 0 1 {name=l11S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 400 0 1 {name=l11B sig_type=std_logic lab=vss}
T {lower unit} 1620 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=8 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l12D sig_type=std_logic lab=xn}
C {lab_pin.sym} -20 600 0 0 {name=l12G sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 630 0 1 {name=l12S sig_type=std_logic lab=tailp}
C {lab_pin.sym} 20 600 0 1 {name=l12B sig_type=std_logic lab=vss}
T {gm1, 128 um2 for offset, long L keeps X resistance above 10 Gohm} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 600 0 0 {name=M5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=8 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l13D sig_type=std_logic lab=xp}
C {lab_pin.sym} 500 600 0 0 {name=l13G sig_type=std_logic lab=outp}
C {lab_pin.sym} 540 630 0 1 {name=l13S sig_type=std_logic lab=tailp}
C {lab_pin.sym} 540 600 0 1 {name=l13B sig_type=std_logic lab=vss}
T {gm1 feedback device, same as M4} 580 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 600 0 0 {name=M6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=8 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l14D sig_type=std_logic lab=xp}
C {lab_pin.sym} 1020 600 0 0 {name=l14G sig_type=std_logic lab=inn}
C {lab_pin.sym} 1060 630 0 1 {name=l14S sig_type=std_logic lab=tailn}
C {lab_pin.sym} 1060 600 0 1 {name=l14B sig_type=std_logic lab=vss}
T {gm1, mirror image of M4} 1100 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 600 0 0 {name=M7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=8 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l15D sig_type=std_logic lab=xn}
C {lab_pin.sym} 1540 600 0 0 {name=l15G sig_type=std_logic lab=outn}
C {lab_pin.sym} 1580 630 0 1 {name=l15S sig_type=std_logic lab=tailn}
C {lab_pin.sym} 1580 600 0 1 {name=l15B sig_type=std_logic lab=vss}
T {gm1 feedback device} 1620 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M8 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=50 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l16D sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 800 0 0 {name=l16G sig_type=std_logic lab=cmc}
C {lab_pin.sym} 20 770 0 1 {name=l16S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 800 0 1 {name=l16B sig_type=std_logic lab=avdd}
T {load unit, wide so its gate stays above 0.2 V at ss 0.9 V} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=M9 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=50 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 830 0 1 {name=l17D sig_type=std_logic lab=xp}
C {lab_pin.sym} 500 800 0 0 {name=l17G sig_type=std_logic lab=cmc}
C {lab_pin.sym} 540 770 0 1 {name=l17S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 800 0 1 {name=l17B sig_type=std_logic lab=avdd}
T {second unit, loads run at twice the CM feedback diode} 580 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 800 0 0 {name=M10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=50 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 830 0 1 {name=l18D sig_type=std_logic lab=xn}
C {lab_pin.sym} 1020 800 0 0 {name=l18G sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1060 770 0 1 {name=l18S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1060 800 0 1 {name=l18B sig_type=std_logic lab=avdd}
T {load unit} 1100 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 800 0 0 {name=M11 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=50 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 830 0 1 {name=l19D sig_type=std_logic lab=xn}
C {lab_pin.sym} 1540 800 0 0 {name=l19G sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1580 770 0 1 {name=l19S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1580 800 0 1 {name=l19B sig_type=std_logic lab=avdd}
T {load unit} 1620 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=M12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=8 L=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l20D sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 1000 0 0 {name=l20G sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 1030 0 1 {name=l20S sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 1000 0 1 {name=l20B sig_type=std_logic lab=outp}
T {gm2 and 1/gm2, body on source so Q does not depend on n} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1000 0 0 {name=M13 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=8 L=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l21D sig_type=std_logic lab=avdd}
C {lab_pin.sym} 500 1000 0 0 {name=l21G sig_type=std_logic lab=xn}
C {lab_pin.sym} 540 1030 0 1 {name=l21S sig_type=std_logic lab=outn}
C {lab_pin.sym} 540 1000 0 1 {name=l21B sig_type=std_logic lab=outn}
T {gm2 and 1/gm2} 580 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1040 1000 0 0 {name=D1 model=model__parasitic__diode_pw2dn area=5e-11 perim=3e-05 spiceprefix=X}
C {lab_pin.sym} 1040 1030 0 0 {name=l22d0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1040 970 0 1 {name=l22d1 sig_type=std_logic lab=avdd}
T {isolated p-well to deep n-well, about 10 x 5 um} 1100 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1560 1000 0 0 {name=D2 model=model__parasitic__diode_pw2dn area=5e-11 perim=3e-05 spiceprefix=X}
C {lab_pin.sym} 1560 1030 0 0 {name=l23d0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1560 970 0 1 {name=l23d1 sig_type=std_logic lab=avdd}
T {isolated p-well to deep n-well} 1620 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MSP1A nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l24D sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 1200 0 0 {name=l24G sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1230 0 1 {name=l24S sig_type=std_logic lab=sinkp1}
C {lab_pin.sym} 20 1200 0 1 {name=l24B sig_type=std_logic lab=vss}
T {follower sink, 2 x 2 units give one branch on 256 um2} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1200 0 0 {name=MSP1B nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l25D sig_type=std_logic lab=outp}
C {lab_pin.sym} 500 1200 0 0 {name=l25G sig_type=std_logic lab=ib}
C {lab_pin.sym} 540 1230 0 1 {name=l25S sig_type=std_logic lab=sinkp1}
C {lab_pin.sym} 540 1200 0 1 {name=l25B sig_type=std_logic lab=vss}
T {parallel unit} 580 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1200 0 0 {name=MSP2A nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l26D sig_type=std_logic lab=sinkp1}
C {lab_pin.sym} 1020 1200 0 0 {name=l26G sig_type=std_logic lab=ib}
C {lab_pin.sym} 1060 1230 0 1 {name=l26S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1200 0 1 {name=l26B sig_type=std_logic lab=vss}
T {series unit} 1100 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1200 0 0 {name=MSP2B nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l27D sig_type=std_logic lab=sinkp1}
C {lab_pin.sym} 1540 1200 0 0 {name=l27G sig_type=std_logic lab=ib}
C {lab_pin.sym} 1580 1230 0 1 {name=l27S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1200 0 1 {name=l27B sig_type=std_logic lab=vss}
T {parallel unit} 1620 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=MSN1A nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l28D sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 1400 0 0 {name=l28G sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1430 0 1 {name=l28S sig_type=std_logic lab=sinkn1}
C {lab_pin.sym} 20 1400 0 1 {name=l28B sig_type=std_logic lab=vss}
T {follower sink, 2 x 2 units give one branch on 256 um2} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1400 0 0 {name=MSN1B nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l29D sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 1400 0 0 {name=l29G sig_type=std_logic lab=ib}
C {lab_pin.sym} 540 1430 0 1 {name=l29S sig_type=std_logic lab=sinkn1}
C {lab_pin.sym} 540 1400 0 1 {name=l29B sig_type=std_logic lab=vss}
T {parallel unit} 580 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1400 0 0 {name=MSN2A nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l30D sig_type=std_logic lab=sinkn1}
C {lab_pin.sym} 1020 1400 0 0 {name=l30G sig_type=std_logic lab=ib}
C {lab_pin.sym} 1060 1430 0 1 {name=l30S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1400 0 1 {name=l30B sig_type=std_logic lab=vss}
T {series unit} 1100 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1400 0 0 {name=MSN2B nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 1 {name=l31D sig_type=std_logic lab=sinkn1}
C {lab_pin.sym} 1540 1400 0 0 {name=l31G sig_type=std_logic lab=ib}
C {lab_pin.sym} 1580 1430 0 1 {name=l31S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1400 0 1 {name=l31B sig_type=std_logic lab=vss}
T {parallel unit} 1620 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 1 {name=l32c0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 0 1630 0 0 {name=l32c1 sig_type=std_logic lab=vss}
T {grounded part of C_int, gives the CM loop its dominant pole} 60 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1600 0 0 {name=C2 model=cap_mim_m3_1 W=24.1 L=24.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1570 0 1 {name=l33c0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 520 1630 0 0 {name=l33c1 sig_type=std_logic lab=vss}
T {grounded part to 3.0 pF} 580 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1600 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1570 0 1 {name=l34c0 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1040 1630 0 0 {name=l34c1 sig_type=std_logic lab=vss}
T {grounded part of C_int} 1100 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1600 0 0 {name=C4 model=cap_mim_m3_1 W=24.1 L=24.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 1570 0 1 {name=l35c0 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1560 1630 0 0 {name=l35c1 sig_type=std_logic lab=vss}
T {grounded part to 3.0 pF} 1620 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l36c0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 0 1830 0 0 {name=l36c1 sig_type=std_logic lab=xn}
T {floating C_int unit, 1.82 pF} 60 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1800 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1770 0 1 {name=l37c0 sig_type=std_logic lab=xn}
C {lab_pin.sym} 520 1830 0 0 {name=l37c1 sig_type=std_logic lab=xp}
T {floating C_int unit, plates swapped} 580 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1800 0 0 {name=C7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1770 0 1 {name=l38c0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1040 1830 0 0 {name=l38c1 sig_type=std_logic lab=xn}
T {floating C_int unit, 1.82 pF} 1100 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1800 0 0 {name=C8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 1770 0 1 {name=l39c0 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1560 1830 0 0 {name=l39c1 sig_type=std_logic lab=xp}
T {floating C_int unit, plates swapped} 1620 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2000 0 0 {name=C9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 1 {name=l40c0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 0 2030 0 0 {name=l40c1 sig_type=std_logic lab=xn}
T {floating C_int unit, 1.82 pF} 60 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2000 0 0 {name=C10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1970 0 1 {name=l41c0 sig_type=std_logic lab=xn}
C {lab_pin.sym} 520 2030 0 0 {name=l41c1 sig_type=std_logic lab=xp}
T {floating C_int unit, plates swapped} 580 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2000 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1970 0 1 {name=l42c0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1040 2030 0 0 {name=l42c1 sig_type=std_logic lab=xn}
T {floating C_int unit, 1.82 pF} 1100 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 2000 0 0 {name=C12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 1970 0 1 {name=l43c0 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1560 2030 0 0 {name=l43c1 sig_type=std_logic lab=xp}
T {floating C_int unit, plates swapped} 1620 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2200 0 0 {name=C13 model=cap_mim_m3_1 W=18.95 L=18.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 1 {name=l44c0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 0 2230 0 0 {name=l44c1 sig_type=std_logic lab=xn}
T {trims floating C_int to 16.0 pF} 60 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2200 0 0 {name=C14 model=cap_mim_m3_1 W=18.95 L=18.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 2170 0 1 {name=l45c0 sig_type=std_logic lab=xn}
C {lab_pin.sym} 520 2230 0 0 {name=l45c1 sig_type=std_logic lab=xp}
T {trim, plates swapped} 580 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2200 0 0 {name=C15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 2170 0 1 {name=l46c0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1040 2230 0 0 {name=l46c1 sig_type=std_logic lab=outn}
T {C_out unit, 1.82 pF} 1100 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 2200 0 0 {name=C16 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 2170 0 1 {name=l47c0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1560 2230 0 0 {name=l47c1 sig_type=std_logic lab=outp}
T {C_out unit, plates swapped} 1620 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=C17 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 1 {name=l48c0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 2430 0 0 {name=l48c1 sig_type=std_logic lab=outn}
T {C_out unit, 1.82 pF} 60 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2400 0 0 {name=C18 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 2370 0 1 {name=l49c0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 2430 0 0 {name=l49c1 sig_type=std_logic lab=outp}
T {C_out unit, plates swapped} 580 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2400 0 0 {name=C19 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 2370 0 1 {name=l50c0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1040 2430 0 0 {name=l50c1 sig_type=std_logic lab=outn}
T {C_out unit, 1.82 pF} 1100 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 2400 0 0 {name=C20 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 2370 0 1 {name=l51c0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1560 2430 0 0 {name=l51c1 sig_type=std_logic lab=outp}
T {C_out unit, plates swapped} 1620 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2600 0 0 {name=C21 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2570 0 1 {name=l52c0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 2630 0 0 {name=l52c1 sig_type=std_logic lab=outn}
T {C_out unit, 1.82 pF} 60 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2600 0 0 {name=C22 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 2570 0 1 {name=l53c0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 2630 0 0 {name=l53c1 sig_type=std_logic lab=outp}
T {C_out unit, plates swapped} 580 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2600 0 0 {name=C23 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 2570 0 1 {name=l54c0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1040 2630 0 0 {name=l54c1 sig_type=std_logic lab=outn}
T {C_out unit, 1.82 pF} 1100 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 2600 0 0 {name=C24 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 2570 0 1 {name=l55c0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1560 2630 0 0 {name=l55c1 sig_type=std_logic lab=outp}
T {C_out unit, plates swapped} 1620 2640 0 0 0.2 0.2 {}
C {capa.sym} 0 2800 0 0 {name=C25 m=1 value=110f}
C {lab_pin.sym} 0 2770 0 1 {name=l56p sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 2830 0 0 {name=l56m sig_type=std_logic lab=vss}
T {MIM bottom plates (1% of 9 pF) and wiring} 60 2840 0 0 0.2 0.2 {}
C {capa.sym} 520 2800 0 0 {name=C26 m=1 value=110f}
C {lab_pin.sym} 520 2770 0 1 {name=l57p sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 2830 0 0 {name=l57m sig_type=std_logic lab=vss}
T {MIM bottom plates and wiring} 580 2840 0 0 0.2 0.2 {}
C {capa.sym} 1040 2800 0 0 {name=C27 m=1 value=90f}
C {lab_pin.sym} 1040 2770 0 1 {name=l58p sig_type=std_logic lab=xp}
C {lab_pin.sym} 1040 2830 0 0 {name=l58m sig_type=std_logic lab=vss}
T {bottom plates (1% of 8 pF) and wiring} 1100 2840 0 0 0.2 0.2 {}
C {capa.sym} 1560 2800 0 0 {name=C28 m=1 value=90f}
C {lab_pin.sym} 1560 2770 0 1 {name=l59p sig_type=std_logic lab=xn}
C {lab_pin.sym} 1560 2830 0 0 {name=l59m sig_type=std_logic lab=vss}
T {bottom plates and wiring} 1620 2840 0 0 0.2 0.2 {}
C {capa.sym} 0 3000 0 0 {name=C29 m=1 value=5f}
C {lab_pin.sym} 0 2970 0 1 {name=l60p sig_type=std_logic lab=tailp}
C {lab_pin.sym} 0 3030 0 0 {name=l60m sig_type=std_logic lab=vss}
T {wiring} 60 3040 0 0 0.2 0.2 {}
C {capa.sym} 520 3000 0 0 {name=C30 m=1 value=5f}
C {lab_pin.sym} 520 2970 0 1 {name=l61p sig_type=std_logic lab=tailn}
C {lab_pin.sym} 520 3030 0 0 {name=l61m sig_type=std_logic lab=vss}
T {wiring} 580 3040 0 0 0.2 0.2 {}
C {capa.sym} 1040 3000 0 0 {name=C31 m=1 value=10f}
C {lab_pin.sym} 1040 2970 0 1 {name=l62p sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1040 3030 0 0 {name=l62m sig_type=std_logic lab=vss}
T {wiring to the CM feedback} 1100 3040 0 0 0.2 0.2 {}
