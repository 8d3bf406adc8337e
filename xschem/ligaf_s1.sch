v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1A-M1I: reference diode,
one branch, 3 x 3 tail-size
units, 576 um2} -490 100 0 0 0.22 0.22 {layer=8}
T {M2P, M2N: tails, 3 x 3 units,
576 um2, so that the mirror's
share of the cutoff and ripple
spread is 2/3 of that at
256 um2} -130 100 0 0 0.22 0.22 {layer=8}
T {M2NA-M2NI: tail, as M2P} 200 65 0 0 0.22 0.22 {layer=8}
T {M4: gm1, 128 um2 for offset; long L
keeps the X resistance above 10 Gohm} -740 -380 0 0 0.22 0.22 {layer=8}
T {M5: gm1 feedback device, same as M4} -380 -372 0 0 0.22 0.22 {layer=8}
T {M6: gm1, mirror image of M4
M7: gm1 feedback device} 70 -435 0 0 0.22 0.22 {layer=8}
T {M8-M11: load units, wide so the gate stays above
0.2 V at ss 0.9 V; two a side run at twice the
CM feedback diode} 60 -680 0 0 0.22 0.22 {layer=8}
T {M12, M13: gm2 and 1/gm2, in isolated p-well;
body on source so Q does not depend on n} 880 -680 0 0 0.22 0.22 {layer=8}
T {MSN, MSP: follower sinks,
6 x 3 units give half a
branch on 1152 um2, sized
for matching as the tails} 1000 -250 0 0 0.22 0.22 {layer=8}
T {MSP: as MSN} 1370 -180 0 0 0.22 0.22 {layer=8}
T {C1: C_int to ground, 1.82 pF, gives the CM loop
its dominant pole; C2 trims it to 2.0 pF} 990 -440 0 0 0.22 0.22 {layer=8}
T {C3, C4: as C1, C2 (xn side)} 610 -320 0 0 0.22 0.22 {layer=8}
T {C5, C6: floating C_int, 0.53 pF in halves,
plates swapped for symmetry} 400 -625 0 0 0.22 0.22 {layer=8}
T {C_out, floating 26.3 pF (52.6 pF a side): 7 + 7 units of 1.82 pF,
plates alternate; sets Q of 2.94 with the followers at half a branch.
C21, C22 trim C_out for Q after drain conductance} 1380 -470 0 0 0.22 0.22 {layer=8}
T {ligaf_s1: first gm-C section (C_int 4.14 pF a side)} -800 -900 0 0 0.4 0.4 {}
C {ipin.sym} -800 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -800 -230 0 0 {name=p2 lab=inn}
C {ipin.sym} -800 -40 0 0 {name=p3 lab=ib}
C {ipin.sym} -800 -700 0 0 {name=p4 lab=cmc}
C {opin.sym} 2120 -280 0 0 {name=p5 lab=outp}
C {opin.sym} 2120 -370 0 0 {name=p6 lab=outn}
C {iopin.sym} -800 -780 0 1 {name=p7 lab=avdd}
C {iopin.sym} -800 590 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 -300 0 0 {name=M4 text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=8 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -300 0 1 {name=M5 text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=8 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 -300 0 0 {name=M6 text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=8 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 -300 0 1 {name=M7 text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=8 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -60 -610 0 0 {name=M8,M9 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=50 L=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -420 -610 0 0 {name=M10,M11 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=50 L=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -560 0 0 {name=M12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=8 L=2 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -450 0 0 {name=M13 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=8 L=2 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1010 -500 0 0 {name=C1 text_size_2=0 text_size_5=0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 -500 0 0 {name=C2 text_size_2=0 text_size_5=0 model=cap_mim_m3_1 W=9.4 L=9.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -390 0 0 {name=C3 text_size_2=0 text_size_5=0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -390 0 0 {name=C4 text_size_2=0 text_size_5=0 model=cap_mim_m3_1 W=9.4 L=9.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -505 0 0 {name=C5 text_size_2=0 text_size_5=0 model=cap_mim_m3_1 W=16.2 L=16.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 -505 2 1 {name=C6 text_size_2=0 text_size_5=0 model=cap_mim_m3_1 W=16.2 L=16.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 -325 2 1 {name=C7,C9,C11,C13,C15,C17,C19 text_size_2=0 text_size_5=0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 -325 0 0 {name=C8,C10,C12,C14,C16,C18,C20 text_size_2=0 text_size_5=0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 -325 2 1 {name=C21 text_size_2=0 text_size_5=0 model=cap_mim_m3_1 W=14.4 L=14.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2010 -325 0 0 {name=C22 text_size_2=0 text_size_5=0 model=cap_mim_m3_1 W=14.4 L=14.4 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 -300 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 -300 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 -300 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -300 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_wire.sym} -240 -170 0 0 {name=l22 sig_type=std_logic lab=tailp}
C {lab_wire.sym} 180 -170 0 0 {name=l23 sig_type=std_logic lab=tailn}
C {lab_pin.sym} -80 -300 0 1 {name=l24 sig_type=std_logic lab=outp}
C {lab_pin.sym} 360 -300 0 1 {name=l25 sig_type=std_logic lab=outn}
C {vdd.sym} -40 -640 0 0 {name=l26 lab=avdd global=false}
C {vdd.sym} -400 -640 0 0 {name=l27 lab=avdd global=false}
C {lab_wire.sym} -40 -390 0 0 {name=l28 sig_type=std_logic lab=xp}
C {lab_wire.sym} 100 -450 0 0 {name=l29 sig_type=std_logic lab=xn}
C {vdd.sym} 1280 -590 0 0 {name=l30 lab=avdd global=false}
C {vdd.sym} 900 -480 0 0 {name=l31 lab=avdd global=false}
C {gnd.sym} 1010 -470 0 0 {name=l46 lab=vss global=false}
C {gnd.sym} 1150 -470 0 0 {name=l47 lab=vss global=false}
C {gnd.sym} 640 -360 0 0 {name=l48 lab=vss global=false}
C {gnd.sym} 780 -360 0 0 {name=l49 lab=vss global=false}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -620 30 0 0 {name=M1A,M1B,M1C text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -620 160 0 0 {name=M1D,M1E,M1F text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -620 290 0 0 {name=M1G,M1H,M1I text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -260 30 0 0 {name=M2PA,M2PB,M2PC text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -260 160 0 0 {name=M2PD,M2PE,M2PF text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -260 290 0 0 {name=M2PG,M2PH,M2PI text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 30 0 0 {name=M2NA,M2NB,M2NC text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 160 0 0 {name=M2ND,M2NE,M2NF text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 290 0 0 {name=M2NG,M2NH,M2NI text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -230 0 0 {name=MSN1A,MSN1B,MSN1C text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -100 0 0 {name=MSN2A,MSN2B,MSN2C text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 30 0 0 {name=MSN3A,MSN3B,MSN3C text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 160 0 0 {name=MSN4A,MSN4B,MSN4C text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 290 0 0 {name=MSN5A,MSN5B,MSN5C text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 420 0 0 {name=MSN6A,MSN6B,MSN6C text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -230 0 0 {name=MSP1A,MSP1B,MSP1C text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -100 0 0 {name=MSP2A,MSP2B,MSP2C text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 30 0 0 {name=MSP3A,MSP3B,MSP3C text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 160 0 0 {name=MSP4A,MSP4B,MSP4C text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 290 0 0 {name=MSP5A,MSP5B,MSP5C text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 420 0 0 {name=MSP6A,MSP6B,MSP6C text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -600 30 0 1 {name=l201 sig_type=std_logic lab=vss}
C {lab_wire.sym} -600 95 0 0 {name=l202 sig_type=std_logic lab=refm1}
C {lab_pin.sym} -600 160 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_wire.sym} -600 225 0 0 {name=l204 sig_type=std_logic lab=refm2}
C {gnd.sym} -600 340 0 0 {name=l205 lab=vss global=false}
C {lab_pin.sym} -240 30 0 1 {name=l206 sig_type=std_logic lab=vss}
C {lab_wire.sym} -240 95 0 0 {name=l207 sig_type=std_logic lab=tailpm1}
C {lab_pin.sym} -240 160 0 1 {name=l208 sig_type=std_logic lab=vss}
C {lab_wire.sym} -240 225 0 0 {name=l209 sig_type=std_logic lab=tailpm2}
C {gnd.sym} -240 340 0 0 {name=l210 lab=vss global=false}
C {lab_pin.sym} 180 30 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_wire.sym} 180 95 0 0 {name=l212 sig_type=std_logic lab=tailnm1}
C {lab_pin.sym} 180 160 0 1 {name=l213 sig_type=std_logic lab=vss}
C {lab_wire.sym} 180 225 0 0 {name=l214 sig_type=std_logic lab=tailnm2}
C {gnd.sym} 180 340 0 0 {name=l215 lab=vss global=false}
C {lab_pin.sym} 900 -230 0 1 {name=l216 sig_type=std_logic lab=vss}
C {lab_wire.sym} 900 -165 0 0 {name=l217 sig_type=std_logic lab=sinkn1}
C {lab_pin.sym} 900 -100 0 1 {name=l218 sig_type=std_logic lab=vss}
C {lab_wire.sym} 900 -35 0 0 {name=l219 sig_type=std_logic lab=sinkn2}
C {lab_pin.sym} 900 30 0 1 {name=l220 sig_type=std_logic lab=vss}
C {lab_wire.sym} 900 95 0 0 {name=l221 sig_type=std_logic lab=sinkn3}
C {lab_pin.sym} 900 160 0 1 {name=l222 sig_type=std_logic lab=vss}
C {lab_wire.sym} 900 225 0 0 {name=l223 sig_type=std_logic lab=sinkn4}
C {lab_pin.sym} 900 290 0 1 {name=l224 sig_type=std_logic lab=vss}
C {lab_wire.sym} 900 355 0 0 {name=l225 sig_type=std_logic lab=sinkn5}
C {gnd.sym} 900 470 0 0 {name=l226 lab=vss global=false}
C {lab_pin.sym} 1280 -230 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1280 -165 0 0 {name=l228 sig_type=std_logic lab=sinkp1}
C {lab_pin.sym} 1280 -100 0 1 {name=l229 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1280 -35 0 0 {name=l230 sig_type=std_logic lab=sinkp2}
C {lab_pin.sym} 1280 30 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1280 95 0 0 {name=l232 sig_type=std_logic lab=sinkp3}
C {lab_pin.sym} 1280 160 0 1 {name=l233 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1280 225 0 0 {name=l234 sig_type=std_logic lab=sinkp4}
C {lab_pin.sym} 1280 290 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1280 355 0 0 {name=l236 sig_type=std_logic lab=sinkp5}
C {gnd.sym} 1280 470 0 0 {name=l237 lab=vss global=false}
N -600 0 -600 -40 {}
N -600 -40 -660 -40 {}
N -800 -40 -660 -40 {}
N -660 -40 -660 30 {}
N -400 -270 -400 -250 {}
N -400 -250 -120 -250 {}
N -120 -250 -120 -270 {}
N -240 -250 -240 0 {}
N 40 -270 40 -250 {}
N 40 -250 320 -250 {}
N 320 -250 320 -270 {}
N 180 -250 180 0 {}
N -800 -300 -440 -300 {}
N -800 -230 -20 -230 {}
N -20 -230 -20 -300 {}
N -20 -300 0 -300 {}
N -40 -610 -40 -640 {}
N -80 -610 -80 -700 {}
N -400 -610 -400 -640 {}
N -440 -610 -440 -700 {}
N -800 -700 -440 -700 {}
N -440 -700 -80 -700 {}
N -120 -330 -120 -390 {}
N -120 -390 40 -390 {}
N 40 -390 40 -330 {}
N -40 -390 -40 -560 {}
N -40 -560 -40 -580 {}
N -400 -330 -400 -450 {}
N -400 -450 -400 -580 {}
N -400 -450 320 -450 {}
N 320 -330 320 -450 {}
N 1280 -560 1280 -530 {}
N 900 -450 900 -420 {}
N 900 -420 900 -260 {}
N 1280 -530 1280 -260 {}
N 320 -450 860 -450 {}
N -40 -560 1240 -560 {}
N 1010 -530 1010 -560 {}
N 1150 -530 1150 -560 {}
N 640 -420 640 -450 {}
N 780 -420 780 -450 {}
N 420 -535 420 -560 {}
N 420 -475 420 -450 {}
N 550 -535 550 -560 {}
N 550 -475 550 -450 {}
N 1420 -295 1420 -280 {}
N 1420 -355 1420 -370 {}
N 1880 -295 1880 -280 {}
N 1880 -355 1880 -370 {}
N 1660 -355 1660 -370 {}
N 1660 -295 1660 -280 {}
N 2010 -355 2010 -370 {}
N 2010 -295 2010 -280 {}
N 900 -370 2120 -370 {}
N 1280 -280 2120 -280 {}
N -640 30 -660 30 {}
N -600 60 -600 130 {}
N -640 160 -660 160 {}
N -600 190 -600 260 {}
N -640 290 -660 290 {}
N -600 290 -600 320 {}
N -600 320 -600 340 {}
N -660 30 -660 530 {}
N -280 30 -300 30 {}
N -240 60 -240 130 {}
N -280 160 -300 160 {}
N -240 190 -240 260 {}
N -280 290 -300 290 {}
N -240 290 -240 320 {}
N -240 320 -240 340 {}
N -300 30 -300 530 {}
N 140 30 120 30 {}
N 180 60 180 130 {}
N 140 160 120 160 {}
N 180 190 180 260 {}
N 140 290 120 290 {}
N 180 290 180 320 {}
N 180 320 180 340 {}
N 120 30 120 530 {}
N 860 -230 840 -230 {}
N 900 -200 900 -130 {}
N 860 -100 840 -100 {}
N 900 -70 900 0 {}
N 860 30 840 30 {}
N 900 60 900 130 {}
N 860 160 840 160 {}
N 900 190 900 260 {}
N 860 290 840 290 {}
N 900 320 900 390 {}
N 860 420 840 420 {}
N 900 420 900 450 {}
N 900 450 900 470 {}
N 840 -230 840 530 {}
N 1240 -230 1220 -230 {}
N 1280 -200 1280 -130 {}
N 1240 -100 1220 -100 {}
N 1280 -70 1280 0 {}
N 1240 30 1220 30 {}
N 1280 60 1280 130 {}
N 1240 160 1220 160 {}
N 1280 190 1280 260 {}
N 1240 290 1220 290 {}
N 1280 320 1280 390 {}
N 1240 420 1220 420 {}
N 1280 420 1280 450 {}
N 1280 450 1280 470 {}
N 1220 -230 1220 530 {}
N -660 530 -300 530 {}
N -300 530 120 530 {}
N 120 530 840 530 {}
N 840 530 1220 530 {}
