LIGAF whole circuit and calibration logic from power-up through the first search step

* The analog top runs on transistors and ligaf_cal runs in Icarus through
* d_cosim. The logic's first decision (trial bit 7 kept or cleared) must match
* the race that the oscillator's own edges in this run imply: cleared when the
* M-th osc_out edge after osc_run comes before N_target clock cycles.
* M and N_target are the RTL's for the 150 Hz setting; a test keeps them equal.

.include $ROOT/spice/ligaf_filter.spice
.include $ROOT/spice/ligaf.spice

.param iref=1n tclk={1/32768} edge=100n
.param fsel1={fsel == 300 ? 1 : 0} fsel0={fsel == 150 ? 1 : 0}
.param tramp=200u trst=500u tcal=1m

* SUPPLIES AND REFERENCE
* avdd rises from zero, as at power-up; the logic domain is already up.
vavdd avdd 0 pwl(0 0 {tramp} {vdd})
vdvdd dvdd 0 {dvdd}
iiref avdd iref {iref}

* CLOCK AND CONTROLS, THROUGH A DRIVER'S IMPEDANCE
vclk clk_drive 0 pulse(0 {dvdd} {tclk/2} {edge} {edge} {tclk/2-edge} {tclk})
rclk clk_drive clk_a 10k
cclk clk_a 0 20f
vrst rst_drive 0 pwl(0 0 {trst} 0 {trst+edge} {dvdd})
rrst rst_drive rst_a 10k
crst rst_a 0 20f
vcal cal_drive 0 pwl(0 0 {tcal} 0 {tcal+edge} {dvdd})
rcal cal_drive cal_a 10k
ccal cal_a 0 20f
vfsel1 fsel1_drive 0 {dvdd*fsel1}
rfsel1 fsel1_drive fsel1_a 10k
cfsel1 fsel1_a 0 20f
vfsel0 fsel0_drive 0 {dvdd*fsel0}
rfsel0 fsel0_drive fsel0_a 10k
cfsel0 fsel0_a 0 20f

* CALIBRATION LOGIC
ainputs [clk_a rst_a cal_a fsel1_a fsel0_a osc_out] [d_clk d_rst_n d_cal_en d_fsel1 d_fsel0 d_osc_out] to_logic
alogic [d_clk d_rst_n d_cal_en d_fsel1 d_fsel0 d_osc_out]
+ [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_trial7 d_trial6 d_trial5 d_trial4 d_trial3 d_trial2 d_trial1 d_trial0
+ d_rng1 d_rng0 d_osc_en d_osc_run d_cal_done d_cal_err] calibration
aoutputs [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_trial7 d_trial6 d_trial5 d_trial4 d_trial3 d_trial2 d_trial1 d_trial0
+ d_rng1 d_rng0 d_osc_en d_osc_run d_cal_done d_cal_err]
+ [code7_a code6_a code5_a code4_a code3_a code2_a code1_a code0_a
+ trial7_a trial6_a trial5_a trial4_a trial3_a trial2_a trial1_a trial0_a
+ rng1_a rng0_a osc_en_a osc_run_a cal_done cal_err] to_dvdd
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/ligaf_cal.vvp"]
.model to_logic adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=1n fall_delay=1n
.model to_dvdd dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise={edge} t_fall={edge}

* LOGIC LINES INTO THE ANALOG TOP, 10 KOHM DRIVERS AND WIRE
rcode7 code7_a code7 10k
rcode6 code6_a code6 10k
rcode5 code5_a code5 10k
rcode4 code4_a code4 10k
rcode3 code3_a code3 10k
rcode2 code2_a code2 10k
rcode1 code1_a code1 10k
rcode0 code0_a code0 10k
rtrial7 trial7_a trial7 10k
rtrial6 trial6_a trial6 10k
rtrial5 trial5_a trial5 10k
rtrial4 trial4_a trial4 10k
rtrial3 trial3_a trial3 10k
rtrial2 trial2_a trial2 10k
rtrial1 trial1_a trial1 10k
rtrial0 trial0_a trial0 10k
rrng1 rng1_a rng1 10k
rrng0 rng0_a rng0 10k
rosc_en osc_en_a osc_en 10k
rosc_run osc_run_a osc_run 10k
ccode7 code7 0 20f
ccode6 code6 0 20f
ccode5 code5 0 20f
ccode4 code4 0 20f
ccode3 code3 0 20f
ccode2 code2 0 20f
ccode1 code1 0 20f
ccode0 code0 0 20f
ctrial7 trial7 0 20f
ctrial6 trial6 0 20f
ctrial5 trial5 0 20f
ctrial4 trial4 0 20f
ctrial3 trial3 0 20f
ctrial2 trial2 0 20f
ctrial1 trial1 0 20f
ctrial0 trial0 0 20f
crng1 rng1 0 20f
crng0 rng0 0 20f
cosc_en osc_en 0 20f
cosc_run osc_run 0 20f
ccal_done cal_done 0 20f
ccal_err cal_err 0 20f
cosc_out osc_out 0 20f

