LIGAF datasheet
===============

LIGAF is a fourth-order 0.5 dB Chebyshev low-pass filter for the ECG channel
of an always-on sensor chip on SKY130. Its analog part draws about 11.4 nW
at 1.0 V. LIGAF sets its own cutoff at every power-up, with no production
trim, to 50, 150 or 300 Hz.

The design
----------

Two fully differential subthreshold gm-C biquads carry the signal, the first
with Q = 2.94 and the second with Q = 0.705. Each is the single-transistor
biquad: an lvt differential pair is gm1, and one lvt follower a side is both
gm2 and its own 1/gm2 load. Each follower sits in an isolated p-well on deep
n-well with its body on its source, so that the body effect drops out of Q.
The pairs compare the section's input with its output, so the driving stage
must sit on the filter's vcm. A differential-difference-pair CMFB holds each
section's output common mode.

A binary-weighted pfet mirror DAC sets the current of both sections on one
bias line, with a range of x1, x3 or x6 for the three settings. Its units
are 13.4 um2 (W/L = 0.84/16) for matching. While osc_en is high a driver
holds the DAC's gate line at the reference diode's level, because the
diode's 0.5 nA alone cannot move the line's 50 pF in the 10 ms wait; while
filtering the line goes back to the diode and the driver draws under
0.07 nW. Four more copies of the DAC feed a replica relaxation oscillator.
Its copy current charges one of two C_osc banks (each 10.1 pF with its
loads) to a threshold of about 0.2 V made by two self-cascode cells, while
the other bank is held in reset. Each bank has its own continuous-time
comparator and level shifter, and a latch flips the steering at each
decision, in a fixed order on one dvdd sequencer so that the banks never
share charge. The copy current is never interrupted, and the period seen by
the logic is one ramp. It tracks C/gm like the filter's time constants.

At enable, the calibration logic ligaf_cal waits 10 ms for the bias lines,
then runs an 8-bit successive-approximation search. Each trial races the
oscillator's ramps against the 32.768 kHz clock: M edges before N_target
cycles mean the trial code is too high. The oscillator is then powered
down and the filter keeps the code. The search takes about 71 ms.

Block diagram
-------------

::

                 iref 1 nA (from avdd)
                      |
                  [ligaf_bias] --- vcm (also an output, for the driving stage)
                      |
  code[7:0] ----->[ligaf_dac] is1 + is2 on one bias line (x1 x3 x6 by rng)
  trial[7:0] ---->     |   \
  rng[1:0], osc_en     |    iosc (trial code, four branches)
                       v      \
  inp/inn --->[ligaf_s1 Q=2.94]--->[ligaf_s2 Q=0.705]---> outp/outn (1 pF gate load a side)
              [ligaf_cmfb]         [ligaf_cmfb]
                                   [ligaf_osc] -> [ligaf_comp] -> [ligaf_lvlup] x 2, one a bank
  osc_run ------------------------------^  latch <----------------------------'
                                            |
                                            +--> osc_out, toggles once a ramp --+
                                                                                |
  clk, rst_n, cal_en, fsel[1:0] --> [ligaf_cal, dvdd] <-------------------------+
                                     code, trial, rng, osc_en, osc_run, cal_done, cal_err

Pins
----

The analog part, ligaf:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - avdd, vss
     - supply
     - 0.9 to 1.1 V
     - analog supply and ground
   * - dvdd
     - supply
     - 1.6 to 1.95 V
     - logic level of the code, trial, rng, osc_en and osc_run lines and of osc_out
   * - iref
     - input
     - 1 nA
     - reference current, sourced from avdd
   * - inp, inn
     - input
     - vcm
     - differential input, its common mode on vcm
   * - outp, outn
     - output
     - vcm
     - differential output into a gate load of 1 pF a side
   * - vcm
     - output
     - about 0.45 V
     - common-mode reference for the driving stage
   * - code0..code7
     - input
     - dvdd
     - DAC code of the filter
   * - trial0..trial7
     - input
     - dvdd
     - DAC code of the oscillator's copies during a search
   * - rng0, rng1
     - input
     - dvdd
     - range: 0 x1 (50 Hz), 1 x3 (150 Hz), 2 x6 (300 Hz)
   * - osc_en, osc_run
     - input
     - dvdd
     - oscillator enable, and ramp release
   * - osc_out
     - output
     - dvdd
     - oscillator pulses to the logic

