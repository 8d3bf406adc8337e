# LIGAF

LIGAF is a self-calibrating, nanowatt, fourth-order 0.5 dB Chebyshev low-pass
filter for the ECG channel of an always-on wearable chip on SKY130. Two fully
differential subthreshold gm-C biquads carry the signal. Each is the
single-transistor biquad: a differential pair as gm1, and one lvt follower a
side that is both gm2 and its own 1/gm2 load, in an isolated p-well with its
body on its source. A binary-weighted current DAC sets the sections' current.
At enable, the calibration logic races a replica gm-C relaxation oscillator
against the 32.768 kHz clock and searches the DAC code that puts the -3 dB
cutoff on the selected setting (50, 150 or 300 Hz). The oscillator is then
powered down and the filter keeps the code.

```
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
```

## Results

Each figure below comes from the clean-clone CI run of 2026-12-25 at commit
2144b4c (`.ci/run`, that is `signoff run signoff/ligaf.toml`), at the corners of the locked
limits (tt 1.0 V 27 C; ss 0.9 V 0 C; ff 1.1 V 70 C), with the Q=2.94
section ligaf_s1 extracted from its layout with capacitance and every other
block from its schematic. All 21 rows of that configuration pass.
`doc/datasheet.rst` has the full table with each figure's source, the
spread before calibration, the model's error terms, power and area by block,
and the curves.

| Row | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| fc_cal, cutoff error after calibration (50/150/300 Hz, iref 0.75/1/1.25 nA) | ±8% | -0.94 to +0.12% | -2.63 to -1.13% | -0.56 to +1.74% | transistors at the model's code, calibrated |
| fc_cal, 54 mismatch samples (6 a corner and setting) | ±8% | -1.89 to +1.21% | -4.24 to -0.62% | -1.88 to +1.79% | calibrated |
| ripple | 0.2 to 1.2 dB | 0.58 to 0.68 dB | 0.62 to 0.80 dB | 0.60 to 0.73 dB | calibrated |
| noise, 1 Hz to 10 kHz, 150 Hz | 160 uVrms | 55.9 | 50.2 | 63.7 | noise |
| thd, 15 mV peak at 50 Hz | 1% | 0.30% | 0.34% | 0.23% | thd |
| dr, 1% THD over the noise | 36 dB | 58.4 | 58.3 | 60.1 | model; about 51 dB from the transistors' THD and noise |
| power, 150 Hz, 1.0 V, 27 C. ligaf_cal on dvdd is not counted. It has no clock gate, so its flip-flops draw power whenever clk runs, also after cal_done | 25 nW | 11.4 | 12.5 | 10.5 | power |
| cal_time, 50 Hz | 100 ms | 69.9 | 71.1 | 70.2 | model |
| model_fc, model's cutoff against the transistors' | ±3% | +0.04 to +0.07% | -0.06 to +0.03% | -0.03 to +0.17% | calibrated |
| whole_tt, whole circuit and logic from power-up, iref 0.75 nA | ±8% | -0.63% (code 137, 69.6 ms) | | | whole_cal |
| fc_cal_typical, the C_osc fault's row (150 Hz, three irefs) | ±8% | -0.84 to -0.54% | | | calibrated |
| whole_step, first search step decided as the oscillator says | 1 | 1 | 1 | 1 | whole_step |
| cmfb_pm, both CM loops, every setting | 45 deg | 59.4 | 63.2 | 55.5 | cmfb |
| osc_start, first period in steady periods | 2 | 1.005 | 1.000 | 1.011 | osc |
| osc_ramp_start, each ramp's start against its bank's reset level | 0.2 mV | 0.066 | 0.045 | 0.118 | osc |
| osc_flip_level, a flip's ramping bank against the threshold, 63 runs | 10 mV | 6.51 | 5.81 | 7.91 | the model's oscillator run in calibrated |
| osc_order, the banks' switching order at both flips | 1 | 1 | 1 | 1 | osc |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | logic_tb (Icarus, period tables from the model's oscillator equations) |
| flow_setup, flow_hold, flow_route | 0 ns, 0 ns, 0 | 15256 ns, 0.095 ns, 0 | | | flow (ORFS sky130hd, slow and fast Liberty, 5% derate) |

The stretch row on the cutoff (±4%) is missed by one mismatch sample (ss,
300 Hz, -4.24%); the noise stretch row (120 uVrms) is met. The 30-sample
records, kept outside CI, put ss at -5.2% at 3 sigma (doc/records.rst).

The model (`model/`) takes its parameters in each run from block
measurements in the same simulator, on the same netlist and mismatch sample:
each DAC bit's oscillator copy, C_osc with its device and wire loads, the
threshold, the delay and the time outside the ramp of the oscillator, and
each section's gm, drain and junction conductances and capacitances at its
bias. calibrated, noise, thd and power take the code from the model's
search; the search on the transistor oscillator stays in whole_step,
whole_cal and the 30-sample records. In the records with the oscillator's
self-checks (the records bench at ff, 150 Hz and ss, 50 Hz, 2026-12-25,
doc/records.rst) no sample failed a check, the transistor search ends on
the model's code or one code from it in all 60 samples, and the model's
cutoff stays within -0.05 and +0.22% of the transistor filter's.

Every oscillator transient checks that it is physical before a period is
taken from it (benches/lib/oscillator_check.py): at each flip the ramping
bank lies within 10 mV of the threshold and its comparator has decided, no
ramp rises at less than half of I_osc / C_osc, and every node of ligaf_osc
stays within 0.3 V of the rails, all judged while osc_run is high. The
oscillator transients run at chgtol 1e-16 and a 1 us step cap, because at
the defaults the latch flipped with no decision
(doc/notes/oscillator_short_second_ramp.rst,
doc/notes/oscillator_charge_tolerance.rst).

