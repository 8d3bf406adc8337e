Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it. Each finding below comes with the case that showed it, the fix that went
into the design and the test or run that covers it. Findings R1 to R10 are from
the first review of the architecture. C1 to C3 are from a second reading of the
plan and the specification. D1 to D5 are from a review of the first whole
circuit, read as netlists and waveforms, and E1, E2, E4 and E5 from a review
of the plan for corners, layout, model and logic. F1 to F5 are from a review
of the plan for the next release (two ramps in alternation, driven DAC gate
lines, the ripple centred, every leaf drawn). G1 to G4 are from a review of
the plan for oscillator transients that check themselves and a lighter CI. H1
is from a reading of the datasheet against the transistor circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 30 branches of 0.78 nA into 10 pF with a 70 to 140 mV threshold run the
       oscillator at 16 to 34 kHz against the 1.5 kHz the race assumed; the
       search clears every bit and the filter lands near 6 Hz.
     - high
     - Four branches into about 10 pF with a threshold of about 200 mV, so
       that f_osc is about 11 fc; reset device off hard at dvdd.
     - osc bench (f_osc/fc at every corner), calibrated
   * - R2
     - A 100 Mohm output load adds 10 nS to s2's follower conductance of 8 to
       10 nS at 50 Hz, halves Q2 and puts the cutoff near 10 Hz.
     - high
     - The outputs drive a gate, 1 pF a side; every bench loads them so.
     - ripple and fc_cal at every setting
   * - R3
     - With the follower's body on vss the source conductance is n gm2 and Q
       falls by n; both sections go monotonic and ripple fails its floor.
     - high
     - Each follower sits in an isolated p-well on deep n-well with its body
       on its source; gm1/gm2 is fixed by the pair's wiring.
     - ripple at every corner
   * - R4
     - Natural frequencies of 0.888 and 0.499 fc give 0.43 dB ripple and a
       cutoff 6% low.
     - low
     - 0.943 fc (s1) and 0.546 fc (s2).
     - cutoff and ripple tests of the measurement code on the ideal cascade
   * - R5
     - Counting the oscillator's start-up lets a first period of 1.5 T put fc
       12.5% high at 50 Hz.
     - medium
     - osc_en biases the oscillator through a 2 ms settle with the ramp in
       reset; osc_run releases the ramp and starts the count on one edge.
     - osc bench (first period against a steady one), logic bench
   * - R6
     - At power-up the oscillator's gate line is still moving during step 1,
       which keeps the MSB and ends near code 128.
     - high
     - 10 ms wait after cal_en, 2 ms settle a step.
     - whole_cal from an avdd ramp
   * - R7
     - A 3 us output pulse against a 30.5 us clock is seen about one time in
       ten, and the code runs to 255.
     - medium
     - Divide-by-two flop on osc_out cleared by osc_run, two synchroniser
       flops, both edges counted. With two ramps in alternation osc_out is
       the latch itself and toggles once a ramp, so the flop is gone.
     - logic bench with 3 us pulses, whole_step
   * - R8
     - A stuck oscillator keeps every bit and ends at code 255 with cal_done.
     - low
     - No edge in step 1 keeps the typical code and raises cal_err.
     - logic bench stuck-oscillator case
   * - R9
     - A 70 mV threshold with 100 um2 devices gives 4.8% at 3 sigma before any
       DAC copy.
     - medium
     - 200 mV from two stacked pairs at N near 20, about 350 um2 per
       threshold device and 100 um2 per comparator input.
     - fc_cal with six samples at every corner
   * - R10
     - The noise estimate was scaled from a paper, not from the devices.
     - low
     - MIM total set from .noise at ff, 70 C within 80 pF.
     - noise at every corner
   * - C1
     - With iref at 1 nA every corner needs about the typical code, so a search
       that fails in step 1 still lands near the target and passes whole_cal.
     - high
     - whole_cal runs with iref at 0.75 nA and fails unless cal_done is high
       and cal_err low; calibrated searches at 0.75, 1.0 and 1.25 nA and
       prints each error.
     - whole_cal, calibrated
   * - C2
     - With sigma I/I = sigma VT/(n UT), a 110 um2 pfet copy gives about 5% at
       3 sigma, not 1%, and the worst-case sum passes the 8% limit.
     - medium
     - DAC units of W = 0.84, L = 16 (13.4 um2, 1,340 um2 for a copy at code
       100, sigma I/I about 0.5%). The cutoff budget is recomputed from
       measured shares in doc/cutoff_budget.rst.
     - fc_cal with six samples, the 30-sample records, mismatch_groups
   * - C3
     - A fixed CMFB bias against section currents that move 6:1 with the
       range lets the CM loop's margin pass at 150 Hz and fail at 300 Hz.
     - medium
     - The CMFB tails mirror the section's own reference, so the loop scales
       with the setting; the bench runs both loops at every setting and at
       codes 62, 100 and 178.
     - cmfb
   * - D1
     - ff, 150 Hz, mismatch sample 5: trapezoidal integration rings at the
       oscillator reset, C_osc reads -0.26 V, one period comes out two, the
       search keeps bit 5 and ends at +20.7%.
     - high
     - Gear for every transient (the configuration's spice options). The
       search's step is checked against one four times finer by the
       period_step bench; the notes on the oscillator's periods are corrected.
     - fc_cal with its 54 sampled runs, period_step, the 30-sample records
   * - D2
     - Six samples pass by chance: sigma of about 1.8% at tt with DAC units
       of 3.4 um2, and nominal errors of -0.7% (tt), -2.6% (ss), +2.7% (ff)
       at 1 nA and 150 Hz.
     - high
     - DAC units four times larger, comparator pair twice, tails and sinks of
       both sections four times. The shares of each block were measured by
       mismatch_groups; the budget and what remains are in
       doc/cutoff_budget.rst.
     - the 30-sample records at tt, ss and ff (doc/records.rst)
   * - D3
     - ff, 150 Hz, sample 3: ripple 1.305 dB against 1.2 dB. Measured by
       group, s1's reference diode and tails gave 0.13 dB sigma, s2 0.11,
       the DAC 0.08 and s1's sinks 0.06.
     - medium
     - s1's reference, tails (2 x 2 units, 256 um2) and follower sinks
       (4 x 2 units, 512 um2), s2's the same at one branch (2 x 2 units).
       Then both sections and both DAC filter copies on one bias line, so
       that no copy ratio sets s1 against s2. The ripple sigma at tt and a
       fixed code fell from 0.18 to 0.07 dB.
     - mismatch_groups, the 30-sample records
   * - D4
     - CI took 40 minutes with trapezoidal integration, and gear doubles a
       trial's CPU time.
     - medium
     - Each trial stops after the first and two steady periods, at 400 steps
       a period sized from the previous trial. CI took 15.1 minutes and 79
       CPU-minutes on a clean clone; CPU time by bench is in the README.
     - the README's CI figures
   * - D5
     - The leaf schematics were grids of symbols with no wire.
     - medium
     - ligaf_s1, ligaf_s2 and ligaf_cmfb are drawn as circuits and are their
       own source; netgen shows each equal to its old netlist.
     - doc/notes/schematic_redraw.rst, LVS of ligaf_s1
   * - E1
     - 90 transistor searches in every CI run keep CI over 30 minutes.
     - high
     - calibrated, noise, thd and power take the code from the model's
       search, with the model's parameters measured in the same simulator
       (same netlist and mismatch sample) just before. The transistor search
       stays in whole_step, whole_cal and the 30-sample records, which print
       both searches' codes.
     - the README's CI figures, make records
   * - E2
     - Swapping the CMFB's sensed outputs gives the same circuit, so a fault
       built on it is never caught.
     - medium
     - The planted circuit fault leaves out the grounded part of s2's C_int
       instead; cmfb_pm falls to -14.8 deg at ff under it (signoff sim of
       cmfb on a patched copy).
     - the fault s2_no_grounded_cint
   * - E3
     - model_fc cannot catch a slip in a block that the model measures,
       since the model reads the patched netlist too.
     - medium
     - The planted fault leaves one 1.82 pF unit out of each bank of C_osc.
       Under it (signoff sim calibrated at tt, 150 Hz, nominal, on a patched
       copy, run fault_osc_unit_tt) the cutoff after calibration reads -17.8
       to -17.9% at the three reference currents, while model_fc stays met
       at -0.08%.
     - the fault osc_unit_left_out
   * - E4
     - 30-sample records at tt and ff alone would hide a fix that moves ss.
     - medium
     - The records run at tt, ss and ff.
     - make records, doc/records.rst
   * - E5
     - The kit's Magic rules extract no p-well to deep n-well junction, so
       LVS of ligaf_s1 would find D1 and D2 unmatched.
     - medium
     - The two junctions sit in ligaf_filter (and in the benches that place
       s1 alone) with the drawn wells' area (136 um2) and perimeter (47.2 um).
     - LVS of ligaf_s1, signoff/ligaf_s1.toml
   * - F1
     - With both steering switches closed at a flip, the old bank at the
       threshold and the new one at zero share charge through them, so every
       ramp but the first starts 3.3 mV (ff) to 6.4 mV (ss) high, 1.6 to 3.2%
       of the threshold.
     - high
     - One sequencer on dvdd: the new bank's steering switch closes while its
       reset holds it, the old steering switch opens, then the new bank's
       reset opens as the old one closes. The hold lasts 0.3 to 0.9 us, so
       the overlap's charge drains first. Each ramp starts within 0.09 mV of
       its bank's reset level at tt, ss and ff.
     - osc bench, rows osc_ramp_start (0.2 mV) and osc_order
   * - F2
     - ss, 0.9 V, 0 C, iref 0.75 nA, 13.4 um2 units: the DAC's gate line
       (about 50 pF) must fall from avdd to about 0.1 V, the diode alone needs
       about 100 ms, and a follower on the line has no headroom.
     - high
     - While osc_en is high, MG1 senses ibdac against a line diode MGB of four
       times its units, and an nfet sink of four times MG1's current (one lvt
       Vgs) pulls the line. The loop holds ibdac at the line's level, so the
       diode's drain sees the same voltage when the line goes back to it.
     - dac_line (copy current over the first race, phase margin, handover),
       whole_step at tt, ss and ff
   * - F3
     - 13.4 um2 units: every reset kicks the undriven line through the
       oscillator copies' gate-drain capacitance, and period_step reads 0.91%
       at 150 Hz against 0.2%.
     - high
     - The line stays driven while osc_en is high (F2).
     - period_step at tt
   * - F4
     - Nominal ripple spans 0.62 to 0.92 dB with a sigma of 0.10 to
       0.12 dB; a trim moves every case alike, so the span and three sigma
       need 1.02 dB of a 1.0 dB window.
     - medium
     - The span's causes found and the middle of the span centred near
       0.65 dB with s2's floating C_int, and the sections' bias diodes and
       tails at 2.25 times their area.
     - section_fit, records_ripple at tt, ss, ff and fs
   * - F5
     - The kit's Magic rules extract no p-well diode, so LVS of a drawn
       oscillator with its three threshold cells' wells would fail, and
       deleting the diodes would drop 1,900 um2 of junction.
     - medium
     - Every drawn cell with an isolated p-well hands its junctions, with
       the drawn wells' area and perimeter, to the level above.
     - LVS of the oscillator when it is drawn
   * - G1
     - Each bank ends at its own comparator's trip, so the two ramps differ by
       the two offsets, about 1.8 mV sigma or 0.8% of the threshold. A 1%
       limit on the banks' difference fails 12 to 28% of draws.
     - high
     - The symptom is judged, not the mismatch: at each flip the ramping bank
       must lie within 10 mV of the threshold. The banks are not compared.
     - osc_flip_level over the 63 calibrated runs, records_flip_level in the
       ff, 150 Hz and ss, 50 Hz records
   * - G2
     - q = NOR(runb, decb, qb), so the fall of osc_run after a lost race
       forces osc_out low with bank B mid-ramp. A check that every flip
       follows a decision fails whole_step and whole_cal at every corner.
     - high
     - Every check is judged only while osc_run is high. A flip counts when
       the first sample after it still has osc_run high.
     - whole_step at tt, ss and ff and whole_cal at tt with the checks,
       test_the_fall_of_osc_run_is_not_judged
   * - G3
     - reltol 1e-4 doubles every oscillator transient, and whole_cal would
       overrun its 30-minute time-out.
     - medium
     - The wire loads were tried first at the old tolerances. They mended ff
       samples 22 and 29 but not the latch flipping before its decision, so
       chgtol went to 1e-16 (not reltol), at about 1.4 times the oscillator
       transient's time, and the step cap to 1 us. whole_cal's time-out
       follows its measured time. The last clean-clone CI run took 29.3
       minutes and 117 processor minutes.
     - the README's time and CPU table from a clean-clone CI run
   * - G4
     - The model's transient never showed a short ramp in 63 CI runs, the
       failing trials are reached by no CI run, and a trial with no flip
       returned "never fires".
     - medium
     - A stall check (the ramping bank rises at no less than half of
       I_osc / C_osc until it flips), and no transistor trial returns "never
       fires". The fix is closed on the failing cases themselves.
     - the records at ff, 150 Hz and ss, 50 Hz (doc/records.rst),
       test_a_stalled_latch_fails
   * - H1
     - The datasheet gave the analog part's power as the IP's, the cutoff with
       no input level, and the model's 1% THD input as the circuit's.
     - medium
     - Each figure says what it covers and where it comes from.
     - the datasheet and the README
