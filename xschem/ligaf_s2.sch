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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0D sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l0G sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l0S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l0B sig_type=std_logic lab=vss}
T {branch reference diode, takes the DAC current; long for mirror accuracy} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=M2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l1D sig_type=std_logic lab=tailp}
C {lab_pin.sym} 500 0 0 0 {name=l1G sig_type=std_logic lab=ib}
C {lab_pin.sym} 540 30 0 1 {name=l1S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l1B sig_type=std_logic lab=vss}
T {tail of the inp/outp pair, one branch} 580 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=M3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l2D sig_type=std_logic lab=tailn}
C {lab_pin.sym} 1020 0 0 0 {name=l2G sig_type=std_logic lab=ib}
C {lab_pin.sym} 1060 30 0 1 {name=l2S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l2B sig_type=std_logic lab=vss}
T {tail of the inn/outn pair, one branch} 1100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 0 0 0 {name=M4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=8 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l3D sig_type=std_logic lab=xn}
C {lab_pin.sym} 1540 0 0 0 {name=l3G sig_type=std_logic lab=inp}
C {lab_pin.sym} 1580 30 0 1 {name=l3S sig_type=std_logic lab=tailp}
C {lab_pin.sym} 1580 0 0 1 {name=l3B sig_type=std_logic lab=vss}
T {gm1, 128 um2 for offset, long L keeps X resistance above 10 Gohm} 1620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=8 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l4D sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 200 0 0 {name=l4G sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 230 0 1 {name=l4S sig_type=std_logic lab=tailp}
C {lab_pin.sym} 20 200 0 1 {name=l4B sig_type=std_logic lab=vss}
T {gm1 feedback device, same as M4} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 200 0 0 {name=M6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=8 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l5D sig_type=std_logic lab=xp}
C {lab_pin.sym} 500 200 0 0 {name=l5G sig_type=std_logic lab=inn}
C {lab_pin.sym} 540 230 0 1 {name=l5S sig_type=std_logic lab=tailn}
C {lab_pin.sym} 540 200 0 1 {name=l5B sig_type=std_logic lab=vss}
T {gm1, mirror image of M4} 580 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 200 0 0 {name=M7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=8 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l6D sig_type=std_logic lab=xn}
C {lab_pin.sym} 1020 200 0 0 {name=l6G sig_type=std_logic lab=outn}
C {lab_pin.sym} 1060 230 0 1 {name=l6S sig_type=std_logic lab=tailn}
C {lab_pin.sym} 1060 200 0 1 {name=l6B sig_type=std_logic lab=vss}
T {gm1 feedback device} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=M8 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=50 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 230 0 1 {name=l7D sig_type=std_logic lab=xp}
C {lab_pin.sym} 1540 200 0 0 {name=l7G sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1580 170 0 1 {name=l7S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1580 200 0 1 {name=l7B sig_type=std_logic lab=avdd}
T {load unit, wide so its gate stays above 0.2 V at ss 0.9 V} 1620 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M9 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=50 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l8D sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 400 0 0 {name=l8G sig_type=std_logic lab=cmc}
C {lab_pin.sym} 20 370 0 1 {name=l8S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 400 0 1 {name=l8B sig_type=std_logic lab=avdd}
T {second unit, loads run at twice the CM feedback diode} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=M10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=50 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l9D sig_type=std_logic lab=xn}
C {lab_pin.sym} 500 400 0 0 {name=l9G sig_type=std_logic lab=cmc}
C {lab_pin.sym} 540 370 0 1 {name=l9S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 400 0 1 {name=l9B sig_type=std_logic lab=avdd}
T {load unit} 580 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=M11 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=50 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l10D sig_type=std_logic lab=xn}
C {lab_pin.sym} 1020 400 0 0 {name=l10G sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1060 370 0 1 {name=l10S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1060 400 0 1 {name=l10B sig_type=std_logic lab=avdd}
T {load unit} 1100 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 400 0 0 {name=M12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=8 L=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l11D sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1540 400 0 0 {name=l11G sig_type=std_logic lab=xp}
C {lab_pin.sym} 1580 430 0 1 {name=l11S sig_type=std_logic lab=outp}
C {lab_pin.sym} 1580 400 0 1 {name=l11B sig_type=std_logic lab=outp}
T {gm2 and 1/gm2, body on source so Q does not depend on n} 1620 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M13 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=8 L=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l12D sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 600 0 0 {name=l12G sig_type=std_logic lab=xn}
C {lab_pin.sym} 20 630 0 1 {name=l12S sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 600 0 1 {name=l12B sig_type=std_logic lab=outn}
T {gm2 and 1/gm2} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 520 600 0 0 {name=D1 model=model__parasitic__diode_pw2dn area=5e-11 perim=3e-05 spiceprefix=X}
C {lab_pin.sym} 520 630 0 0 {name=l13d0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 570 0 1 {name=l13d1 sig_type=std_logic lab=avdd}
T {isolated p-well to deep n-well, about 10 x 5 um} 580 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1040 600 0 0 {name=D2 model=model__parasitic__diode_pw2dn area=5e-11 perim=3e-05 spiceprefix=X}
C {lab_pin.sym} 1040 630 0 0 {name=l14d0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1040 570 0 1 {name=l14d1 sig_type=std_logic lab=avdd}
T {isolated p-well to deep n-well} 1100 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 600 0 0 {name=M14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l15D sig_type=std_logic lab=outp}
C {lab_pin.sym} 1540 600 0 0 {name=l15G sig_type=std_logic lab=ib}
C {lab_pin.sym} 1580 630 0 1 {name=l15S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 600 0 1 {name=l15B sig_type=std_logic lab=vss}
T {follower sink, one branch} 1620 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=M15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l16D sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 800 0 0 {name=l16G sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 830 0 1 {name=l16S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l16B sig_type=std_logic lab=vss}
T {follower sink, one branch} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 800 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l17c0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 520 830 0 0 {name=l17c1 sig_type=std_logic lab=vss}
T {grounded part of C_int, gives the CM loop its dominant pole} 580 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 800 0 0 {name=C2 model=cap_mim_m3_1 W=24.1 L=24.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 770 0 1 {name=l18c0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1040 830 0 0 {name=l18c1 sig_type=std_logic lab=vss}
T {grounded part to 3.0 pF} 1100 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 800 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 770 0 1 {name=l19c0 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1560 830 0 0 {name=l19c1 sig_type=std_logic lab=vss}
T {grounded part of C_int} 1620 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=C4 model=cap_mim_m3_1 W=24.1 L=24.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l20c0 sig_type=std_logic lab=xn}
C {lab_pin.sym} 0 1030 0 0 {name=l20c1 sig_type=std_logic lab=vss}
T {grounded part to 3.0 pF} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1000 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l21c0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 520 1030 0 0 {name=l21c1 sig_type=std_logic lab=xn}
T {floating C_int unit, 1.82 pF} 580 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1000 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 970 0 1 {name=l22c0 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1040 1030 0 0 {name=l22c1 sig_type=std_logic lab=xp}
T {floating C_int unit, plates swapped} 1100 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1000 0 0 {name=C7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 970 0 1 {name=l23c0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1560 1030 0 0 {name=l23c1 sig_type=std_logic lab=xn}
T {floating C_int unit, 1.82 pF} 1620 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=C8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l24c0 sig_type=std_logic lab=xn}
C {lab_pin.sym} 0 1230 0 0 {name=l24c1 sig_type=std_logic lab=xp}
T {floating C_int unit, plates swapped} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1200 0 0 {name=C9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l25c0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 520 1230 0 0 {name=l25c1 sig_type=std_logic lab=xn}
T {floating C_int unit, 1.82 pF} 580 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1200 0 0 {name=C10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1170 0 1 {name=l26c0 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1040 1230 0 0 {name=l26c1 sig_type=std_logic lab=xp}
T {floating C_int unit, plates swapped} 1100 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1200 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 1170 0 1 {name=l27c0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1560 1230 0 0 {name=l27c1 sig_type=std_logic lab=xn}
T {floating C_int unit, 1.82 pF} 1620 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=C12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l28c0 sig_type=std_logic lab=xn}
C {lab_pin.sym} 0 1430 0 0 {name=l28c1 sig_type=std_logic lab=xp}
T {floating C_int unit, plates swapped} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1400 0 0 {name=C13 model=cap_mim_m3_1 W=18.95 L=18.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l29c0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 520 1430 0 0 {name=l29c1 sig_type=std_logic lab=xn}
T {trims floating C_int to 16.0 pF} 580 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1400 0 0 {name=C14 model=cap_mim_m3_1 W=18.95 L=18.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1370 0 1 {name=l30c0 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1040 1430 0 0 {name=l30c1 sig_type=std_logic lab=xp}
T {trim, plates swapped} 1100 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1400 0 0 {name=C15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 1370 0 1 {name=l31c0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1560 1430 0 0 {name=l31c1 sig_type=std_logic lab=outn}
T {C_out unit, 1.82 pF} 1620 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=C16 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 1 {name=l32c0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 1630 0 0 {name=l32c1 sig_type=std_logic lab=outp}
T {C_out unit, plates swapped} 60 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1600 0 0 {name=C17 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1570 0 1 {name=l33c0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 1630 0 0 {name=l33c1 sig_type=std_logic lab=outn}
T {C_out unit, 1.82 pF} 580 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1600 0 0 {name=C18 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1570 0 1 {name=l34c0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1040 1630 0 0 {name=l34c1 sig_type=std_logic lab=outp}
T {C_out unit, plates swapped} 1100 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1600 0 0 {name=C19 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 1570 0 1 {name=l35c0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1560 1630 0 0 {name=l35c1 sig_type=std_logic lab=outn}
T {C_out unit, 1.82 pF} 1620 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=C20 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l36c0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 1830 0 0 {name=l36c1 sig_type=std_logic lab=outp}
T {C_out unit, plates swapped} 60 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1800 0 0 {name=C21 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1770 0 1 {name=l37c0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 1830 0 0 {name=l37c1 sig_type=std_logic lab=outn}
T {C_out unit, 1.82 pF} 580 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1800 0 0 {name=C22 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1770 0 1 {name=l38c0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1040 1830 0 0 {name=l38c1 sig_type=std_logic lab=outp}
T {C_out unit, plates swapped} 1100 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1800 0 0 {name=C23 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 1770 0 1 {name=l39c0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1560 1830 0 0 {name=l39c1 sig_type=std_logic lab=outn}
T {C_out unit, 1.82 pF} 1620 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2000 0 0 {name=C24 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 1 {name=l40c0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 2030 0 0 {name=l40c1 sig_type=std_logic lab=outp}
T {C_out unit, plates swapped} 60 2040 0 0 0.2 0.2 {}
C {capa.sym} 520 2000 0 0 {name=C25 m=1 value=110f}
C {lab_pin.sym} 520 1970 0 1 {name=l41p sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 2030 0 0 {name=l41m sig_type=std_logic lab=vss}
T {MIM bottom plates (1% of 9 pF) and wiring} 580 2040 0 0 0.2 0.2 {}
C {capa.sym} 1040 2000 0 0 {name=C26 m=1 value=110f}
C {lab_pin.sym} 1040 1970 0 1 {name=l42p sig_type=std_logic lab=outn}
C {lab_pin.sym} 1040 2030 0 0 {name=l42m sig_type=std_logic lab=vss}
T {MIM bottom plates and wiring} 1100 2040 0 0 0.2 0.2 {}
C {capa.sym} 1560 2000 0 0 {name=C27 m=1 value=90f}
C {lab_pin.sym} 1560 1970 0 1 {name=l43p sig_type=std_logic lab=xp}
C {lab_pin.sym} 1560 2030 0 0 {name=l43m sig_type=std_logic lab=vss}
T {bottom plates (1% of 8 pF) and wiring} 1620 2040 0 0 0.2 0.2 {}
C {capa.sym} 0 2200 0 0 {name=C28 m=1 value=90f}
C {lab_pin.sym} 0 2170 0 1 {name=l44p sig_type=std_logic lab=xn}
C {lab_pin.sym} 0 2230 0 0 {name=l44m sig_type=std_logic lab=vss}
T {bottom plates and wiring} 60 2240 0 0 0.2 0.2 {}
C {capa.sym} 520 2200 0 0 {name=C29 m=1 value=5f}
C {lab_pin.sym} 520 2170 0 1 {name=l45p sig_type=std_logic lab=tailp}
C {lab_pin.sym} 520 2230 0 0 {name=l45m sig_type=std_logic lab=vss}
T {wiring} 580 2240 0 0 0.2 0.2 {}
C {capa.sym} 1040 2200 0 0 {name=C30 m=1 value=5f}
C {lab_pin.sym} 1040 2170 0 1 {name=l46p sig_type=std_logic lab=tailn}
C {lab_pin.sym} 1040 2230 0 0 {name=l46m sig_type=std_logic lab=vss}
T {wiring} 1100 2240 0 0 0.2 0.2 {}
C {capa.sym} 1560 2200 0 0 {name=C31 m=1 value=10f}
C {lab_pin.sym} 1560 2170 0 1 {name=l47p sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1560 2230 0 0 {name=l47m sig_type=std_logic lab=vss}
T {wiring to the CM feedback} 1620 2240 0 0 0.2 0.2 {}