Before calibration, at each setting's typical code, the cutoff lies 10.6 to
11.4% low at ss and 8.1 to 8.4% high at ff (model runs of
`tools/datasheet.py`, 2026-12-25, doc/datasheet.rst).

The logic ligaf_cal routes on sky130hd in 105 x 105 um: 483 cells of 4,274
um2 (63 flip-flops), not counting taps and fill (`make flow`).

The drawn section is 260 x 293 um (76,301 um2). `signoff run
signoff/ligaf_s1.toml` passes DRC (KLayout and Magic), LVS (95 devices, matched uniquely), its
own row (extracted Q and f0 within 3% of the schematic's) and its planted
layout fault.

![ligaf_s1 layout](doc/ligaf_s1_layout.png)

## Use

Two commands cover the project:

| Command | What it does |
|---|---|
| `make` | Builds the xschem netlists, the logic and the layout of ligaf_s1, then runs the whole circuit at tt with the logic in d_cosim: calibration from power-up, then the filter's cutoff at the code the logic chose. It prints the code (`whole_code`) and the cutoff error (`fc_err_pct`). |
| `make test` | Runs the project's tests (pytest) and `signoff run` on each configuration in `signoff/`. |

Longer runs stay outside CI. Their results are kept in `doc/`:

| Command | What it does |
|---|---|
| `make records` | 30 mismatch samples at tt, ss, ff and fs, 150 Hz, and at one corner at 50 Hz, each searched by the model and on the transistor oscillator, with the search's second trial run again in a fresh simulator (doc/records.rst, table by `tools/records_table.py`) |
| `make datasheet` | the datasheet's own runs, its curves and its generated tables (doc/datasheet.rst) |
| `make flow` | the stock OpenROAD flow of ligaf_cal on sky130hd into build/flow |
| `make crossings` | each block's shortest bench at the corner crossings of `benches/records.toml` (doc/crossings.rst) |
| `make period-step` | the oscillator's periods at the search's time step and at one four times finer |
| `make dac-line` | the DAC's gate line from power-up to the first race, its driver's phase margin and its handover back to the reference diode, nominal and with ten mismatch samples (doc/notes/dac_line_handover.rst) |
| `make mismatch-groups` | cutoff, ripple and period at the typical code with mismatch on one group of devices at a time |
| `make targets` | the typical codes and race targets of the RTL, from the transistors at tt |

`signoff` is a tool the project needs; it is installed on the build machine
and is not part of this repository. Only `SIGNOFF PASS` on its last line means
signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which holds every figure not yet met and every part not yet
built, with its reason. CI (`.ci/run`) installs the Python packages, runs
`make test` and prints that list. On a clean clone with 8 cores and an empty
HOME (`time bash .ci/run`, 2026-12-25, commit a7e73fd) it took 29.3 minutes
and 117.2 processor minutes (user and system), and ended SIGNOFF PASS for
both `signoff/ligaf.toml` (21 of 21 rows, three planted faults caught) and
`signoff/ligaf_s1.toml` (DRC, LVS, its own rows and the layout fault). The
rows took 1582 s and the faults' reruns 124 s. Two earlier runs of nearly
the same tree took 31.8 and 32.7 minutes (doc/notes/ci_processor_time.rst),
so the margin to 30 minutes is small. Processor time by bench, from the
`cpu_s` that each run prints (`python3 tools/ci_time.py build/signoff/ligaf
build/signoff/ligaf_s1`; the decks' figure is ngspice's analysis time;
cmfb and s1_section print none, and their AC runs take seconds):

| Bench | Runs | Processor minutes |
|---|---|---|
| calibrated | 63 | 56.5 |
| whole_cal | 1 | 18.3 |
| whole_step | 3 | 13.3 |
| osc | 3 | 11.0 |
| model | 6 | 5.0 |
| flow | 1 | 2.6 |
| thd, power, noise | 9 | 4.8 |
| logic_tb | 1 | 0.0 |
| faults: calibrated at tt and 150 Hz, logic_tb | 2 | 2.1 |

The ecg bench is not run by `signoff run`, since no row of the specification
uses it; `make datasheet` runs it with the datasheet's other runs.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | xschem schematics, drawn as circuits; each is its own source, except ligaf_dac, which `tools/mkdac.py` writes |
| `layout/` | `ligaf_s1.tcl`, the Magic script that draws the Q=2.94 section, and `build.sh` |
| `tools/` | `mkdac.py` (draws the DAC's schematic), `plot_layout.py` (layout picture), `datasheet.py` (the datasheet's runs, curves and generated tables), `records_table.py` (the records' table), `ci_time.py` (processor time by bench of a signoff run) |
| `spice/` | Hand-written SPICE levels: `ligaf_filter`, `ligaf` |
| `rtl/` | `ligaf_cal` and its d_cosim wrapper |
| `model/` | The model of errors and noise: sections, DAC and oscillator, the race search, noise, distortion and the error terms |
| `flow/` | The stock OpenROAD flow of ligaf_cal on sky130hd (`run.sh`, its configuration and constraints) |
| `benches/` | ngspice decks, the command benches, `oscillator_post.py` (the decks' oscillator self-checks), `lib/` (ngspice pipe, bench circuit, block measurements for the model, transistor search, the oscillator's self-checks), and `records.toml` for the runs kept outside CI |
| `signoff/` | Sign-off configurations (`ligaf.toml`, `ligaf_s1.toml`), the locked limits, the open list |
| `tests/` | pytest, the logic's Icarus bench, the planted faults (`tests/faults/`) |
| `doc/` | Design review table, records, corner crossings, cutoff budget, design notes, pictures |