The logic, ligaf_cal, on dvdd:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 32.768 kHz clock
   * - rst_n
     - input
     - asynchronous reset, low active
   * - cal_en
     - input
     - a rising edge starts a calibration
   * - fsel[1:0]
     - input
     - setting: 0 50 Hz, 1 150 Hz, 2 and 3 300 Hz, taken at cal_en
   * - osc_out
     - input
     - from ligaf
   * - code[7:0], trial[7:0], rng[1:0], osc_en, osc_run
     - output
     - to ligaf; code holds the typical code of the setting until a search ends
   * - cal_done, cal_err
     - output
     - search ended; no oscillator edge in the first step (typical code kept)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - avdd
     - 0.9 to 1.1 V
   * - dvdd
     - 1.6 to 1.95 V (the standard cells' Liberty corners)
   * - temperature
     - 0 to 70 C
   * - iref
     - 1 nA; the benches sweep 0.75 to 1.25 nA
   * - clk
     - 32.768 kHz
   * - load
     - 1 pF gate a side, no resistive load
   * - source
     - 1 Mohm a side in every bench, the driving stage on vcm

The corners are tt (1.0 V, 27 C), ss (0.9 V, 0 C, resistors and capacitors
high) and ff (1.1 V, 70 C, resistors and capacitors low). The crossings (ss
cold, ff hot at 0.9 V, and passives against transistors) are in
doc/crossings.rst.

Electrical characteristics
--------------------------

Min and max are over the corners tt, ss and ff (and, where stated, the
mismatch samples); typ is tt. "ext" means the transistor circuit with
ligaf_s1 extracted from its layout with capacitance and every other block
from its schematic with estimated wire loads; "model" is the Python model
with its parameters measured on that circuit at the same corner. "CI" is
the clean-clone run of ``signoff run signoff/ligaf.toml`` of 2026-12-25 (in
``.ci/run``), in which every row is met; the bench follows the colon.
Cutoff and ripple are small-signal figures from .ac.

.. include:: electrical.rst

Spread before calibration
-------------------------

The cutoff at each setting's typical code, before any search, from the model
with its parameters measured at each corner (``tools/datasheet.py``, model
runs at every setting, iref 1 nA, no mismatch). The search's code range of 1
to 255 covers it with room for iref 25% either side.

.. include:: spread.rst

Calibration time
----------------

The model runs the full search with the RTL's constants on the oscillator
that it measures at each corner, and times it from the cal_en pin to
cal_done. It takes 69.6 to 72.0 ms over the corners and settings (limit
100 ms at 50 Hz; model runs of ``tools/datasheet.py``, 2026-12-25).
On transistors and logic together (whole_cal, tt, 150 Hz, iref 0.75 nA) the
whole circuit calibrates from power-up in 69.5 ms, ends on code 137 and puts
the cutoff at -0.63% (whole_cal run of ``tools/datasheet.py``); the plot
below is that run.

.. image:: calibration_trace.png

Error budget from the model
---------------------------

The search puts the oscillator's period T on the race's boundary T_b, so the
calibrated cutoff is fc = (fc T_ramp) / T_ramp, with T_ramp the straight ramp
C_osc V_th / I_osc. The model splits fc T_ramp into the DAC's filter copy
against its oscillator copy, the drain conductance (fc against the same
sections with none), and the threshold term, which holds V_th against the
filter's own n UT and the capacitor ratio. T_ramp is T_b less the comparator's
delay and the reset time, and the code's distance from the boundary is the
clock quantisation. Each term's change from tt is listed below, so the tt
error plus the terms gives the model's calibrated error at each corner
exactly; the last column is the transistor filter at the model's code
(calibrated, nominal runs of ``tools/datasheet.py``).

.. include:: error_terms.rst

The threshold term carries most of the spread: V_th is n UT ln of a density
ratio in the replica, while the filter's time constants go with n UT and the
MIM capacitance, and the two do not track exactly over process and
temperature. The reset time (the reset, the recovery of bot and vth after it,
the comparator's offset and its input load near the threshold) is the second
term. Drain conductance moves the cutoff by about +0.3% and hardly changes
between corners.

Power by block
--------------

From each block's devices on avdd at the typical code of the 150 Hz setting,
oscillator off (model runs of ``tools/datasheet.py``). The power row's own
figure, which adds the 1 nA reference drawn from avdd and the logic lines on
dvdd, is in the table of electrical characteristics.
ligaf_cal on dvdd is not counted. It has no clock gate, so its flip-flops
draw power whenever clk runs, also after cal_done.

.. include:: power_by_block.rst

Area
----

ligaf_s1 is drawn (260 x 293 um). The other blocks are not drawn yet, so
their area is an estimate: the MIM and gate area of each schematic times the
ratio of the drawn s1 to its own MIM and gate area. The MIM arrays dominate,
so the estimate is fair for the sections and the oscillator and rough for
the DAC and the comparator. The routed logic is 105 x 105 um (11,111 um2),
483 cells of 4,274 um2 at 43% utilisation, not counting taps and fill
(``make flow``).

.. include:: area_by_block.rst

.. image:: ligaf_s1_layout.png

Application notes
-----------------

* The driving stage must hold its output common mode on vcm. Each gm1 pair
  compares the input with the section's output, so an input common mode away
  from vcm moves the pairs' balance; with a fixed 0.45 V input the ripple
  reached 1.9 dB at ss and 2.5 dB at ff (doc/notes/input_common_mode.rst).
* The cutoff holds for small signals. Near the cutoff the Q = 2.94
  section's resonance compresses larger inputs, so a tone of 10 or 15 mV
  peak at the setting's frequency comes out well below the small-signal
  response, although its THD stays under 1% because the harmonics fall in
  the stopband.
* The output drives a gate. A resistive load of 100 Mohm adds 10 nS against
  10 to 60 nS of follower conductance and flattens Q2, which the calibration
  cannot see. Every figure here is at 1 pF a side.
* dvdd must be up before cal_en. The logic's Liberty goes down to 1.28 V, and
  the DAC's code inverters run on dvdd.
* iref sets every bias, so its noise and drift reach the cutoff only through
  the search; a calibration after a large change of iref or temperature
  restores the cutoff.
* The code is kept between calibrations, so the cutoff then moves with
  temperature and supply as the filter's gm/C does at a fixed code. That
  drift was not simulated; calibrating again restores the cutoff.

Curves
------

Gain after calibration at the three settings and corners (calibrated runs of
``tools/datasheet.py``, s1 extracted):

.. image:: gain.png

Output noise density divided by the passband gain (noise runs of
``tools/datasheet.py``, s1 extracted):

.. image:: noise_density.png

An ECG-like record through the filter at code 104, 150 Hz setting, tt (ecg
run of ``tools/datasheet.py``, 2026-12-25), against an ideal 0.5 dB
Chebyshev at the cutoff the same netlist gives in .ac and at the filter's DC
gain. The record is made by tests/cases/ecg_record.py (P, QRS and T waves as
Gaussians at 72 beats a minute, 2 mV R peak). The two differ by 0.29% rms at
tt (0.39% at ss, 0.32% at ff), and by 0.20% against a Chebyshev with the
filter's own ripple of 0.58 dB, so most of the difference is the ripple
above the ideal's 0.5 dB. In the first release, with 0.87 dB of ripple, the
difference was 0.87%.

.. image:: ecg.png

What was not run
----------------

* Only ligaf_s1 is drawn and extracted. Every other block is simulated from
  its schematic, with estimated wire loads.
* ngspice has no periodic noise analysis, so the noise is from .noise with
  the oscillator off.
* The full search on transistors runs at tt alone (whole_cal) and in the
  30-sample records; at ss and ff one step is shown on transistors and logic
  (whole_step), and the model's search stands for the rest. The short second
  ramps of the earlier records were the simulator's wrong solution of the
  oscillator's latch (doc/notes/oscillator_short_second_ramp.rst). The
  records with the oscillator's self-checks, at ff, 150 Hz and ss, 50 Hz,
  put the transistor search within one code of the model's in every sample.
* The datasheet's own runs predate the oscillator's wire loads, its charge
  tolerance and 1 us step cap, and were not run again. The README's table
  comes from the CI run with them.
* The model's THD leaves out the tail nodes and the loads, and reads 2.3
  times lower than the transistors at 15 mV (0.13 against 0.30% at tt). Its
  noise holds the devices' shot noise alone and reads 23% below .noise at tt
  (43.2 against 55.9 uVrms). So its dynamic range (58.6 dB at tt) is about 8
  dB above an estimate from the transistors' figures, with their THD scaled
  as the square of the input (50.9 dB); both clear the 36 dB limit
  (doc/notes/model_distortion.rst).
* No supply rejection, temperature drift after calibration or long-term
  drift was simulated.
* The logic is not signed off as a block: its flow's slack is the flow's own
  report at the slow and fast corners.
