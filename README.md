# ragtune

ragtune is the channel-select filter of a 2.4 GHz Bluetooth Low Energy low-IF receiver, on SKY130 at 1.8 V. It is a
second-order Butterworth complex bandpass centred at 2 MHz with 1 MHz bandwidth, built as two current re-use gm-C
complex-pole sections. After every enable a replica cell, a comparator and a small controller measure gm/C and set a
5-bit current DAC that scales every tail current, so the centre frequency, gain and image rejection hold over
process, 1.62 to 1.98 V and -40 to 85 C.

```
 in_i± --||--> [ cpole_lo  1.646 MHz ] --||--> [ cpole_hi  2.354 MHz ] ---> out_i±
 in_q± --||--> [  sigma 0.354 MHz    ] --||--> [  sigma 0.354 MHz    ] ---> out_q±
                      ^ vtail, vgate, bias_short     ^
                      |                              |
 iref 10 uA -> [ bias ] -> [ idac 5 bit ] -----------+----> [ replica ] -> [ comparator ] -> rep_out
                               ^ code[4:0]                  ^ rep_en, rep_clamp                |
                               |                                                               v
                     [ ragtune_ctrl (SystemVerilog, 16 MHz) ] <--------------------------------+
                        clk, rst_n, en  ->  code[4:0], rep_en, rep_clamp, bias_short, done
```

## Results

Every figure below is from the schematics (no layout is drawn yet), from one run of `make check`, that is
`signoff run signoff/ragtune.toml`, whose figures are in `build/signoff/ragtune/spec/values.csv`. Rows with mismatch give the
range over the fixed-seed samples at each corner (5 for tuned, 3 for calibrate). The limits are the specification's.

| figure | limit | tt | ss_hot | ss_hot_lowcap | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|---|---|
| code found by ragtune_ctrl | | 17 | 24 | 19 | 14 | 10 | calibrate |
| calibration time (us) | at most 40 | 26.6 | 29.7 | 27.6 | 29.0 | 27.6 | calibrate |
| 2 MHz tone gain (dB) | at least 24 | 36.9 | 37.7 | 37.8 | 37.5 | 37.2 | calibrate |
| 2 MHz tone gain with mismatch (dB) | at least 24 | 36.8 to 37.0 | 37.6 to 37.9 | 37.6 to 37.9 | 37.4 to 37.8 | 37.1 to 37.5 | calibrate |
| controller code against the rule on analog counts (codes) | at most 1 | 0 | 0 | 0 | 0 | 0 | calibrate |
| power after calibration (mW) | at most 1.2 at tt | 0.61 | 0.65 | 0.59 | 0.49 | 0.53 | calibrate |
| centre frequency at code 12, before calibration (MHz) | reported | 1.743 | 1.440 | 1.662 | 1.878 | 2.153 | tuned |
| centre frequency at code 0 and 31 (MHz) | | 1.058, 2.779 | 0.874, 2.299 | 1.011, 2.650 | 1.141, 2.984 | 1.307, 3.431 | tuned |
| centre frequency after calibration (MHz) | 1.90 to 2.10 | 2.021 | 1.988 | 2.033 | 1.999 | 2.014 | tuned |
| the same with mismatch (MHz) | 1.90 to 2.10 | 1.990 to 2.033 | 1.971 to 2.009 | 1.987 to 2.024 | 1.973 to 2.027 | 1.988 to 2.046 | tuned |
| replica tracking (%) | | -0.13 | +0.60 | -0.49 | -0.00 | -0.99 | tuned |
| least tail Vsd, code 12 (V) | | 0.65 | 0.54 | 0.61 | 0.30 | 0.74 | tuned |
| gain at 2 MHz (dB) | at least 24 | 36.4 | 37.3 | 37.3 | 36.7 | 36.4 | tuned |
| image rejection at 2 MHz (dB) | at least 27 | 35.9 | 35.8 | 35.9 | 36.0 | 36.2 | tuned |
| the same with mismatch (dB) | at least 27 | 34.4 to 38.9 | 34.6 to 37.9 | 34.6 to 38.5 | 34.2 to 39.6 | 34.3 to 40.2 | tuned |
| input-referred noise at 2 MHz (nV/rtHz) | at most 15 at ss_hot and ss_hot_lowcap | 10.9 | 11.2 | 12.0 | 8.8 | 9.7 | tuned |
| common-mode loop gain, worst cell and code | at most 0.7 | 0.503 | 0.503 | 0.503 | 0.504 | 0.502 | cmloop |
| replica start-up at code 0 and 31 (us) | at most 5 | 2.61, 1.79 | 2.86, 1.89 | 2.71, 1.82 | 2.50, 1.75 | 2.39, 1.71 | startup |

