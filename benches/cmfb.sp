LIGAF common-mode loops of both sections, broken by the Tian method at each setting

* The filter is built here from its leaf cells so that each section's cmc line
* can be cut: x is the CMFB's side, y the loads' side. Each loop is measured at
* every setting and at the lowest, typical and highest codes a calibration can
* choose (62, 100, 178), so the phase margin covers any calibrated code.

.param code=100 rng0=1 rng1=0 v1=0 i1=0 v2=0 i2=0
.param code0={floor(code/1)-2*floor(code/2)}
.param code1={floor(code/2)-2*floor(code/4)}
.param code2={floor(code/4)-2*floor(code/8)}
.param code3={floor(code/8)-2*floor(code/16)}
.param code4={floor(code/16)-2*floor(code/32)}
.param code5={floor(code/32)-2*floor(code/64)}
.param code6={floor(code/64)-2*floor(code/128)}
.param code7={floor(code/128)-2*floor(code/256)}

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iiref avdd iref 1n

* LOGIC LINES
vc0 c0d 0 {dvdd*code0}
vc1 c1d 0 {dvdd*code1}
vc2 c2d 0 {dvdd*code2}
vc3 c3d 0 {dvdd*code3}
vc4 c4d 0 {dvdd*code4}
vc5 c5d 0 {dvdd*code5}
vc6 c6d 0 {dvdd*code6}
vc7 c7d 0 {dvdd*code7}
rc0 c0d c0 10k
rc1 c1d c1 10k
rc2 c2d c2 10k
rc3 c3d c3 10k
rc4 c4d c4 10k
rc5 c5d c5 10k
rc6 c6d c6 10k
rc7 c7d c7 10k
vr0 r0d 0 {dvdd*rng0}
vr1 r1d 0 {dvdd*rng1}
rr0 r0d r0 10k
rr1 r1d r1 10k
ven en 0 0

* BIAS AND DAC
xbias avdd 0 dvdd iref en vcm ibdac ibcomp ligaf_bias
xdac avdd 0 dvdd ibdac c0 c1 c2 c3 c4 c5 c6 c7 c0 c1 c2 c3 c4 c5 c6 c7 r0 r1 en ibf ibf iosc ligaf_dac
xosc avdd 0 dvdd iosc en en en ramp vth ligaf_osc

* FILTER WITH BOTH CM LOOPS CUT
xs1 inp inn ibf y1 midp midn avdd 0 ligaf_s1
xcm1 midp midn vcm ibf x1 avdd 0 ligaf_cmfb
xd1 midp avdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1.36e-10 perim=4.72e-05
xd2 midn avdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1.36e-10 perim=4.72e-05
vi1 x1 y1 dc 0 ac {v1}
ii1 0 x1 dc 0 ac {i1}
xs2 midp midn ibf y2 outp outn avdd 0 ligaf_s2
xcm2 outp outn vcm ibf x2 avdd 0 ligaf_cmfb
vi2 x2 y2 dc 0 ac {v2}
ii2 0 x2 dc 0 ac {i2}

* INPUT AND LOAD, THE DRIVER ON VCM
edriver inpd 0 vcm 0 1
vinn innd inpd 0
rinp inpd inp 1meg
rinn innd inn 1meg
coutp outp 0 1p
coutn outn 0 1p

.control
set num_threads=1
foreach setting 0 1 2
  if $setting = 0
    alterparam rng0=0
    alterparam rng1=0
  end
  if $setting = 1
    alterparam rng0=1
    alterparam rng1=0
  end
  if $setting = 2
    alterparam rng0=0
    alterparam rng1=1
  end
  foreach value 62 100 178
    alterparam code=$value
    foreach loop 1 2

      * voltage injection
      alterparam v$loop=1
      alterparam i$loop=0
      reset
      ac dec 20 0.01 100k
      let vx = v(x$loop)
      let ix = vi{$loop}#branch
      set first = $curplot

      * current injection
      alterparam v$loop=0
      alterparam i$loop=1
      reset
      ac dec 20 0.01 100k
      let vy = v(x$loop)
      let iy = vi{$loop}#branch
      alterparam i$loop=0

      * Tian's loop gain, phase 0 at low frequency for negative feedback
      let loopgain = -1/(1-1/(2*({$first}.ix*vy-{$first}.vx*iy)+{$first}.vx+iy))
      let gain = mag(loopgain)
      let phase = cph(loopgain)*180/pi
      meas ac unity when gain=1 fall=1
      meas ac phase_at find phase at=unity
      let pm_deg = 180 + phase_at
      echo setting $setting code $value section $loop
      print pm_deg
    end
  end
end
.endc
.end
