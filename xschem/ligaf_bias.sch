v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ligaf_bias: iref mirrors for the DAC and the comparator, and the common-mode reference vcm} -900 -900 0 0 0.4 0.4 {}
T {COMMON-MODE REFERENCE: the stack is one long lvt diode at 0.25 nA, so vcm follows the Vgs of the
sections' pairs over temperature. Each doubling of the leg current adds about 25 mV; two units put
vcm near 0.45 V at tt, where Q is on target. dvdd is not used in this cell.} -900 -840 0 0 0.22 0.22 {layer=8}
T {MN1-4} -715 470 0 1 0.2 0.2 {}
T {MN1-MN4: 0.25 nA unit,
four units take iref} -670 540 0 0 0.22 0.22 {layer=8}
T {C1: gate line
to 17 devices} -890 570 0 0 0.22 0.22 {layer=8}
T {MN17: one unit,
0.25 nA} -450 540 0 0 0.22 0.22 {layer=8}
T {MP1, MP2: 0.125 nA unit,
two units form the diode} -650 -700 0 0 0.22 0.22 {layer=8}
T {C2: pfet
gate line} -380 110 0 0 0.22 0.22 {layer=8}
T {MP7, MP8: two units,
0.25 nA} -240 -700 0 0 0.22 0.22 {layer=8}
T {MN18: high density keeps the drift small
MN19-MN39: stack units, as MN18
(0.42 / 20, body on vss)} -260 470 0 0 0.22 0.22 {layer=8}
T {C5: route to
four CMFB gates} 230 -470 0 0 0.22 0.22 {layer=8}
T {MN5, MN6: two
units, 0.5 nA} 310 540 0 0 0.22 0.22 {layer=8}
T {MN7-14} 485 470 0 1 0.2 0.2 {}
T {MN7-MN14: eight
units, 2 nA} 530 540 0 0 0.22 0.22 {layer=8}
T {MN15: off, Vgs near 0,
long for leakage} 640 330 0 0 0.22 0.22 {layer=8}
T {MN16: stacked so the upper
switch sees negative Vgs
when off} 640 150 0 0 0.22 0.22 {layer=8}
T {C3, C4: switch
nodes} 300 200 0 0 0.22 0.22 {layer=8}
C {iopin.sym} -900 -700 0 1 {name=p1 lab=avdd}
C {iopin.sym} -900 760 0 1 {name=p2 lab=vss}
C {iopin.sym} -900 -660 0 1 {name=p3 lab=dvdd}
C {ipin.sym} -900 440 0 0 {name=p4 lab=iref}
C {ipin.sym} -900 670 0 0 {name=p5 lab=osc_en}
C {opin.sym} 760 -500 0 0 {name=p6 lab=vcm}
C {opin.sym} 760 -300 0 0 {name=p7 lab=ibdac}
C {opin.sym} 760 -200 0 0 {name=p8 lab=ibcomp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -720 500 0 0 {name=MN1,MN2,MN3,MN4 text_size_8=0 text_size_5=0 text_size_0=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=8 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 500 0 0 {name=MN5,MN6 text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=8 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 500 0 0 {name=MN7,MN8,MN9,MN10,MN11,MN12,MN13,MN14 text_size_8=0 text_size_5=0 text_size_0=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=8 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 340 0 1 {name=MN15 text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 220 0 1 {name=MN16 text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 500 0 0 {name=MN17 text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=8 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -460 -560 0 1 {name=MP1,MP2 text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=4 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -300 -560 0 0 {name=MP7,MP8 text_size_7=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=4 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -400 0 0 {name=MN18 text_size_8=0 text_size_5=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -320 0 0 {name=MN19 text_size_8=0 text_size_5=0 text_size_6=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -240 0 0 {name=MN20 text_size_8=0 text_size_5=0 text_size_6=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -160 0 0 {name=MN21 text_size_8=0 text_size_5=0 text_size_6=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -80 0 0 {name=MN22 text_size_8=0 text_size_5=0 text_size_6=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 0 0 0 {name=MN23 text_size_8=0 text_size_5=0 text_size_6=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 80 0 0 {name=MN24 text_size_8=0 text_size_5=0 text_size_6=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 160 0 0 {name=MN25 text_size_8=0 text_size_5=0 text_size_6=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 240 0 0 {name=MN26 text_size_8=0 text_size_5=0 text_size_6=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 320 0 0 {name=MN27 text_size_8=0 text_size_5=0 text_size_6=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 400 0 0 {name=MN28 text_size_8=0 text_size_5=0 text_size_6=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 -400 0 1 {name=MN29 text_size_8=0 text_size_5=0 text_size_6=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 -320 0 1 {name=MN30 text_size_8=0 text_size_5=0 text_size_6=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 -240 0 1 {name=MN31 text_size_8=0 text_size_5=0 text_size_6=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 -160 0 1 {name=MN32 text_size_8=0 text_size_5=0 text_size_6=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 -80 0 1 {name=MN33 text_size_8=0 text_size_5=0 text_size_6=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 0 0 1 {name=MN34 text_size_8=0 text_size_5=0 text_size_6=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 80 0 1 {name=MN35 text_size_8=0 text_size_5=0 text_size_6=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 160 0 1 {name=MN36 text_size_8=0 text_size_5=0 text_size_6=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 240 0 1 {name=MN37 text_size_8=0 text_size_5=0 text_size_6=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 320 0 1 {name=MN38 text_size_8=0 text_size_5=0 text_size_6=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 400 0 1 {name=MN39 text_size_8=0 text_size_5=0 text_size_6=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20 model=nfet_01v8_lvt spiceprefix=X}
C {capa.sym} -820 500 0 0 {name=C1 text_size_6=0 m=1 value=10f}
C {capa.sym} -420 60 0 0 {name=C2 text_size_6=0 m=1 value=5f}
C {capa.sym} 400 480 0 0 {name=C3 text_size_6=0 m=1 value=2f}
C {capa.sym} 400 340 0 0 {name=C4 text_size_6=0 m=1 value=1f}
C {capa.sym} 200 -440 0 0 {name=C5 text_size_6=0 m=1 value=5f}
C {gnd.sym} -700 530 0 0 {name=l1 lab=vss global=false}
C {gnd.sym} -820 530 0 0 {name=l2 lab=vss global=false}
C {gnd.sym} -480 530 0 0 {name=l3 lab=vss global=false}
C {vdd.sym} -480 -590 0 0 {name=l4 lab=avdd global=false}
C {lab_wire.sym} -480 -100 0 0 {name=l5 sig_type=std_logic lab=pgate}
C {gnd.sym} -420 90 0 0 {name=l6 lab=vss global=false}
C {vdd.sym} -280 -590 0 0 {name=l7 lab=avdd global=false}
C {lab_pin.sym} -280 -400 0 1 {name=l8 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_wire.sym} -280 -360 0 1 {name=l9 sig_type=std_logic lab=vcm1}
C {lab_pin.sym} -280 -320 0 1 {name=l10 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_wire.sym} -280 -280 0 1 {name=l11 sig_type=std_logic lab=vcm2}
C {lab_pin.sym} -280 -240 0 1 {name=l12 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_wire.sym} -280 -200 0 1 {name=l13 sig_type=std_logic lab=vcm3}
C {lab_pin.sym} -280 -160 0 1 {name=l14 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_wire.sym} -280 -120 0 1 {name=l15 sig_type=std_logic lab=vcm4}
C {lab_pin.sym} -280 -80 0 1 {name=l16 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_wire.sym} -280 -40 0 1 {name=l17 sig_type=std_logic lab=vcm5}
C {lab_pin.sym} -280 0 0 1 {name=l18 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_wire.sym} -280 40 0 1 {name=l19 sig_type=std_logic lab=vcm6}
C {lab_pin.sym} -280 80 0 1 {name=l20 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_wire.sym} -280 120 0 1 {name=l21 sig_type=std_logic lab=vcm7}
C {lab_pin.sym} -280 160 0 1 {name=l22 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_wire.sym} -280 200 0 1 {name=l23 sig_type=std_logic lab=vcm8}
C {lab_pin.sym} -280 240 0 1 {name=l24 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_wire.sym} -280 280 0 1 {name=l25 sig_type=std_logic lab=vcm9}
C {lab_pin.sym} -280 320 0 1 {name=l26 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_wire.sym} -280 360 0 1 {name=l27 sig_type=std_logic lab=vcm10}
C {lab_pin.sym} -280 400 0 1 {name=l28 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_pin.sym} 0 -400 0 0 {name=l29 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_wire.sym} 0 -360 0 0 {name=l30 sig_type=std_logic lab=vcm12}
C {lab_pin.sym} 0 -320 0 0 {name=l31 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_wire.sym} 0 -280 0 0 {name=l32 sig_type=std_logic lab=vcm13}
C {lab_pin.sym} 0 -240 0 0 {name=l33 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_wire.sym} 0 -200 0 0 {name=l34 sig_type=std_logic lab=vcm14}
C {lab_pin.sym} 0 -160 0 0 {name=l35 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_wire.sym} 0 -120 0 0 {name=l36 sig_type=std_logic lab=vcm15}
C {lab_pin.sym} 0 -80 0 0 {name=l37 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_wire.sym} 0 -40 0 0 {name=l38 sig_type=std_logic lab=vcm16}
C {lab_pin.sym} 0 0 0 0 {name=l39 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_wire.sym} 0 40 0 0 {name=l40 sig_type=std_logic lab=vcm17}
C {lab_pin.sym} 0 80 0 0 {name=l41 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_wire.sym} 0 120 0 0 {name=l42 sig_type=std_logic lab=vcm18}
C {lab_pin.sym} 0 160 0 0 {name=l43 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_wire.sym} 0 200 0 0 {name=l44 sig_type=std_logic lab=vcm19}
C {lab_pin.sym} 0 240 0 0 {name=l45 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_wire.sym} 0 280 0 0 {name=l46 sig_type=std_logic lab=vcm20}
C {lab_pin.sym} 0 320 0 0 {name=l47 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_wire.sym} 0 360 0 0 {name=l48 sig_type=std_logic lab=vcm21}
C {gnd.sym} 0 430 0 0 {name=l49 lab=vss global=false}
C {lab_wire.sym} -140 0 0 1 {name=l50 sig_type=std_logic lab=vcm11}
C {gnd.sym} 200 -410 0 0 {name=l51 lab=vss global=false}
C {gnd.sym} 280 530 0 0 {name=l52 lab=vss global=false}
C {gnd.sym} 500 530 0 0 {name=l53 lab=vss global=false}
C {lab_pin.sym} 500 340 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 220 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_wire.sym} 500 420 0 1 {name=l56 sig_type=std_logic lab=compsink}
C {lab_wire.sym} 500 280 0 1 {name=l57 sig_type=std_logic lab=compmid}
C {gnd.sym} 400 510 0 0 {name=l58 lab=vss global=false}
C {gnd.sym} 400 370 0 0 {name=l59 lab=vss global=false}
C {lab_wire.sym} 0 600 0 0 {name=l60 sig_type=std_logic lab=iref}
N -700 500 -700 530 {}
N -740 500 -760 500 {}
N -760 500 -760 440 {}
N -760 440 -700 440 {}
N -700 440 -700 470 {}
N -900 440 -820 440 {}
N -820 440 -760 440 {}
N -760 500 -760 600 {}
N -820 440 -820 470 {}
N -480 500 -480 530 {}
N -520 500 -540 500 {}
N -540 500 -540 600 {}
N -480 -560 -480 -590 {}
N -480 -530 -480 -480 {}
N -480 -480 -480 0 {}
N -480 0 -480 470 {}
N -480 0 -420 0 {}
N -420 0 -420 30 {}
N -280 -560 -280 -590 {}
N -440 -560 -400 -560 {}
N -400 -560 -320 -560 {}
N -400 -560 -400 -480 {}
N -400 -480 -480 -480 {}
N -280 -530 -280 -500 {}
N -280 -500 -280 -430 {}
N -320 -400 -340 -400 {}
N -280 -370 -280 -360 {}
N -280 -360 -280 -350 {}
N -320 -320 -340 -320 {}
N -280 -290 -280 -280 {}
N -280 -280 -280 -270 {}
N -320 -240 -340 -240 {}
N -280 -210 -280 -200 {}
N -280 -200 -280 -190 {}
N -320 -160 -340 -160 {}
N -280 -130 -280 -120 {}
N -280 -120 -280 -110 {}
N -320 -80 -340 -80 {}
N -280 -50 -280 -40 {}
N -280 -40 -280 -30 {}
N -320 0 -340 0 {}
N -280 30 -280 40 {}
N -280 40 -280 50 {}
N -320 80 -340 80 {}
N -280 110 -280 120 {}
N -280 120 -280 130 {}
N -320 160 -340 160 {}
N -280 190 -280 200 {}
N -280 200 -280 210 {}
N -320 240 -340 240 {}
N -280 270 -280 280 {}
N -280 280 -280 290 {}
N -320 320 -340 320 {}
N -280 350 -280 360 {}
N -280 360 -280 370 {}
N -320 400 -340 400 {}
N 40 -400 60 -400 {}
N 0 -370 0 -360 {}
N 0 -360 0 -350 {}
N 40 -320 60 -320 {}
N 0 -290 0 -280 {}
N 0 -280 0 -270 {}
N 40 -240 60 -240 {}
N 0 -210 0 -200 {}
N 0 -200 0 -190 {}
N 40 -160 60 -160 {}
N 0 -130 0 -120 {}
N 0 -120 0 -110 {}
N 40 -80 60 -80 {}
N 0 -50 0 -40 {}
N 0 -40 0 -30 {}
N 40 0 60 0 {}
N 0 30 0 40 {}
N 0 40 0 50 {}
N 40 80 60 80 {}
N 0 110 0 120 {}
N 0 120 0 130 {}
N 40 160 60 160 {}
N 0 190 0 200 {}
N 0 200 0 210 {}
N 40 240 60 240 {}
N 0 270 0 280 {}
N 0 280 0 290 {}
N 40 320 60 320 {}
N 0 350 0 360 {}
N 0 360 0 370 {}
N 40 400 60 400 {}
N 0 400 0 430 {}
N -340 400 -340 320 {}
N -340 320 -340 240 {}
N -340 240 -340 160 {}
N -340 160 -340 80 {}
N -340 80 -340 0 {}
N -340 0 -340 -80 {}
N -340 -80 -340 -160 {}
N -340 -160 -340 -240 {}
N -340 -240 -340 -320 {}
N -340 -320 -340 -400 {}
N -340 -400 -340 -500 {}
N -340 -500 -280 -500 {}
N -280 -500 60 -500 {}
N 60 -500 60 -400 {}
N 60 -400 60 -320 {}
N 60 -320 60 -240 {}
N 60 -240 60 -160 {}
N 60 -160 60 -80 {}
N 60 -80 60 0 {}
N 60 0 60 80 {}
N 60 80 60 160 {}
N 60 160 60 240 {}
N 60 240 60 320 {}
N 60 320 60 400 {}
N -280 430 -280 460 {}
N -280 460 -140 460 {}
N -140 460 -140 -460 {}
N -140 -460 0 -460 {}
N 0 -460 0 -430 {}
N 60 -500 200 -500 {}
N 200 -500 760 -500 {}
N 200 -500 200 -470 {}
N 280 500 280 530 {}
N 240 500 220 500 {}
N 220 500 220 600 {}
N 280 470 280 -300 {}
N 280 -300 760 -300 {}
N 500 500 500 530 {}
N 460 500 440 500 {}
N 440 500 440 600 {}
N 500 470 500 420 {}
N 500 420 500 370 {}
N 500 310 500 280 {}
N 500 280 500 250 {}
N 500 190 500 -200 {}
N 500 -200 760 -200 {}
N 540 340 620 340 {}
N 540 220 620 220 {}
N 620 220 620 340 {}
N 620 340 620 670 {}
N -900 670 620 670 {}
N 500 420 400 420 {}
N 400 420 400 450 {}
N 500 280 400 280 {}
N 400 280 400 310 {}
N -760 600 -540 600 {}
N -540 600 220 600 {}
N 220 600 440 600 {}
