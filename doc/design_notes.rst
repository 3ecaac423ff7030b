Design notes
============

Failures met while designing the first cut, with their cause and fix. Figures are from schematic simulation.

Section real parts came out low
-------------------------------

In the block bench cpole_ac the first sections had real parts of 0.304 MHz (cpole_lo) and 0.249 MHz (cpole_hi)
instead of 0.354 MHz. The
drain charge of M_IM, driven in quadrature, acts through the model's transcapacitance as a negative conductance of
about 5 uS at the pole frequency. Width was moved from M_NEG to M_RE in each cell until the fitted real parts sat at
0.354 MHz, and the schematics note the trim beside M_RE and M_NEG.

Noise over the limit in the first cut
-------------------------------------

With cpole_lo at 2 x 50 uA the input-referred noise was 16.1 nV/rtHz at tt and 17.7 nV/rtHz at ss_hot_lowcap in
the tuned bench. The loads carry the whole pair current and give about three quarters of the noise, and the kit's
nfet channel noise in weak inversion is about 1.7 times 2qI, so the plan's 16kT gamma/gm estimate was low. cpole_lo
was scaled to 2.2 times its current (2 x 110 uA) with its MIM and coupling capacitors, keeping k + 1 + 2r = 16.05
and the same current and MIM per unit of g_eff. The input pair went to L = 0.5 um to hold its gate capacitance, and
the M_NEG trim was refitted for the pair's larger gds. Noise is then 12.0 nV/rtHz at ss_hot_lowcap (tuned bench, after the wire loads were added).

cpole_lo pole high after scaling
--------------------------------

With the same MIM per unit of g_eff, the scaled cpole_lo came out 2.6% high against cpole_hi in the tuned bench, because cpole_hi's
input network is a fixed load and a smaller share of the larger node. The cpole_lo MIM was raised until its fitted
pole sat at 1.646 MHz.

Replica slow with the real comparators
--------------------------------------

The first replica carried small nfet dummies and was trimmed against an assumed 50 fF comparator load. The real
comparator presents about 0.5 pF per pin, and with only the I nodes loaded the ring read 3.8% slow against the
sections (tuned.tracking_pct), which calibration cannot see. An equal dummy comparator now loads the replica's Q
nodes at the top level, the internal dummies are gone, and the replica MIM was trimmed to track at tt.

Replica step too large
----------------------

The clamp step current follows the DAC while its resistor is fixed, so the step was 15 mV at code 12 and 19.5 mV
at code 31 in the block bench replica_ring. A step that large compresses the load gm and moves the ring frequency. The clamp resistor was
shortened so the step is 8 to 16 mV over the DAC range.

Replica ring decaying at ss_hot
-------------------------------

With the replica pair at L = 0.5 um its gds tripled, and a trim estimated from gds alone let the ring fall to half
over ten periods at ss_hot, code 0 (block bench replica_ring). The M_NEG trim was centred across the corners, which keeps the ten-period
amplitude ratio within 0.77 to 1.35 at every corner and at codes 0, 12 and 31 (block bench replica_ring, schematic,
before the output wire loads were added).

Comparator regenerating too slowly
----------------------------------

The first comparator used cross-coupled preamp loads in a 7:8 ratio. In the block bench comparator it gave 11 mV of hysteresis and regenerated so
slowly near balance that rep_out lagged the ring by about 125 ns and missed periods. The preamp now has diode
loads, and the hysteresis comes from a small current steered by rep_out.

Comparator missing the first period
-----------------------------------

The pfet source gates of the comparator (about 3.6 pF of L = 8 um devices) slewed from 1 uA after rep_en, so the
first period after wake-up was lost. Sources of W = 2 um, L = 4 um settle within the 1 us before the first release.

Unit copies instead of wide devices
-----------------------------------

A single W = 40 um mirror against a W = 4 um unit gave 0.865 uA a unit instead of 1.0 uA, because current density
depends on width. Every ratio in the bias tree and DAC is built from copies of the unit, the DAC diode included
(12 copies of the W = 5 um, L = 2 um tail unit).

Controller restarted by a second transient
------------------------------------------

A deck with both a .tran line and a run command in its control block ran the transient twice. An Icarus instance
under d_cosim cannot restart, so the second run was meaningless. Benches that co-simulate the controller run a single
transient from their control block.

Comparator second pass not adopted
----------------------------------

The first-cut comparator has 43 to 46 ns of delay against the plan's 20 ns, a systematic offset of -6 mV at ss and
-40 C with a 0.55 V input common mode, and only 0.03 V across its tail there (block bench, schematic). A second
design AC-coupled the inputs through 1 pF to a shifted common mode during a hold after rep_en, with a low-gain
preamp and a separate pfet latch. It cut the input capacitance from 0.5 pF to about 0.25 pF, but at 1.62 V the pair,
load and latch left no room for any gate common mode, so it missed edges on 4 mV rings at ss_cold and at ss_hot
with 0.62 V, and its mismatch offset was about 5 mV at 3 sigma. It was not adopted. The first cut squares the ring
in every whole-circuit run so far, and its delay is the same on every edge of a trial, so it cancels in the count.
A folded or current-mode latch stage is the next candidate.

Calibration lost edges on the replica's offset
----------------------------------------------

With 20 mismatch samples at ff_cold on a fresh seed (``signoff sim signoff/ragtune.toml tuned --corner ff_cold
--samples 20 --seed 4242``), 3 samples calibrated to 2.18, 2.35 and 2.41 MHz. The replica ring, 3.6 to 7 mV at
release, sat on up to 3.6 mV of its own DC offset (the Q pair's offset through M_IM), and the DC-coupled comparator
added 8 mV more, so rep_out stayed high for whole trials and each such trial ended on the no-edge limit as slow.
The comparator now has a preamplifier of nfet devices whose gates are the replica nodes, with resistor loads, and
its outputs are AC-coupled (0.2 pF MIM and 1.1 MOhm res_high_po to vbcn) into the second stage, so no DC offset
ahead of the second stage's pair reaches it. The same command then put all 20 samples at 1.954 to 2.065 MHz
(schematic sections, before the layout was drawn).

Comparator kicked back onto its input
-------------------------------------

A five-transistor second stage pushed about 8 mV from its output swing back onto the pair gates through the gate
to drain capacitance. The pair now has diode loads, and the output stage is made of copies of those loads at four
times the current (comparator block bench, schematic).

Comparator tail without headroom
--------------------------------

With the second stage's pair gates at vbn the tail had 0.02 to 0.05 V at ss_cold. The gates now sit at vbcn and the
pair is a low-density W/L = 32/1 device, which leaves 0.16 to 0.22 V on the tail at the five corners (operating
point in the comparator block bench, schematic).

Replica step followed the code and the resistor corner
------------------------------------------------------

The clamp step was a DAC-derived current into a res_high_po resistor, so it followed both the code and the resistor
corner (8 to 16 mV). The resistor is replaced by switched copies of the replica's load devices (W = 96 um,
L = 3 um) on each I node, so the step tracks the loads: -16.6 to -16.8 mV at codes 0, 12 and 31 in the replica
block bench (schematic). A step four times larger moves the ring by only -0.3 to -0.7% at ss_cold.

