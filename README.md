# ragtune

ragtune is the channel-select filter of a 2.4 GHz Bluetooth Low Energy low-IF receiver, on SKY130 at 1.8 V. It is a
second-order Butterworth complex bandpass centred at 2 MHz with 1 MHz bandwidth, built as two current re-use gm-C
complex-pole sections. After every enable a replica cell, a comparator and a small controller measure gm/C and set a
5-bit current DAC that scales every tail current, so the centre frequency, gain and image rejection hold after each
enable over process, 1.62 to 1.98 V and -40 to 85 C.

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

Every figure below is from one run of `signoff run signoff/ragtune.toml` on a fresh clone of commit c46fd43, the
run that `.ci/run` makes, with its figures in `build/signoff/ragtune/spec/values.csv`. Every bench simulates
cpole_lo, cpole_hi and the replica from their extracted layout (`make extract`), and the comparator, the DAC and
the bias tree from their schematics with estimated wire loads (extracted core). The ring bench simulates the
replica, the comparator, the bias tree and the DAC alone. The model bench fits the model and runs the transistors'
AC in one ngspice session, at the code that the model's replica and the controller's rule choose. Rows with
mismatch give the range over the fixed-seed samples at each corner. The limits are the specification's except where
a row is marked as the project's own.

| figure | limit | tt | ss_hot | ss_hot_lowcap | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|---|---|
| code found by ragtune_ctrl |  | 17 | 25 | 19 | 14 | 10 | calibrate |
| code found by the trim search from en |  | 17 | 25 | 19 | 14 | 10 | tuned |
| calibration time (us) | at most 40 | 29.11 | 30.92 | 29.86 | 31.30 | 29.61 | calibrate |
| 2 MHz tone gain (dB) | at least 24 | 36.8 | 37.5 | 37.5 | 37.3 | 37.1 | calibrate |
| the same, 3 samples (dB) | at least 24 | 36.6 to 37.2 | 37.4 to 37.9 | 37.4 to 37.9 | 37.2 to 37.8 | 37.0 to 37.7 | calibrate |
| controller code against the rule (codes) | at most 1 | 0 | 0 | 0 | 0 | 0 | calibrate |
| power after calibration (mW) | at most 1.2 at tt | 0.64 | 0.69 | 0.61 | 0.52 | 0.57 | calibrate |
| centre frequency of calibrate's own die (MHz) | 1.90 to 2.10 (own row) | 1.995 | 2.002 | 2.000 | 1.974 | 1.993 | calibrate |
| the same, 3 samples (MHz) | 1.90 to 2.10 (own row) | 1.989 to 2.011 | 1.966 to 2.000 | 1.992 to 2.012 | 1.972 to 2.015 | 1.988 to 2.037 | calibrate |
| image rejection of calibrate's own die (dB) | at least 27 (own row) | 35.8 | 35.4 | 35.7 | 35.8 | 36.2 | calibrate |
| the same, 3 samples (dB) | at least 27 (own row) | 33.6 to 34.5 | 33.7 to 34.6 | 33.9 to 34.6 | 33.1 to 34.3 | 33.1 to 34.3 | calibrate |
| code shift through a 10 us supply ramp, en high (codes) | at most 1 (own row) | 0 | 0 | 0 | 0 | 0 | calibrate_ramp |
| done after avdd reaches 1.62 V (us) | at most 40 (own row) | 27.25 | 28.07 | 25.25 | 28.50 | 28.63 | calibrate_ramp |
| centre frequency after the ramp (MHz) | 1.90 to 2.10 (own row) | 1.995 | 2.003 | 2.000 | 1.974 | 1.993 | calibrate_ramp |
| centre frequency, replica at 4-sigma growth (MHz) | 1.90 to 2.10 (own row) | 1.995 | 2.002 | 2.000 | 2.032 | 2.060 | calibrate_growth |
| centre frequency, replica at 4-sigma decay (MHz) | 1.90 to 2.10 (own row) | 1.995 | 2.002 | 2.000 | 1.974 | 1.993 | calibrate_decay |
| centre frequency at code 12, before calibration (MHz) | reported | 1.726 | 1.424 | 1.641 | 1.864 | 2.138 | tuned |
| centre frequency at code 0 and 31 (MHz) |  | 1.051, 2.745 | 0.866, 2.268 | 0.999, 2.610 | 1.136, 2.951 | 1.303, 3.396 | tuned |
| centre frequency after calibration (MHz) | 1.90 to 2.10 | 2.001 | 2.007 | 2.005 | 1.982 | 2.001 | tuned |
| the same, 5 samples (MHz) | 1.90 to 2.10 | 1.994 to 2.017 | 1.966 to 2.006 | 1.967 to 2.017 | 1.980 to 2.024 | 1.997 to 2.046 | tuned |
| replica tracking at the calibrated code (%) |  | -0.03 | +0.16 | +0.30 | -0.39 | -0.46 | tuned |
| replica tracking at codes 0, 12 and 31 (%) |  | +0.11, -0.01, -0.06 | +0.27, +0.24, +0.15 | +0.45, +0.36, +0.28 | -0.28, -0.38, -0.36 | -0.30, -0.47, -0.47 | tuned |
| replica tracking, worst of the four (%) | within 0.5 (own row) | +0.11 | +0.27 | +0.45 | -0.39 | -0.47 | tuned |
| counted ring against the settled ring, 5 samples (%) | within 0.4 (own row) | -0.38 to +0.02 | -0.08 to +0.07 | -0.23 to +0.01 | -0.66 to +0.00 | -1.02 to -0.07 | tuned |
| least tail Vsd at the calibrated code (V) | at least 0.2 (own row) | 0.64 | 0.52 | 0.60 | 0.29 | 0.74 | tuned |
| gain at 2 MHz (dB) | at least 24 | 36.3 | 37.2 | 37.1 | 36.5 | 36.4 | tuned |
| image rejection at 2 MHz (dB) | at least 27 | 35.6 | 35.3 | 35.6 | 35.6 | 35.9 | tuned |
| the same, 5 samples (dB) | at least 27 | 33.6 to 35.1 | 33.8 to 35.1 | 34.0 to 35.4 | 33.1 to 35.0 | 33.1 to 35.1 | tuned |
| input-referred noise at 2 MHz (nV/rtHz) | at most 15 at ss_hot and ss_hot_lowcap | 10.9 | 11.1 | 12.1 | 8.8 | 9.7 | tuned |
| first edge after release, 20 samples (periods) | at most 1 (own row) | 0.33 to 0.39 | 0.32 to 0.38 | 0.34 to 0.40 | 0.34 to 0.41 | 0.33 to 0.40 | ring |
| largest gap between edges, 20 samples (periods) | at most 1.5 (own row) | 1.00 to 1.01 | 1.00 to 1.01 | 1.00 to 1.01 | 1.00 to 1.01 | 1.00 to 1.02 | ring |
| shortest single low phase, 20 samples (ns) | at least 125 (own row) | 169 to 189 | 204 to 229 | 167 to 203 | 164 to 180 | 135 to 153 | ring |
| duty cycle of rep_out, 20 samples (%) | 40 to 60 (stretch) | 47.7 to 54.1 | 47.8 to 54.6 | 46.9 to 58.1 | 47.0 to 52.0 | 47.4 to 54.0 | ring |
| second trial against the first, 20 samples (%) | within 0.25 (own row) | -0.02 to +0.01 | -0.04 to +0.02 | -0.01 to +0.01 | -0.03 to +0.03 | -0.02 to +0.02 | ring |
| 4-sigma offset with decay, and with growth: first edge (periods), largest gap (periods), low phase (ns) | 1, 1.5, 125 (own rows) | 0.44, 1.01, 171 | 0.42, 1.02, 206 | 0.45, 1.02, 178 | 0.45, 1.01, 161 | 0.45, 1.02, 138 | ring |
| counted ring with 4-sigma decay or growth against the nominal replica (%) | within 0.5 (own row) | -1.65 | -1.00 | -1.01 | -2.55 | -2.92 | ring |
| common-mode loop gain, worst cell and code | at most 0.7 | 0.504 | 0.504 | 0.504 | 0.505 | 0.502 | cmloop |
| replica start-up at code 0 and 31 (us) | at most 5 | 3.69, 2.67 | 4.04, 2.81 | 3.76, 2.71 | 3.57, 2.63 | 3.37, 2.55 | startup |
| vgate at the first release, code 0 and 31 (mV) | within 10 (own row) | +1.9, +1.5 | +0.4, -0.7 | +2.2, +1.7 | -5.8, -7.3 | +0.4, +0.3 | startup |
| vbcn at the first release, code 0 and 31 (mV) | within 5 (own row) | -0.2, -0.2 | -0.6, -0.6 | -0.1, -0.1 | -0.4, -0.4 | -0.1, -0.1 | startup |
| code found by the model's replica and rule |  | 16 | 24 | 18 | 14 | 9 | model |
| centre frequency after calibration, model (MHz) | 1.90 to 2.10 (own row) | 1.947 | 1.964 | 1.954 | 1.982 | 1.933 | model |
| the same, transistors at the model's code (MHz) |  | 1.946 | 1.963 | 1.953 | 1.982 | 1.932 | model |
| image rejection at 2 MHz, model (dB) |  | 35.87 | 35.48 | 35.82 | 35.64 | 36.25 | model |
| the same, transistors at the model's code (dB) |  | 35.86 | 35.47 | 35.81 | 35.63 | 36.23 | model |
| image rejection, model against transistors, 3 samples (dB) | at most 2 | 0.0018 to 0.019 | 0.0071 to 0.012 | 0.0010 to 0.016 | 0.0034 to 0.013 | 0.013 to 0.039 | model |

