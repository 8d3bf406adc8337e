v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/mksch.py from ligaf_cmfb.cell; edit that file, not this one.} 0 -160 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=sp}
C {ipin.sym} -200 40 0 0 {name=p1 lab=sn}
C {ipin.sym} -200 80 0 0 {name=p2 lab=vref}
C {ipin.sym} -200 120 0 0 {name=p3 lab=ib}
C {opin.sym} -200 160 0 0 {name=p4 lab=cmc}
C {iopin.sym} -200 200 0 0 {name=p5 lab=avdd}
C {iopin.sym} -200 240 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0D sig_type=std_logic lab=taila}
C {lab_pin.sym} -20 0 0 0 {name=l0G sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l0S sig_type=std_logic lab=stacka}
C {lab_pin.sym} 20 0 0 1 {name=l0B sig_type=std_logic lab=vss}
T {two units in series give half a branch, so the loop scales with the setting} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=M2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l1D sig_type=std_logic lab=stacka}
C {lab_pin.sym} 500 0 0 0 {name=l1G sig_type=std_logic lab=ib}
C {lab_pin.sym} 540 30 0 1 {name=l1S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l1B sig_type=std_logic lab=vss}
T {lower unit} 580 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=M3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l2D sig_type=std_logic lab=tailb}
C {lab_pin.sym} 1020 0 0 0 {name=l2G sig_type=std_logic lab=ib}
C {lab_pin.sym} 1060 30 0 1 {name=l2S sig_type=std_logic lab=stackb}
C {lab_pin.sym} 1060 0 0 1 {name=l2B sig_type=std_logic lab=vss}
T {second tail, half a branch} 1100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 0 0 0 {name=M4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l3D sig_type=std_logic lab=stackb}
C {lab_pin.sym} 1540 0 0 0 {name=l3G sig_type=std_logic lab=ib}
C {lab_pin.sym} 1580 30 0 1 {name=l3S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l3B sig_type=std_logic lab=vss}
T {lower unit} 1620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l4D sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 200 0 0 {name=l4G sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 230 0 1 {name=l4S sig_type=std_logic lab=taila}
C {lab_pin.sym} 20 200 0 1 {name=l4B sig_type=std_logic lab=vss}
T {senses outp; small W/L lifts the tail for headroom under the diode} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 200 0 0 {name=M6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l5D sig_type=std_logic lab=cmc}
C {lab_pin.sym} 500 200 0 0 {name=l5G sig_type=std_logic lab=vref}
C {lab_pin.sym} 540 230 0 1 {name=l5S sig_type=std_logic lab=taila}
C {lab_pin.sym} 540 200 0 1 {name=l5B sig_type=std_logic lab=vss}
T {reference side, feeds the diode} 580 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 200 0 0 {name=M7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l6D sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1020 200 0 0 {name=l6G sig_type=std_logic lab=sn}
C {lab_pin.sym} 1060 230 0 1 {name=l6S sig_type=std_logic lab=tailb}
C {lab_pin.sym} 1060 200 0 1 {name=l6B sig_type=std_logic lab=vss}
T {senses outn} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 200 0 0 {name=M8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l7D sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1540 200 0 0 {name=l7G sig_type=std_logic lab=vref}
C {lab_pin.sym} 1580 230 0 1 {name=l7S sig_type=std_logic lab=tailb}
C {lab_pin.sym} 1580 200 0 1 {name=l7B sig_type=std_logic lab=vss}
T {reference side} 1620 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M9 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=50 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l8D sig_type=std_logic lab=cmc}
C {lab_pin.sym} -20 400 0 0 {name=l8G sig_type=std_logic lab=cmc}
C {lab_pin.sym} 20 370 0 1 {name=l8S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 400 0 1 {name=l8B sig_type=std_logic lab=avdd}
T {diode, same unit as the section loads, which run at twice its current} 60 440 0 0 0.2 0.2 {}
C {capa.sym} 520 400 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} 520 370 0 1 {name=l9p sig_type=std_logic lab=taila}
C {lab_pin.sym} 520 430 0 0 {name=l9m sig_type=std_logic lab=vss}
T {wiring} 580 440 0 0 0.2 0.2 {}
C {capa.sym} 1040 400 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 1040 370 0 1 {name=l10p sig_type=std_logic lab=tailb}
C {lab_pin.sym} 1040 430 0 0 {name=l10m sig_type=std_logic lab=vss}
T {wiring} 1100 440 0 0 0.2 0.2 {}
