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
                                   [ligaf_osc] -> [ligaf_comp] -> [ligaf_lvlup] -> osc_out
  osc_run ------------------------------^                                          |
  clk, rst_n, cal_en, fsel[1:0] --> [ligaf_cal, dvdd] <----------------------------+
                                     code, trial, rng, osc_en, osc_run, cal_done, cal_err
```

## Results

Each figure comes from `signoff sim signoff/ligaf.toml BENCH` at the corners
of the locked limits (tt 1.0 V 27 C; ss 0.9 V 0 C; ff 1.1 V 70 C), run on
2026-12-25 without mismatch samples. In the extracted runs (ext) the Q=2.94
section ligaf_s1 is simulated from its layout, extracted with capacitance,
and every other block from its schematic; the schematic runs (sch) add
`--schematic`. The whole list of open items is `signoff/pending`.

| Row | Limit | tt sch / ext | ss sch / ext | ff sch / ext | Bench |
|---|---|---|---|---|---|
| fc_cal, cutoff error after calibration (50/150/300 Hz, iref 0.75/1/1.25 nA) | ±8% | +1.2 to +2.3% / -0.7 to +0.3% | -1.2 to -0.2% / -2.8 to -1.8% | +2.7 to +4.2% / +0.8 to +3.0% | calibrated |
| ripple | 0.2 to 1.2 dB | 0.58 to 0.80 / 0.76 to 0.92 dB | 0.61 to 0.81 / 0.62 to 0.89 dB | 0.62 to 0.76 / 0.74 to 0.83 dB | calibrated |
| noise, 1 Hz to 10 kHz, 150 Hz | 160 uVrms | 57.3 / 57.4 | 51.3 / 51.4 | 65.3 / 65.4 | noise |
| thd, 15 mV peak at 50 Hz | 1% | 0.30 / 0.30% | 0.35 / 0.35% | 0.23 / 0.23% | thd |
| power, 150 Hz, 1.0 V, 27 C | 25 nW | 11.5 / 11.5 nW | 12.6 / 12.6 nW | 10.6 / 10.6 nW | power |
| whole_tt, whole circuit and logic from power-up, iref 0.75 nA | ±8% | ext: -0.70% (code 131, cal_done, 69.4 ms) | | | whole_cal |
| whole_step, first search step decided as the oscillator says | 1 | ext: 1 | ext: 1 | ext: 1 | whole_step |
| cmfb_pm, both CM loops, every setting, codes 62/100/178 | 45 deg | 63.1 / 59.4 deg | 66.8 / 63.3 deg | 59.4 / 55.4 deg | cmfb |
| osc_start, first period after release in steady periods | 2 | 1.00 | 0.99 | 1.00 | osc |

The extracted section runs about 1.9% lower in natural frequency and 1.4%
lower in Q than its schematic at a fixed bias (the s1_drawn row of
`signoff/ligaf_s1.toml`). The oscillator does not see it, so the calibrated
cutoff moves down by about 2%. The RTL's race targets are set from the
extracted section at tt (`make targets`), which centres tt again. The
schematic of ligaf_s1 carries no estimated wire loads any more, since the
extraction brings the real ones.

With 30 mismatch samples at 150 Hz (`make records`, doc/records.rst) the
calibrated cutoff spreads by 1.0 to 1.2% sigma and every sample lies within
-3.6% and +3.8%, though the ss and ff tails reach -5.7% and +4.8% at 3
sigma. Ripple spreads by 0.10 to 0.12 dB sigma and stays within its window
at 3 sigma. The model rows (dr, cal_time, model_fc) and the logic's bench and
flow rows are not built yet and are listed in `signoff/pending`.

Both sections and both of the DAC's filter copies share one bias line, so
that no copy ratio sets the first section against the second; that halved
the ripple's spread with mismatch (doc/notes/ripple_mismatch.rst).

The drawn section is 260 x 265 um (68,888 um2, `signoff run
signoff/ligaf_s1.toml`), of which the MIM array with its dummy ring takes the
upper left. `signoff run signoff/ligaf_s1.toml` passes DRC (KLayout and
Magic), LVS (60 devices) and its own row, and catches its planted fault.

![ligaf_s1 layout](doc/ligaf_s1_layout.png)

Before calibration, at code 100, the oscillator runs at 10.5 fc (tt), 9.2 fc
(ss) and 11.6 fc (ff) at the 150 Hz setting (osc bench).

## Use

Two commands cover the project:

| Command | What it does |
|---|---|
| `make` | Builds the xschem netlists, the logic and the layout of ligaf_s1, then runs the whole circuit at tt with the logic in d_cosim: calibration from power-up, then the filter's cutoff at the code the logic chose. It prints the code (`whole_code`) and the cutoff error (`fc_err_pct`). |
| `make test` | Runs the project's tests (pytest) and `signoff run` on each configuration in `signoff/`. |

Longer runs stay outside CI. Their results are kept in `doc/`:

| Command | What it does |
|---|---|
| `make records` | 30 mismatch samples of calibrated at tt, ss and ff, 150 Hz (doc/records.rst) |
| `make crossings` | each block's shortest bench at the corner crossings of `benches/records.toml` (doc/crossings.rst) |
| `make period-step` | the oscillator's periods at the search's time step and at one four times finer |
| `make mismatch-groups` | cutoff, ripple and period at the typical code with mismatch on one group of devices at a time |
| `make targets` | the typical codes and race targets of the RTL, from the transistors at tt |

`signoff` is a tool the project needs; it is installed on the build machine
and is not part of this repository. Only `SIGNOFF PASS` on its last line means
signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which holds every figure not yet met and every part not yet
built, with its reason. CI (`.ci/run`) installs the Python packages, runs
`make test` and prints that list. On a clean clone with 8 cores and an empty
HOME it took 15.1 minutes of wall time and 79 CPU-minutes on 2026-12-25,
ending SIGNOFF OPEN for `signoff/ligaf.toml` (9 of the 17 rows met, every
other one on the open list) and SIGNOFF PASS for `signoff/ligaf_s1.toml`. In
that run fc_cal's 54 sampled runs lie within -3.6% and +3.7%, so the +-4% stretch row is met as well, and both
planted faults are caught. Its time by bench, summed over each bench's
single-threaded runs (so about its CPU-minutes):

| Bench | Runs | CPU-minutes |
|---|---|---|
| calibrated | 63 | 57.2 |
| whole_cal | 1 | 6.6 |
| whole_step | 3 | 4.9 |
| osc | 3 | 3.9 |
| thd | 3 | 2.4 |
| noise | 3 | 2.2 |
| power | 3 | 1.8 |
| cmfb | 3 | 0.6 |

The rest is pytest (0.5 minutes), the builds, the layout checks and the two
faults' reruns. Each trial of the transistor search stops after the first and
two steady periods, at 400 steps a period.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | xschem schematics, drawn as circuits; each is its own source, except ligaf_dac, which `tools/mkdac.py` writes |
| `layout/` | `ligaf_s1.tcl`, the Magic script that draws the Q=2.94 section, and `build.sh` |
| `tools/` | `mkdac.py` (draws the DAC's schematic), `plot_layout.py` (layout picture) |
| `spice/` | Hand-written SPICE levels: `ligaf_filter`, `ligaf` |
| `rtl/` | `ligaf_cal` and its d_cosim wrapper |
| `model/` | Python: the race search, the measurements, the ngspice simulator, the bench circuit |
| `benches/` | ngspice decks, the command benches, and `records.toml` for the runs kept outside CI |
| `signoff/` | Sign-off configurations (`ligaf.toml`, `ligaf_s1.toml`), the locked limits, the open list |
| `tests/` | pytest, the logic's Icarus bench, the planted faults (`tests/faults/`) |
| `doc/` | Design review table, records, corner crossings, cutoff budget, design notes, pictures |
