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
body on source so Q does not depend on n} 1080 -680 0 0 0.22 0.22 {layer=8}
T {D1, D2: isolated p-well to deep n-well,
about 10 x 5 um} 2040 -520 0 0 0.22 0.22 {layer=8}
T {MSN, MSP: follower sinks,
3 x 3 units give one
branch on 576 um2, sized
for matching as the tails} 1190 10 0 0 0.22 0.22 {layer=8}
T {MSP: as MSN} 1930 20 0 0 0.22 0.22 {layer=8}
T {C1, C2: grounded part of C_int, 3.0 pF,
gives the CM loop its dominant pole} 1420 -440 0 0 0.22 0.22 {layer=8}
T {C3, C4: as C1, C2 (xn side); C28, C27: wiring} 560 -320 0 0 0.22 0.22 {layer=8}
T {C5-C12: floating C_int, 4 + 4 units of 1.82 pF, plates swapped;
C13, C14 trim the floating part to 16.35 pF,
which puts the ripple of every setting and corner near 0.65 dB} 380 -625 0 0 0.22 0.22 {layer=8}
T {C_out, floating 18.2 pF: 5 + 5 units of 1.82 pF, plates
alternate; sets Q of 0.705 with the 1 pF gate load} 2010 -250 0 0 0.22 0.22 {layer=8}
T {C25-C31: estimated wiring and MIM bottom plates
(1% of 9 pF at out, 1% of 8 pF at x)} 2010 -170 0 0 0.22 0.22 {layer=8}
T {ligaf_s2: second gm-C section (C_int 35 pF a side)} -800 -900 0 0 0.4 0.4 {}
C {ipin.sym} -800 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -800 -230 0 0 {name=p2 lab=inn}
C {ipin.sym} -800 -40 0 0 {name=p3 lab=ib}
C {ipin.sym} -800 -700 0 0 {name=p4 lab=cmc}
C {opin.sym} 2520 -280 0 0 {name=p5 lab=outp}
C {opin.sym} 2520 -370 0 0 {name=p6 lab=outn}
C {iopin.sym} -800 -780 0 1 {name=p7 lab=avdd}
C {iopin.sym} -800 460 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 -300 0 0 {name=M4 text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=8 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -300 0 1 {name=M5 text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=8 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 -300 0 0 {name=M6 text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=8 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 -300 0 1 {name=M7 text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=8 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -60 -610 0 0 {name=M8,M9 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=50 L=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -420 -610 0 0 {name=M10,M11 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=50 L=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 -560 0 0 {name=M12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=8 L=2 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -450 0 0 {name=M13 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=8 L=2 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/diode.sym} 1980 -470 0 0 {name=D1 model=model__parasitic__diode_pw2dn area=5e-11 perim=3e-05 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 1220 -410 0 0 {name=D2 model=model__parasitic__diode_pw2dn area=5e-11 perim=3e-05 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 -500 0 0 {name=C1 text_size_2=0 text_size_5=0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 -500 0 0 {name=C2 text_size_2=0 text_size_5=0 model=cap_mim_m3_1 W=24.1 L=24.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -390 0 0 {name=C3 text_size_2=0 text_size_5=0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -390 0 0 {name=C4 text_size_2=0 text_size_5=0 model=cap_mim_m3_1 W=24.1 L=24.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -505 0 0 {name=C5,C7,C9,C11 text_size_2=0 text_size_5=0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -505 2 1 {name=C6,C8,C10,C12 text_size_2=0 text_size_5=0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -505 0 0 {name=C13 text_size_2=0 text_size_5=0 model=cap_mim_m3_1 W=21.05 L=21.05 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -505 2 1 {name=C14 text_size_2=0 text_size_5=0 model=cap_mim_m3_1 W=21.05 L=21.05 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 -325 2 1 {name=C15,C17,C19,C21,C23 text_size_2=0 text_size_5=0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 -325 0 0 {name=C16,C18,C20,C22,C24 text_size_2=0 text_size_5=0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {capa.sym} 2420 -230 0 0 {name=C25 m=1 value=110f}
C {capa.sym} 1500 -320 0 0 {name=C26 m=1 value=110f}
C {capa.sym} 1700 -500 0 0 {name=C27 m=1 value=90f}
C {capa.sym} 480 -390 0 0 {name=C28 m=1 value=90f}
C {capa.sym} -180 -180 0 0 {name=C29 m=1 value=5f}
C {capa.sym} 240 -180 0 0 {name=C30 m=1 value=5f}
C {capa.sym} -620 -640 0 0 {name=C31 m=1 value=10f}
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
C {vdd.sym} 1840 -590 0 0 {name=l30 lab=avdd global=false}
C {vdd.sym} 1100 -480 0 0 {name=l31 lab=avdd global=false}
C {vdd.sym} 1980 -500 0 0 {name=l32 lab=avdd global=false}
C {vdd.sym} 1220 -440 0 0 {name=l33 lab=avdd global=false}
C {gnd.sym} 1440 -470 0 0 {name=l40 lab=vss global=false}
C {gnd.sym} 1580 -470 0 0 {name=l41 lab=vss global=false}
C {gnd.sym} 640 -360 0 0 {name=l42 lab=vss global=false}
C {gnd.sym} 800 -360 0 0 {name=l43 lab=vss global=false}
C {gnd.sym} 2420 -200 0 0 {name=l44 lab=vss global=false}
C {gnd.sym} 1500 -290 0 0 {name=l45 lab=vss global=false}
C {gnd.sym} 1700 -470 0 0 {name=l46 lab=vss global=false}
C {gnd.sym} 480 -360 0 0 {name=l47 lab=vss global=false}
C {gnd.sym} -180 -150 0 0 {name=l48 lab=vss global=false}
C {gnd.sym} 240 -150 0 0 {name=l49 lab=vss global=false}
C {gnd.sym} -620 -610 0 0 {name=l50 lab=vss global=false}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -620 30 0 0 {name=M1A,M1B,M1C text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -620 160 0 0 {name=M1D,M1E,M1F text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -620 290 0 0 {name=M1G,M1H,M1I text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -260 30 0 0 {name=M2PA,M2PB,M2PC text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -260 160 0 0 {name=M2PD,M2PE,M2PF text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -260 290 0 0 {name=M2PG,M2PH,M2PI text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 30 0 0 {name=M2NA,M2NB,M2NC text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 160 0 0 {name=M2ND,M2NE,M2NF text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 290 0 0 {name=M2NG,M2NH,M2NI text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 30 0 0 {name=MSN1A,MSN1B,MSN1C text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 160 0 0 {name=MSN2A,MSN2B,MSN2C text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 290 0 0 {name=MSN3A,MSN3B,MSN3C text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 30 0 0 {name=MSP1A,MSP1B,MSP1C text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 160 0 0 {name=MSP2A,MSP2B,MSP2C text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 290 0 0 {name=MSP3A,MSP3B,MSP3C text_size_8=0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=16 model=nfet_01v8_lvt spiceprefix=X}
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
C {lab_pin.sym} 1100 30 0 1 {name=l216 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1100 95 0 0 {name=l217 sig_type=std_logic lab=sinkn1}
C {lab_pin.sym} 1100 160 0 1 {name=l218 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1100 225 0 0 {name=l219 sig_type=std_logic lab=sinkn2}
C {gnd.sym} 1100 340 0 0 {name=l220 lab=vss global=false}
C {lab_pin.sym} 1840 30 0 1 {name=l221 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1840 95 0 0 {name=l222 sig_type=std_logic lab=sinkp1}
C {lab_pin.sym} 1840 160 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1840 225 0 0 {name=l224 sig_type=std_logic lab=sinkp2}
C {gnd.sym} 1840 340 0 0 {name=l225 lab=vss global=false}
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
N 1840 -560 1840 -530 {}
N 1100 -450 1100 -420 {}
N 1980 -440 1980 -420 {}
N 1980 -420 1840 -420 {}
N 1220 -380 1220 -370 {}
N 1100 -420 1100 0 {}
N 1840 -530 1840 0 {}
N 320 -450 1060 -450 {}
N -40 -560 1800 -560 {}
N 1440 -530 1440 -560 {}
N 1580 -530 1580 -560 {}
N 640 -420 640 -450 {}
N 800 -420 800 -450 {}
N 400 -535 400 -560 {}
N 400 -475 400 -450 {}
N 760 -535 760 -560 {}
N 760 -475 760 -450 {}
N 580 -535 580 -560 {}
N 580 -475 580 -450 {}
N 920 -535 920 -560 {}
N 920 -475 920 -450 {}
N 2020 -295 2020 -280 {}
N 2020 -355 2020 -370 {}
N 2220 -355 2220 -370 {}
N 2220 -295 2220 -280 {}
N 1100 -370 2520 -370 {}
N 1840 -280 2520 -280 {}
N 2420 -260 2420 -280 {}
N 1500 -350 1500 -370 {}
N 1700 -530 1700 -560 {}
N 480 -420 480 -450 {}
N -180 -210 -180 -210 {}
N -180 -210 -240 -210 {}
N 240 -210 240 -210 {}
N 240 -210 180 -210 {}
N -620 -670 -620 -700 {}
N -640 30 -660 30 {}
N -600 60 -600 130 {}
N -640 160 -660 160 {}
N -600 190 -600 260 {}
N -640 290 -660 290 {}
N -600 290 -600 320 {}
N -600 320 -600 340 {}
N -660 30 -660 400 {}
N -280 30 -300 30 {}
N -240 60 -240 130 {}
N -280 160 -300 160 {}
N -240 190 -240 260 {}
N -280 290 -300 290 {}
N -240 290 -240 320 {}
N -240 320 -240 340 {}
N -300 30 -300 400 {}
N 140 30 120 30 {}
N 180 60 180 130 {}
N 140 160 120 160 {}
N 180 190 180 260 {}
N 140 290 120 290 {}
N 180 290 180 320 {}
N 180 320 180 340 {}
N 120 30 120 400 {}
N 1060 30 1040 30 {}
N 1100 60 1100 130 {}
N 1060 160 1040 160 {}
N 1100 190 1100 260 {}
N 1060 290 1040 290 {}
N 1100 290 1100 320 {}
N 1100 320 1100 340 {}
N 1040 30 1040 400 {}
N 1800 30 1780 30 {}
N 1840 60 1840 130 {}
N 1800 160 1780 160 {}
N 1840 190 1840 260 {}
N 1800 290 1780 290 {}
N 1840 290 1840 320 {}
N 1840 320 1840 340 {}
N 1780 30 1780 400 {}
N -660 400 -300 400 {}
N -300 400 120 400 {}
N 120 400 1040 400 {}
N 1040 400 1780 400 {}