First edge late after release
-----------------------------

The ring started at its I maximum, and rep_out could be high at the release, so the first counted edge came late.
The step now goes into out_in, and the comparator takes rep_clamp and holds rep_out low while clamped. The first
rising edge now comes 0.24 to 0.37 ring periods after the release (ring rows, 20 samples at every corner).

Comparator duty skew
--------------------

Mirrors of W = 4 um, L = 1 um in the output stage gave up to 65% duty at ff_cold (ring bench, schematic). They
are now W = 8 um, L = 2 um with an eight-unit tail. The duty still reaches 62 to 65% at code 0 at the hot corners
(ring rows, 20 samples, in the run behind the README's results). The controller needs
only the low phase to be long enough for its both-edge synchroniser, so the binding ring row is the shortest low
phase (at least 125 ns), and the two duty rows of 40 to 60%, first written as binding, were made stretch rows once
they missed there.

Extracted sections slowed every bench
-------------------------------------

Magic extracts each finger of the drawn devices as a transistor of its own, 312 in both sections against 44 in
the schematics. A 10 us transient of the two sections alone (a scratch deck, not kept) took 17.9 s on that netlist
against 2.6 s on the schematic, and one run of ``signoff sim signoff/ragtune.toml calibrate --corner tt`` took 8
minutes against about 3, which would have put CI well over its time. The layout
script now extracts the cells itself (``make extract``, Magic with the same settings) and merges the parallel
fingers of each device into one instance with m and mult equal to the finger count, sharing out the junction areas
so that their totals are unchanged. The same transient takes 2.5 s, and the sections configuration signs off on
that netlist (LVS match).

Layout wiring three to four times the estimate
----------------------------------------------

The drawn sections carry 81 to 113 fF from each cpole_hi output to avss against the 30 fF estimated, and 200 to
252 fF on each cpole_lo output against 66 fF. Each output also has 90 to 100 fF (cpole_hi) or 332 to 345 fF
(cpole_lo) to the other nets of its own path, mostly its tail and its p or n partner, and 18 to 20 fF or 51 to 53 fF
to the other path (``python3 layout/cpole.py --wiring`` on the netlist of ``make extract``). Until the replica was drawn,
it carried the sections' wiring per um of tail width as estimated loads in its schematic. It is now drawn by the
same script and simulated extracted, and the estimate and its generator are gone.

Replica tracking after extraction
---------------------------------

On the extracted sections with the replica's new wire loads, tracking (tuned.tracking_pct, nominal) read -1.48%
at tt, -1.15% at ss_hot, -1.11% at ss_hot_lowcap, -1.79% at ss_cold and -2.03% at ff_cold with the replica MIM at
W = 30 um, L = 18.07 um. The two cap corners agree within 0.05%, so the MIM share of the replica now matches the
sections'. L = 17.69 um gave +0.05, -0.01, -0.30, -0.62 and -0.95% (ss_hot, ss_hot_lowcap, tt, ss_cold,
ff_cold), and W = 29.99 um, L = 17.55 um gives +0.51, +0.41, +0.15, -0.13 and -0.53% (``signoff sim
signoff/ragtune.toml tuned --corner tt,ss_hot,ss_hot_lowcap,ss_cold,ff_cold --samples 0``). A trim can only centre
the spread. At a fixed code the ring reads about 0.6% fast at ss_hot and 0.8% slow at ff_cold against tt, and the
ratio of the two sections' own poles moves by 1% over the same corners (1.0075 at ss_hot, 1.017 at ff_cold, scaled
by their M_IM units), so part of the non-MIM capacitance that follows temperature and process differs between the
cells. The tracking row stays pending at +0.51% and -0.53%.

Large-signal model of the sections
----------------------------------

The two-tone record runs through a model of each section's four output nodes, C dv/dt = -G v - i_load(v) +
i_pair(u, du/dt), integrated in Python for cpole_lo into cpole_hi. Its parameters come from a copy of the two
sections in a second circuit of the same ngspice session, biased at the vtail and vgate of the whole circuit at
the calibrated code, with each output node forced to its in-situ operating point by a voltage source. The forced
copy draws less than a nanoampere from those sources at the operating point.

.. list-table::
   :header-rows: 1

   * - part
     - taken from
   * - i_load(v), all loads and the pairs' output conductance
     - a DC sweep of the forced nodes over 4,000 points, fitted by a polynomial of degree 7 in the differential and
       common-mode voltage of each path
   * - G and C (4 x 4)
     - AC runs of each forced node from 1 to 10 MHz, real and imaginary parts, with cpole_hi's input loading
       cpole_lo and the 0.5 pF pin loads on cpole_hi
   * - i_pair(u, du/dt)
     - a transient at 5 MHz into the copy's inputs with the outputs held, fitted by a polynomial of degree 7 in the
       differential pin voltage plus du/dt times one of degree 4
   * - code
     - a trim search that repeats ragtune_ctrl's rule on the whole circuit, replica off afterwards

The DC sweep gives the curvature of i_load and the AC runs its linear part, because the real part at 1 to 10 MHz
differs from the DC slope by about 3 uS on a node (cpole_lo at tt). That is 6% of the differential real part,
an estimated 0.5 dB of gain at the pole.

Three first tries failed and were dropped (scratch runs at tt, code 17, not kept). A DC sweep of forced copies
inside the whole circuit took 0.3 s a point because every point solved the whole circuit, and with the replica
off every point fell back to gmin stepping. The copies therefore moved to a circuit of their own, where 4,000
points take 13 to 15 s. Sweeping the four coordinates as
sines of 7, 11, 13 and 17 turns left products of coordinates that alias one another along the curve, so the
linear terms moved by up to 8% and some cubic terms by a third between fits of degree 5 and 9. Turns near 1,000 to 4,200 that are not whole numbers scatter
the points through the box, and the coefficients then agree within 0.1% from degree 7 on. A pair fit with I and Q
at the same frequency cannot tell the other path's du/dt from its own input, so only the node's own path is kept,
and a du/dt term alone left a 1.2% residual that the pair's delay explains, which the slope polynomial brings to
0.2%.

The fitted span is 0.12 V differential and 0.03 V common mode on each path's nodes, and 0.10 V (cpole_lo) and
0.12 V (cpole_hi) at the pairs' inputs. A model run that leaves it stops with an error rather than extrapolate, so
the record ends near -28 dBV a tone at tt, well below compression.

With the fit of a scratch run at tt (code 17, not kept), a -40 dBV two-tone test puts the product at the output at
-55.5 dBV with the full model, -59.5 dBV with the loads made linear and -64.5 dBV with the pairs made linear. The
loads' product adds to the pairs' here rather than cancelling part of it, so a pairs-only model would read about 4
dB low.

Planted faults that could not reach their row
---------------------------------------------

