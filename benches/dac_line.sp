LIGAF DAC gate line: settling from power-up to the first race, the driver's step response and the handover

* Bias and DAC alone, the outputs held at fixed levels so that the copy
* current can be read. The filter copies take the trial code too. osc_en rises
* as the logic's cal_start does, and the first race opens WAIT_CYCLES +
* SETTLE_CYCLES later and lasts TARGET_CYCLES. Half a millisecond after it a
* step of the reference current shows the driver loop's damping.

* The last .param wins, so a corner's fsel and iref replace these defaults.
.param fsel=150 iref=0.75n
.param rng0={fsel == 150 ? 1 : 0} rng1={fsel == 300 ? 1 : 0}
.param tclk={1/32768} tramp=200u edge=100n trial=128
.param ten={1m + 3*tclk}
.param trace={ten + (328 + 66)*tclk}
.param trace_end={trace + 188*tclk}
.param tstep={trace_end + 0.5m}
.param tstop={tstep + 5m}
.param vosc=0.1 vfilter=0.3 dstep=0.1
.param tmax=5u

* The default abstol of 1 pA is a quarter percent of the reference's current
* here. Even so the settled current shows single-step jumps of up to 0.3% at
* ff, at 5 us steps and with reltol at 1e-4 alike, so the race is judged on
* its mean and the loop on a 10% step.
.option abstol=1e-15

* SUPPLIES AND REFERENCE
* avdd rises from zero at power-up, the DC value is the settled circuit.
vavdd avdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vdvdd dvdd 0 {dvdd}
iiref avdd iref {iref}

* LOGIC LINES
vosc_en osc_en_drive 0 dc {dvdd} pwl(0 0 {ten} 0 {ten+edge} {dvdd})
rosc_en osc_en_drive osc_en 10k
cosc_en osc_en 0 20f
vrng0 rng0 0 {dvdd*rng0}
vrng1 rng1 0 {dvdd*rng1}
vtrial7 trial7 0 {dvdd*(floor(trial/128) - 2*floor(trial/256))}
vtrial6 trial6 0 {dvdd*(floor(trial/64) - 2*floor(trial/128))}
vtrial5 trial5 0 {dvdd*(floor(trial/32) - 2*floor(trial/64))}
vtrial4 trial4 0 {dvdd*(floor(trial/16) - 2*floor(trial/32))}
vtrial3 trial3 0 {dvdd*(floor(trial/8) - 2*floor(trial/16))}
vtrial2 trial2 0 {dvdd*(floor(trial/4) - 2*floor(trial/8))}
vtrial1 trial1 0 {dvdd*(floor(trial/2) - 2*floor(trial/4))}
vtrial0 trial0 0 {dvdd*(floor(trial/1) - 2*floor(trial/2))}

* OUTPUTS AT FIXED LEVELS
viosc iosc_hold iosc 0
vioscl iosc_hold 0 {vosc}
vfilter ibf 0 {vfilter}
vcomp ibcomp 0 {vdd/2}
cvcm vcm 0 1p

* REFERENCE STEP
* A current pulled beside the bias's sink, 10% of ibdac, after the race.
istep ibdac 0 pwl(0 0 {tstep} 0 {tstep+1u} {dstep*iref/2})

* BIAS AND DAC
xbias avdd 0 dvdd iref osc_en vcm ibsink ibcomp ligaf_bias
vref ibdac ibsink 0
xdac avdd 0 dvdd ibdac trial0 trial1 trial2 trial3 trial4 trial5 trial6 trial7
+ trial0 trial1 trial2 trial3 trial4 trial5 trial6 trial7 rng0 rng1 osc_en ibf ibf iosc ligaf_dac

* TIMES, HANDED TO THE CONTROL SECTION
.csparam t_en={ten}
.csparam t_race={trace}
.csparam t_race_end={trace_end}
.csparam t_step={tstep}
.csparam t_stop={tstop}
.csparam t_max={tmax}
.csparam supply={vdd}

.control
set num_threads=1
save i(viosc) i(vfilter) i(vref) v(xdac.pgate) v(ibdac) v(xdac.drive)
save @m.xdac.xmg1.msky130_fd_pr__pfet_01v8[id] @m.xdac.xmgb.msky130_fd_pr__pfet_01v8[id]

* SETTLED CIRCUIT, OSC_EN HIGH
op
let settled = i(viosc)
let filter_settled = i(vfilter)
let ref_settled = i(vref)
let line_settled = v(xdac.pgate)
let offset_mv = 1e3*(v(ibdac) - v(xdac.pgate))
let driver_on_na = 1e9*(abs(@m.xdac.xmg1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdac.xmgb.msky130_fd_pr__pfet_01v8[id]))

* FROM POWER-UP
tran 1u $&t_stop 0 $&t_max
wrdata line_trace.txt i(viosc) v(xdac.pgate) v(ibdac) v(xdac.drive)
meas tran at_race avg i(viosc) from=$&t_race to=$&t_race_end
meas tran before_step avg i(viosc) from=$&t_race_end to=$&t_step
meas tran line_at_race avg v(xdac.pgate) from=$&t_race to=$&t_race_end

* CURRENT OVER THE FIRST RACE
let line_err_pct = 100*(at_race/op1.settled - 1)
let line_abs_err_pct = abs(line_err_pct)

* TIME TO 0.1% AFTER OSC_EN
let outside = abs(i(viosc)/op1.settled - 1) gt 1e-3
let late = outside*(time lt t_race)
let settle_ms = 1e3*(vecmax(late*time) - t_en)

* STEP RESPONSE
* The final value is the mean of the last millisecond, and the peak is looked
* for within 3 ms of the step, where the response has its overshoot.
let tail_start = t_stop - 1m
let window_end = t_step + 3m
meas tran final avg i(viosc) from=$&tail_start to=$&t_stop
let after = (time gt t_step)*(time lt window_end)
let swing = final - before_step
let excess = vecmax(after*(i(viosc) - final)/swing)
let overshoot_pct = 100*excess
let floored = excess + (excess lt 1e-4)*(1e-4 - excess)
let lno = ln(floored)
let zeta = -lno/sqrt(pi*pi + lno*lno)
let pm_deg = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta*zeta*zeta*zeta) - 2*zeta*zeta))
print op1.settled op1.line_settled op1.offset_mv op1.driver_on_na at_race line_at_race line_err_pct line_abs_err_pct settle_ms
print overshoot_pct zeta pm_deg

* SETTLED CIRCUIT, OSC_EN LOW
* The driver hands the line back to the reference's diode when osc_en falls,
* and the filter keeps the current of this state.
alter vosc_en dc=0
op
let handover_pct = 100*(i(vfilter)/op1.filter_settled - 1)
let handover_abs_pct = abs(handover_pct)
let ref_change_pct = 100*(i(vref)/op1.ref_settled - 1)
let line_shift_mv = 1e3*(v(xdac.pgate) - op1.line_settled)

* DRIVER WHILE FILTERING
* What MG1 and MGB still draw from avdd with their switches open.
let driver_off_nw = 1e9*supply*(abs(@m.xdac.xmg1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdac.xmgb.msky130_fd_pr__pfet_01v8[id]))
print handover_pct handover_abs_pct ref_change_pct line_shift_mv driver_off_nw
.endc
.end
