v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ligaf_comp: ramp comparator (folded cascode, clamped gain nodes, two gain stages)} -1000 -1120 0 0 0.4 0.4 {}
T {The fold arrays hang on their own diode at 20 nA: on ib alone their 30 gates would take 3 ms to come up from 2 nA.
No pfet diode may sit in the input branch: at 0.9 V and 0 C a pfet needs 0.75 V at these densities, which leaves
no room for the pair and its tail.} -1000 -1060 0 0 0.22 0.22 {layer=8}
T {CLAMPS: an unclamped gain node rests at a rail until the crossing and then needs
microseconds to come back. Two diodes hold z and w near r1, which a replica stack sets,
so each stage has a gain of only about 15 but stays linear.} 860 -1060 0 0 0.22 0.22 {layer=8}
T {MB2: parks ib at
avdd while disabled} -960 -860 0 0 0.22 0.22 {layer=8}
T {MB1: 2 nA diode, W/L of 20
leaves the bias block's sink
0.15 V at 0.9 V} -800 -860 0 0 0.22 0.22 {layer=8}
T {MB3: 10 nA, same
density as MB1} -620 -800 0 0 0.22 0.22 {layer=8}
T {MB4: tail
mirror diode} -720 -380 0 0 0.22 0.22 {layer=8}
T {MBF1, MBF2: fold diode
units, same density as MB1} -460 -860 0 0 0.22 0.22 {layer=8}
T {MBP: parks pf at
avdd while disabled} -280 -800 0 0 0.22 0.22 {layer=8}
T {MBS1, MBS2: 10 nA sink
units for the fold diode} -400 -310 0 0 0.22 0.22 {layer=8}
T {MFB1-15} -15 -590 0 1 0.2 0.2 {}
T {MFA1-15} 225 -590 0 1 0.2 0.2 {}
T {MFB1-MFB15 (left), MFA1-MFA15 (right):
fold source units, fifteen give 150 nA
a side on 1500 um2, same density as MBF1} -100 -860 0 0 0.22 0.22 {layer=8}
T {M2: 200 um2} -130 -240 0 0 0.22 0.22 {layer=8}
T {M1: 200 um2 against offset,
under 1 pF on the ramp in
weak inversion} 320 -250 0 0 0.22 0.22 {layer=8}
T {MT1-12} 105 -30 0 1 0.2 0.2 {}
T {MT1-MT12: tail units,
twelve give 120 nA} 150 50 0 0 0.22 0.22 {layer=8}
T {MCA: cascode, gate on
vss, short so fa stays
0.1 V under avdd at ss} 520 -340 0 0 0.22 0.22 {layer=8}
T {MCB: cascode} 700 -420 0 0 0.22 0.22 {layer=8}
T {MMA1-4} 555 -30 0 1 0.2 0.2 {}
T {MMB1-4} 665 -30 0 1 0.2 0.2 {}
T {MMA1-MMA4 (left): mirror diode units, four
give 400 um2 and put ma near r1
MMB1-MMB4 (right): mirror output units,
z rises when inp rises above inn} 360 70 0 0 0.22 0.22 {layer=8}
T {MZS: 4 nA
replica current} 860 -800 0 0 0.22 0.22 {layer=8}
T {MRU: replica of MZU and MWU
MRD: replica of MZD and MWD} 780 -320 0 0 0.22 0.22 {layer=8}
T {MZU: sources current into z below r1
MZD: sinks current from z above r1} 1020 -40 0 0 0.22 0.22 {layer=8}
T {MWU: sources current into w below r1
MWD: sinks current from w above r1} 1240 -250 0 0 0.22 0.22 {layer=8}
T {MWL: about 24 nA,
balances MW at r1} 1440 -800 0 0 0.22 0.22 {layer=8}
T {MW: takes about 24 nA
with z at r1, w falls
as z rises} 1520 -50 0 0 0.22 0.22 {layer=8}
T {MOL: about 24 nA load,
off while disabled, so
out is left low} 1660 -800 0 0 0.22 0.22 {layer=8}
T {MO: takes about 24 nA
with w at r1, lets go
of out as w falls} 1740 -50 0 0 0.22 0.22 {layer=8}
T {Wire loads: C1, C2 fold source arrays; C6 gate line to the tail and sink units;
C9 gate line to the fold arrays; C3-C5, C7, C8, C10-C12 wiring} 1000 160 0 0 0.22 0.22 {layer=8}
C {ipin.sym} -1000 220 0 0 {name=p1 lab=inp}
C {ipin.sym} -1000 -280 0 0 {name=p2 lab=inn}
C {ipin.sym} -1000 -490 0 0 {name=p3 lab=ib}
C {ipin.sym} -1000 -560 0 0 {name=p4 lab=en}
C {opin.sym} 1880 -300 0 0 {name=p5 lab=out}
C {iopin.sym} -1000 -940 0 1 {name=p6 lab=avdd}
C {iopin.sym} -1000 320 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -740 -560 0 0 {name=MB1 text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -900 -560 0 0 {name=MB2 text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -580 -560 0 0 {name=MB3 text_size_5=0 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -580 -400 0 0 {name=MB4 text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -400 0 0 {name=MBS1,MBS2 text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -400 -560 0 0 {name=MBF1,MBF2 text_size_5=0 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -220 -560 0 0 {name=MBP text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=MT1,MT2,MT3,MT4,MT5,MT6,MT7,MT8,MT9,MT10,MT11,MT12 text_size_8=0 text_size_5=0 text_size_0=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=4 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -280 0 1 {name=M1 text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=10 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 -280 0 0 {name=M2 text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=10 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 -560 0 0 {name=MFA1,MFA2,MFA3,MFA4,MFA5,MFA6,MFA7,MFA8,MFA9,MFA10,MFA11,MFA12,MFA13,MFA14,MFA15 text_size_5=0 text_size_0=0 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -20 -560 0 0 {name=MFB1,MFB2,MFB3,MFB4,MFB5,MFB6,MFB7,MFB8,MFB9,MFB10,MFB11,MFB12,MFB13,MFB14,MFB15 text_size_5=0 text_size_0=0 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=100 L=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 -390 0 0 {name=MCA text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=0.25 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -470 0 1 {name=MCB text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=20 L=0.25 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 1 {name=MMA1,MMA2,MMA3,MMA4 text_size_8=0 text_size_5=0 text_size_0=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=10 L=10 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 0 0 0 {name=MMB1,MMB2,MMB3,MMB4 text_size_8=0 text_size_5=0 text_size_0=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=10 L=10 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 -560 0 0 {name=MZS text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=40 L=2 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -470 0 0 {name=MRU text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=2 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -380 0 0 {name=MRD text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=2 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 -230 0 0 {name=MZU text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=2 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -140 0 1 {name=MZD text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=2 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -390 0 0 {name=MWU text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=2 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -300 0 1 {name=MWD text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=2 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 -100 0 0 {name=MW text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=10 L=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -560 0 0 {name=MWL text_size_5=0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=40 L=0.5 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 -100 0 0 {name=MO text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=10 L=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -560 0 0 {name=MOL text_size_5=0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=40 L=0.5 model=pfet_01v8 spiceprefix=X}
C {capa.sym} 360 -360 0 0 {name=C1 text_size_6=0 m=1 value=20f}
C {capa.sym} 100 -440 0 0 {name=C2 text_size_6=0 m=1 value=20f}
C {capa.sym} 780 -140 0 0 {name=C3 text_size_6=0 m=1 value=3f}
C {capa.sym} 1420 -300 0 0 {name=C4 text_size_6=0 m=1 value=3f}
C {capa.sym} 180 -80 0 0 {name=C5 text_size_6=0 m=1 value=3f}
C {capa.sym} -450 160 0 0 {name=C6 text_size_6=0 m=1 value=5f}
C {capa.sym} 420 -90 0 0 {name=C7 text_size_6=0 m=1 value=3f}
C {capa.sym} -940 -430 0 0 {name=C8 text_size_6=0 m=1 value=5f}
C {capa.sym} -300 -420 0 0 {name=C9 text_size_6=0 m=1 value=20f}
C {capa.sym} 1800 -240 0 0 {name=C10 text_size_6=0 m=1 value=3f}
C {vdd.sym} -880 -590 0 0 {name=l1 lab=avdd global=false}
C {vdd.sym} -720 -590 0 0 {name=l2 lab=avdd global=false}
C {gnd.sym} -940 -400 0 0 {name=l3 lab=vss global=false}
C {vdd.sym} -560 -590 0 0 {name=l4 lab=avdd global=false}
C {gnd.sym} -560 -370 0 0 {name=l5 lab=vss global=false}
C {lab_wire.sym} -560 -490 0 0 {name=l6 sig_type=std_logic lab=nb}
C {vdd.sym} -380 -590 0 0 {name=l7 lab=avdd global=false}
C {gnd.sym} -380 -370 0 0 {name=l8 lab=vss global=false}
C {lab_wire.sym} -380 -455 0 0 {name=l9 sig_type=std_logic lab=pf}
C {vdd.sym} -200 -590 0 0 {name=l10 lab=avdd global=false}
C {lab_pin.sym} -260 -560 0 0 {name=l11 sig_type=std_logic lab=en}
C {gnd.sym} -300 -390 0 0 {name=l12 lab=vss global=false}
C {vdd.sym} 0 -590 0 0 {name=l13 lab=avdd global=false}
C {vdd.sym} 240 -590 0 0 {name=l14 lab=avdd global=false}
C {lab_wire.sym} -140 -650 0 0 {name=l15 sig_type=std_logic lab=pf}
C {lab_pin.sym} 0 -280 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 -280 0 0 {name=l17 sig_type=std_logic lab=vss}
C {gnd.sym} 120 30 0 0 {name=l18 lab=vss global=false}
C {lab_wire.sym} 120 -180 0 0 {name=l19 sig_type=std_logic lab=tail}
C {gnd.sym} 180 -50 0 0 {name=l20 lab=vss global=false}
C {lab_wire.sym} -250 100 0 0 {name=l21 sig_type=std_logic lab=nb}
C {gnd.sym} -450 190 0 0 {name=l22 lab=vss global=false}
C {lab_pin.sym} 480 -390 0 1 {name=l23 sig_type=std_logic lab=avdd}
C {gnd.sym} 420 -370 0 0 {name=l24 lab=vss global=false}
C {lab_pin.sym} 680 -470 0 0 {name=l25 sig_type=std_logic lab=avdd}
C {gnd.sym} 740 -450 0 0 {name=l26 lab=vss global=false}
C {lab_wire.sym} 300 -420 0 0 {name=l27 sig_type=std_logic lab=fa}
C {gnd.sym} 360 -330 0 0 {name=l28 lab=vss global=false}
C {lab_wire.sym} 50 -500 0 0 {name=l29 sig_type=std_logic lab=fb}
C {gnd.sym} 100 -410 0 0 {name=l30 lab=vss global=false}
C {gnd.sym} 480 30 0 0 {name=l31 lab=vss global=false}
C {gnd.sym} 680 30 0 0 {name=l32 lab=vss global=false}
C {lab_wire.sym} 480 -250 0 0 {name=l33 sig_type=std_logic lab=ma}
C {gnd.sym} 420 -60 0 0 {name=l34 lab=vss global=false}
C {vdd.sym} 900 -590 0 0 {name=l35 lab=avdd global=false}
C {lab_pin.sym} 900 -470 0 1 {name=l36 sig_type=std_logic lab=vss}
C {gnd.sym} 900 -350 0 0 {name=l37 lab=vss global=false}
C {lab_wire.sym} 870 -425 0 0 {name=l38 sig_type=std_logic lab=r1}
C {vdd.sym} 1080 -260 0 0 {name=l39 lab=avdd global=false}
C {lab_pin.sym} 1080 -230 0 1 {name=l40 sig_type=std_logic lab=vss}
C {gnd.sym} 1080 -110 0 0 {name=l41 lab=vss global=false}
C {vdd.sym} 1280 -420 0 0 {name=l42 lab=avdd global=false}
C {lab_pin.sym} 1280 -390 0 1 {name=l43 sig_type=std_logic lab=vss}
C {gnd.sym} 1280 -270 0 0 {name=l44 lab=vss global=false}
C {lab_wire.sym} 980 -515 0 0 {name=l45 sig_type=std_logic lab=vg}
C {lab_wire.sym} 730 -200 0 0 {name=l46 sig_type=std_logic lab=z}
C {gnd.sym} 780 -110 0 0 {name=l47 lab=vss global=false}
C {vdd.sym} 1480 -590 0 0 {name=l48 lab=avdd global=false}
C {gnd.sym} 1480 -70 0 0 {name=l49 lab=vss global=false}
C {lab_wire.sym} 1370 -360 0 0 {name=l50 sig_type=std_logic lab=w}
C {gnd.sym} 1420 -270 0 0 {name=l51 lab=vss global=false}
C {vdd.sym} 1700 -590 0 0 {name=l52 lab=avdd global=false}
C {gnd.sym} 1700 -70 0 0 {name=l53 lab=vss global=false}
C {gnd.sym} 1800 -210 0 0 {name=l54 lab=vss global=false}
C {lab_wire.sym} -700 -710 0 0 {name=l55 sig_type=std_logic lab=ib}
C {lab_wire.sym} 1200 -710 0 0 {name=l56 sig_type=std_logic lab=ib}
C {capa.sym} 1100 -485 0 0 {name=C11 text_size_6=0 m=1 value=1f}
C {gnd.sym} 1100 -455 0 0 {name=l57 lab=vss global=false}
C {capa.sym} 980 -395 0 1 {name=C12 text_size_6=0 m=1 value=1f}
C {gnd.sym} 980 -365 0 0 {name=l58 lab=vss global=false}
N -880 -560 -880 -590 {}
N -1000 -560 -920 -560 {}
N -880 -530 -880 -490 {}
N -720 -560 -720 -590 {}
N -760 -560 -780 -560 {}
N -780 -490 -780 -560 {}
N -780 -560 -780 -710 {}
N -720 -530 -720 -490 {}
N -720 -490 -780 -490 {}
N -780 -490 -880 -490 {}
N -880 -490 -940 -490 {}
N -940 -490 -1000 -490 {}
N -940 -490 -940 -460 {}
N -560 -560 -560 -590 {}
N -600 -560 -620 -560 {}
N -620 -560 -620 -710 {}
N -560 -400 -560 -370 {}
N -560 -530 -560 -460 {}
N -560 -460 -560 -430 {}
N -600 -400 -620 -400 {}
N -620 -400 -620 -460 {}
N -620 -460 -560 -460 {}
N -380 -560 -380 -590 {}
N -420 -560 -440 -560 {}
N -440 -560 -440 -650 {}
N -380 -400 -380 -370 {}
N -380 -530 -380 -480 {}
N -380 -480 -380 -430 {}
N -380 -480 -440 -480 {}
N -440 -480 -440 -560 {}
N -420 -400 -440 -400 {}
N -440 -400 -440 -320 {}
N -440 -320 -620 -320 {}
N -620 -320 -620 -400 {}
N -200 -560 -200 -590 {}
N -200 -530 -200 -480 {}
N -200 -480 -300 -480 {}
N -300 -480 -380 -480 {}
N -240 -560 -260 -560 {}
N -300 -480 -300 -450 {}
N 0 -560 0 -590 {}
N -40 -560 -60 -560 {}
N -60 -560 -60 -650 {}
N 240 -560 240 -590 {}
N 200 -560 180 -560 {}
N 180 -560 180 -650 {}
N -440 -650 -60 -650 {}
N -60 -650 180 -650 {}
N -1000 -280 -40 -280 {}
N 0 -530 0 -500 {}
N 0 -500 0 -310 {}
N 240 -530 240 -420 {}
N 240 -420 240 -310 {}
N 0 -250 0 -220 {}
N 0 -220 120 -220 {}
N 120 -220 240 -220 {}
N 240 -220 240 -250 {}
N 120 0 120 30 {}
N 120 -220 120 -140 {}
N 120 -140 120 -30 {}
N 120 -140 180 -140 {}
N 180 -140 180 -110 {}
N 80 0 60 0 {}
N 60 0 60 100 {}
N 60 100 -450 100 {}
N -450 100 -620 100 {}
N -620 100 -620 -320 {}
N -450 100 -450 130 {}
N -1000 220 300 220 {}
N 300 220 300 -280 {}
N 300 -280 280 -280 {}
N 440 -390 420 -390 {}
N 420 -390 420 -370 {}
N 720 -470 740 -470 {}
N 740 -470 740 -450 {}
N 240 -420 360 -420 {}
N 360 -420 480 -420 {}
N 360 -420 360 -390 {}
N 0 -500 100 -500 {}
N 100 -500 680 -500 {}
N 100 -500 100 -470 {}
N 480 0 480 30 {}
N 680 0 680 30 {}
N 480 -360 480 -150 {}
N 480 -150 480 -60 {}
N 480 -60 480 -30 {}
N 520 0 580 0 {}
N 580 0 640 0 {}
N 580 0 580 -60 {}
N 580 -60 480 -60 {}
N 480 -150 420 -150 {}
N 420 -150 420 -120 {}
N 680 -440 680 -200 {}
N 680 -200 680 -30 {}
N 900 -560 900 -590 {}
N 860 -560 840 -560 {}
N 840 -560 840 -710 {}
N 900 -380 900 -350 {}
N 900 -530 900 -515 {}
N 900 -515 900 -500 {}
N 860 -470 840 -470 {}
N 840 -470 840 -515 {}
N 840 -515 900 -515 {}
N 900 -440 900 -425 {}
N 900 -425 900 -410 {}
N 860 -380 840 -380 {}
N 840 -380 840 -425 {}
N 840 -425 900 -425 {}
N 1080 -140 1080 -110 {}
N 1080 -200 1080 -185 {}
N 1080 -185 1080 -170 {}
N 1120 -140 1140 -140 {}
N 1140 -140 1140 -185 {}
N 1140 -185 1080 -185 {}
N 1280 -300 1280 -270 {}
N 1280 -360 1280 -345 {}
N 1280 -345 1280 -330 {}
N 1320 -300 1340 -300 {}
N 1340 -300 1340 -345 {}
N 1340 -345 1280 -345 {}
N 900 -515 1020 -515 {}
N 1020 -515 1100 -515 {}
N 1100 -515 1220 -515 {}
N 1020 -515 1020 -230 {}
N 1020 -230 1040 -230 {}
N 1220 -515 1220 -390 {}
N 1220 -390 1240 -390 {}
N 680 -200 780 -200 {}
N 780 -200 1080 -200 {}
N 780 -200 780 -170 {}
N 1480 -560 1480 -590 {}
N 1440 -560 1420 -560 {}
N 1420 -560 1420 -710 {}
N 1480 -100 1480 -70 {}
N 1480 -530 1480 -360 {}
N 1480 -360 1480 -130 {}
N 1080 -200 1380 -200 {}
N 1380 -200 1380 -100 {}
N 1380 -100 1440 -100 {}
N 1280 -360 1420 -360 {}
N 1420 -360 1480 -360 {}
N 1420 -360 1420 -330 {}
N 1700 -560 1700 -590 {}
N 1660 -560 1640 -560 {}
N 1640 -560 1640 -710 {}
N 1700 -100 1700 -70 {}
N 1700 -530 1700 -300 {}
N 1700 -300 1700 -130 {}
N 1480 -360 1620 -360 {}
N 1620 -360 1620 -100 {}
N 1620 -100 1660 -100 {}
N 1700 -300 1800 -300 {}
N 1800 -300 1880 -300 {}
N 1800 -300 1800 -270 {}
N -780 -710 -620 -710 {}
N -620 -710 840 -710 {}
N 840 -710 1420 -710 {}
N 1420 -710 1640 -710 {}
N 900 -425 980 -425 {}