A decimal slip in the M_IM finger width of cpole_hi's layout script (4.0 um for 40.0 um) was the first choice of a
circuit fault for the model rows. signoff refuses to simulate an extracted netlist whose devices differ from the
schematic, so the model bench never ran on the patched copy, and the slip in the drawn cell alone is LVS's to
catch. The fault was moved to the replica, which is simulated from its schematic: M_IM_IP at 6.8 um for 68 um.
In a patched copy (scratch run, not kept) the replica rang at 1.28 MHz at code 31 and the model's centre after
calibration read 2.75 MHz at tt and 3.40 MHz at ff_cold, so model_centre misses at both.

The logic testbench first checked only the final code, and with the falling-edge sampler of rep_out clocked on
the rising edge the final code still fell among those that the rule allows, so the fault passed. The testbench now
holds every trial's count to the range that the model's periods allow, and the same fault gave 95 failures on the
model's periods.

Replica tail binned apart from the sections' tails
--------------------------------------------------

The replica's tail was one finger of W = 50 um, while cpole_hi's tails are drawn as two fingers of 25 um and
cpole_lo's as eight of 27.5 um. The kit's models are binned by W and L, so at each corner's calibrated code the
replica's tail carried 0.982 to 0.990 of cpole_hi's current per um, and that ratio moved by 0.8% over the corners
(operating points on the circuit of the CI run at commit 2455ce3). This was most of the tracking spread that three
MIM trims could not remove. Every replica device is now built from cpole_hi's finger width and length where the
sections have that device (tail 2 x 25 um, pair 8 x 25 um), the replica is drawn by the sections' script, and its
MIM was retrimmed on the extracted cell to W = 29.99 um, L = 17.85 um. Tracking at the calibrated code then lay
within -0.36 to -0.03% at the five corners (tuned, no mismatch, extracted sections and replica, with the first-cut
comparator). The load devices
keep one finger a half at their own widths (31.07, 34 and 30.93 um), because 68 um of M_IM cannot be made from
whole fingers of either section. An operating point of a 34 um against a 40 um finger gives -0.04 to -0.13% of
current per um at tt, ss and 85 C and ff and -40 C, so that departure costs at most about 0.1%.

Tracking follows the code
-------------------------

Once tuned read tracking at codes 0, 12 and 31 as well as at the calibrated code, it read +0.70, +0.10 and -0.58%
at tt and up to +1.02% (ss_hot, code 0) and -1.06% (ff_cold, code 31) on the drawn replica. The comparator loads
only the replica, and its preamplifier's gates sat at the replica's common mode, so its input capacitance rose with
the code (226, 245 and 269 fF a pin at codes 0, 12 and 31 at tt, block bench comparator_input). A scratch ring run
with fixed MIM in place of the comparator's pins removed 0.71% of the 1.28% fall from code 0 to code 31 at tt. The
comparator's input is now AC-coupled (see Ring cancelled by the replica's own offset).

Replica clamp devices failed DRC
--------------------------------

The L = 0.15 um clamp devices have source and drain strips 0.44 um apart, and two via pads do not fit there
(met1.2, met2.2). Where the strips are closer than 0.6 um, the layout script now jogs each drain to the right above
the diffusion.

Replica fault no longer reached its row
---------------------------------------

The planted fault replica_im_width changed the replica's schematic alone. Once the replica was simulated extracted,
the patch no longer changed what was simulated, and a patch of the layout alone makes signoff refuse the netlist as
no extraction of the cell. The fault now changes M_IM to 24 um a half in both the layout script and the schematic,
as a designer who edits both would, and model_centre read 2.431 MHz at code 25 at tt on a patched copy.

Trim search counted differently from the controller
---------------------------------------------------

At ss_hot without mismatch, calibrate's controller counted 128 at code 24 and kept it, while tuned, whose trials
each started from a settled operating point, counted 130 at code 24 and ended on 25. The binding centre row was
then read at a code that the controller would not choose (2.007 MHz at code 25, 1.963 MHz at code 24). tuned now runs
its search as one transient from en, timed as ragtune_ctrl times its trials, with the code changed during each
clamp. At tt and ss_hot its counts then agree with calibrate's within one count, and both end on codes 17 and 24.

Probe tones compressed the sections
-----------------------------------

calibrate's first measurement of its own centre used three complex tones of 0.25 mV at once, and the sections
compressed: the gain at 2 MHz read 38.22 dB against 37.11 dB from AC, and the centre 1.859 MHz (ss_hot). The
response is now probed with tones of 0.05 mV after the function tone.

Calibration time moved by a clock between runs
----------------------------------------------

The calibrate bench raised en while a clock edge rose, both crossing half the supply at about 501 ns, so the edge
that first saw en depended on the solver's time points, and two CI runs differed by one clock (62.5 ns). en and
rst_n now cross midway between a rising and a falling clock edge in every bench that co-simulates the controller.

Tone fitted over seven periods
------------------------------

calibrate found the whole number of tone periods in its window with a floor, and a window whose first sample lay
just after 44 us held only seven. The tone is now fitted over exactly eight periods, interpolated onto a uniform
grid.

Gate bias low at the first release
----------------------------------

While en is low the bias tree is off and the section gates sit at 0 V. After en the vgate line, which behaves as
about 230 pF (the coupling capacitors through the short switches, and the pair gates), charged from a 5 uA source
into 46 kOhm, so at the first release it sat about 60 mV low at ss_cold and several mV low 28 us later (startup
from en low). A second copy of the vgate generator at 60 times the current, into 60 of the same resistor segments in
parallel, now drives the line through one pass switch while bias_short is high, and leaves -7.4 to +5.1 mV at the
first release over the five corners. Three details were needed. The copy's input is filtered (about 0.2 us),
because vbn overshoots by 100 to 160 mV at start and an unfiltered copy left +13 to +28 mV. Current and resistors
join before one pass switch, because two switches that opened at different times left a step of -12 to -22 mV.
The copy is switched off at its gates, because switching at the drains kicked vbn by -19 mV and vbcn by -50 mV.
A follower amplifier that drove vgate for 2.5 us was tried first and not kept, since its offset and the reference's
overshoot left +8 to +14 mV at the first release and it drifted to +22 mV after it turned off.

vbcn slow and sagging
---------------------

The cascode line vbcn was charged from 1 uA and sat 60 to 70 mV low at the first release. The comparator's four
1 MOhm bias resistors to vbcn also pulled it down by 17 mV at ss_hot, which raised the vgate generator's current by
about 2.4%. The vbcn diode now takes 12 uA at the old current density, which leaves it within -2.3 mV of settled at
the first release at every corner (startup).

Ring cancelled by the replica's own offset
------------------------------------------

The clamp tied the I nodes to switched load copies and shorted the Q nodes, which set a level unrelated to the one
that the released replica settles at (its Q pair's offset through M_IM, about 2.3 mV sigma). Over 20 fresh samples
at ff_cold, code 16, the ring at release ranged from 3.4 to 18.5 mV, so an offset of about 2.7 sigma along the step
cancelled it, and such a die read slow in every trial and calibrated to code 31. The clamp now ties every node to
one M_RE finger through a switch, so the replica is damped and settles near its own offset, and at release a 35 fF
MIM driven by rep_clamp pulls out_ip down by about 14 mV, a fixed charge whatever the offset. The comparator's
preamplifier gates are AC-coupled through 0.5 pF and set by switches while clamped, so the comparator takes its
reference from the replica's own level, and its input capacitance no longer follows the code (84.7 fF a pin at
codes 0, 12 and 31 at tt, block bench comparator, against 226 to 269 fF before). The ring rows hold at 20 samples
at every corner, and 50 fresh samples at ff_cold (seed 7731) hold them too.

