LIGAF calibration logic in d_cosim against a stand-in oscillator driven by the trial code

.param dvdd=1.8
.param tclk={1/32768}
.param edge=100n
.param cramp=100p
.param vth=0.5
.param treset=2.3u
* The race boundary (nine edges in 186 clock cycles) is placed at trial code 117.5, so the search must end on 117.
.param iunit={cramp*vth/(117.5*(186*tclk/9 - treset))}

* SUPPLY AND CONTROLS
vdvdd dvdd 0 {dvdd}
vclk clk_src 0 pulse(0 {dvdd} 0 {edge} {edge} {tclk/2-edge} {tclk})
rclk clk_src clk_a 10k
cclk clk_a 0 100f
vrst rst_src 0 pwl(0 0 20u 0 {20u+edge} {dvdd})
rrst rst_src rst_a 10k
crst rst_a 0 100f
ven en_src 0 pwl(0 0 100u 0 {100u+edge} {dvdd})
ren en_src cal_en_a 10k
cen cal_en_a 0 100f
vfsel1 fsel1_a 0 0
vfsel0 fsel0_src 0 {dvdd}
rfsel0 fsel0_src fsel0_a 10k
cfsel0 fsel0_a 0 100f

* STAND-IN OSCILLATOR
* The ramp current follows the trial code on the DAC bridges, and the ramp is
* held at ground while osc_run is low or while the comparator output is high.
bramp 0 ramp i={iunit*(128*v(trial7) + 64*v(trial6) + 32*v(trial5) + 16*v(trial4)
+ + 8*v(trial3) + 4*v(trial2) + 2*v(trial1) + v(trial0))/dvdd}
cramp ramp 0 {cramp}
sfire ramp 0 fire_a 0 fire_switch
shold ramp 0 0 osc_run sw_hold
.model fire_switch sw vt={dvdd/2} vh=0.1 ron=1k roff=1e12
.model sw_hold sw vt={-dvdd/2} vh=0.1 ron=1k roff=1e12

* The comparator's fall delay holds the ramp for about 2 us. osc_out toggles
* on each decision and is cleared while osc_run is low, as the latch of the
* two ramps does.
acomp [ramp] [fire] comparator
.model comparator adc_bridge in_low={vth} in_high={vth} rise_delay=100n fall_delay=2u
afire [fire] [fire_a] to_analog
vlevels high_a 0 {dvdd}
alevels [high_a 0] [d_high d_low] to_logic
arunb d_osc_run d_runb run_inverter
.model run_inverter d_inverter rise_delay=1n fall_delay=1n
atoggle d_high fire d_low d_runb d_osc d_oscb toggle
.model toggle d_tff clk_delay=10n set_delay=10n reset_delay=10n rise_delay=1n fall_delay=1n
aosc [d_osc] [osc_a] to_analog
rosc osc_a osc_out_a 10k
cosc osc_out_a 0 100f

* LOGIC
ainputs [clk_a rst_a cal_en_a fsel1_a fsel0_a osc_out_a] [clk rst_n cal_en fsel1 fsel0 osc_out] to_logic
alogic [clk rst_n cal_en fsel1 fsel0 osc_out]
+ [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_trial7 d_trial6 d_trial5 d_trial4 d_trial3 d_trial2 d_trial1 d_trial0
+ d_rng1 d_rng0 d_osc_en d_osc_run d_cal_done d_cal_err]
+ calibration
aoutputs [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_trial7 d_trial6 d_trial5 d_trial4 d_trial3 d_trial2 d_trial1 d_trial0
+ d_rng1 d_rng0 d_osc_en d_osc_run d_cal_done d_cal_err]
+ [code7 code6 code5 code4 code3 code2 code1 code0
+ trial7 trial6 trial5 trial4 trial3 trial2 trial1 trial0
+ rng1 rng0 osc_en osc_run cal_done cal_err] to_analog

* Run from the folder that holds build/ligaf_cal.vvp (make logic). ngspice
* lower-cases this path, and Icarus can hang on a file it does not find.
.model calibration d_cosim simulation="ivlng" sim_args=["build/ligaf_cal.vvp"]
.model to_logic adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10n fall_delay=10n
.model to_analog dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise={edge} t_fall={edge}

* GATE LOADS
ccode7 code7 0 10f
ccode6 code6 0 10f
ccode5 code5 0 10f
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f
ctrial7 trial7 0 10f
ctrial6 trial6 0 10f
ctrial5 trial5 0 10f
ctrial4 trial4 0 10f
ctrial3 trial3 0 10f
ctrial2 trial2 0 10f
ctrial1 trial1 0 10f
ctrial0 trial0 0 10f
crng1 rng1 0 10f
crng0 rng0 0 10f
cosc_en osc_en 0 10f
cosc_run osc_run 0 10f
ccal_done cal_done 0 10f
ccal_err cal_err 0 10f

.control
set num_threads=1
save v(dvdd) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(rng1) v(rng0) v(osc_en) v(cal_done) v(cal_err)
tran 1u 80m 0 1u

let half = v(dvdd)[0]/2
let last = length(time) - 1
let code_final = 128*(v(code7)[last] gt half) + 64*(v(code6)[last] gt half)
+ + 32*(v(code5)[last] gt half) + 16*(v(code4)[last] gt half) + 8*(v(code3)[last] gt half)
+ + 4*(v(code2)[last] gt half) + 2*(v(code1)[last] gt half) + (v(code0)[last] gt half)
let rng_final = 2*(v(rng1)[last] gt half) + (v(rng0)[last] gt half)
let done_final = v(cal_done)[last] gt half
let err_final = v(cal_err)[last] gt half
let osc_en_final = v(osc_en)[last] gt half
let done_level = v(cal_done)/v(dvdd)
meas tran done_at when done_level=0.5 rise=1
let cal_time_ms = (done_at - 100u)*1000

* The filter's code must hold the typical 104 while the search runs on trial.
meas tran mid7 find v(code7) at=40m
meas tran mid6 find v(code6) at=40m
meas tran mid5 find v(code5) at=40m
meas tran mid4 find v(code4) at=40m
meas tran mid3 find v(code3) at=40m
meas tran mid2 find v(code2) at=40m
meas tran mid1 find v(code1) at=40m
meas tran mid0 find v(code0) at=40m
let code_mid = 128*(mid7 gt half) + 64*(mid6 gt half) + 32*(mid5 gt half) + 16*(mid4 gt half)
+ + 8*(mid3 gt half) + 4*(mid2 gt half) + 2*(mid1 gt half) + (mid0 gt half)
let code_ok = (code_final = 117) & (code_mid = 104) & (rng_final = 1) & done_final & (err_final = 0) & (osc_en_final = 0)

print code_final code_mid rng_final done_final err_final cal_time_ms code_ok
.endc

.end