The trim search of tuned runs as one transient from en, timed as ragtune_ctrl, and without mismatch it ends on the
controller's code at all five corners. Two decisions lie one count from going the other way: at ff_cold the trial at
code 10 counts 128, the target, so it reads fast, and at ss_cold the trial at code 14 counts 129 and reads slow
(tuned's trial log). A count that moved by one there would end on the neighbouring code. The 4-sigma growth case of
calibrate at ff_cold also counts the target at code 11, so one count more would end on code 12 and centre the filter
at 2.126 MHz. The model's replica, a small-signal complex pole, rings about 1% faster than the transistor replica,
whose ring is slowed by the loads' compression, so the model calibrates one code below the controller at four
corners and on the same code at ss_cold. Its agreement with the transistors at its own code is unchanged.

The logic testbench, run on the model's replica periods at the five corners, reports 0 failures, and the reset
test 0 unknown outputs. The stock flow leaves 0 routing and antenna violations, a worst setup slack of 18.33 ns and
a worst hold slack of 0.12 ns over the slow and fast corners with the 5% derate. `signoff run
signoff/ragtune.toml` ends SIGNOFF OPEN: every binding row of the specification is met, and so are the project's
tracking, start-up, supply-ramp, calibrate, 4-sigma calibrate and second-trial rows. Two rows of the project's own
miss and stand in `signoff/pending` with their figures. The counted ring with 4-sigma growth or decay against the
nominal replica reads -1.00 to -2.92% against 0.5%, and it carries `out_of_reach` with its three recorded attempts
(a halved kick, a trim of the replica's real part and an amplitude regulation, in `doc/attempts`). The counted ring
at the calibrated code against the settled ring reads -1.02% at ff_cold and -0.66% at ss_cold on one sample each
against 0.4%, for the same cause. The planted faults comparator_pullup_enable, replica_im_width and
ctrl_negedge_sampler are caught by replica_startup, model_centre and logic_bench. `signoff run
signoff/ragtune_layout.toml` ends SIGNOFF PASS: zero DRC errors and an LVS match in cpole_lo, cpole_hi and the
replica, the replica's ring at most 1.295 MHz at code 0 and at least 2.277 MHz at code 31, and the planted layout
fault im_gate_sign caught by LVS (run on a fresh clone of commit c46fd43). On this 8-core machine the ragtune run took 26.4
minutes with nothing else running (commit 1985dd0) and 34.7 minutes for commit c46fd43, whose ring bench takes a
finer step, while a 50-sample mismatch run shared the machine, and the layout run 1.8 minutes. The whole of `.ci/run` on a fresh clone of commit fff5f95, with HOME empty and
nothing else running, took 28.7 minutes and passed, with the same figures as the run of commit c46fd43.

The CI run of commit 1985dd0 failed on one tuned sample (ss_hot_lowcap, sample 4), whose trim search ran past its
45 us limit because ngspice stepped over one of its stops (design notes, Trim search ran past a stop). The ring
bench's trial shift and 4-sigma pull moved between earlier runs of one circuit by up to 0.2 and 0.3%. The likely cause, not shown by
comparing two builds, is the bench's step of a fortieth of a ring period, which interpolated each rep_out edge across
a whole step. It now takes a
two-hundredth (design notes, Second trial against the first).

The calibration time of earlier runs moved by one clock (62.5 ns) between two CI runs of the same commit. The
calibrate bench raised en as a clock edge rose (both crossed half the supply at 501 ns), so the solver's time points
decided which clock edge took it. en and rst_n now cross half the supply midway between a rising and a falling
clock edge in every bench that co-simulates the controller (calibrate and the block bench `ctrl_cosim.sp`). A run
of `.ci/run` on commit 8fa12bd, the same circuit, gave the same calibration times at every corner, and it failed on
one calibrate sample (ff_cold, sample 2), whose record held three time points that wrdata printed as one, 13 us
before the fit window. calibrate now judges rising time over its fit window alone (commit 8117df7).

### Fresh mismatch samples

`make mismatch` was run on the circuit of commit c46fd43 (the sections and the replica extracted, the comparator,
DAC and bias tree from their schematics), on seed 6029, which CI does not use: tuned at ff_cold and ss_cold on 50
samples each, the ring bench at ff_cold on 50 and the model at tt on 50. ff_cold is where the centre and the
replica's growth are tightest.

| figure | limit | nominal die | ff_cold, 50 samples | ss_cold, 50 samples |
|---|---|---|---|---|
| code | | 10, 14 | 9 to 11 | 13 to 15 |
| centre frequency after calibration (MHz) | 1.90 to 2.10 | 2.001, 1.982 | 1.974 to 2.075, mean 2.014 (sigma 0.025) | 1.969 to 2.047, mean 2.006 (sigma 0.023) |
| image rejection at 2 MHz, worse output (dB) | at least 27 | | 31.2 to 36.5 | 31.2 to 36.2 |
| replica tracking, worst of four codes (%) | within 0.5 (own row, nominal die) | -0.47, -0.39 | -2.44 to +0.97, mean -0.60 | -2.20 to +0.92, mean -0.50 |
| counted ring against the settled ring (%) | within 0.4 (own row) | -0.36, -0.17 | -1.47 to +0.07, mean -0.44, 24 outside | -1.02 to +0.13, mean -0.23, 6 outside |

The nominal die's figures are those of the run of commit c46fd43 in the results table. Every binding figure holds
on every sample, and the highest centre (2.075 MHz, ff_cold) keeps 1.2% of margin. The stretch rows miss on some
samples: the 3% centre on 4 of the 100 and 32 dB of image rejection on 8. The centre's mean lies 0.65% above the
nominal die's at ff_cold and 1.2% above at ss_cold, because growing dies read slow, which is the pending count_pull
row. Tracking's mean stays within 0.13% of the nominal die's, so its spread is mismatch between the replica and the
sections, the budget's mismatch term. On the ring bench's 50 samples at ff_cold every edge row holds: first edge
at most 0.42 periods, largest gap at most 1.02 periods, duty 45.3 to 55.0%, shortest low phase 128.5 ns against
125 ns, and the second trial within -0.025 to +0.020% of the first. The model at tt calibrates on codes 15 to 17 and
centres at 1.929 to 2.010 MHz, and its image rejection lies within 0.068 dB of the transistors' on every sample.

The rows judged on the nominal die or on the injected 4 sigma compare with these samples as follows. The
injected 4-sigma growth moves calibrate's centre at ff_cold to 2.060 MHz (calibrate_growth), while the highest of
the 50 samples centres at 2.075 MHz, so the injection does not bound the centre over mismatch: a sample adds the
replica's tracking error against the sections (-2.44 to +0.97%) to its growth, and the injection carries growth
and a pair offset alone. The same holds for the low phase of rep_out: 138 ns with the 4-sigma injection at
ff_cold against 128.5 ns on the worst of the 50 samples and 135 ns on CI's 20, so the samples, not the injection,
are the tighter case for that row. The first edge reads 0.45 periods with the injection and at most 0.42 on the
samples, and the largest gap 1.02 periods on both. The 4-sigma pull (-2.92% at ff_cold) is rep_out against the
nominal replica, while count_pull on the samples is rep_out against the same die's settled ring, so the two are
different measures. The worst sample reads -1.47%.
Tracking is judged on the nominal die (-0.47% at ff_cold, -0.39% at ss_cold), and the samples' mean lies 0.13 and
0.11% beyond it with a sigma of 0.76 and 0.73%. The second trial against the first reads within 0.04% on both
the nominal die and the samples.

The ring bench's 4-sigma injection (foursigma=1) is sized from operating points at each corner and code, with the
loads' gm slope against the kit's threshold term. Read by the same envelope fit as the samples (ring bench with
envelope=1, code 12), on the nominal die with the bench's resistor of either sign, it stands against 4 sigma of
fresh samples as follows (samples on seed 2026 and commit 55ce9c9, the netlist of c269044, injection at the
resistance that the ring bench printed on commit c269044, extracted sections and replica, comparator, DAC and bias
tree from their schematics).

| corner | samples | real part, mean (kHz) | 4 sigma of the samples (kHz) | injected decay, growth (kHz) | injected, mean of both (kHz) | ratio |
|---|---|---|---|---|---|---|
| ff_cold | 40 | -7.28 (grows) | 25.30 | +28.91, -21.26 | 25.08 | 0.99 |
| ss_hot | 20 | +7.11 (decays) | 16.40 | +15.43, -14.58 | 15.00 | 0.91 |

The mean of both signs agrees within 15% at both corners, because at 4 sigma the fit reads a growing ring low and a decaying one high. Taken alone, the growth case at ff_cold is 0.84 of the samples' 4 sigma, just outside 15%, and the decay case 1.14 (0.89 and 0.94 at ss_hot). The earlier 1.50 at ff_cold set the bench's small-signal figure against the
envelope fit, which reads a change of conductance at 0.76 of its small-signal value there (design notes, 4-sigma
injection against the samples).

### Crossed corners

`make crossed` ran cmloop, startup, tuned and the bias and DAC bench, and `signoff sim
benches/crossed/crossed.toml ring --samples 0` the ring bench, at eleven crossings of process (ss, ff, sf, fs),
supply, temperature and passives that the locked corners leave out, and `make crossed-calibrate` ran calibrate at
sf_cold, sf_hot and fs_cold, all without mismatch, on the circuit of commit 0d30732, before the replica was drawn
and before the release, comparator and bias changes of commit 8117df7. They were not run again on the present
circuit. Every specification limit was met there. The least tail Vsd is 0.26 V (sf_cold), the centre after calibration lies within 1.971 to 2.028 MHz, image
rejection within 35.3 to 35.9 dB, noise at most 12.1 nV/rtHz, the common-mode loop gain at most 0.506 and start-up at
most 3.37 us, and calibrate finishes in 27.7 to 28.5 us with 37.2 to 37.6 dB of tone gain and the controller's code
equal to the rule's. Replica tracking reads +0.55% at sf_hot, outside the project's own 0.5%, and -0.45 to +0.31%
elsewhere. The DAC's sink headroom at code 31 is 0.085 V at sf_cold, its least.

### Records through the model

Records too long for CI go through the model and are kept in `doc/records.rst` and `doc/twotone.rst`, each table
with the run that made it. Every record below was made before the replica was drawn and was not run again on the
present circuit. `make channel` (commit 3c69c20) gives the model and the transistors within 0.02 dB of
each other over 1.5 to 2.5 MHz at the five corners, with and without the three CI samples, and image rejection of
at least 29.6 dB over the channel. `make sweep` (commit 3c69c20) calibrates the model over 1.62 to 1.98 V and -40 to
85 C at tt, and at ss and ff at the ends of that grid, and puts the centre within 1.951 to 2.007 MHz at codes 11 to
22. `make twotone` (commit 6281439) gives an in-band IIP3 of -16.0 to -13.0 dBV (differential peak per path and per
tone at the input pins) for tones at +5 and +8 MHz, with the +2 MHz product of the model within 0.04 dB of a
transistor transient at tt. The two-tone model is fitted on copies of the extracted sections without mismatch.

## Layout

cpole_lo (369.8 x 639.0 um), cpole_hi (369.8 x 462.0 um) and the replica (227.9 x 348.2 um) are drawn by
`layout/cpole.py` from the kit's device generators in Magic, with one placement for all three and their sizes as data. The script draws its own straps
and labels every port on metal 2 in the top cell.

| group | arrangement |
|---|---|
| M_IM, M_RE and M_NEG | a row each, A B C D D C B A over the four nodes, a dummy at each end |
| input pairs | a common-centroid row with end dummies |
| tails | a row I Q Q I with end dummies |
| load MIM | a unit array, common centroid for I and Q with the A and B halves interleaved, a ring of dummy units |
| coupling MIM | two columns for each input in common-centroid order, dummy columns at the ends, bottom plate on the input side |
| bias resistors | a row with a dummy at each end |
| replica enable and clamp devices | one row between the load rows and the MIM array, listed as data in the script |
| replica kick capacitor and its balance | a row of their own between that row and the MIM array, one on each I node |

Every bus keeps the I nets apart from the Q nets, with a supply or a ground line between them. Three points differ
from the plan. The MIM arrays sit beside the load devices, not over them. Every device has its own guard ring, and
every pfet its own n-well, because each pair device's body is its tail node. The load array is common centroid in
one dimension only.

The replica has no coupling capacitors, bias resistors or shorting switches, and its pair gates take `vgate`. Its
tails and pairs are drawn with cpole_hi's fingers (25 um), so every device is binned as its section counterpart. Its
load devices keep one finger a half at their own widths, because the replica's split of the 48 load units differs
from either section's.

`make extract` extracts each cell with Magic (capacitance only) and merges the parallel fingers of each device into
one instance, which the benches simulate about seven times faster than one instance a finger. Both configurations
simulate that netlist, and `signoff run signoff/ragtune_layout.toml` matches it against the schematic.

![cpole_lo layout](doc/cpole_lo_layout.png)

![replica layout](doc/replica_layout.png)


## Controller logic

ragtune_ctrl holds the replica clamped for 16 clocks (1.0 us) before every trial, so every ring starts from a
settled replica. A trial that sees no rising edge of rep_out for 40 clocks starts the search again from code 16, at
most three times and without a bias_short pulse, so a trial released during a 10 us supply ramp with en high is not
read as slow. Once the restarts are spent, a trial without an edge reads slow, and a dead replica ends on code 31.
With en high through a slower supply ramp, or while iref is still rising, calibration can end on a wrong code.

The logic bench drives ragtune_ctrl in Icarus with a ring of the replica's period at each DAC code, one run for
each locked corner. `ragtune/logic.py` reads each corner's `periods.csv` (header `code,period_ns`, 32 rows) and
applies the controller's rule to it. `trim.count` gives the least and greatest count of every period over the
ring's phase to the clock, and `trim.search`, run over every way in which each trial's count can fall, gives the
codes that the controller may end on. Two codes are allowed only where they are neighbours split by one count's
quantisation. The testbench holds every trial's count and the final code to those ranges, and done to 38 us after
en, with 3.5 us more for each restart. It also fails on an unknown output, a clamp released with the replica off or within 1 us of rep_en, bias_short
falling within 1 us of en, the replica left running after done, and outputs that are not at their reset values
while en is low.

| case | periods | code allowed |
|---|---|---|
| model | as read | the rule's |
| code_0, code_1, code_30, code_31 | scaled to put the target in the middle of that code's interval of counts | that code |
| beyond_code_0, beyond_code_31 | scaled so that code 0 counts 0.9 of the target, or code 31 counts 1/0.9 of it | 0, 31 |
| halfway_12_13 | the target exactly between the counts of codes 12 and 13 | 12 or 13 |
| sweep_3 to sweep_27 | seven answers across the range | that code |
| glitchy_9, glitchy_20 | a 20 ns pulse after each edge of rep_out | the rule's, with one more count either way |
| en_dropped | en low in the middle of the second trial, then high again | the rule's |
| reset_mid_count | rst_n asserted in the middle of the first count with en held high | the rule's |
| dead | one pulse after release and no ring after it | 31, after three restarts |
| late | no ring in the first three trials, then the ring as read | the rule's, after three restarts |
| stuck_low, stuck_high | rep_out held low or high | 31 |

The reset test (`benches/logic/reset_tb.sv`) starts with every input unknown, scrambles en and rep_out during
reset, and asserts rst_n during a calibration and after done. It counts every unknown output as reset_unknowns,
and an output off its reset value adds to failures.

The bench's command, `make logic`, first runs the model bench through `signoff sim` at the five corners without
mismatch, into `build/logic/model/` with its output in `build/logic/model.log`, and reads the `periods.csv` that it
writes in each corner's run folder. `make logic LOGIC_PERIODS=tests/cases/logic` runs in seconds on stand-in files
written from the behavioural law f0 ((18 + code)/30)^0.9, with f0 the extracted centre frequency at code 12 of each
corner.

`signoff sim signoff/ragtune.toml logic` took 2.6 minutes on the model's periods and gave 0 failures and 0
reset_unknowns. The model case ended on codes 17, 24, 18, 14 and 10 at tt, ss_hot, ss_hot_lowcap, ss_cold and
ff_cold, the codes that the model bench reports for its own rule, and the slowest case (beyond_code_31) was done
34.4 us after en. The stand-in files also gave 0 and 0. The planted fault ctrl_negedge_sampler, which clocks the
falling-edge sampler of rep_out on the rising edge, was run on a patched copy of the project. It gave 117
failures on the stand-in files through `signoff sim` of the logic bench, and 95 on the model's periods of the clean
run through `make logic`, every one a trial count outside the rule's range. In the CI run at commit 2455ce3 the
fault entry was caught by logic_bench, and the logic bench, with its nested `signoff sim` of the model, passed
inside `signoff run`. The model runs twice in a whole `signoff run`, once for its own rows and once inside the logic
bench, because benches share no results.

### Flow

`flow/run_flow.py` runs the stock OpenROAD flow scripts on sky130hd in `build/flow/`, with two cores. It prints
`violations`, the routing violations that detailed routing leaves (its report and its log must agree) plus the
antenna nets found by check_antennas on the final database, and the worst setup and hold slack over the slow and
fast corners. A failed step, a missing report or a line that cannot be read stops it with no figure.

| setting | value |
|---|---|
| CORNERS | slow (ss_100C_1v60) and fast (ff_n40C_1v95), from the kit's Liberty |
| clock | clk, 62.5 ns, uncertainty 0.2 ns for setup and 0.05 ns for hold |
| derate | 0.95 early, 1.05 late, in `flow/ragtune_ctrl.sdc` and so in every SDC that the flow writes |
| inputs | en, rst_n and rep_out 1 to 12 ns after the rising edge, and rep_out also after the falling edge, so both of its samplers and the half-period paths between them are timed |
| outputs | 0 to 12 ns, 20 fF |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns |
| after the clock tree | SKIP_CTS_REPAIR_TIMING = 1, and `flow/post_cts.tcl` reads the SDC again with propagated clocks before repair |

The flow's own `make lvs` fails as installed and is not used. `signoff sim signoff/ragtune.toml flow` took 5 minutes
and gave 0 violations, a setup slack of 18.30 ns (recovery of rst_n at a falling-edge sampler of rep_out, slow corner) and a hold
slack of 0.12 ns (between the two falling-edge samplers, fast corner). The block has 567 cells besides fill and
taps, 71 of them flip-flops, on 11,361 um² of die.

## Use

Two commands do all the set-up on a fresh machine of the project's kind (the EDA tools and the SKY130 PDK are
installed there, and the Python packages come from PyPI):

| command | what it does |
|---|---|
| `make sim` | builds the netlists and the controller, and runs the whole circuit from enable through calibration to a 2 MHz tone at the typical corner |
| `make check` | builds everything, runs the tests of the Python measurements and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

Other targets build parts on their own, or make records that CI does not run:

| command | what it does |
|---|---|
| `make layout`, `make extract` | draws cpole_lo, cpole_hi and the replica in Magic into `build/layout/` and extracts them into `build/pex/` |
| `make layout-pictures` | the layout pictures in `doc/` |
| `make mismatch` | tuned at ff_cold and ss_cold, ring at ff_cold and model at tt, 50 mismatch samples each on seed 6029, which CI does not use |
| `make channel`, `make sweep` | gain and image rejection over the channel at the five corners, and calibration over a supply and temperature grid, through the model (`benches/records/records.toml`, tables in `doc/`) |
| `make crossed`, `make crossed-calibrate` | cmloop, startup, tuned and the bias and DAC bench at eleven crossed corners, and calibrate at three of them (`benches/crossed/crossed.toml`) |
| `make plots` | the datasheet's response plots |
| `make logic` | the logic bench on a fresh model run (`LOGIC_PERIODS=DIR` reads DIR/CORNER/periods.csv instead) |
| `make flow` | the stock OpenROAD flow of ragtune_ctrl in `build/flow/` |
| `make datasheet` | the datasheet's characteristics table, calibration trace and response plots from the sign-off run that `make check` leaves |
| `make twotone` | the two-tone record through the large-signal model at every corner, one level of it on transistors at tt, and its table and plot in `doc/` (`benches/records/records.toml`) |

The block benches in `benches/blocks/` were used to design each block and are not run by `make check`. They run
from the project's root, for example `ngspice -b benches/blocks/cpole_ac.sp`.

`.ci/run` calls `make check`.

`signoff` is the project's sign-off tool, which the project needs and does not contain. It runs the project's
benches over the corners and mismatch samples of `signoff/ragtune.limits.toml` (a copy of the locked limits) and
holds each figure to its row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending` with its reason. `signoff/ragtune_layout.toml` checks the
drawn leaves alone: DRC, LVS, the common-mode loop gain of each section and the replica's ring at codes 0 and 31,
each on its extracted netlist.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf schematics: cpole_lo, cpole_hi, replica, comparator, idac, bias |
| `spice/` | hand-written levels above them: filter, ragtune (the analog top) |
| `layout/` | the Magic layout script of the complex-pole cells and the replica, and their extraction |
| `rtl/` | ragtune_ctrl and its wrapper for d_cosim |
| `flow/` | the OpenROAD flow script of ragtune_ctrl, its flow settings, constraints and step hooks |
| `benches/` | sign-off benches (calibrate, cmloop, startup, ring, sections, replica_reach, and the circuits of tuned, model and twotone), block benches in `blocks/`, logic testbenches in `logic/`, the crossed corners in `crossed/`, records outside CI in `records/` |
| `ragtune/` | measurements, the model (`model.py`), the controller's rule for the trim search, the tuned, records and two-tone commands, the logic bench's cases from replica periods, and the datasheet's table and plots |
| `tests/` | tests of the measurements, the model, the rule, the logic bench's cases, the flow's report reading and the datasheet's table, with their inputs in `cases/`, and the planted faults in `faults/` |
| `signoff/` | configurations, locked limits and the pending list |
| `doc/` | datasheet with its plots and generated characteristics, the records through the model, layout pictures, design review table and design notes |

## Benches

| bench | kind | figures |
|---|---|---|
| calibrate | deck | the whole circuit with ragtune_ctrl in d_cosim, from enable through calibration to a complex +2 MHz tone, then probes of 0.05 mV: done_us, code, tone_gain_db (exactly eight periods from 44 us), power_mw (avdd after done), code_error, the controller's code against the rule applied to trial counts timed at the replica's analog output, and its own die's centre_mhz (two poles fitted to probes at +1.5, +2.0 and +2.5 MHz over 51 to 53 us) and image_rejection_db (probes at +2 and -2 MHz, 56 to 58 us, worse output) |
| tuned | command | a trim search that repeats ragtune_ctrl's rule count for count in one transient from en, timed as the controller times its trials (the run halts at each of the controller's edges and at checks of rep_out, and the rule sets the next code), then AC and noise at that code: code, centre_mhz, centre_before_mhz (code 12), centre_code0_mhz, centre_code31_mhz, tracking at the calibrated code and at codes 0, 12 and 31 (tracking_calibrated_pct, tracking_code0_pct, tracking_code12_pct, tracking_code31_pct) and the worst of the four by magnitude (tracking_pct), tail_vsd_min_v (at the calibrated code), gain_db, image_rejection_db, noise_nv, the fitted section poles, and count_pull_pct, rep_out's frequency over the counted periods of the last trial at the calibrated code (interpolated edges) against a ring at that code whose real part is taken out by resistors across the replica's nodes |
| cmloop | deck | common-mode loop gain of each complex-pole cell at every DAC code |
| startup | deck | the analog top from en low, with the controller's edges: replica_us, from rep_en to the fourth transition of rep_out at codes 0 and 31, vbcn_error_mv and vgate_error_mv at the first release against an operating point with en high, and supply_peak_ma |
| ring | deck | replica and comparator alone, two trials at each of codes 0, 12 and 31 with the controller's 1.0 us clamps: first_edge_periods, largest_gap_periods and low_min_ns (the shortest single low phase between counted rises, the worst over codes and trials), duty_min_pct and duty_max_pct, and trial_shift_pct (the second trial's counted rep_out frequency against the first's); with foursigma=1 the nominal replica, then the replica with a 4-sigma pair offset and a 4-sigma decay, and with 4-sigma growth, sized at the loads' gm slope against the kit's threshold term and the pairs' gm/Id, and pull_pct, the counted rep_out frequency of each injected case against the nominal replica's same trial; with envelope=1 the real part fitted to the envelope of the first trial's ring at code 12 (real_khz) |
| calibrate_ramp | deck | calibrate with en high while avdd ramps from 0 over 10 us, its probes, then en low at 58 us and a second calibration at the settled supply: code, stable_code, code_shift, restarts, done_us (from avdd reaching 1.62 V), centre_mhz |
| calibrate_growth, calibrate_decay | command | the ring bench's 4-sigma injection sized at code 12 from operating points of the replica alone, then calibrate with it at the replica's nodes, probes only: code, done_us, centre_mhz, image_rejection_db |
| sections | deck | in `ragtune_layout.toml`: cpole_lo into cpole_hi into the pin load, common-mode loop gain of each at codes 0, 12 and 31 |
| replica_reach | deck | in `ragtune_layout.toml`: the replica alone on a DAC diode fed by a bench current, loaded by the comparator and its dummy, ring frequency at codes 0 and 31 (ring_code0_mhz, ring_code31_mhz) |
| logic | command | ragtune_ctrl's self-checking testbench in Icarus on the replica periods of each locked corner, with every code and trial count held to the model's rule (failures, which include wrong values in the reset test), and the reset test (reset_unknowns) |
| flow | command | the stock OpenROAD flow on sky130hd at the slow and fast corners with a 5% derate: violations (routing DRC and antenna), setup_slack_ns and hold_slack_ns, each the worst of both corners |
| model | command | the whole circuit at one code in one ngspice session: the replica fitted at every code, the code that the controller's rule keeps on those periods, both sections fitted as I/Q two-ports at that code, and the transistors' AC at the same code: code, ring_mhz, centre_mhz, gain_db, image_rejection_db (worse output) with the transistors' figures beside them (transistor_*), image_rejection_error_db (the larger difference of the two outputs), and the sections' poles |
| channel | command | in `records.toml`, outside CI: the model bench's fit, then gain and image rejection over 1.5 to 2.5 MHz from the model and the transistors, and the centre at code 12 |
| twotone | command | in `records.toml`, outside CI: trim search, then the large-signal model fitted to forced copies of the sections and run with complex tones at +5 and +8 MHz: code, gain_model_db, iip3_dbv, largest_level_dbv |
| twotone_transistors | command | the same, and the whole circuit through the tones at one level at tt against the model fed the same pin voltages: product_transistor_dbv, product_model_dbv, product_error_db, gain_transistor_db |

Image rejection is the ratio of the differential output for a complex +2 MHz input (Q lagging I) to that for
-2 MHz, the worse of the I and the Q output. Gain is the +2 MHz output over one path's input amplitude. Noise is the density of the differential I output
divided by the root-sum-square of the gains from the I and from the Q input alone, with noiseless source resistors.
The centre frequency is the middle of the two -3 dB edges. Tracking compares the replica's ring with the mean of the
two sections' fitted pole frequencies scaled by 17/14 and 17/20, at the same code. Ring gaps and first edges are in
periods of the ring, so a missed edge reads 2.