Four steps of the way failed first (ring bench, schematic). A resistor of 370 kOhm that biased the coupled gates
added about 1.1 uS to each node, so the replica decayed at every code, and the gates are now set by switches
alone. A step applied during the clamp put the auto-zeroed reference at the ring's extreme and lost the first
trial's edges, so the step became the release kick. Auto-zero switches of 0.42 um let the start-up transient
through (23 mV at the pair at release, first trial lost in three ss_hot samples), and they are now 2 um wide. A
second-stage switch to vbcn pulled vbcn from 0.47 to 0.94 V at start-up, and vbcn also biases the DAC, so it was
removed.

Growth at 4 sigma pulls the ring
--------------------------------

The ring bench injects a 4-sigma pair offset and a 4-sigma real part at the replica's nodes (a bench current and a
resistor, sized from the kit's Pelgrom terms in the deck). Every edge is kept with decay and with growth, but a
ring that grows at 4 sigma compresses the loads, and its last two periods run 1.1% (ss_hot) to 5.1% (ff_cold) slower
than its first counted ones, against 0.5%. The decaying case pulls +0.05 to +0.32%. A scratch run with the kick capacitors halved in area
(ring bench at the five corners, MIM at 18.23 um, not kept) left the pull at -4.8% at ff_cold, because a growing ring
ends near the same amplitude whatever its start, and it lost every edge of the 4-sigma decay case at two corners and
one low phase (119 ns) among the CI samples at ff_cold. A trim of the replica's real part at each enable, or an
amplitude regulation, is what the pull would need. It was not built, and the row stays pending.

Pull read on rep_out edges
--------------------------

The first frequency pull figure was timed on rep_out's edges and read about 1% even on decaying rings, because the
comparator's delay changes with the ring's amplitude. It was then timed on the replica's own crossings, which the
controller does not see. It is timed on rep_out again, as the controller counts it: the counted frequency of a
trial with 4-sigma decay or growth against the nominal replica's same trial at the same code, so that a delay that
drifts with the amplitude is part of the figure. An offset current that the bench injected while the replica was
off also drove its nodes to -0.24 V, so it now ramps with the tails.

4-sigma injection against the samples
-------------------------------------

The ring bench's 4-sigma real part is a resistor across each node pair of the replica whose conductance is 4 sigma
of gm_RE - gm_NEG, the two loads of a node averaged over the four nodes. The bench first scaled the kit's threshold
sigma by the loads' gm/Id, and at code 12 it printed that resistor as 37.97 kHz at ff_cold and 17.65 kHz at ss_hot.
Envelope fits of the first trial's ring gave 4 sigma of 25.33 kHz on 40 samples at ff_cold and 18.94 kHz on 20 at
ss_hot (seed 4711, commit 244e77c), 1.50 and 0.93 times.

Most of the ratio at ff_cold came from comparing two different measures. The printed figure is a small-signal real
part, the conductance times f_ring/gm_IM, while the samples are read by the envelope fit of a ring released at
about 14 mV, which compresses. A resistor across each node pair of the nominal die moves the replica's AC pole
(measure.ring_pole on an AC run of the released replica) by 21.5 kHz per uS at ff_cold, and the envelope fit by
16.3 kHz per uS. At ss_hot the two are 19.0 and 17.4 kHz per uS. The nominal die's own real part is -16.3 kHz in
the AC fit and -7.4 kHz in the envelope fit at ff_cold (negative grows), and +3.7 against +5.6 kHz at ss_hot. Every
comparison below is made through the envelope fit, on the samples and on the injection alike. Stepping the
threshold of all four M_IM by 2 mV either way at ff_cold moved their gm by 3.3% and the AC ring by 3.3%, so
f_ring/gm_IM is the right small-signal scale, and the bench still prints it beside the conductance.

The rest was the sizing. A threshold offset moves gm by its slope against the threshold, which is below gm times
gm/Id once the loads leave weak inversion. The bench now steps the kit's threshold term (delvto) of the load copy,
held at the replica's node voltage, by 1 mV either way and takes the gm slope over gm. At code 12 that is 25.3 /V
at ff_cold against a gm/Id of 27.4 /V, and 18.2 /V at ss_hot against 19.2 /V. The resistor rose from 1165 to 1261
kOhm at ff_cold (ring bench, foursigma=1, commits 55ce9c9 and c269044) and by 5.6% to 2314 kOhm at ss_hot.
``ragtune/foursigma.py`` takes the same slope for the calibrate_growth and calibrate_decay copies.

The real part's sigma was decomposed over the replica's devices by stepping each device's threshold by 1 mV either
way (its delvto) on the nominal die and fitting the envelope (scratch copy of the ring bench, commit 55ce9c9, whose circuit and
netlist c269044 keeps). Each device's slope is weighted by the kit's sigma for its size (3.356 mV·um over
sqrt(W·L·mult) for nfet_01v8, times the kit's geometry factor of 0.985 for the loads, and 5.856 mV·um for
pfet_01v8).

.. list-table::
   :header-rows: 1

   * - devices
     - slope at ff_cold (kHz/mV)
     - slope at ss_hot (kHz/mV)
     - share of the variance at ff_cold
   * - M_RE, four
     - -9.3 to -9.7
     - -5.5 to -5.7
     - 51%
   * - M_NEG, four
     - +9.1 to +9.4
     - +5.3 to +5.5
     - 48%
   * - M_IM, four
     - +0.1 to +0.6
     - +0.1 to +0.2
     - under 0.1%
   * - input pairs, four
     - -0.54 to +0.54
     - -0.12 to +0.12
     - 0.5%
   * - tails, clamp switches, copies and enables
     - under 0.33
     - under 0.08
     - 0.9%

The sum is 4 sigma of 25.8 kHz at ff_cold and 15.2 kHz at ss_hot. M_RE and M_NEG carry the real part with equal
weight, and the node voltages that their offsets move do not change it, because every node is the gate of one M_RE
and one M_NEG and those shifts cancel in the average over the four nodes. A current shared by the three loads of a
node therefore leaves the sizing as it is. The kit's model file applies the mismatch of nfet_01v8 as a threshold
term alone (delvto) of 3.356 mV·um, as the sizing assumes.

The injection is read by the same fit as the samples. Envelope fits of the nominal die with the bench's resistor
across each node pair, both signs, are set against 4 sigma of envelope fits on fresh samples. The ratio takes the
mean of the two signs, because at 4 sigma a growing ring compresses and reads low while a decaying one reads high.
At a quarter of the conductance the two signs read +7.16 and -6.88 kHz at ff_cold.

