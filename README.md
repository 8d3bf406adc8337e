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
  code[7:0] ----->[ligaf_dac] is1, is2 (x1 x3 x6 by rng)
  trial[7:0] ---->     |   \
  rng[1:0], osc_en     |    iosc (trial code, four branches)
                       v      \
  inp/inn --->[ligaf_s1 Q=2.94]--->[ligaf_s2 Q=0.705]---> outp/outn (1 pF gate load a side)
              [ligaf_cmfb]         [ligaf_cmfb]
                                   [ligaf_osc] -> [ligaf_comp] -> [ligaf_lvlup] -> osc_out
  osc_run ------------------------------^                                          |
  clk, rst_n, cal_en, fsel[1:0] --> [ligaf_cal, dvdd] <----------------------------+
                                     code, trial, rng, osc_en, osc_run, cal_done, cal_err
```

## Results

Figures are from the schematic (no block is drawn yet). Each comes from
`signoff sim signoff/ligaf.toml BENCH` at the corners of the locked limits
(tt 1.0 V 27 C; ss 0.9 V 0 C; ff 1.1 V 70 C), run on 2026-12-24, without
mismatch samples unless stated. The whole list of open items is
`signoff/pending`.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| fc_cal, cutoff error after calibration (50/150/300 Hz, iref 0.75/1/1.25 nA) | ±8% | -1.2 to +0.4% | -7.0 to -2.0% | +1.0 to +3.8% | calibrated |
| ripple | 0.2 to 1.2 dB | 0.58 to 0.73 dB | 0.54 to 0.93 dB | 0.68 to 0.78 dB | calibrated |
| noise, 1 Hz to 10 kHz, 150 Hz | 160 uVrms | 57.6 | 51.4 | 65.8 | noise |
| thd, 15 mV peak at 50 Hz | 1% | 0.29% | 0.33% | 0.22% | thd |
| power, 150 Hz, 1.0 V, 27 C | 25 nW | 11.4 nW | 12.3 nW | 10.5 nW | power |
| whole_tt, whole circuit and logic from power-up, iref 0.75 nA | ±8% | -0.25% (code 128, cal_done, 68.5 ms) | | | whole_cal |
| whole_step, first search step decided as the oscillator says | 1 | 1 | 1 | 1 | whole_step |
| cmfb_pm, both CM loops, every setting, codes 62/100/178 | 45 deg | 60.0 deg | 63.9 deg | 55.8 deg | cmfb |
| osc_start, first period after release in steady periods | 2 | 0.99 | 0.99 | 1.00 | osc |

The six mismatch samples of fc_cal run in CI only. In the CI run of
2026-12-25 (`.ci/run` on a clean clone, schematic), 52 of the 54 sampled runs
lie within -7.5% and +8%, and two at ff and 150 Hz miss the limit (+20.7% and
+8.4%), where the oscillator's periods are irregular; fc_cal is on the open
list. The model rows (dr,
cal_time, model_fc), the logic's bench and flow rows, the drawn section and the
planted faults are not built yet and are listed in `signoff/pending`.

Before calibration, at code 100, the oscillator runs at 10.8 fc (tt), 9.5 fc
(ss) and 11.9 fc (ff) at the 150 Hz setting (osc bench, schematic).

## Use

Two commands cover the project:

| Command | What it does |
|---|---|
| `make` | Builds the xschem netlists and the logic, then runs the whole circuit at tt with the logic in d_cosim: calibration from power-up, then the filter's cutoff at the code the logic chose. It prints the code (`whole_code`) and the cutoff error (`fc_err_pct`). |
| `make test` | Runs the project's tests (pytest) and `signoff run` on each configuration in `signoff/`. |

`signoff` is a tool the project needs; it is installed on the build machine
and is not part of this repository. Only `SIGNOFF PASS` on its last line means
signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which holds every figure not yet met and every part not yet
built, with its reason. CI (`.ci/run`) installs the Python packages, runs
`make test` and prints that list. On a clean clone with 8 cores it took 24.5
minutes (about 168 CPU-minutes) on 2026-12-25, ending SIGNOFF OPEN.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | Leaf-cell listings (one device a line, with the reason for its size) |
| `xschem/` | xschem schematics typed out from the listings by `tools/mksch.py` |
| `tools/` | `mksch.py` (listing to schematic), `mkdac.py` (types out the DAC listing) |
| `spice/` | Hand-written SPICE levels: `ligaf_filter`, `ligaf` |
| `rtl/` | `ligaf_cal` and its d_cosim wrapper |
| `model/` | Python: the race search, the measurements, the ngspice simulator, the bench circuit |
| `benches/` | ngspice decks and the command benches |
| `signoff/` | Sign-off configuration, the locked limits, the open list |
| `tests/` | pytest, the logic's Icarus bench |
| `doc/` | Design review table and design notes |
