* LIGAF bias block and current DAC, output currents over code and range
* gmin sits across every junction. At the default 1 pS each DAC unit's drain would
* leak 0.5 pA, a fifth of the LSB at x1, so it is lowered to a value the junctions dwarf.
.option gmin=1e-15

.param code=100 rng=1 en=1 vramp=0.25

* SUPPLIES
Vavddb avddb 0 {vdd}
Vavddd avddd 0 {vdd}
Vavddr avddr 0 {vdd}
Vdvddb dvddb 0 {dvdd}
Vdvddd dvddd 0 {dvdd}

* REFERENCE CURRENT
* 1 TOhm stands for the output resistance of the source's own mirror.
Iref avddr irefs 1n
Rrefpar avddr irefs 1T
Rref irefs iref 1meg

* LOGIC INPUTS
Rc0 c0s code0 1meg
Vc0 c0s 0 {dvdd*(floor(code/1)-2*floor(code/2))}
Rc1 c1s code1 1meg
Vc1 c1s 0 {dvdd*(floor(code/2)-2*floor(code/4))}
Rc2 c2s code2 1meg
Vc2 c2s 0 {dvdd*(floor(code/4)-2*floor(code/8))}
Rc3 c3s code3 1meg
Vc3 c3s 0 {dvdd*(floor(code/8)-2*floor(code/16))}
Rc4 c4s code4 1meg
Vc4 c4s 0 {dvdd*(floor(code/16)-2*floor(code/32))}
Rc5 c5s code5 1meg
Vc5 c5s 0 {dvdd*(floor(code/32)-2*floor(code/64))}
Rc6 c6s code6 1meg
Vc6 c6s 0 {dvdd*(floor(code/64)-2*floor(code/128))}
Rc7 c7s code7 1meg
Vc7 c7s 0 {dvdd*(floor(code/128)-2*floor(code/256))}
Rr0 r0s rng0 1meg
Vr0 r0s 0 {dvdd*(rng-2*floor(rng/2))}
Rr1 r1s rng1 1meg
Vr1 r1s 0 {dvdd*floor(rng/2)}
Ren ens osc_en 1meg
Ven ens 0 {dvdd*en}

* DEVICES UNDER TEST
Xbias avddb 0 dvddb iref osc_en vcm ibcm1 ibcm2 biasdac ibcomp ligaf_bias
Vmdac dacdac biasdac 0
Xdac avddd 0 dvddd dacdac code0 code1 code2 code3 code4 code5 code6 code7 rng0 rng1 osc_en is1 is2 iosc ligaf_dac

* LOADS
* Section and CMFB inputs are lvt diodes, the comparator input a pfet diode, the
* ramp a source at its level, and vcm four CMFB gates.
Vmis1 is1 is1l 0
Xls1 is1l is1l 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vmis2 is2 is2l 0
Xls2 is2l is2l 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vmiosc iosc rampl 0
Vramp rampl 0 {vramp}
Vmcm1 ibcm1 cm1l 0
Xlcm1 cm1l cm1l 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vmcm2 ibcm2 cm2l 0
Xlcm2 cm2l cm2l 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vmcomp compl ibcomp 0
Xlcomp compl compl avddb avddb sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlvcm1 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlvcm2 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlvcm3 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlvcm4 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* TYPICAL POINT, 150 HZ SETTING
op
echo "vcm = $&v(vcm)"
echo "ibcm1 = $&i(vmcm1)"
echo "ibcm2 = $&i(vmcm2)"
echo "ibdac = $&i(vmdac)"
echo "ibcomp_on = $&i(vmcomp)"
echo "v_ibcomp = $&v(compl)"
echo "v_is1 = $&v(is1l)"
echo "is1_c100_r3 = $&i(vmis1)"
echo "is2_c100_r3 = $&i(vmis2)"
echo "iosc_c100_r3 = $&i(vmiosc)"
let ratio = i(vmiosc)/i(vmis1)
echo "iosc_is1_c100_r3 = $&ratio"
let ratio = i(vmiosc)/i(vmis2)
echo "iosc_is2_c100_r3 = $&ratio"