.. list-table::
   :header-rows: 1

   * - corner
     - samples
     - mean of the samples (kHz)
     - 4 sigma of the samples (kHz)
     - injected decay, growth (kHz)
     - injected, mean of both (kHz)
     - ratio
   * - ff_cold
     - 40
     - -7.28
     - 25.30
     - +28.91, -21.26
     - 25.08
     - 0.99
   * - ss_hot
     - 20
     - +7.11
     - 16.40
     - +15.43, -14.58
     - 15.00
     - 0.91

The samples were run with ``signoff sim signoff/ragtune.toml ring --corner ff_cold --samples 40 --seed 2026 --at
envelope=1`` and ``--corner ss_hot --samples 20`` on commit 55ce9c9, whose envelope run and netlist are those of
c269044. The injection was read by a scratch copy of the same fit at the resistance that the ring bench printed on
commit c269044 (1261.1 kOhm at ff_cold, 2313.9 kOhm at ss_hot). Both corners agree within 15%.

The smaller resistor moves the rows that use the injection. On commit c269044 the ring bench with foursigma=1
(``signoff sim signoff/ragtune.toml ring --corner CORNER --samples 0``) and calibrate_growth and calibrate_decay
(``signoff sim signoff/ragtune.toml calibrate_growth --corner CORNER``) read as below. At ff_cold the pull had been
-2.81% and the shortest low phase 138.7 ns with the earlier sizing (ring bench, commit 55ce9c9). ring_pull_4sigma
still misses.

.. list-table::
   :header-rows: 1

   * - corner
     - resistor at code 12 (kOhm)
     - first edge (periods)
     - largest gap (periods)
     - shortest low phase (ns)
     - pull_pct
     - calibrate_growth centre (MHz), code
     - calibrate_decay centre (MHz), code
   * - tt
     - 1760.3
     - 0.386
     - 1.018
     - 175.6
     - -1.45
     - not run
     - not run
   * - ss_hot
     - 2313.9
     - 0.394
     - 1.025
     - 211.4
     - -0.98
     - not run
     - not run
   * - ss_hot_lowcap
     - 2310.4
     - 0.407
     - 1.015
     - 179.4
     - -0.97
     - not run
     - not run
   * - ss_cold
     - 1259.5
     - 0.407
     - 1.024
     - 164.8
     - -2.35
     - 2.032, 15
     - 1.974, 14
   * - ff_cold
     - 1261.1
     - 0.404
     - 1.028
     - 140.0
     - -2.61
     - 2.060, 11
     - 1.993, 10

Tracking with the release kick
------------------------------

With the damped clamp, the kick and the AC-coupled comparator, each replica node lost about 165 fF of comparator
input, and tracking read +0.62 to +1.65% over the five corners and four codes (tuned, no mismatch, extracted
sections and replica, MIM at 17.85 um). The spread over codes fell to about 0.2% at each corner. The spread over
corners follows temperature (ss_hot +1.53% against ss_cold +0.85% at code 12) and comes mostly from the ring's own
compression: with the kick capacitors halved, the spread over ss_hot_lowcap, ss_cold and ff_cold fell from about 0.8% to
0.35% (scratch run). The kick was kept for the edge rows (Growth at 4 sigma pulls the ring), and the MIM was
retrimmed to L = 18.24 um, which puts tracking at -0.47 to +0.47% over every corner and the four codes
(``signoff sim signoff/ragtune.toml tuned --corner tt,ss_hot,ss_hot_lowcap,ss_cold,ff_cold --samples 0`` on
the circuit of commit d2b44f0). L = 18.23 um had given -0.43 to +0.50%.

Gate bias high again after the comparator's auto-zero
-----------------------------------------------------

With the AC-coupled comparator merged, startup read vgate +7.6 to +41.6 mV above settled at the first release over
the five corners (circuit of commit d2b44f0), against -7.4 to +5.1 mV before. The comparator's auto-zero switch joins
about 2 pF of gates to vbn when rep_en rises, during vbn's own start, so vbn's overshoot comes about 0.2 us later
(0.684 V at 1.0 us against 0.602 V settled, tt), and the fast copy of the vgate generator, which follows vbn through
its 0.2 us filter, is still high when bias_short falls. In a scratch run with the comparators' vbn held apart,
vgate read +2 mV at tt. A 250 kOhm resistor between vbn and the comparator's bias_on node left +9.6 mV at tt and was
not kept.

A gate-to-drain auto-zero of the preamplifier was tried against the same fault (scratch branch, not kept). With each
preamplifier device's gate shorted to its drain while clamped, the gates no longer come from vbn, and vgate read
-6.3 to +6.8 mV at the first release over the five corners, with vbcn within -2.7 mV. The preamplifier's gain rose
from about 5 to 10 to 15, the hysteresis fell to 1.2 mV at tt (2.0 mV with M_HYS 2.5 times wider), and the 4-sigma
case at ff_cold read a shortest low phase of 98.7 ns against 125 ns, so the change was reverted.

The comparator now joins vbn only once bias_short has fallen and the fast copy is off. M_BIAS_WAIT, in series with
M3 and driven from bias_short, keeps the bias node apart from vbn until then. Held open alone, the switch moved the
fault to the falling edge of bias_short. The bias nodes of both comparators, still at avss, pulled vbn from 0.667 V
to 0.383 V at ss_cold, the slow vgate generator lost its current for about 0.3 us just as the sections' coupling
capacitors left the line, and vgate read -2.1 mV (ss_hot_lowcap) to -18.9 mV (ss_cold) at the first release. While
the switch is open, each comparator therefore holds its bias node at four units of the vbn diode, fed from avdd
through 300 kOhm while rep_en and bias_short are both high. The node then waits 19 mV below vbn at ss_cold, and
joining dips vbn by only 3 mV there. M3 and M_BIAS_WAIT are each 2 um wide, so that the pair keeps the on-resistance
of the single switch before.

With the first release 16 clocks after bias_short falls, as the 1.0 us clamp puts it, startup reads vgate within
-7.3 mV (ss_cold, code 31) and +2.2 mV (ss_hot_lowcap, code 0) and vbcn within -0.57 and -0.05 mV at the first
release, at the five corners and codes 0 and 31 (``signoff sim signoff/ragtune.toml startup --corner
tt,ss_hot,ss_hot_lowcap,ss_cold,ff_cold --samples 0``, extracted sections and replica, comparator, DAC and bias from
their schematics). What is left at ss_cold is the fast copy's own late start. vgate is still at 0 V 0.38 us after
en and 10 mV low when bias_short falls, and the line then recovers only with the sections' 20 kHz corner.

On 20 mismatch samples at ff_cold, with the comparators' bias_short falling 1.0 us before the first release, the
ring bench reads a shortest low phase of 132.0 ns against 134.1 ns with the earlier comparator (scratch copy of the
bench). The samples are not the same dies, because the added devices move the dummy comparator's mismatch draws.

Ring bench growth case from a false operating point
---------------------------------------------------

