v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/mksch.py from ligaf_osc.cell; edit that file, not this one.} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=avdd}
C {iopin.sym} -200 40 0 0 {name=p1 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p2 lab=dvdd}
C {ipin.sym} -200 120 0 0 {name=p3 lab=iosc}
C {ipin.sym} -200 160 0 0 {name=p4 lab=en}
C {ipin.sym} -200 200 0 0 {name=p5 lab=run}
C {ipin.sym} -200 240 0 0 {name=p6 lab=fire}
C {opin.sym} -200 280 0 0 {name=p7 lab=ramp}
C {opin.sym} -200 320 0 0 {name=p8 lab=vth}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l0c0 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 0 30 0 0 {name=l0c1 sig_type=std_logic lab=bot}
T {1.82 pF unit, bottom plate on bot keeps the ramp node light} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l1c0 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 520 30 0 0 {name=l1c1 sig_type=std_logic lab=bot}
T {unit} 580 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l2c0 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1040 30 0 0 {name=l2c1 sig_type=std_logic lab=bot}
T {unit} 1100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l3c0 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1560 30 0 0 {name=l3c1 sig_type=std_logic lab=bot}
T {unit} 1620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l4c0 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 0 230 0 0 {name=l4c1 sig_type=std_logic lab=bot}
T {unit} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 200 0 0 {name=C6 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l5c0 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 520 230 0 0 {name=l5c1 sig_type=std_logic lab=bot}
T {trim for f_osc near 11 fc} 580 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 200 0 0 {name=CB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 1 {name=l6c0 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1040 230 0 0 {name=l6c1 sig_type=std_logic lab=vss}
T {holds bot against the charge of the ramp node at each reset} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 200 0 0 {name=CV model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 170 0 1 {name=l7c0 sig_type=std_logic lab=vth}
C {lab_pin.sym} 1560 230 0 0 {name=l7c1 sig_type=std_logic lab=bot}
T {holds vth against the comparator's kick at each decision; vth is a nA node} 1620 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MEN nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.5 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l8D sig_type=std_logic lab=iosc}
C {lab_pin.sym} -20 400 0 0 {name=l8G sig_type=std_logic lab=en}
C {lab_pin.sym} 20 430 0 1 {name=l8S sig_type=std_logic lab=ramp}
C {lab_pin.sym} 20 400 0 1 {name=l8B sig_type=std_logic lab=vss}
T {opens while disabled, so DAC leakage does not reach bot} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 400 0 0 {name=MS1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.5 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l9D sig_type=std_logic lab=ramp}
C {lab_pin.sym} 500 400 0 0 {name=l9G sig_type=std_logic lab=fire}
C {lab_pin.sym} 540 430 0 1 {name=l9S sig_type=std_logic lab=bot}
C {lab_pin.sym} 540 400 0 1 {name=l9B sig_type=std_logic lab=vss}
T {closed by the output pulse, settles 10 pF well inside 1 us} 580 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 400 0 0 {name=MS2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.5 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l10D sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1020 400 0 0 {name=l10G sig_type=std_logic lab=runb}
C {lab_pin.sym} 1060 430 0 1 {name=l10S sig_type=std_logic lab=bot}
C {lab_pin.sym} 1060 400 0 1 {name=l10B sig_type=std_logic lab=vss}
T {holds the ramp while run is low} 1100 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 400 0 0 {name=MRP nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 430 0 1 {name=l11D sig_type=std_logic lab=runb}
C {lab_pin.sym} 1540 400 0 0 {name=l11G sig_type=std_logic lab=run}
C {lab_pin.sym} 1580 370 0 1 {name=l11S sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 1580 400 0 1 {name=l11B sig_type=std_logic lab=dvdd}
T {static inverter on dvdd} 1620 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MRN nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l12D sig_type=std_logic lab=runb}
C {lab_pin.sym} -20 600 0 0 {name=l12G sig_type=std_logic lab=run}
C {lab_pin.sym} 20 630 0 1 {name=l12S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l12B sig_type=std_logic lab=vss}
T {long against lvt leakage at dvdd} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 600 0 0 {name=MB1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=2 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l13D sig_type=std_logic lab=bot}
C {lab_pin.sym} 500 600 0 0 {name=l13G sig_type=std_logic lab=bot}
C {lab_pin.sym} 540 630 0 1 {name=l13S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 600 0 1 {name=l13B sig_type=std_logic lab=vss}
T {bot diode unit, six take I_osc and both cells} 580 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 600 0 0 {name=MB2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=2 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l14D sig_type=std_logic lab=bot}
C {lab_pin.sym} 1020 600 0 0 {name=l14G sig_type=std_logic lab=bot}
C {lab_pin.sym} 1060 630 0 1 {name=l14S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 600 0 1 {name=l14B sig_type=std_logic lab=vss}
T {unit} 1100 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 600 0 0 {name=MB3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=2 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l15D sig_type=std_logic lab=bot}
C {lab_pin.sym} 1540 600 0 0 {name=l15G sig_type=std_logic lab=bot}
C {lab_pin.sym} 1580 630 0 1 {name=l15S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 600 0 1 {name=l15B sig_type=std_logic lab=vss}
T {unit} 1620 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MB4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=2 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l16D sig_type=std_logic lab=bot}
C {lab_pin.sym} -20 800 0 0 {name=l16G sig_type=std_logic lab=bot}
C {lab_pin.sym} 20 830 0 1 {name=l16S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l16B sig_type=std_logic lab=vss}
T {unit} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 800 0 0 {name=MB5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=2 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l17D sig_type=std_logic lab=bot}
C {lab_pin.sym} 500 800 0 0 {name=l17G sig_type=std_logic lab=bot}
C {lab_pin.sym} 540 830 0 1 {name=l17S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 800 0 1 {name=l17B sig_type=std_logic lab=vss}
T {unit} 580 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 800 0 0 {name=MB6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=2 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l18D sig_type=std_logic lab=bot}
C {lab_pin.sym} 1020 800 0 0 {name=l18G sig_type=std_logic lab=bot}
C {lab_pin.sym} 1060 830 0 1 {name=l18S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 800 0 1 {name=l18B sig_type=std_logic lab=vss}
T {unit} 1100 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 800 0 0 {name=MM1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=2 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l19D sig_type=std_logic lab=pg}
C {lab_pin.sym} 1540 800 0 0 {name=l19G sig_type=std_logic lab=bot}
C {lab_pin.sym} 1580 830 0 1 {name=l19S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 800 0 1 {name=l19B sig_type=std_logic lab=vss}
T {mirror unit, eight take 4/3 of the bot current} 1620 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MM2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=2 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l20D sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 1000 0 0 {name=l20G sig_type=std_logic lab=bot}
C {lab_pin.sym} 20 1030 0 1 {name=l20S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l20B sig_type=std_logic lab=vss}
T {unit} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1000 0 0 {name=MM3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=2 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l21D sig_type=std_logic lab=pg}
C {lab_pin.sym} 500 1000 0 0 {name=l21G sig_type=std_logic lab=bot}
C {lab_pin.sym} 540 1030 0 1 {name=l21S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1000 0 1 {name=l21B sig_type=std_logic lab=vss}
T {unit} 580 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1000 0 0 {name=MM4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=2 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l22D sig_type=std_logic lab=pg}
C {lab_pin.sym} 1020 1000 0 0 {name=l22G sig_type=std_logic lab=bot}
C {lab_pin.sym} 1060 1030 0 1 {name=l22S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1000 0 1 {name=l22B sig_type=std_logic lab=vss}
T {unit} 1100 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1000 0 0 {name=MM5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=2 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 970 0 1 {name=l23D sig_type=std_logic lab=pg}
C {lab_pin.sym} 1540 1000 0 0 {name=l23G sig_type=std_logic lab=bot}
C {lab_pin.sym} 1580 1030 0 1 {name=l23S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1000 0 1 {name=l23B sig_type=std_logic lab=vss}
T {unit} 1620 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MM6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=2 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l24D sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 1200 0 0 {name=l24G sig_type=std_logic lab=bot}
C {lab_pin.sym} 20 1230 0 1 {name=l24S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l24B sig_type=std_logic lab=vss}
T {unit} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1200 0 0 {name=MM7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=2 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l25D sig_type=std_logic lab=pg}
C {lab_pin.sym} 500 1200 0 0 {name=l25G sig_type=std_logic lab=bot}
C {lab_pin.sym} 540 1230 0 1 {name=l25S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1200 0 1 {name=l25B sig_type=std_logic lab=vss}
T {unit} 580 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1200 0 0 {name=MM8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=2 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l26D sig_type=std_logic lab=pg}
C {lab_pin.sym} 1020 1200 0 0 {name=l26G sig_type=std_logic lab=bot}
C {lab_pin.sym} 1060 1230 0 1 {name=l26S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1200 0 1 {name=l26B sig_type=std_logic lab=vss}
T {unit} 1100 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1200 0 0 {name=MP1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=40 L=2.5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1230 0 1 {name=l27D sig_type=std_logic lab=pg}
C {lab_pin.sym} 1540 1200 0 0 {name=l27G sig_type=std_logic lab=pg}
C {lab_pin.sym} 1580 1170 0 1 {name=l27S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1580 1200 0 1 {name=l27B sig_type=std_logic lab=avdd}
T {diode unit, four units, wide for headroom at 0.9 V} 1620 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MP2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=40 L=2.5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l28D sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 1400 0 0 {name=l28G sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 1370 0 1 {name=l28S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 1400 0 1 {name=l28B sig_type=std_logic lab=avdd}
T {diode unit} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1400 0 0 {name=MP3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=40 L=2.5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1430 0 1 {name=l29D sig_type=std_logic lab=pg}
C {lab_pin.sym} 500 1400 0 0 {name=l29G sig_type=std_logic lab=pg}
C {lab_pin.sym} 540 1370 0 1 {name=l29S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 1400 0 1 {name=l29B sig_type=std_logic lab=avdd}
T {diode unit} 580 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1400 0 0 {name=MP4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=40 L=2.5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1430 0 1 {name=l30D sig_type=std_logic lab=pg}
C {lab_pin.sym} 1020 1400 0 0 {name=l30G sig_type=std_logic lab=pg}
C {lab_pin.sym} 1060 1370 0 1 {name=l30S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1060 1400 0 1 {name=l30B sig_type=std_logic lab=avdd}
T {diode unit} 1100 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1400 0 0 {name=MP5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=40 L=2.5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1430 0 1 {name=l31D sig_type=std_logic lab=g1}
C {lab_pin.sym} 1540 1400 0 0 {name=l31G sig_type=std_logic lab=pg}
C {lab_pin.sym} 1580 1370 0 1 {name=l31S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1580 1400 0 1 {name=l31B sig_type=std_logic lab=avdd}
T {first cell current, a quarter of the diode, 100 um2 against MP6} 1620 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MP6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=40 L=2.5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l32D sig_type=std_logic lab=g2}
C {lab_pin.sym} -20 1600 0 0 {name=l32G sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 1570 0 1 {name=l32S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 1600 0 1 {name=l32B sig_type=std_logic lab=avdd}
T {second cell current} 60 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1600 0 0 {name=MP7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1630 0 1 {name=l33D sig_type=std_logic lab=pg}
C {lab_pin.sym} 500 1600 0 0 {name=l33G sig_type=std_logic lab=en}
C {lab_pin.sym} 540 1570 0 1 {name=l33S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 1600 0 1 {name=l33B sig_type=std_logic lab=avdd}
T {parks the mirror off while disabled, off hard at dvdd} 580 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1600 0 0 {name=MT1A nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l34D sig_type=std_logic lab=m1}
C {lab_pin.sym} 1020 1600 0 0 {name=l34G sig_type=std_logic lab=g1}
C {lab_pin.sym} 1060 1630 0 1 {name=l34S sig_type=std_logic lab=t1a}
C {lab_pin.sym} 1060 1600 0 1 {name=l34B sig_type=std_logic lab=bot}
T {narrow device, four units in series, 320 um2} 1100 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1600 0 0 {name=MT1B nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1570 0 1 {name=l35D sig_type=std_logic lab=t1a}
C {lab_pin.sym} 1540 1600 0 0 {name=l35G sig_type=std_logic lab=g1}
C {lab_pin.sym} 1580 1630 0 1 {name=l35S sig_type=std_logic lab=t1b}
C {lab_pin.sym} 1580 1600 0 1 {name=l35B sig_type=std_logic lab=bot}
T {series unit} 1620 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=MT1C nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l36D sig_type=std_logic lab=t1b}
C {lab_pin.sym} -20 1800 0 0 {name=l36G sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 1830 0 1 {name=l36S sig_type=std_logic lab=t1c}
C {lab_pin.sym} 20 1800 0 1 {name=l36B sig_type=std_logic lab=bot}
T {series unit} 60 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1800 0 0 {name=MT1D nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1770 0 1 {name=l37D sig_type=std_logic lab=t1c}
C {lab_pin.sym} 500 1800 0 0 {name=l37G sig_type=std_logic lab=g1}
C {lab_pin.sym} 540 1830 0 1 {name=l37S sig_type=std_logic lab=bot}
C {lab_pin.sym} 540 1800 0 1 {name=l37B sig_type=std_logic lab=bot}
T {series unit} 580 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1800 0 0 {name=MT2A nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 1 {name=l38D sig_type=std_logic lab=g1}
C {lab_pin.sym} 1020 1800 0 0 {name=l38G sig_type=std_logic lab=g1}
C {lab_pin.sym} 1060 1830 0 1 {name=l38S sig_type=std_logic lab=m1}
C {lab_pin.sym} 1060 1800 0 1 {name=l38B sig_type=std_logic lab=m1}
T {wide device, five units in parallel, density ratio 20} 1100 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1800 0 0 {name=MT2B nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 1 {name=l39D sig_type=std_logic lab=g1}
C {lab_pin.sym} 1540 1800 0 0 {name=l39G sig_type=std_logic lab=g1}
C {lab_pin.sym} 1580 1830 0 1 {name=l39S sig_type=std_logic lab=m1}
C {lab_pin.sym} 1580 1800 0 1 {name=l39B sig_type=std_logic lab=m1}
T {parallel unit} 1620 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2000 0 0 {name=MT2C nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l40D sig_type=std_logic lab=g1}
C {lab_pin.sym} -20 2000 0 0 {name=l40G sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 2030 0 1 {name=l40S sig_type=std_logic lab=m1}
C {lab_pin.sym} 20 2000 0 1 {name=l40B sig_type=std_logic lab=m1}
T {parallel unit} 60 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2000 0 0 {name=MT2D nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1970 0 1 {name=l41D sig_type=std_logic lab=g1}
C {lab_pin.sym} 500 2000 0 0 {name=l41G sig_type=std_logic lab=g1}
C {lab_pin.sym} 540 2030 0 1 {name=l41S sig_type=std_logic lab=m1}
C {lab_pin.sym} 540 2000 0 1 {name=l41B sig_type=std_logic lab=m1}
T {parallel unit} 580 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 2000 0 0 {name=MT2E nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 1 {name=l42D sig_type=std_logic lab=g1}
C {lab_pin.sym} 1020 2000 0 0 {name=l42G sig_type=std_logic lab=g1}
C {lab_pin.sym} 1060 2030 0 1 {name=l42S sig_type=std_logic lab=m1}
C {lab_pin.sym} 1060 2000 0 1 {name=l42B sig_type=std_logic lab=m1}
T {parallel unit} 1100 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 2000 0 0 {name=MT3A nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1970 0 1 {name=l43D sig_type=std_logic lab=vth}
C {lab_pin.sym} 1540 2000 0 0 {name=l43G sig_type=std_logic lab=g2}
C {lab_pin.sym} 1580 2030 0 1 {name=l43S sig_type=std_logic lab=t3a}
C {lab_pin.sym} 1580 2000 0 1 {name=l43B sig_type=std_logic lab=m1}
T {narrow device, 320 um2} 1620 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2200 0 0 {name=MT3B nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l44D sig_type=std_logic lab=t3a}
C {lab_pin.sym} -20 2200 0 0 {name=l44G sig_type=std_logic lab=g2}
C {lab_pin.sym} 20 2230 0 1 {name=l44S sig_type=std_logic lab=t3b}
C {lab_pin.sym} 20 2200 0 1 {name=l44B sig_type=std_logic lab=m1}
T {series unit} 60 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2200 0 0 {name=MT3C nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2170 0 1 {name=l45D sig_type=std_logic lab=t3b}
C {lab_pin.sym} 500 2200 0 0 {name=l45G sig_type=std_logic lab=g2}
C {lab_pin.sym} 540 2230 0 1 {name=l45S sig_type=std_logic lab=t3c}
C {lab_pin.sym} 540 2200 0 1 {name=l45B sig_type=std_logic lab=m1}
T {series unit} 580 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 2200 0 0 {name=MT3D nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 1 {name=l46D sig_type=std_logic lab=t3c}
C {lab_pin.sym} 1020 2200 0 0 {name=l46G sig_type=std_logic lab=g2}
C {lab_pin.sym} 1060 2230 0 1 {name=l46S sig_type=std_logic lab=m1}
C {lab_pin.sym} 1060 2200 0 1 {name=l46B sig_type=std_logic lab=m1}
T {series unit} 1100 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 2200 0 0 {name=MT4A nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 2170 0 1 {name=l47D sig_type=std_logic lab=g2}
C {lab_pin.sym} 1540 2200 0 0 {name=l47G sig_type=std_logic lab=g2}
C {lab_pin.sym} 1580 2230 0 1 {name=l47S sig_type=std_logic lab=vth}
C {lab_pin.sym} 1580 2200 0 1 {name=l47B sig_type=std_logic lab=vth}
T {wide device, 400 um2} 1620 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2400 0 0 {name=MT4B nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l48D sig_type=std_logic lab=g2}
C {lab_pin.sym} -20 2400 0 0 {name=l48G sig_type=std_logic lab=g2}
C {lab_pin.sym} 20 2430 0 1 {name=l48S sig_type=std_logic lab=vth}
C {lab_pin.sym} 20 2400 0 1 {name=l48B sig_type=std_logic lab=vth}
T {parallel unit} 60 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2400 0 0 {name=MT4C nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2370 0 1 {name=l49D sig_type=std_logic lab=g2}
C {lab_pin.sym} 500 2400 0 0 {name=l49G sig_type=std_logic lab=g2}
C {lab_pin.sym} 540 2430 0 1 {name=l49S sig_type=std_logic lab=vth}
C {lab_pin.sym} 540 2400 0 1 {name=l49B sig_type=std_logic lab=vth}
T {parallel unit} 580 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 2400 0 0 {name=MT4D nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2370 0 1 {name=l50D sig_type=std_logic lab=g2}
C {lab_pin.sym} 1020 2400 0 0 {name=l50G sig_type=std_logic lab=g2}
C {lab_pin.sym} 1060 2430 0 1 {name=l50S sig_type=std_logic lab=vth}
C {lab_pin.sym} 1060 2400 0 1 {name=l50B sig_type=std_logic lab=vth}
T {parallel unit} 1100 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 2400 0 0 {name=MT4E nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 2370 0 1 {name=l51D sig_type=std_logic lab=g2}
C {lab_pin.sym} 1540 2400 0 0 {name=l51G sig_type=std_logic lab=g2}
C {lab_pin.sym} 1580 2430 0 1 {name=l51S sig_type=std_logic lab=vth}
C {lab_pin.sym} 1580 2400 0 1 {name=l51B sig_type=std_logic lab=vth}
T {parallel unit} 1620 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 2600 0 0 {name=D1 model=model__parasitic__diode_pw2dn area=4.5e-10 perim=9e-05 spiceprefix=X}
C {lab_pin.sym} 0 2630 0 0 {name=l52d0 sig_type=std_logic lab=bot}
C {lab_pin.sym} 0 2570 0 1 {name=l52d1 sig_type=std_logic lab=avdd}
T {well of the first narrow device} 60 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 520 2600 0 0 {name=D2 model=model__parasitic__diode_pw2dn area=9e-10 perim=0.00013 spiceprefix=X}
C {lab_pin.sym} 520 2630 0 0 {name=l53d0 sig_type=std_logic lab=m1}
C {lab_pin.sym} 520 2570 0 1 {name=l53d1 sig_type=std_logic lab=avdd}
T {shared well of the first wide and second narrow devices} 580 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1040 2600 0 0 {name=D3 model=model__parasitic__diode_pw2dn area=5.5e-10 perim=0.0001 spiceprefix=X}
C {lab_pin.sym} 1040 2630 0 0 {name=l54d0 sig_type=std_logic lab=vth}
C {lab_pin.sym} 1040 2570 0 1 {name=l54d1 sig_type=std_logic lab=avdd}
T {well of the second wide device} 1100 2640 0 0 0.2 0.2 {}
C {capa.sym} 1560 2600 0 0 {name=C7 m=1 value=20f}
C {lab_pin.sym} 1560 2570 0 1 {name=l55p sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1560 2630 0 0 {name=l55m sig_type=std_logic lab=vss}
T {route to the comparator and the DAC} 1620 2640 0 0 0.2 0.2 {}
C {capa.sym} 0 2800 0 0 {name=C8 m=1 value=100f}
C {lab_pin.sym} 0 2770 0 1 {name=l56p sig_type=std_logic lab=bot}
C {lab_pin.sym} 0 2830 0 0 {name=l56m sig_type=std_logic lab=vss}
T {bottom plates of C1 to C6 and wiring} 60 2840 0 0 0.2 0.2 {}
C {capa.sym} 520 2800 0 0 {name=C9 m=1 value=10f}
C {lab_pin.sym} 520 2770 0 1 {name=l57p sig_type=std_logic lab=vth}
C {lab_pin.sym} 520 2830 0 0 {name=l57m sig_type=std_logic lab=vss}
T {route to the comparator} 580 2840 0 0 0.2 0.2 {}
C {capa.sym} 1040 2800 0 0 {name=C10 m=1 value=5f}
C {lab_pin.sym} 1040 2770 0 1 {name=l58p sig_type=std_logic lab=m1}
C {lab_pin.sym} 1040 2830 0 0 {name=l58m sig_type=std_logic lab=vss}
T {wiring} 1100 2840 0 0 0.2 0.2 {}
C {capa.sym} 1560 2800 0 0 {name=C11 m=1 value=5f}
C {lab_pin.sym} 1560 2770 0 1 {name=l59p sig_type=std_logic lab=g1}
C {lab_pin.sym} 1560 2830 0 0 {name=l59m sig_type=std_logic lab=vss}
T {wiring} 1620 2840 0 0 0.2 0.2 {}
C {capa.sym} 0 3000 0 0 {name=C12 m=1 value=5f}
C {lab_pin.sym} 0 2970 0 1 {name=l60p sig_type=std_logic lab=g2}
C {lab_pin.sym} 0 3030 0 0 {name=l60m sig_type=std_logic lab=vss}
T {wiring} 60 3040 0 0 0.2 0.2 {}
C {capa.sym} 520 3000 0 0 {name=C13 m=1 value=5f}
C {lab_pin.sym} 520 2970 0 1 {name=l61p sig_type=std_logic lab=pg}
C {lab_pin.sym} 520 3030 0 0 {name=l61m sig_type=std_logic lab=vss}
T {mirror gate line} 580 3040 0 0 0.2 0.2 {}