* INPUT AND LOAD
edriver driver_cm 0 vcm 0 1
vinp inp_drive driver_cm 0
vinn inn_drive driver_cm 0
rinp inp_drive inp 1meg
rinn inn_drive inn 1meg
coutp outp 0 1p
coutn outn 0 1p

* ANALOG TOP
xligaf avdd dvdd 0 iref inp inn outp outn vcm code0 code1 code2 code3 code4 code5 code6 code7
+ trial0 trial1 trial2 trial3 trial4 trial5 trial6 trial7 rng0 rng1 osc_en osc_run osc_out ligaf

.control
set num_threads=1
save v(dvdd) v(osc_run) v(osc_out) v(trial7)
* every node of ligaf_osc and the copy current, for the self-checks after the run
save v(xligaf.rampa) v(xligaf.rampb) v(xligaf.xosc.bot) v(xligaf.vth) v(xligaf.xosc.reseta)
+ v(xligaf.xosc.resetb) v(xligaf.deca) v(xligaf.decb)
+ @m.xligaf.xosc.xmen.msky130_fd_pr__nfet_01v8_lvt[id] v(xligaf.xosc.d1) v(xligaf.xosc.d1b)
+ v(xligaf.xosc.d1rc) v(xligaf.xosc.d2) v(xligaf.xosc.d2b) v(xligaf.xosc.d2rc) v(osc_en)
+ v(xligaf.xosc.feed) v(xligaf.xosc.g1) v(xligaf.xosc.g2) v(xligaf.iosc) v(xligaf.xosc.m1)
+ v(xligaf.xosc.pg) v(xligaf.xosc.q) v(xligaf.xosc.qb) v(xligaf.xosc.qbs) v(xligaf.xosc.qs1)
+ v(xligaf.xosc.qs2) v(xligaf.xosc.ras) v(xligaf.xosc.rbs) v(xligaf.xosc.runb) v(xligaf.xosc.sas)
+ v(xligaf.xosc.sbs) v(xligaf.xosc.steera) v(xligaf.xosc.steerb) v(xligaf.xosc.t1a) v(xligaf.xosc.t1b)
+ v(xligaf.xosc.t1c) v(xligaf.xosc.t3a) v(xligaf.xosc.t3b) v(xligaf.xosc.t3c)
* The latch and sequencer nodes swing 1 to 4 fC, below the default chgtol of
* 10 fC, so the step control is given a charge tolerance they reach. Larger
* steps than the search's 1 us cap let the latch flip with no decision (here
* at 4 us at ff, and at 2 us in the search's own transient).
* The decision is read at about 19.0 ms.
option trtol=1 chgtol=1e-16
tran 1u 19.5m 0 1u
rusage time
set wr_singlescale
set wr_vecnames
wrdata whole_step_oscillator.txt v(osc_run) v(osc_out) v(dvdd) v(xligaf.rampa) v(xligaf.rampb) v(xligaf.xosc.bot) v(xligaf.vth)
+ v(xligaf.xosc.reseta) v(xligaf.xosc.resetb) v(xligaf.deca) v(xligaf.decb)
+ @m.xligaf.xosc.xmen.msky130_fd_pr__nfet_01v8_lvt[id] v(xligaf.xosc.d1) v(xligaf.xosc.d1b)
+ v(xligaf.xosc.d1rc) v(xligaf.xosc.d2) v(xligaf.xosc.d2b) v(xligaf.xosc.d2rc) v(osc_en)
+ v(xligaf.xosc.feed) v(xligaf.xosc.g1) v(xligaf.xosc.g2) v(xligaf.iosc) v(xligaf.xosc.m1)
+ v(xligaf.xosc.pg) v(xligaf.xosc.q) v(xligaf.xosc.qb) v(xligaf.xosc.qbs) v(xligaf.xosc.qs1)
+ v(xligaf.xosc.qs2) v(xligaf.xosc.ras) v(xligaf.xosc.rbs) v(xligaf.xosc.runb) v(xligaf.xosc.sas)
+ v(xligaf.xosc.sbs) v(xligaf.xosc.steera) v(xligaf.xosc.steerb) v(xligaf.xosc.t1a) v(xligaf.xosc.t1b)
+ v(xligaf.xosc.t1c) v(xligaf.xosc.t3a) v(xligaf.xosc.t3b) v(xligaf.xosc.t3c)

* osc_out edges between the first release of the ramp and the end of its window
* (186 cycles of 1/32768 s), against the logic's trial bit 7 after the decision
let half = v(dvdd)[0]/2
meas tran released when v(osc_run)=half rise=1
let window_end = released + 186/32768
let points = length(time)
let high = v(osc_out) gt half
let flipped = abs(high[1,points-1] - high[0,points-2]) gt 0
let inside = (time[1,points-1] gt released) * (time[1,points-1] lt window_end)
let race_edges = mean(flipped*inside)*(points-1)
let race_lost = race_edges ge 9
let decided_at = window_end + 6/32768
meas tran trial7_after find v(trial7) at=decided_at
let bit_kept = trial7_after gt half
let step_ok = (race_lost = 0) = bit_kept
print race_edges bit_kept step_ok
.endc
.end