The ring bench's 4-sigma growth case puts a negative resistor across the replica's I and Q nodes from the start of
the transient, when the replica is off and only off devices hold its nodes. The operating point at t = 0 then has
more than one solution, and which one ngspice finds depends on unrelated details of the netlist. With the
comparator's new devices it found +0.52 V across I and +0.53 V across Q at ss_cold, code 0, the clamp left -125 mV
and +199 mV at the first release, and the trial read a largest gap of 3.09 us and nine edges of ten in the second
trial. At ss_hot, code 12, the second trial's first edge came 1.45 periods after its release. The earlier netlist had
found the zero solution at every corner and code. In scratch copies of the bench whose injected real part ramps in
with the tails, as the injected offset already does, the operating point starts at zero. The earlier comparator
then reads a first edge of at most 0.48 periods, a largest gap of at most 1.036 periods and a shortest low phase of
at least 138.2 ns over the five corners with foursigma=1, and the present one 0.50 periods, 1.041 periods and
137.3 ns with its bias_short falling 1.0 us before the first release. The bench's injected real part now ramps in
with the tails.

Equal times in a calibrate record
---------------------------------

One calibrate run of the first CI run with the drawn replica (ff_cold, sample 2, commit 8fa12bd) held three time
points at 30.69 us that wrdata printed as one time, from a solver step of under a femtosecond, and the tone fit
refused the whole record as not rising in time. The fit now judges rising time over its own window alone, since
points outside it never enter the fit, and a record whose time fails to rise inside the window still fails.

Clamp too short to settle the ring
----------------------------------

With a clamp of five clocks (0.3 us) between trials, the previous trial's ring was still up to 6 mV when the next
was released, so every trial after the first started near 21 mV instead of 14 mV and ran 0.3 to 1.0% slow at the
same code. The count at the calibrated code then read one or two counts above a settled ring's. The clamp is now
16 clocks (1.0 us) in ragtune_ctrl and in the trim search of tuned. At tt the last trial at the calibrated code
(17) rings at 2.0046 MHz, against 2.0048 MHz for a ring released from a settled operating point at that code
(``signoff sim signoff/ragtune.toml tuned --corner tt --samples 0``, commit 3040ea1). Calibration takes 29.0 to
31.3 us at the five corners (``signoff sim signoff/ragtune.toml calibrate --samples 0``, same commit), and 37.9 us
in the slowest case of the logic testbench. ss_cold now calibrates to code 14 (1.974 MHz) instead of 15.

Trials released while the supply ramped
---------------------------------------

With en high while avdd ramped from 0 over 10 us at ss_cold, the trials at codes 16, 24 and 28 were released at
0.27, 0.73 and 1.19 V, saw no edge and read slow, and the search ended on code 29 at 2.789 MHz. A trial that sees no
edge within the 2.5 us gap now starts the search again from code 16, at most three times. bias_short stays low
through a restart, because a pulse would leave vgate recovering for about 8 us under the next trials. Once the
restarts are spent, a trial without an edge reads slow as before, so a dead replica still ends on code 31 (after
30.8 to 33.4 us in the logic testbench).

In the supply-ramp copy of calibrate (``signoff sim signoff/ragtune.toml calibrate_ramp --samples 0``, commit
3040ea1), the first two trials at code 16 see no edge and the third rings, at every corner. Each search then
ends on the code that a second calibration from en at the settled supply finds in the same run (17, 25, 19, 14 and
10 at tt, ss_hot, ss_hot_lowcap, ss_cold and ff_cold), done rises 27.1 to 28.6 us after avdd reaches 1.62 V, and
the centre lies at 1.974 to 2.003 MHz. The bias tree has no ready output, so the restart alone keeps the first
trials from counting.

Counted ring slower than the settled ring at ff_cold
----------------------------------------------------

tuned now times rep_out over the counted periods of the last trial at the calibrated code, on interpolated edges,
against a ring at the same code whose real part is taken out. The replica's AC pole is fitted from a current into
its Q nodes, and resistors across both node pairs cancel the fitted real part, so the reference ring keeps the
amplitude of the release kick over its count. The AC pole alone was not used, because the kick's own compression
is common to every die and is already trimmed out by the replica's MIM against the sections. The pull follows the
replica's real part at about -0.025% per kHz of growth. With CI's five samples it lies within -0.18 to +0.06% at
tt, ss_hot, ss_hot_lowcap and ss_cold, and reaches -0.55% at ff_cold, where the nominal die already grows at
+16 kHz (-0.36%) and three of the five samples pass -0.4% (``signoff sim signoff/ragtune.toml tuned --corner
CORNER --samples 5``, commit cb1270b). A trim of the replica's real part is what this needs (see Replica trim
of the real part).

Growth at 4 sigma still moves the calibrated centre
---------------------------------------------------

With the ring bench's 4-sigma pair offset and real part injected at the replica's nodes of the whole circuit
(sized as the ring bench sizes them, at code 12), calibrate ends on code 18, 25, 19, 16 and 12 with growth at tt,
ss_hot, ss_hot_lowcap, ss_cold and ff_cold, against 17, 25, 19, 14 and 10 without it, and its own centre reads
2.048, 2.002, 2.000, 2.088 and 2.126 MHz, so ff_cold lies outside 1.90 to 2.10 MHz. With decay every corner keeps
its code and centre (1.974 to 2.002 MHz). The runs were ``signoff sim signoff/ragtune.toml calibrate_growth
--samples 0`` and the same for calibrate_decay, at commit 970fd99. That commit carried the controller's side of a
replica trim with its amplitude input held low, and the replica had no trim input, so the circuit was the one
without a trim. The growth row stands until a trim of the replica's real part lands.

Replica trim of the real part
-----------------------------

A trim of the replica's real part was built on a scratch branch and not kept. Three binary groups of trim units
(W = 0.42 um, L = 4.8 um, 1, 2 and 4 units a node) were switched at the gate between the M_RE role and the M_NEG
role, so the node's load width stayed fixed, and one step moved the real part by about 0.6% of the ring frequency.
The dummy comparator on the Q nodes read the amplitude through a small MIM that stepped its preamplifier gate at
the release, so that its output rose only where the Q ring passed about 1.2 times the release kick, and the
controller set the word from that reading in the first three trials. The trim drew, matched LVS and worked, but it
did not meet the pull row and it broke the tracking row.

* The 4-sigma pull on rep_out fell from -0.97 to -4.86% to -0.55% (ss_hot_lowcap) to -0.81% (ss_hot), against
  0.5% (ring bench, five corners, foursigma=1, commit dbfdf98 of the scratch branch trim, extracted replica, the
  comparator, DAC and bias tree from their schematics). The rule keeps the highest word whose ring still grows past the
  threshold, so every trimmed ring grows 1.2 to 1.75 times over a trial, and the pair offset moves the start of
  the ring between 8 and 22 mV. One more step of damping after the search left -0.58% at tt and -0.72% at ff_cold
  (ring bench with final_step=1, commit 3ff9ba3 of the same branch).
