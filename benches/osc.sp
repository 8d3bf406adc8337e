LIGAF replica oscillator, comparators and level shifters: start-up after osc_run, steady period, ramp starts

.include $ROOT/spice/ligaf_filter.spice
.include $ROOT/spice/ligaf.spice

* The last .param wins, so a corner's fsel replaces this default.
.param fsel=150
.param iref=1n edge=100n trun=2m code=100
.param rng0={fsel == 150 ? 1 : 0} rng1={fsel == 300 ? 1 : 0}
.param tstop={trun + 9/(8*fsel)}
.param maxstep=0.2u

* SUPPLIES AND REFERENCE
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iiref avdd iref {iref}

* LOGIC LINES, 10 KOHM DRIVERS AND WIRE
* Code and trial hold the same value; each source sets its bit of code.
vcode0 code0_drive 0 {dvdd*(floor(code/1) - 2*floor(code/2))}
vcode1 code1_drive 0 {dvdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2_drive 0 {dvdd*(floor(code/4) - 2*floor(code/8))}
vcode3 code3_drive 0 {dvdd*(floor(code/8) - 2*floor(code/16))}
vcode4 code4_drive 0 {dvdd*(floor(code/16) - 2*floor(code/32))}
vcode5 code5_drive 0 {dvdd*(floor(code/32) - 2*floor(code/64))}
vcode6 code6_drive 0 {dvdd*(floor(code/64) - 2*floor(code/128))}
vcode7 code7_drive 0 {dvdd*(floor(code/128) - 2*floor(code/256))}
vrng0 rng0_drive 0 {dvdd*rng0}
vrng1 rng1_drive 0 {dvdd*rng1}
vosc_en osc_en_drive 0 pulse(0 {dvdd} 1u {edge} {edge} 1 2)
vosc_run osc_run_drive 0 pulse(0 {dvdd} {trun} {edge} {edge} 1 2)
rcode0 code0_drive code0 10k
rcode1 code1_drive code1 10k
rcode2 code2_drive code2 10k
rcode3 code3_drive code3 10k
rcode4 code4_drive code4 10k
rcode5 code5_drive code5 10k
rcode6 code6_drive code6 10k
rcode7 code7_drive code7 10k
rtrial0 code0_drive trial0 10k
rtrial1 code1_drive trial1 10k
rtrial2 code2_drive trial2 10k
rtrial3 code3_drive trial3 10k
rtrial4 code4_drive trial4 10k
rtrial5 code5_drive trial5 10k
rtrial6 code6_drive trial6 10k
rtrial7 code7_drive trial7 10k
rrng0 rng0_drive rng0 10k
rrng1 rng1_drive rng1 10k
rosc_en osc_en_drive osc_en 10k
rosc_run osc_run_drive osc_run 10k
ccode0 code0 0 20f
ccode1 code1 0 20f
ccode2 code2 0 20f
ccode3 code3 0 20f
ccode4 code4 0 20f
ccode5 code5 0 20f
ccode6 code6 0 20f
ccode7 code7 0 20f
ctrial0 trial0 0 20f
ctrial1 trial1 0 20f
ctrial2 trial2 0 20f
ctrial3 trial3 0 20f
ctrial4 trial4 0 20f
ctrial5 trial5 0 20f
ctrial6 trial6 0 20f
ctrial7 trial7 0 20f
crng0 rng0 0 20f
crng1 rng1 0 20f
cosc_en osc_en 0 20f
cosc_run osc_run 0 20f
cosc_out osc_out 0 20f

* FILTER INPUT AND LOAD
rinp vcm inp 10meg
rinn vcm inn 10meg
coutp outp 0 1p
coutn outn 0 1p

* ANALOG TOP
xligaf avdd dvdd 0 iref inp inn outp outn vcm code0 code1 code2 code3 code4 code5 code6 code7
+ trial0 trial1 trial2 trial3 trial4 trial5 trial6 trial7 rng0 rng1 osc_en osc_run osc_out ligaf

* the control section reads these as vectors
.csparam tstop={tstop}
.csparam trun={trun}
.csparam fsel={fsel}
.csparam maxstep={maxstep}

.control
set num_threads=1
* The new bank's reset drains the overlap charge in under a microsecond after
* each flip, so the step is held at 0.2 us or finer. A tighter truncation
* tolerance places points on the nanosecond edges of the sequencer, which the
* order and ramp start measures need. The latch's nodes swing less charge
* than the default chgtol, so a charge tolerance they reach keeps each flip
* after its decision.
save v(dvdd) v(osc_run) v(osc_out) v(xligaf.rampa) v(xligaf.rampb) v(xligaf.xosc.bot)
+ v(xligaf.xosc.reseta) v(xligaf.xosc.resetb) v(xligaf.xosc.steera) v(xligaf.xosc.steerb)
* every node of ligaf_osc and the copy current, for the self-checks after the run
save v(xligaf.vth) v(xligaf.deca) v(xligaf.decb) @m.xligaf.xosc.xmen.msky130_fd_pr__nfet_01v8_lvt[id]
+ v(xligaf.xosc.d1) v(xligaf.xosc.d1b) v(xligaf.xosc.d1rc) v(xligaf.xosc.d2) v(xligaf.xosc.d2b)
+ v(xligaf.xosc.d2rc) v(osc_en) v(xligaf.xosc.feed) v(xligaf.xosc.g1) v(xligaf.xosc.g2) v(xligaf.iosc)
+ v(xligaf.xosc.m1) v(xligaf.xosc.pg) v(xligaf.xosc.q) v(xligaf.xosc.qb) v(xligaf.xosc.qbs)
+ v(xligaf.xosc.qs1) v(xligaf.xosc.qs2) v(xligaf.xosc.ras) v(xligaf.xosc.rbs) v(xligaf.xosc.runb)
+ v(xligaf.xosc.sas) v(xligaf.xosc.sbs) v(xligaf.xosc.t1a) v(xligaf.xosc.t1b) v(xligaf.xosc.t1c)
+ v(xligaf.xosc.t3a) v(xligaf.xosc.t3b) v(xligaf.xosc.t3c)
option trtol=1 chgtol=1e-16
tran 0.1u $&tstop 0 $&maxstep
rusage time
set wr_singlescale
set wr_vecnames
wrdata osc_oscillator.txt v(osc_run) v(osc_out) v(dvdd) v(xligaf.rampa) v(xligaf.rampb) v(xligaf.xosc.bot) v(xligaf.vth)
+ v(xligaf.xosc.reseta) v(xligaf.xosc.resetb) v(xligaf.deca) v(xligaf.decb)
+ @m.xligaf.xosc.xmen.msky130_fd_pr__nfet_01v8_lvt[id] v(xligaf.xosc.d1) v(xligaf.xosc.d1b)
+ v(xligaf.xosc.d1rc) v(xligaf.xosc.d2) v(xligaf.xosc.d2b) v(xligaf.xosc.d2rc) v(osc_en)
+ v(xligaf.xosc.feed) v(xligaf.xosc.g1) v(xligaf.xosc.g2) v(xligaf.iosc) v(xligaf.xosc.m1)
+ v(xligaf.xosc.pg) v(xligaf.xosc.q) v(xligaf.xosc.qb) v(xligaf.xosc.qbs) v(xligaf.xosc.qs1)
+ v(xligaf.xosc.qs2) v(xligaf.xosc.ras) v(xligaf.xosc.rbs) v(xligaf.xosc.runb) v(xligaf.xosc.sas)
+ v(xligaf.xosc.sbs) v(xligaf.xosc.steera) v(xligaf.xosc.steerb) v(xligaf.xosc.t1a) v(xligaf.xosc.t1b)
+ v(xligaf.xosc.t1c) v(xligaf.xosc.t3a) v(xligaf.xosc.t3b) v(xligaf.xosc.t3c)

* EDGES AFTER THE RAMP IS RELEASED
* osc_out toggles once a ramp: it rises as bank A's ramps end and falls as bank
* B's end. Counting starts at the release, so nothing before it is counted.
let half = v(dvdd)[0]/2
meas tran released when v(osc_run)=half rise=1
meas tran rise1 when v(osc_out)=half rise=1 td=trun
meas tran fall1 when v(osc_out)=half fall=1 td=trun
meas tran rise2 when v(osc_out)=half rise=2 td=trun
meas tran rise4 when v(osc_out)=half rise=4 td=trun

* FIGURES
let steady = (rise4 - rise1)/6
let start_periods = (rise1 - released)/steady
let ramp_a_over_b = (fall1 - rise1)/(rise2 - fall1)
let f_osc_hz = 1/steady
let fosc_over_fc = 1/(steady*fsel)

* SWITCHING ORDER AT EACH FLIP
* Flip 1 hands the ramp from bank A to B, flip 2 back to A. The overlap runs
* from the new steering switch closing to the old one opening, and the hold
* from there to the new bank's reset opening. The skew is the old bank's reset
* closing after the new one opens. The two resets are driven from the two
* sides of one inverter, so either may lead by a gate delay; 20 ns is a third
* of the reset's time constant.
meas tran close_b1 when v(xligaf.xosc.steerb)=half rise=1 td=trun
meas tran open_a1 when v(xligaf.xosc.steera)=half fall=1 td=trun
meas tran release_b1 when v(xligaf.xosc.resetb)=half fall=1 td=trun
meas tran reset_a1 when v(xligaf.xosc.reseta)=half rise=1 td=trun
meas tran close_a2 when v(xligaf.xosc.steera)=half rise=1 td=trun
meas tran open_b2 when v(xligaf.xosc.steerb)=half fall=1 td=trun
meas tran release_a2 when v(xligaf.xosc.reseta)=half fall=2 td=trun
meas tran reset_b2 when v(xligaf.xosc.resetb)=half rise=1 td=trun
let overlap1_ns = 1e9*(open_a1 - close_b1)
let overlap2_ns = 1e9*(open_b2 - close_a2)
let hold1_us = 1e6*(release_b1 - open_a1)
let hold2_us = 1e6*(release_a2 - open_b2)
let skew1_ns = 1e9*(reset_a1 - release_b1)
let skew2_ns = 1e9*(reset_b2 - release_a2)
let order_ok = (overlap1_ns gt 0)*(overlap2_ns gt 0)*(hold1_us gt 0)*(hold2_us gt 0)*(abs(skew1_ns) lt 20)*(abs(skew2_ns) lt 20)

* EACH RAMP'S START AGAINST ITS BANK'S RESET LEVEL
* The reset level is the voltage across the bank 1 us before the flip that
* hands it the ramp, before any steering switch moves. The start is the
* voltage across it as its reset line falls through a tenth of dvdd, when the
* switch is off. Ramp 1 is bank A's first after the release, ramp 2 bank B's,
* ramp 3 bank A's second.
let across_a = v(xligaf.rampa) - v(xligaf.xosc.bot)
let across_b = v(xligaf.rampb) - v(xligaf.xosc.bot)
let low = v(dvdd)[0]/10
let early = trun - 1u
let before1 = released - 1u
let before2 = rise1 - 1u
let before3 = fall1 - 1u
meas tran open1 when v(xligaf.xosc.reseta)=low fall=1 td=early
meas tran open2 when v(xligaf.xosc.resetb)=low fall=1 td=early
meas tran open3 when v(xligaf.xosc.reseta)=low fall=2 td=early
meas tran held1 find across_a at=before1
meas tran held2 find across_b at=before2
meas tran held3 find across_a at=before3
meas tran begin1 find across_a at=open1
meas tran begin2 find across_b at=open2
meas tran begin3 find across_a at=open3
let start1_mv = 1e3*(begin1 - held1)
let start2_mv = 1e3*(begin2 - held2)
let start3_mv = 1e3*(begin3 - held3)
let start_max_mv = max(abs(start1_mv), max(abs(start2_mv), abs(start3_mv)))
print steady start_periods ramp_a_over_b f_osc_hz fosc_over_fc
print overlap1_ns overlap2_ns hold1_us hold2_us skew1_ns skew2_ns order_ok
print held1 held2 held3 start1_mv start2_mv start3_mv start_max_mv
.endc

.end
