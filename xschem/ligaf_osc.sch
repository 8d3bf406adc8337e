v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ligaf_osc: replica gm-C relaxation oscillator, two ramps in alternation (banks A and B on bot, threshold vth from two self-cascode cells)} -1700 -2000 0 0 0.4 0.4 {}
T {Each bank hangs between its ramp and bot, and bot carries I_osc to vss in every phase. A latch steers I_osc into one bank
while the other is held in reset, and each comparator decision flips it, so I_osc is never interrupted and every ramp starts
from zero across its capacitor. The sequencer keeps one order at each flip: the new bank's steering switch closes while its reset
still holds it, then the old bank's steering switch opens, then the new bank's reset opens and the old bank's reset closes.
While run is low both resets are closed and the latch points at bank A, so the first ramp starts as every later one does.} -1700 -1950 0 0 0.22 0.22 {layer=8}
T {Switches: the plates sit between 0.2 and 0.55 V, where a pfet with its gate at 0 V has almost no drive, so the steering
and reset switches are lvt nfets driven to dvdd. Open, their Vgs is minus bot.} -1700 -1820 0 0 0.22 0.22 {layer=8}
T {LATCH AND OUTPUT} -1700 -1770 0 0 0.22 0.22 {layer=8}
T {DELAY LINE} -1700 -1370 0 0 0.22 0.22 {layer=8}
T {SWITCH DRIVERS} -1700 -960 0 0 0.22 0.22 {layer=8}
T {BANKS A AND B} -1700 -510 0 0 0.22 0.22 {layer=8}
T {MRP, MRN: run inverted for the latch;
MRN long against lvt leakage at dvdd} -1640 -1740 0 0 0.22 0.22 {layer=8}
T {MQP1-3, MQN1-3: q = NOR(runb, decb, qb),
MQBP1-2, MQBN1-2: qb = NOR(q, deca);
gates of the inverters' size (pfet L = 0.5,
lvt L = 1): leakage at dvdd, ns edges} -1130 -1780 0 0 0.22 0.22 {layer=8}
T {MOP, MON: buffer osc_out,
which toggles once a ramp} -320 -1650 0 0 0.22 0.22 {layer=8}
T {MD1P, MD1N, CD1: about 40 to 150 ns from
q to d1, long devices into 0.2 pF; the
steering switches overlap for this time} -1640 -1340 0 0 0.22 0.22 {layer=8}
T {MD3P, MD3N, CD3: about 0.3 to 1 us
from d1 to d2; the new bank's reset holds it
this long after the old steering switch opens,
while the charge of the overlap drains;
MD3P shorter so both edges take as long} -1000 -1340 0 0 0.22 0.22 {layer=8}
T {MD2, MD4 to MD6: sharpen
the slow edges} -560 -1340 0 0 0.22 0.22 {layer=8}
T {steera = NAND(q, d1), steerb = NAND(qb, d1b): the new side closes at once, the old opens at d1
reseta = NAND(run, d2b), resetb = NAND(run, d2): both close while run is low
MSAP1 to MRBN2: inverter sizes, they drive one switch gate each} -1640 -600 0 0 0.22 0.22 {layer=8}
T {MEN: opens while disabled, so
DAC leakage does not reach bot} -1640 -370 0 0 0.22 0.22 {layer=8}
T {MSA, MSB: steering, long so that the overlap
passes about 2 uA old bank to new bank's reset;
1 nA drops 40 uV across it} -1360 -470 0 0 0.22 0.22 {layer=8}
T {C1A-C5A, C1B-C5B: 1.82 pF units, bottom
plate on bot keeps the ramp node light;
C6A, C6B: trim for f_osc near 11 fc
(each bank about 9.8 pF)} -1200 70 0 0 0.22 0.22 {layer=8}
T {MRA, MRB: reset, small for little charge
at release (under 0.1 mV on 10 pF); a
whole ramp to settle its bank} -1200 180 0 0 0.22 0.22 {layer=8}
T {C7A, C7B: route to the
comparator and the DAC} -240 -110 0 0 0.22 0.22 {layer=8}
T {CB: holds bot against the charge of
each reset
C8: bottom plates of both banks and wiring} -840 160 0 0 0.22 0.22 {layer=8}
T {BOT SINK AND CELL BIAS: the cell currents return through bot, so the mirror is a loop
with a gain of 2/3: bot carries 3 I_osc and each cell I_osc. The loop's start-up slew on
pg sets how soon vth is ready after en, so MP1 is the large device.} 270 -960 0 0 0.22 0.22 {layer=8}
T {THRESHOLD CELLS: each is a self-cascode pair at a density ratio N of 20 with its body
on its source, so m1 - bot = n UT ln 2N (the narrow device also carries the second
cell's current) and vth - m1 = n UT ln N, about 0.2 V in all.} 820 -810 0 0 0.22 0.22 {layer=8}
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
C {iopin.sym} -1700 -660 0 1 {name=p1 lab=avdd}
C {iopin.sym} -1700 260 0 1 {name=p2 lab=vss}
C {iopin.sym} -1700 -620 0 1 {name=p3 lab=dvdd}
C {ipin.sym} -1700 -450 0 0 {name=p4 lab=iosc}
C {ipin.sym} -1700 -390 0 0 {name=p5 lab=en}
C {ipin.sym} -1700 -1500 0 0 {name=p6 lab=run}
C {ipin.sym} -1700 -1460 0 0 {name=p7 lab=deca}
C {ipin.sym} -1700 -1420 0 0 {name=p8 lab=decb}
C {opin.sym} -130 -1500 0 0 {name=p9 lab=osc_out}
C {opin.sym} -800 -200 0 0 {name=p10 lab=rampa}
C {opin.sym} -160 -200 0 0 {name=p11 lab=rampb}
C {opin.sym} 1360 -600 0 0 {name=p12 lab=vth}
C {sky130_fd_pr/pfet_01v8.sym} -1500 -1560 0 0 {name=MRP text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1500 -1440 0 0 {name=MRN text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {vdd.sym} -1480 -1590 0 0 {name=l101 lab=dvdd global=false}
C {gnd.sym} -1480 -1410 0 0 {name=l102 lab=vss global=false}
C {lab_pin.sym} -1480 -1560 0 1 {name=l103 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -1480 -1440 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_wire.sym} -1400 -1500 0 0 {name=l105 sig_type=std_logic lab=runb}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -1720 0 0 {name=MQP1 text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.5 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -1640 0 0 {name=MQP2 text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.5 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -1560 0 0 {name=MQP3 text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.5 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1200 -1440 0 0 {name=MQN1 text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=nfet_01v8_lvt spiceprefix=X}
C {gnd.sym} -1180 -1410 0 0 {name=l106 lab=vss global=false}
C {lab_pin.sym} -1180 -1440 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1060 -1440 0 0 {name=MQN2 text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=nfet_01v8_lvt spiceprefix=X}
C {gnd.sym} -1040 -1410 0 0 {name=l108 lab=vss global=false}
C {lab_pin.sym} -1040 -1440 0 1 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -920 -1440 0 0 {name=MQN3 text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=nfet_01v8_lvt spiceprefix=X}
C {gnd.sym} -900 -1410 0 0 {name=l110 lab=vss global=false}
C {lab_pin.sym} -900 -1440 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1220 -1640 0 0 {name=l112 sig_type=std_logic lab=decb}
C {lab_pin.sym} -1080 -1440 0 0 {name=l113 sig_type=std_logic lab=decb}
C {lab_pin.sym} -1220 -1720 0 0 {name=l114 sig_type=std_logic lab=qb}
C {lab_pin.sym} -940 -1440 0 0 {name=l115 sig_type=std_logic lab=qb}
C {lab_pin.sym} -1180 -1720 0 1 {name=l116 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -1180 -1640 0 1 {name=l117 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -1180 -1560 0 1 {name=l118 sig_type=std_logic lab=dvdd}
C {vdd.sym} -1180 -1750 0 0 {name=l119 lab=dvdd global=false}
C {lab_wire.sym} -860 -1500 0 0 {name=l120 sig_type=std_logic lab=q}
C {sky130_fd_pr/pfet_01v8.sym} -680 -1640 0 0 {name=MQBP1 text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.5 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -680 -1560 0 0 {name=MQBP2 text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.5 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -680 -1440 0 0 {name=MQBN1 text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=nfet_01v8_lvt spiceprefix=X}
C {gnd.sym} -660 -1410 0 0 {name=l121 lab=vss global=false}
C {lab_pin.sym} -660 -1440 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -540 -1440 0 0 {name=MQBN2 text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=nfet_01v8_lvt spiceprefix=X}
C {gnd.sym} -520 -1410 0 0 {name=l123 lab=vss global=false}
C {lab_pin.sym} -520 -1440 0 1 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} -700 -1640 0 0 {name=l125 sig_type=std_logic lab=deca}
C {lab_pin.sym} -560 -1440 0 0 {name=l126 sig_type=std_logic lab=deca}
C {lab_pin.sym} -660 -1640 0 1 {name=l127 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -660 -1560 0 1 {name=l128 sig_type=std_logic lab=dvdd}
C {vdd.sym} -660 -1670 0 0 {name=l129 lab=dvdd global=false}
C {lab_wire.sym} -480 -1500 0 0 {name=l130 sig_type=std_logic lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} -310 -1560 0 0 {name=MOP text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.5 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -310 -1440 0 0 {name=MON text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=nfet_01v8_lvt spiceprefix=X}
C {vdd.sym} -290 -1590 0 0 {name=l131 lab=dvdd global=false}
C {gnd.sym} -290 -1410 0 0 {name=l132 lab=vss global=false}
C {lab_pin.sym} -290 -1560 0 1 {name=l133 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -290 -1440 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1540 -1100 0 0 {name=l135 sig_type=std_logic lab=q}
C {sky130_fd_pr/pfet_01v8.sym} -1500 -1160 0 0 {name=MD1P text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=4 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1500 -1040 0 0 {name=MD1N text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=8 model=nfet_01v8_lvt spiceprefix=X}
C {vdd.sym} -1480 -1190 0 0 {name=l136 lab=dvdd global=false}
C {gnd.sym} -1480 -1010 0 0 {name=l137 lab=vss global=false}
C {lab_pin.sym} -1480 -1160 0 1 {name=l138 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -1480 -1040 0 1 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1420 -1070 0 0 {name=CD1 text_size_2=0 text_size_5=0 text_size_6=0 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {gnd.sym} -1420 -1040 0 0 {name=l140 lab=vss global=false}
C {sky130_fd_pr/pfet_01v8.sym} -1220 -1160 0 0 {name=MD2P text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.5 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1220 -1040 0 0 {name=MD2N text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=nfet_01v8_lvt spiceprefix=X}
C {vdd.sym} -1200 -1190 0 0 {name=l141 lab=dvdd global=false}
C {gnd.sym} -1200 -1010 0 0 {name=l142 lab=vss global=false}
C {lab_pin.sym} -1200 -1160 0 1 {name=l143 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -1200 -1040 0 1 {name=l144 sig_type=std_logic lab=vss}
C {lab_wire.sym} -1160 -1100 0 0 {name=l145 sig_type=std_logic lab=d1}
C {sky130_fd_pr/pfet_01v8.sym} -990 -1160 0 0 {name=MD3P text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=3.5 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -990 -1040 0 0 {name=MD3N text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {vdd.sym} -970 -1190 0 0 {name=l146 lab=dvdd global=false}
C {gnd.sym} -970 -1010 0 0 {name=l147 lab=vss global=false}
C {lab_pin.sym} -970 -1160 0 1 {name=l148 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -970 -1040 0 1 {name=l149 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -910 -1070 0 0 {name=CD3 text_size_2=0 text_size_5=0 text_size_6=0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {gnd.sym} -910 -1040 0 0 {name=l150 lab=vss global=false}
C {sky130_fd_pr/pfet_01v8.sym} -710 -1160 0 0 {name=MD4P text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.5 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -710 -1040 0 0 {name=MD4N text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=nfet_01v8_lvt spiceprefix=X}
C {vdd.sym} -690 -1190 0 0 {name=l151 lab=dvdd global=false}
C {gnd.sym} -690 -1010 0 0 {name=l152 lab=vss global=false}
C {lab_pin.sym} -690 -1160 0 1 {name=l153 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -690 -1040 0 1 {name=l154 sig_type=std_logic lab=vss}
C {lab_wire.sym} -640 -1100 0 0 {name=l155 sig_type=std_logic lab=d2}
C {sky130_fd_pr/pfet_01v8.sym} -480 -1160 0 0 {name=MD5P text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.5 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -480 -1040 0 0 {name=MD5N text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=nfet_01v8_lvt spiceprefix=X}
C {vdd.sym} -460 -1190 0 0 {name=l156 lab=dvdd global=false}
C {gnd.sym} -460 -1010 0 0 {name=l157 lab=vss global=false}
C {lab_pin.sym} -460 -1160 0 1 {name=l158 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -460 -1040 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} -330 -1100 0 1 {name=l160 sig_type=std_logic lab=d2b}
C {lab_pin.sym} -220 -1100 0 0 {name=l161 sig_type=std_logic lab=d1}
C {sky130_fd_pr/pfet_01v8.sym} -180 -1160 0 0 {name=MD6P text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.5 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -180 -1040 0 0 {name=MD6N text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=nfet_01v8_lvt spiceprefix=X}
C {vdd.sym} -160 -1190 0 0 {name=l162 lab=dvdd global=false}
C {gnd.sym} -160 -1010 0 0 {name=l163 lab=vss global=false}
C {lab_pin.sym} -160 -1160 0 1 {name=l164 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -160 -1040 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} -30 -1100 0 1 {name=l166 sig_type=std_logic lab=d1b}
C {lab_pin.sym} -1600 -800 0 0 {name=l167 sig_type=std_logic lab=q}
C {sky130_fd_pr/pfet_01v8.sym} -1560 -860 0 0 {name=MSAP1 text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.5 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1420 -860 0 0 {name=MSAP2 text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.5 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1560 -740 0 0 {name=MSAN1 text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1560 -660 0 0 {name=MSAN2 text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1440 -860 0 0 {name=l168 sig_type=std_logic lab=d1}
C {lab_pin.sym} -1580 -660 0 0 {name=l169 sig_type=std_logic lab=d1}
C {vdd.sym} -1540 -890 0 0 {name=l170 lab=dvdd global=false}
C {vdd.sym} -1400 -890 0 0 {name=l171 lab=dvdd global=false}
C {gnd.sym} -1540 -630 0 0 {name=l172 lab=vss global=false}
C {lab_pin.sym} -1540 -860 0 1 {name=l173 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -1400 -860 0 1 {name=l174 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -1540 -740 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1540 -660 0 1 {name=l176 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1380 -800 0 1 {name=l177 sig_type=std_logic lab=steera}
C {lab_pin.sym} -1240 -800 0 0 {name=l178 sig_type=std_logic lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -860 0 0 {name=MSBP1 text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.5 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1060 -860 0 0 {name=MSBP2 text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.5 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1200 -740 0 0 {name=MSBN1 text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1200 -660 0 0 {name=MSBN2 text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1080 -860 0 0 {name=l179 sig_type=std_logic lab=d1b}
C {lab_pin.sym} -1220 -660 0 0 {name=l180 sig_type=std_logic lab=d1b}
C {vdd.sym} -1180 -890 0 0 {name=l181 lab=dvdd global=false}
C {vdd.sym} -1040 -890 0 0 {name=l182 lab=dvdd global=false}
C {gnd.sym} -1180 -630 0 0 {name=l183 lab=vss global=false}
C {lab_pin.sym} -1180 -860 0 1 {name=l184 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -1040 -860 0 1 {name=l185 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -1180 -740 0 1 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1180 -660 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1020 -800 0 1 {name=l188 sig_type=std_logic lab=steerb}
C {lab_pin.sym} -880 -800 0 0 {name=l189 sig_type=std_logic lab=run}
C {sky130_fd_pr/pfet_01v8.sym} -840 -860 0 0 {name=MRAP1 text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.5 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -700 -860 0 0 {name=MRAP2 text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.5 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -840 -740 0 0 {name=MRAN1 text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -840 -660 0 0 {name=MRAN2 text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -720 -860 0 0 {name=l190 sig_type=std_logic lab=d2b}
C {lab_pin.sym} -860 -660 0 0 {name=l191 sig_type=std_logic lab=d2b}
C {vdd.sym} -820 -890 0 0 {name=l192 lab=dvdd global=false}
C {vdd.sym} -680 -890 0 0 {name=l193 lab=dvdd global=false}
C {gnd.sym} -820 -630 0 0 {name=l194 lab=vss global=false}
C {lab_pin.sym} -820 -860 0 1 {name=l195 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -680 -860 0 1 {name=l196 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -820 -740 0 1 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} -820 -660 0 1 {name=l198 sig_type=std_logic lab=vss}
C {lab_pin.sym} -660 -800 0 1 {name=l199 sig_type=std_logic lab=reseta}
C {lab_pin.sym} -520 -800 0 0 {name=l200 sig_type=std_logic lab=run}
C {sky130_fd_pr/pfet_01v8.sym} -480 -860 0 0 {name=MRBP1 text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.5 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -340 -860 0 0 {name=MRBP2 text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.5 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -480 -740 0 0 {name=MRBN1 text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -480 -660 0 0 {name=MRBN2 text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -360 -860 0 0 {name=l201 sig_type=std_logic lab=d2}
C {lab_pin.sym} -500 -660 0 0 {name=l202 sig_type=std_logic lab=d2}
C {vdd.sym} -460 -890 0 0 {name=l203 lab=dvdd global=false}
C {vdd.sym} -320 -890 0 0 {name=l204 lab=dvdd global=false}
C {gnd.sym} -460 -630 0 0 {name=l205 lab=vss global=false}
C {lab_pin.sym} -460 -860 0 1 {name=l206 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -320 -860 0 1 {name=l207 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -460 -740 0 1 {name=l208 sig_type=std_logic lab=vss}
C {lab_pin.sym} -460 -660 0 1 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 -800 0 1 {name=l210 sig_type=std_logic lab=resetb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1400 -390 0 0 {name=MEN text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.5 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1380 -390 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_wire.sym} -1000 -330 0 0 {name=l212 sig_type=std_logic lab=feed}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1300 -270 0 0 {name=MSA text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1320 -270 0 0 {name=l213 sig_type=std_logic lab=steera}
C {lab_pin.sym} -1280 -270 0 1 {name=l214 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 -170 0 0 {name=C1A,C2A,C3A,C4A,C5A text_size_2=0 text_size_5=0 text_size_6=0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1040 -170 0 0 {name=C6A text_size_2=0 text_size_5=0 text_size_6=0 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -940 -170 0 0 {name=MRA text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.5 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -960 -170 0 0 {name=l215 sig_type=std_logic lab=reseta}
C {lab_pin.sym} -920 -170 0 1 {name=l216 sig_type=std_logic lab=vss}
C {capa.sym} -840 -170 0 0 {name=C7A text_size_6=0 m=1 value=20f}
C {gnd.sym} -840 -140 0 0 {name=l217 lab=vss global=false}
C {lab_wire.sym} -1280 -220 0 1 {name=l218 sig_type=std_logic lab=rampa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -660 -270 0 0 {name=MSB text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 -270 0 0 {name=l219 sig_type=std_logic lab=steerb}
C {lab_pin.sym} -640 -270 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -560 -170 0 0 {name=C1B,C2B,C3B,C4B,C5B text_size_2=0 text_size_5=0 text_size_6=0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -170 0 0 {name=C6B text_size_2=0 text_size_5=0 text_size_6=0 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -170 0 0 {name=MRB text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.5 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -320 -170 0 0 {name=l221 sig_type=std_logic lab=resetb}
C {lab_pin.sym} -280 -170 0 1 {name=l222 sig_type=std_logic lab=vss}
C {capa.sym} -200 -170 0 0 {name=C7B text_size_6=0 m=1 value=20f}
C {gnd.sym} -200 -140 0 0 {name=l223 lab=vss global=false}
C {lab_wire.sym} -640 -220 0 1 {name=l224 sig_type=std_logic lab=rampb}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 100 0 0 {name=CB text_size_2=0 text_size_5=0 text_size_6=0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -540 0 0 {name=CV text_size_2=0 text_size_5=0 text_size_6=0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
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
C {capa.sym} -480 100 0 0 {name=C8 text_size_6=0 m=1 value=200f}
C {capa.sym} 1020 -540 0 0 {name=C9 text_size_6=0 m=1 value=10f}
C {capa.sym} 720 -230 0 0 {name=C10 text_size_6=0 m=1 value=5f}
C {capa.sym} 340 -190 0 0 {name=C11 text_size_6=0 m=1 value=5f}
C {capa.sym} 660 -420 0 0 {name=C12 text_size_6=0 m=1 value=5f}
C {capa.sym} 180 -340 0 0 {name=C13 text_size_6=0 m=1 value=5f}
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
N -1700 -1500 -1540 -1500 {}
N -1480 -1530 -1480 -1500 {}
N -1480 -1500 -1480 -1470 {}
N -1520 -1560 -1540 -1560 {}
N -1540 -1560 -1540 -1500 {}
N -1540 -1500 -1540 -1440 {}
N -1540 -1440 -1520 -1440 {}
N -1480 -1500 -1240 -1500 {}
N -1180 -1690 -1180 -1670 {}
N -1180 -1610 -1180 -1590 {}
N -1180 -1530 -1180 -1500 {}
N -1180 -1500 -1180 -1470 {}
N -1180 -1470 -900 -1470 {}
N -1220 -1560 -1240 -1560 {}
N -1240 -1560 -1240 -1500 {}
N -1240 -1500 -1240 -1440 {}
N -1240 -1440 -1220 -1440 {}
N -1180 -1500 -720 -1500 {}
N -660 -1610 -660 -1590 {}
N -660 -1530 -660 -1500 {}
N -660 -1500 -660 -1470 {}
N -660 -1470 -520 -1470 {}
N -700 -1560 -720 -1560 {}
N -720 -1560 -720 -1500 {}
N -720 -1500 -720 -1440 {}
N -720 -1440 -700 -1440 {}
N -660 -1500 -350 -1500 {}
N -290 -1530 -290 -1500 {}
N -290 -1500 -290 -1470 {}
N -330 -1560 -350 -1560 {}
N -350 -1560 -350 -1500 {}
N -350 -1500 -350 -1440 {}
N -350 -1440 -330 -1440 {}
N -290 -1500 -130 -1500 {}
N -1480 -1130 -1480 -1100 {}
N -1480 -1100 -1480 -1070 {}
N -1520 -1160 -1540 -1160 {}
N -1540 -1160 -1540 -1100 {}
N -1540 -1100 -1540 -1040 {}
N -1540 -1040 -1520 -1040 {}
N -1480 -1100 -1420 -1100 {}
N -1420 -1100 -1260 -1100 {}
N -1200 -1130 -1200 -1100 {}
N -1200 -1100 -1200 -1070 {}
N -1240 -1160 -1260 -1160 {}
N -1260 -1160 -1260 -1100 {}
N -1260 -1100 -1260 -1040 {}
N -1260 -1040 -1240 -1040 {}
N -1200 -1100 -1030 -1100 {}
N -970 -1130 -970 -1100 {}
N -970 -1100 -970 -1070 {}
N -1010 -1160 -1030 -1160 {}
N -1030 -1160 -1030 -1100 {}
N -1030 -1100 -1030 -1040 {}
N -1030 -1040 -1010 -1040 {}
N -970 -1100 -910 -1100 {}
N -910 -1100 -750 -1100 {}
N -690 -1130 -690 -1100 {}
N -690 -1100 -690 -1070 {}
N -730 -1160 -750 -1160 {}
N -750 -1160 -750 -1100 {}
N -750 -1100 -750 -1040 {}
N -750 -1040 -730 -1040 {}
N -690 -1100 -520 -1100 {}
N -460 -1130 -460 -1100 {}
N -460 -1100 -460 -1070 {}
N -500 -1160 -520 -1160 {}
N -520 -1160 -520 -1100 {}
N -520 -1100 -520 -1040 {}
N -520 -1040 -500 -1040 {}
N -460 -1100 -330 -1100 {}
N -160 -1130 -160 -1100 {}
N -160 -1100 -160 -1070 {}
N -200 -1160 -220 -1160 {}
N -220 -1160 -220 -1100 {}
N -220 -1100 -220 -1040 {}
N -220 -1040 -200 -1040 {}
N -160 -1100 -30 -1100 {}
N -1540 -830 -1540 -800 {}
N -1540 -800 -1540 -770 {}
N -1540 -830 -1400 -830 {}
N -1540 -710 -1540 -690 {}
N -1580 -860 -1600 -860 {}
N -1600 -860 -1600 -800 {}
N -1600 -800 -1600 -740 {}
N -1600 -740 -1580 -740 {}
N -1540 -800 -1380 -800 {}
N -1180 -830 -1180 -800 {}
N -1180 -800 -1180 -770 {}
N -1180 -830 -1040 -830 {}
N -1180 -710 -1180 -690 {}
N -1220 -860 -1240 -860 {}
N -1240 -860 -1240 -800 {}
N -1240 -800 -1240 -740 {}
N -1240 -740 -1220 -740 {}
N -1180 -800 -1020 -800 {}
N -820 -830 -820 -800 {}
N -820 -800 -820 -770 {}
N -820 -830 -680 -830 {}
N -820 -710 -820 -690 {}
N -860 -860 -880 -860 {}
N -880 -860 -880 -800 {}
N -880 -800 -880 -740 {}
N -880 -740 -860 -740 {}
N -820 -800 -660 -800 {}
N -460 -830 -460 -800 {}
N -460 -800 -460 -770 {}
N -460 -830 -320 -830 {}
N -460 -710 -460 -690 {}
N -500 -860 -520 -860 {}
N -520 -860 -520 -800 {}
N -520 -800 -520 -740 {}
N -520 -740 -500 -740 {}
N -460 -800 -300 -800 {}
N -1700 -450 -1380 -450 {}
N -1380 -450 -1380 -420 {}
N -1700 -390 -1420 -390 {}
N -1380 -360 -1380 -330 {}
N -1380 -330 -1280 -330 {}
N -1280 -330 -640 -330 {}
N -1280 -330 -1280 -300 {}
N -1280 -240 -1280 -200 {}
N -1280 -200 -1200 -200 {}
N -1200 -200 -1040 -200 {}
N -1040 -200 -920 -200 {}
N -920 -200 -840 -200 {}
N -840 -200 -800 -200 {}
N -1200 -140 -1200 40 {}
N -1040 -140 -1040 40 {}
N -920 -140 -920 40 {}
N -640 -330 -640 -300 {}
N -640 -240 -640 -200 {}
N -640 -200 -560 -200 {}
N -560 -200 -400 -200 {}
N -400 -200 -280 -200 {}
N -280 -200 -200 -200 {}
N -200 -200 -160 -200 {}
N -560 -140 -560 40 {}
N -400 -140 -400 40 {}
N -280 -140 -280 40 {}
N -1200 40 -1040 40 {}
N -1040 40 -920 40 {}
N -920 40 -600 40 {}
N -600 40 -560 40 {}
N -560 40 -480 40 {}
N -480 40 -400 40 {}
N -400 40 -280 40 {}
N -280 40 200 40 {}
N -600 40 -600 70 {}
N -480 40 -480 70 {}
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