* Tracking read -0.20, +0.67, -0.11, +0.17 and -1.25% at tt, ss_hot, ss_hot_lowcap, ss_cold and ff_cold (tuned,
  no mismatch, commit dbfdf98 of the same branch, extracted sections and replica, MIM retrimmed from L = 18.24 to 17.07 um for the trim's 70 fF of wiring and 14 um2 of gate a node),
  against -0.47 to +0.47% without the trim. The move follows the process corner (about +0.5% at ss and -0.8% at
  ff). A likely cause, not shown in a run, is the units' binning: a unit of W = 0.42 um is binned apart from the
  31 um load fingers, so its share of the node current, and with it gm_IM, can move with the corner.

A trim that holds tracking needs units that the sections carry too, or units of the loads' own bin, and a reading
that does not depend on the start amplitude (a clamp that holds the replica at its released level). The tracking
row is one that CI holds, so the trim stays out until both are shown.

Extraction order moved the figures between builds
--------------------------------------------------

Magic writes the devices and the wiring capacitors of a cell in an order that changes from one extraction to the
next, picks each merged device's drain from whichever finger came first, and moves the last digit of some
capacitances. The CI run at commit 190db0c and a run on the same commit in another folder therefore simulated
netlists that differed in order and in the junction areas given to drain and source, and calibrate_growth ended on
code 11 (2.060 MHz) in one and code 12 (2.126 MHz) in the other at ff_cold. The kit also draws mismatch in netlist
order, so a sample of one build was another die in the next. `make extract` now sorts and renames the merged devices,
the MIM instances and the wiring capacitors, takes the lower-named node of each device as its drain, and keeps five
digits of each capacitance, so two extractions give the same netlist byte for byte. This is a likely cause of the
ring bench's run-to-run spread that earlier CI runs showed, but it was not shown in a run. On the sorted netlist,
calibrate at ff_cold (no mismatch) counted 140, 122, 130 and 126 at codes 8, 12, 10 and 11, where the CI build of
commit 190db0c counted 138, 120, 128 and 133 at codes 8, 12, 10 and 9. Both ended on code 10, but the rule applied
to the new counts gives 11 (code_error 1, the row's limit). Two counts is more than a change of element order
should give, and the transient's own step control is the next suspect. It was not examined.

The copy of calibrate with 4-sigma growth also put its negative resistor across the nodes of the idle replica from
the start, as the ring bench had, and it now ramps in with the replica's tails.

The sorted-netlist figures above, and the 2.126 MHz that calibrate_growth read at ff_cold on them, came from a build
in the working folder that was not kept. Two fresh builds of commit 1985dd0, one of them in a fresh clone, gave the
same three netlists byte for byte (md5 of ``build/pex/*.spice``), and on them calibrate at ff_cold counts 138, 120, 128 and 133
at codes 8, 12, 10 and 9 again, the CI build's counts, with code_error 0, while calibrate_growth counts 128 at code
11, ends there and reads 2.060 MHz (``signoff run signoff/ragtune.toml`` on a fresh clone of commit 1985dd0, extracted sections and replica). The CI
run of that commit failed. The fresh-clone run showed the cause, an error in one tuned sample (Trim search ran
past a stop), and it showed the centre_growth_4sigma row in ``signoff/pending`` with nothing failing under it, so
the row has left the list. Its count at code 11 is the target itself, so one count more would end on code 12
again.

Second trial against the first
------------------------------

Between trials M_CLAMP connects a diode copy of the loads (M_COPY, two fingers of W = 31.405 um, L = 3 um a node)
to each replica node, so the ring decays towards the clamped level while the comparator's auto-zero follows it. Two
fingers take a quarter of the node's load gm. On ff_cold sample 5 of the ring bench the ring then decays with a
time constant of 0.19 us at code 0 and 0.12 us at code 12, and a ring of 30 mV at the start of the 1.0 us clamp is
down to 0.18 mV at the next release at code 0 (0.008 mV at code 12). These figures, and every figure below marked
fine, come from a scratch copy of the sample's deck with the transient step limited to a four-hundredth of a ring
period instead of a fortieth, run in ngspice with the sample's own netlist and .spiceinit.

With one finger a node the same die decayed with 0.33 us at code 0 and 0.20 us at code 12, and 1.5 mV of the first
trial's ring was left at the second release at code 0 (0.25 mV at code 12). That residue adds to the release kick
at a phase set by the die and the code. On sample 5 the second ring at code 0 started at 15.4 mV against 16.8 mV,
and through the amplitude pull it ran 0.14% faster on the replica's own zero crossings and 0.15% faster on rep_out.
Code 0 carries the least current, so its ring decays slowest, and at ff_cold it is the only code where the residue
showed.

Most of what the ring bench prints is its own time step, not the circuit. The deck limits the step to a fortieth of
a ring period (12 ns at code 12 and 19 ns at code 0 at ff_cold), and rep_out's inverter switches within one step,
so each counted edge is interpolated across a whole step and the eight-period window can move by up to a step at
either end. On sample 5 with one finger the replica's own crossings gave the same frequency in both trials at code
12 (within 0.0001%), while rep_out read +0.116%, and the fine copy of the deck read -0.007%. The time points fall
elsewhere whenever the netlist or the circuit changes, so this is a likely cause of the 0.2% that the same samples
moved between builds, though two builds were not compared. The step also lowers every ring frequency that the bench
reads by about 0.3% (2.117 MHz against 2.123 MHz at code 12 on sample 5), a part that the ratios in
trial_shift_pct and pull_pct cancel.

.. list-table:: trial_shift_pct over 20 samples, codes 0, 12 and 31
   :header-rows: 1

   * - corner
     - clamp copy
     - ring bench as committed
     - fine, code 0
     - fine, codes 12 and 31
   * - ff_cold
     - one finger
     - -0.129 to +0.456% (4 outside)
     - +0.052 to +0.231%
     - -0.029 to +0.016%
   * - ff_cold
     - two fingers
     - -0.271 to +0.218% (1 outside)
     - +0.004 to +0.021%
     - -0.010 to +0.005%
   * - tt
     - two fingers
     - -0.213 to +0.228%
     - -0.018 to +0.006%
     - -0.018 to +0.008%
   * - ss_cold
     - two fingers
     - -0.463 to +0.375% (5 outside)
     - -0.012 to +0.023%
     - -0.023 to +0.016%
   * - ss_hot
     - two fingers
     - -0.420 to +0.373% (4 outside)
     - -0.037 to -0.010%
     - -0.023 to +0.025%
   * - ss_hot_lowcap
     - two fingers
     - -0.234 to +0.245%
     - -0.013 to +0.000%
     - -0.006 to +0.007%

The bench runs were ``signoff sim signoff/ragtune.toml ring --corner CORNER --samples 20 -j 2``, one finger at
commit 1985dd0 and two fingers at commit 298edbb, both with the extracted replica and the comparator, DAC and bias
tree from their schematics. The fine runs took each sample's folder from those runs. With two fingers the second
trial is within 0.04% of the first on every fine run, and the misses that remain on the committed bench are the
bench's step. The slowest ring, at ss_hot and code 0 (0.87 MHz), still reads -0.010 to -0.037%, what is left of
the residue. The ring bench now limits its step to a two-hundredth of a ring period (``let step_max =
ring_period / 200`` in benches/ring.sp), which read -0.026 to +0.025% on the 20 ss_cold samples and takes about
twice the time of the fortieth, and -0.023 to +0.022% on the 20 ff_cold samples, where one finger a node read
+0.059 to +0.232% with the same step (``signoff sim signoff/ragtune.toml ring --corner ff_cold --samples 20``,
the circuit of commit 6752495 with the finer step, with one finger and with two).

The other rows at commit 298edbb, from the same bench runs:

.. list-table::
   :header-rows: 1

   * - corner
     - first edge (periods)
     - largest gap (periods)
     - duty (%)
     - shortest low (ns)
   * - ff_cold
     - 0.333 to 0.396
     - 1.012 to 1.026
     - 47.0 to 54.1
     - 131.6
   * - tt
     - 0.329 to 0.385
     - 1.010 to 1.025
     - 47.6 to 54.3
     - 166.9
   * - ss_cold
     - 0.331 to 0.408
     - 1.011 to 1.023
     - 46.6 to 51.6
     - 161.7
   * - ss_hot
     - 0.320 to 0.375
     - 1.011 to 1.030
     - 47.8 to 54.9
     - 200.8
   * - ss_hot_lowcap
     - 0.330 to 0.404
     - 1.012 to 1.022
     - 46.7 to 58.3
     - 165.2

The widest duty, 58.3% on ss_hot_lowcap sample 5, read 59.1% on the same die with one finger.

Tracking reads +0.11, +0.27, +0.45, -0.39 and -0.47% at tt, ss_hot, ss_hot_lowcap, ss_cold and ff_cold (``signoff
sim signoff/ragtune.toml tuned --corner CORNER --samples 0``, commit 298edbb), within the -0.47 to +0.47% that the
replica's MIM at L = 18.24 um gave before, so the MIM was not retrimmed. The copies sit behind the open switches
while the replica rings. The start-up rows read -7.3 to +2.2 mV for vgate and -0.57 to -0.05 mV for vbcn at the
first release, and replica_startup 2.55 to 4.04 us (``signoff sim signoff/ragtune.toml startup``, every corner,
codes 0 and 31, commit 298edbb). The replica matches its schematic in ``signoff extract signoff/ragtune_layout.toml
replica``.

A heavier copy has a cost on a die with a pair offset. The clamped level moves further from the level that the
released replica settles at, so the ring starts further from its own centre. The ring bench's clamp error along I
at its 4-sigma offset rises from 2.8 to 3.3 mV to 4.6 to 5.3 mV over codes 0 to 31 at tt, ss_cold and ff_cold,
and ring_pull_4sigma moves from -1.49, -2.66 and -2.81% to -2.04, -2.96 and -3.32% at those corners, and from
-0.99 to -1.13% at ss_hot (ring bench with foursigma=1 at commits 1985dd0 and 298edbb, the one-finger figures at
tt and ss_cold from the two-finger runs' decks with the one-finger netlist). That row already misses, with three attempts
recorded (Amplitude regulation of the replica's ring). Three fingers a node left 0.000% at code 0 on sample 5 (fine), but the clamp
error rose to 5.8 to 6.3 mV and the pull to -3.61% at ff_cold, so two were kept. The 4-sigma edge rows hold, with
the first edge at 0.42 to 0.45 periods against 0.39 to 0.41 before.

With two fingers calibrate_growth ends on the same codes as with one at the five corners (code 11 and 2.060 MHz
at ff_cold, ``signoff sim signoff/ragtune.toml calibrate_growth --corner tt,ss_hot,ss_hot_lowcap,ss_cold,ff_cold``).

Trim search ran past a stop
---------------------------

tuned's trim search halts its transient at each controller output change and at checks of rep_out with
``stop when time = t``. In CI's sample 4 at ss_hot_lowcap, the check 1.06 us after the fifth trial's release never
halted the run, which went on to the search's 45 us limit and failed the run (``signoff run signoff/ragtune.toml``
on a fresh clone of commit 1985dd0). The same sample failed the same way when run alone, and deleting the stops
already passed did not change it. Every halt of the search is now backed by a ``stop when time > t`` that halts on
the next time step, at most 2 ns late, and both are deleted once passed. The rerun of that sample then ended its
search on code 19 with a centre of 1.967 MHz (commit c7de45e, extracted sections and replica, the other blocks
from their schematics). Why ngspice stepped over that one stop was not
found.

Amplitude regulation of the replica's ring
------------------------------------------

The third attempt at the 4-sigma pull was an amplitude regulation, built on the scratch branch ``regulation``
(circuit at commit 4e423d4, its own notes at commit 58b7776) and not kept. A new leaf beside the comparators read
the ring's envelope with a squarer of two unbalanced pairs per path on MIM-coupled gates, which gives a constant
output for a circular ring, and drove a PMOS steering pair through a resistor-loaded gain stage. The steering pair
divided four DAC units between a cross-coupled pair and a diode-like pair on each path, so it moved the replica's
real part while the DC current that it took from each node stayed fixed, and a copy of the DAC unit on each node
gave that current back. Every offset ahead of the steering pair was stored while ``rep_clamp`` held the ring at
zero, and a 63 fF MIM stepped the target at the release. The loop was proportional, and the replica's MIM was
retrimmed from L = 18.24 to 17.94 um.

Without mismatch (``signoff sim signoff/ragtune.toml ring --corner CORNER --samples 0 --at foursigma=1`` and the
same for tuned, commit 4e423d4, injection sized at gm/Id as before commit c269044, extracted sections and replica,
the new block, comparator, DAC and bias tree from their schematics):

.. list-table::
   :header-rows: 1

   * - corner
     - pull, growth and decay (%)
     - tracking (%)
     - count_pull (%)
   * - tt
     - -0.50, -0.34
     - +0.09 to +0.22
     - -0.01
   * - ss_hot
     - -0.56, -0.38
     - +0.17 to +0.36
     - -0.06
   * - ss_hot_lowcap
     - -0.36, -0.25
     - -0.30 to -0.13
     - -0.08
   * - ss_cold
     - -1.04, -0.36
     - +0.34 to +0.69
     - -0.05
   * - ff_cold
     - -0.82, -0.38
     - -0.13 to -0.02
     - +0.03

The pull fell from -1.49 to -2.81% to -0.36 to -1.04%, and calibrate_growth at ff_cold ended on code 10, the code
of the die without growth (1.993 MHz), but the row was met at tt and ss_hot_lowcap only. The block broke the
tracking row at ss_cold (+0.69%), which the circuit without it meets, and on 20 samples at ff_cold it moved the
second trial against the first to -0.69 to +0.45% (11 outside 0.25%) and the shortest low phase to 127.9 ns
against 125 ns. Growth read worse than decay at every corner, so the loop's gain was short at the cold corners, and
a scratch run with 11.5 mV of offset across the I nodes slowed the replica's own crossings by 0.69 to 0.78% with the
block or without it, so part of the pull belongs to the loads' response to the pair offset, which no regulation of
the amplitude removes. With three attempts recorded (a halved kick, a trim of the real part and this regulation),
ring_pull_4sigma stays in ``signoff/pending`` with its best figure and carries ``out_of_reach`` in
``signoff/ragtune.toml``.