The logic testbench reports 0 failures over 32 cases and the reset test 0 unknown outputs. The rows that are not met
are those of parts not built yet: the Python model, the OpenROAD flow of ragtune_ctrl, and the layout of both
sections, on which the centre frequency, image rejection and noise rows bind in the end. `signoff/pending` lists
them, and the run ends SIGNOFF OPEN.

## Use

Two commands do all the set-up on a fresh machine of the project's kind (the EDA tools and the SKY130 PDK are
installed there, and the Python packages come from PyPI):

| command | what it does |
|---|---|
| `make sim` | builds the netlists and the controller, and runs the whole circuit from enable through calibration to a 2 MHz tone at the typical corner |
| `make check` | builds everything, runs the tests of the Python measurements and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

The block benches in `benches/blocks/` were used to design each block and are not run by `make check`.

`.ci/run` calls `make check`.

`signoff` is the project's sign-off tool, which the project needs and does not contain. It runs the project's
benches over the corners and mismatch samples of `signoff/ragtune.limits.toml` (a copy of the locked limits) and
holds each figure to its row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending` with its reason.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf schematics: cpole_lo, cpole_hi, replica, comparator, idac, bias |
| `spice/` | hand-written levels above them: filter, ragtune (the analog top) |
| `rtl/` | ragtune_ctrl and its wrapper for d_cosim |
| `benches/` | sign-off benches (calibrate, cmloop, startup, and the circuit of tuned), block benches in `blocks/`, logic testbenches in `logic/` |
| `ragtune/` | measurements, the controller's rule for the trim search, and the tuned command |
| `tests/` | tests of the measurements and the rule |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | datasheet with its plots (`make plots`), design review table and design notes |

## Benches

| bench | kind | figures |
|---|---|---|
| calibrate | deck | the whole circuit with ragtune_ctrl in d_cosim, from enable through calibration to a complex +2 MHz tone: done_us, code, tone_gain_db, power_mw (avdd after done), and code_error, the controller's code against the rule applied to trial counts timed at the replica's analog output |
| tuned | command | a trim search that repeats ragtune_ctrl's rule count for count in one ngspice session, then AC and noise at that code: code, centre_mhz, centre_before_mhz (code 12), centre_code0_mhz, centre_code31_mhz, tracking_pct, tail_vsd_min_v, gain_db, image_rejection_db, noise_nv, and the fitted section poles |
| cmloop | deck | common-mode loop gain of each complex-pole cell at every DAC code |
| startup | deck | replica and comparator from rep_en to the fourth transition of rep_out at codes 0 and 31 |
| logic | command | ragtune_ctrl's self-checking testbench (failures) and reset test (reset_unknowns) in Icarus |

Image rejection is the ratio of the differential I output for a complex +2 MHz input (Q lagging I) to that for
-2 MHz. Gain is the +2 MHz output over one path's input amplitude. Noise is the density of the differential I output
divided by the root-sum-square of the gains from the I and from the Q input alone, with noiseless source resistors.
The centre frequency is the middle of the two -3 dB edges.
