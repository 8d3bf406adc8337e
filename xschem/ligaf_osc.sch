v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ligaf_osc: replica gm-C relaxation oscillator (ramp on C1-C6, threshold vth from two self-cascode cells on bot)} -1000 -1120 0 0 0.4 0.4 {}
T {The capacitor hangs between ramp and bot, and bot carries I_osc to vss in both phases. The reset shorts the plates,
so every ramp starts from exactly zero across the capacitor, and vth rides on bot through the two cells.
Reset switches: the plates sit between 0.2 and 0.55 V, where a pfet with its gate at 0 V has almost no drive, so the
switches are lvt nfets driven to dvdd. Open, their gates are at 0 V and their Vgs is minus bot: 0.3 pA for both at ff, 70 C.} -1000 -1070 0 0 0.22 0.22 {layer=8}
T {BOT SINK AND CELL BIAS: the cell currents return through bot, so the mirror is a loop
with a gain of 2/3: bot carries 3 I_osc and each cell I_osc. The loop's start-up slew on
pg sets how soon vth is ready after en, so MP1 is the large device.} 270 -960 0 0 0.22 0.22 {layer=8}
T {THRESHOLD CELLS: each is a self-cascode pair at a density ratio N of 20 with its body
on its source, so m1 - bot = n UT ln 2N (the narrow device also carries the second
cell's current) and vth - m1 = n UT ln N, about 0.2 V in all.} 820 -810 0 0 0.22 0.22 {layer=8}
T {MEN: opens while disabled, so
DAC leakage does not reach bot} -740 -470 0 0 0.22 0.22 {layer=8}
T {C1-C5: 1.82 pF units, bottom
plate on bot keeps the ramp
node light; C6: trim for
f_osc near 11 fc (C1-C6 about 9.8 pF)} -520 -150 0 0 0.22 0.22 {layer=8}
T {MS1: closed by the output pulse,
settles 10 pF well inside 1 us} -840 -150 0 0 0.22 0.22 {layer=8}
T {MS2: holds the ramp
while run is low} -240 -330 0 0 0.22 0.22 {layer=8}
T {C7: route to the
comparator and the DAC} -390 -380 0 0 0.22 0.22 {layer=8}
T {MRP: static inverter on dvdd
MRN: long against lvt
leakage at dvdd} -140 -60 0 0 0.22 0.22 {layer=8}
T {CB: holds bot against the
charge of the ramp node at
each reset
C8: bottom plates of C1 to
C6 and wiring} -840 80 0 0 0.22 0.22 {layer=8}
T {MM1-8} 175 -90 0 1 0.2 0.2 {}
T {MB1-6} 265 -90 0 1 0.2 0.2 {}
T {MM1-MM8 (left): mirror units, eight take 4/3 of the bot current
MB1-MB6 (right): bot diode units, six take I_osc and both cells} -40 70 0 0 0.22 0.22 {layer=8}
T {MP1-4} 105 -770 0 1 0.2 0.2 {}
T {MP1-MP4: diode units, four units,
wide for headroom at 0.9 V} 60 -890 0 0 0.22 0.22 {layer=8}
T {MP7: parks the mirror off
while disabled, off hard at dvdd} -210 -890 0 0 0.22 0.22 {layer=8}
T {C13: mirror
gate line} 210 -380 0 0 0.22 0.22 {layer=8}
T {MP5: first cell current, a quarter
of the diode, 100 um2 against MP6
MP6: second cell current} 500 -890 0 0 0.22 0.22 {layer=8}
T {MT2A-E} 445 -360 0 1 0.2 0.2 {}
T {MT2A-E: wide device, five units
in parallel, density ratio 20} 500 -600 0 0 0.22 0.22 {layer=8}
T {MT1A: narrow device, four units
in series, 320 um2
MT1B-D: series units} 500 -150 0 0 0.22 0.22 {layer=8}
T {MT4A-E} 765 -670 0 1 0.2 0.2 {}
T {MT4A-E: wide device, 400 um2} 820 -710 0 0 0.22 0.22 {layer=8}
T {MT3A: narrow device, 320 um2
MT3B-D: series units} 820 -460 0 0 0.22 0.22 {layer=8}
T {CV: holds vth against the
comparator's kick at each
decision; vth is a nA node} 1130 -550 0 0 0.22 0.22 {layer=8}
T {D1: well of the first narrow device
D2: shared well of the first wide
and second narrow devices
D3: well of the second wide device} 840 -200 0 0 0.22 0.22 {layer=8}
T {C9: route to the comparator
C10-C12: wiring} 840 -80 0 0 0.22 0.22 {layer=8}
C {iopin.sym} -1000 -800 0 1 {name=p1 lab=avdd}
C {iopin.sym} -1000 260 0 1 {name=p2 lab=vss}
C {iopin.sym} -1000 -760 0 1 {name=p3 lab=dvdd}
C {ipin.sym} -1000 -450 0 0 {name=p4 lab=iosc}
C {ipin.sym} -1000 -390 0 0 {name=p5 lab=en}
C {ipin.sym} -1000 -340 0 0 {name=p6 lab=run}
C {ipin.sym} -1000 -210 0 0 {name=p7 lab=fire}
C {opin.sym} 1360 -900 0 0 {name=p8 lab=ramp}
C {opin.sym} 1360 -600 0 0 {name=p9 lab=vth}
C {sky130_fd_pr/cap_mim_m3_1.sym} -540 -210 0 0 {name=C1,C2,C3,C4,C5 text_size_2=0 text_size_5=0 text_size_6=0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -420 -210 0 0 {name=C6 text_size_2=0 text_size_5=0 text_size_6=0 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 100 0 0 {name=CB text_size_2=0 text_size_5=0 text_size_6=0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -540 0 0 {name=CV text_size_2=0 text_size_5=0 text_size_6=0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 -390 0 0 {name=MEN text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.5 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -680 -210 0 0 {name=MS1 text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.5 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -210 0 1 {name=MS2 text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.5 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -60 -240 0 1 {name=MRP text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -60 -120 0 1 {name=MRN text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -60 0 0 {name=MB1,MB2,MB3,MB4,MB5,MB6 text_size_8=0 text_size_5=0 text_size_0=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=2 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -60 0 1 {name=MM1,MM2,MM3,MM4,MM5,MM6,MM7,MM8 text_size_8=0 text_size_5=0 text_size_0=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=2 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 -740 0 0 {name=MP1,MP2,MP3,MP4 text_size_7=0 text_size_5=0 text_size_0=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=40 L=2.5 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 -740 0 0 {name=MP5 text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=40 L=2.5 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 -740 0 0 {name=MP6 text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=40 L=2.5 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -40 -740 0 0 {name=MP7 text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -250 0 0 {name=MT1A text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -170 0 0 {name=MT1B text_size_8=0 text_size_5=0 text_size_6=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -90 0 0 {name=MT1C text_size_8=0 text_size_5=0 text_size_6=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -10 0 0 {name=MT1D text_size_8=0 text_size_5=0 text_size_6=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -330 0 0 {name=MT2A,MT2B,MT2C,MT2D,MT2E text_size_8=0 text_size_5=0 text_size_0=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -560 0 0 {name=MT3A text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -480 0 0 {name=MT3B text_size_8=0 text_size_5=0 text_size_6=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -400 0 0 {name=MT3C text_size_8=0 text_size_5=0 text_size_6=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -320 0 0 {name=MT3D text_size_8=0 text_size_5=0 text_size_6=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -640 0 0 {name=MT4A,MT4B,MT4C,MT4D,MT4E text_size_8=0 text_size_5=0 text_size_0=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/diode.sym} 560 10 0 1 {name=D1 text_size_1=0 text_size_2=0 model=model__parasitic__diode_pw2dn area=4.5e-10 perim=9e-05 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 600 -320 0 1 {name=D2 text_size_1=0 text_size_2=0 model=model__parasitic__diode_pw2dn area=9e-10 perim=0.00013 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 940 -630 0 1 {name=D3 text_size_1=0 text_size_2=0 model=model__parasitic__diode_pw2dn area=5.5e-10 perim=0.0001 spiceprefix=X}
C {capa.sym} -330 -220 0 0 {name=C7 text_size_6=0 m=1 value=20f}
C {capa.sym} -480 100 0 0 {name=C8 text_size_6=0 m=1 value=100f}
C {capa.sym} 1020 -540 0 0 {name=C9 text_size_6=0 m=1 value=10f}
C {capa.sym} 720 -230 0 0 {name=C10 text_size_6=0 m=1 value=5f}
C {capa.sym} 340 -190 0 0 {name=C11 text_size_6=0 m=1 value=5f}
C {capa.sym} 660 -420 0 0 {name=C12 text_size_6=0 m=1 value=5f}
C {capa.sym} 180 -340 0 0 {name=C13 text_size_6=0 m=1 value=5f}
C {lab_pin.sym} -780 -390 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -660 -210 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 -210 0 0 {name=l3 sig_type=std_logic lab=vss}
C {gnd.sym} -330 -190 0 0 {name=l4 lab=vss global=false}
C {lab_wire.sym} -720 -280 0 0 {name=l5 sig_type=std_logic lab=ramp}
C {vdd.sym} -80 -270 0 0 {name=l6 lab=dvdd global=false}
C {gnd.sym} -80 -90 0 0 {name=l7 lab=vss global=false}
C {lab_wire.sym} -130 -180 0 0 {name=l8 sig_type=std_logic lab=runb}
C {lab_pin.sym} 0 -180 0 1 {name=l9 sig_type=std_logic lab=run}
C {lab_wire.sym} -320 40 0 0 {name=l10 sig_type=std_logic lab=bot}
C {gnd.sym} -600 130 0 0 {name=l11 lab=vss global=false}
C {gnd.sym} -480 130 0 0 {name=l12 lab=vss global=false}
C {gnd.sym} 120 -30 0 0 {name=l13 lab=vss global=false}
C {gnd.sym} 280 -30 0 0 {name=l14 lab=vss global=false}
C {vdd.sym} 120 -770 0 0 {name=l15 lab=avdd global=false}
C {lab_wire.sym} 120 -500 0 0 {name=l16 sig_type=std_logic lab=pg}
C {gnd.sym} 180 -310 0 0 {name=l17 lab=vss global=false}
C {vdd.sym} -20 -770 0 0 {name=l18 lab=avdd global=false}
C {lab_pin.sym} -80 -740 0 0 {name=l19 sig_type=std_logic lab=en}
C {vdd.sym} 460 -770 0 0 {name=l20 lab=avdd global=false}
C {vdd.sym} 780 -770 0 0 {name=l21 lab=avdd global=false}
C {lab_wire.sym} 270 -830 0 0 {name=l22 sig_type=std_logic lab=pg}
C {lab_wire.sym} 460 -620 0 0 {name=l23 sig_type=std_logic lab=g1}
C {lab_pin.sym} 460 -250 0 1 {name=l24 sig_type=std_logic lab=bot}
C {lab_pin.sym} 460 -170 0 1 {name=l25 sig_type=std_logic lab=bot}
C {lab_wire.sym} 460 -210 0 1 {name=l26 sig_type=std_logic lab=t1a}
C {lab_pin.sym} 460 -90 0 1 {name=l27 sig_type=std_logic lab=bot}
C {lab_wire.sym} 460 -130 0 1 {name=l28 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 460 -10 0 1 {name=l29 sig_type=std_logic lab=bot}
C {lab_wire.sym} 460 -50 0 1 {name=l30 sig_type=std_logic lab=t1c}
C {lab_wire.sym} 540 -290 0 0 {name=l31 sig_type=std_logic lab=m1}
C {lab_wire.sym} 780 -690 0 1 {name=l32 sig_type=std_logic lab=g2}
C {lab_pin.sym} 780 -560 0 1 {name=l33 sig_type=std_logic lab=m1}
C {lab_pin.sym} 780 -480 0 1 {name=l34 sig_type=std_logic lab=m1}
C {lab_wire.sym} 780 -520 0 1 {name=l35 sig_type=std_logic lab=t3a}
C {lab_pin.sym} 780 -400 0 1 {name=l36 sig_type=std_logic lab=m1}
C {lab_wire.sym} 780 -440 0 1 {name=l37 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 780 -320 0 1 {name=l38 sig_type=std_logic lab=m1}
C {lab_wire.sym} 780 -360 0 1 {name=l39 sig_type=std_logic lab=t3c}
C {lab_wire.sym} 1220 -600 0 0 {name=l40 sig_type=std_logic lab=vth}
C {vdd.sym} 940 -660 0 0 {name=l41 lab=avdd global=false}
C {gnd.sym} 1020 -510 0 0 {name=l42 lab=vss global=false}
C {vdd.sym} 560 -20 0 0 {name=l43 lab=avdd global=false}
C {vdd.sym} 600 -350 0 0 {name=l44 lab=avdd global=false}
C {gnd.sym} 720 -200 0 0 {name=l45 lab=vss global=false}
C {gnd.sym} 340 -160 0 0 {name=l46 lab=vss global=false}
C {gnd.sym} 660 -390 0 0 {name=l47 lab=vss global=false}
N -1000 -450 -780 -450 {}
N -780 -450 -780 -420 {}
N -1000 -390 -820 -390 {}
N -780 -360 -780 -280 {}
N -1000 -210 -700 -210 {}
N -660 -280 -660 -240 {}
N -660 -180 -660 40 {}
N -540 -280 -540 -240 {}
N -540 -180 -540 40 {}
N -420 -280 -420 -240 {}
N -420 -180 -420 40 {}
N -220 -280 -220 -240 {}
N -220 -180 -220 40 {}
N -780 -280 -660 -280 {}
N -660 -280 -540 -280 {}
N -540 -280 -420 -280 {}
N -420 -280 -330 -280 {}
N -330 -280 -220 -280 {}
N -330 -280 -330 -250 {}
N -80 -240 -80 -270 {}
N -80 -120 -80 -90 {}
N -80 -210 -80 -180 {}
N -80 -180 -80 -150 {}
N -80 -180 -180 -180 {}
N -180 -180 -180 -210 {}
N -40 -240 -20 -240 {}
N -20 -240 -20 -180 {}
N -20 -180 -20 -120 {}
N -20 -120 -40 -120 {}
N -20 -180 0 -180 {}
N -660 40 -600 40 {}
N -600 40 -540 40 {}
N -540 40 -480 40 {}
N -480 40 -420 40 {}
N -420 40 -220 40 {}
N -220 40 200 40 {}
N -600 40 -600 70 {}
N -480 40 -480 70 {}
N -220 -280 -220 -900 {}
N -220 -900 1360 -900 {}
N 120 -60 120 -30 {}
N 280 -60 280 -30 {}
N 160 -60 200 -60 {}
N 200 -60 240 -60 {}
N 200 -60 200 -120 {}
N 200 -120 280 -120 {}
N 280 -120 280 -90 {}
N 200 -60 200 40 {}
N 120 -740 120 -770 {}
N 80 -740 60 -740 {}
N 60 -740 60 -830 {}
N 60 -740 60 -660 {}
N 60 -660 120 -660 {}
N 120 -710 120 -660 {}
N 120 -660 120 -400 {}
N 120 -400 120 -90 {}
N 120 -400 180 -400 {}
N 180 -400 180 -370 {}
N -20 -740 -20 -770 {}
N -20 -710 -20 -660 {}
N -20 -660 60 -660 {}
N -60 -740 -80 -740 {}
N 460 -740 460 -770 {}
N 780 -740 780 -770 {}
N 60 -830 400 -830 {}
N 400 -830 720 -830 {}
N 420 -740 400 -740 {}
N 400 -740 400 -830 {}
N 740 -740 720 -740 {}
N 720 -740 720 -830 {}
N 460 -330 460 -300 {}
N 460 -710 460 -560 {}
N 460 -560 460 -390 {}
N 460 -390 460 -360 {}
N 460 -390 400 -390 {}
N 400 -390 400 -330 {}
N 420 -330 400 -330 {}
N 420 -250 400 -250 {}
N 460 -300 460 -290 {}
N 460 -290 460 -280 {}
N 420 -170 400 -170 {}
N 460 -220 460 -210 {}
N 460 -210 460 -200 {}
N 420 -90 400 -90 {}
N 460 -140 460 -130 {}
N 460 -130 460 -120 {}
N 420 -10 400 -10 {}
N 460 -60 460 -50 {}
N 460 -50 460 -40 {}
N 400 -330 400 -250 {}
N 400 -250 400 -170 {}
N 400 -170 400 -90 {}
N 400 -90 400 -10 {}
N 460 20 460 40 {}
N 460 -290 600 -290 {}
N 600 -290 720 -290 {}
N 720 -290 780 -290 {}
N 780 -640 780 -610 {}
N 780 -710 780 -700 {}
N 780 -700 780 -670 {}
N 780 -700 720 -700 {}
N 720 -700 720 -640 {}
N 740 -640 720 -640 {}
N 740 -560 720 -560 {}
N 780 -610 780 -600 {}
N 780 -600 780 -590 {}
N 740 -480 720 -480 {}
N 780 -530 780 -520 {}
N 780 -520 780 -510 {}
N 740 -400 720 -400 {}
N 780 -450 780 -440 {}
N 780 -440 780 -430 {}
N 740 -320 720 -320 {}
N 780 -370 780 -360 {}
N 780 -360 780 -350 {}
N 720 -640 720 -560 {}
N 720 -560 720 -480 {}
N 720 -480 720 -400 {}
N 720 -400 720 -320 {}
N 780 -600 940 -600 {}
N 940 -600 1020 -600 {}
N 1020 -600 1100 -600 {}
N 1100 -600 1360 -600 {}
N 1020 -600 1020 -570 {}
N 1100 -600 1100 -570 {}
N 1100 -510 1100 40 {}
N 200 40 460 40 {}
N 460 40 560 40 {}
N 560 40 1100 40 {}
N 720 -290 720 -260 {}
N 400 -250 340 -250 {}
N 340 -250 340 -220 {}
N 720 -480 660 -480 {}
N 660 -480 660 -450 {}