* RAMP LEVEL
alterparam vramp=0.02
reset
op
set iosc_low = $&i(vmiosc)
alterparam vramp=0.5
reset
op
let sens = 100*($iosc_low/i(vmiosc)-1)
echo "iosc_ramp_sens_pct = $&sens"
alterparam vramp=0.25

* RANGE X1
alterparam rng=0
alterparam code=62
reset
op
echo "is1_c62_r1 = $&i(vmis1)"
let ratio = i(vmiosc)/i(vmis1)
echo "iosc_is1_c62_r1 = $&ratio"
alterparam code=100
reset
op
echo "is1_c100_r1 = $&i(vmis1)"
let ratio = i(vmiosc)/i(vmis1)
echo "iosc_is1_c100_r1 = $&ratio"
alterparam code=255
reset
op
echo "is1_c255_r1 = $&i(vmis1)"

* RANGE X6
alterparam rng=2
alterparam code=100
reset
op
echo "is1_c100_r6 = $&i(vmis1)"
let ratio = i(vmiosc)/i(vmis1)
echo "iosc_is1_c100_r6 = $&ratio"
alterparam code=255
reset
op
echo "is1_c255_r6 = $&i(vmis1)"
let ratio = i(vmiosc)/i(vmis1)
echo "iosc_is1_c255_r6 = $&ratio"
alterparam code=0
reset
op
echo "is1_c0_r6 = $&i(vmis1)"

* RANGE CODE 3 ACTS AS X6
alterparam rng=3
alterparam code=100
reset
op
echo "is1_c100_rng3 = $&i(vmis1)"

* BITS AT X3
alterparam rng=1
alterparam code=1
reset
op
echo "bit0_x3 = $&i(vmis1)"
alterparam code=2
reset
op
echo "bit1_x3 = $&i(vmis1)"
alterparam code=4
reset
op
echo "bit2_x3 = $&i(vmis1)"
alterparam code=8
reset
op
echo "bit3_x3 = $&i(vmis1)"
alterparam code=16
reset
op
echo "bit4_x3 = $&i(vmis1)"
alterparam code=32
reset
op
echo "bit5_x3 = $&i(vmis1)"
alterparam code=64
reset
op
echo "bit6_x3 = $&i(vmis1)"
alterparam code=128
reset
op
echo "bit7_x3 = $&i(vmis1)"
set msb = $&i(vmis1)
alterparam code=127
reset
op
set below = $&i(vmis1)
alterparam code=255
reset
op
echo "is1_c255_r3 = $&i(vmis1)"
let step = 255*($msb - $below)/i(vmis1)
echo "msb_step_lsb = $&step"
alterparam code=0
reset
op
echo "is1_c0_r3 = $&i(vmis1)"
alterparam code=62
reset
op
echo "is1_c62_r3 = $&i(vmis1)"

* OSCILLATOR OFF
alterparam en=0
alterparam code=255
alterparam rng=2
alterparam vramp=0
reset
op
echo "iosc_off_c255_r6 = $&i(vmiosc)"
echo "ibcomp_off = $&i(vmcomp)"

* SUPPLY, OSCILLATOR OFF, 150 HZ SETTING
alterparam code=100
alterparam rng=1
alterparam vramp=0.25
reset
op
echo "iosc_off_c100_r3 = $&i(vmiosc)"
let bias_own = -i(vavddb) - i(vmcm1) - i(vmcm2) - i(vmcomp)
let dac_own = -i(vavddd) - i(vmdac) - i(vmis1) - i(vmis2) - i(vmiosc)
let avdd_total = -i(vavddb) - i(vavddd) - i(vavddr)
let dvdd_total = -i(vdvddb) - i(vdvddd)
let power_nw = 1e9*(v(avddb)*avdd_total + v(dvddb)*dvdd_total)
echo "bias_own = $&bias_own"
echo "dac_own = $&dac_own"
echo "avdd_total = $&avdd_total"
echo "dvdd_total = $&dvdd_total"
echo "power_nw = $&power_nw"
.endc

.end
