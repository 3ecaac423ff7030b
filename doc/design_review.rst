Design review
=============

The plan was reviewed before design by working concrete cases through it. Each finding that held is kept here
with the test or run that covers it. Status is as of the last commit that touched this table.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR1
     - With equal current, C and real part, cpole_hi's 20 M_IM units leave r = 1.8 and T = 2.07, so the cell
       latches. Equal r instead puts its pole at -0.245 + j1.63 MHz.
     - serious
     - Every cell keeps k + 1 + 2r = 16.05 at the same current and MIM per unit of g_eff, and differs only in
       scale and load split.
     - cmloop (T of each cell at every code) and the pole fits of tuned (lo_sigma_mhz, hi_sigma_mhz). Both run.
   * - DR2
     - A limit-cycle replica runs where the compressed load gm cancels gds, so its frequency follows gds/C and
       would tune the filter near 3 MHz at tt.
     - serious
     - The replica's real part is held near zero and it rings from a small clamp step in every trial. The
       comparator hysteresis is about 3 mV.
     - tuned.tracking_pct at every corner. Runs, figure in the README table.
   * - DR3
     - A DC-coupled PMOS pair at 0.55 V leaves the tail no headroom at 1.62 V and -40 C.
     - serious
     - Every section input is AC-coupled through MIM to a 0.25 V gate bias through res_high_po, shorted while
       bias_short is high.
     - tuned.tail_vsd_min_v at ss_cold (0.30 V on the schematic, printed, no row binds it) and calibrate at
       ss_cold, which passes.
   * - DR4
     - A count cut short at 129 makes every slow code look one count away, code 0 is never measured, n + 1
       wraps at 31, and a one-edge synchroniser doubles the count step.
     - serious
     - Every trial counts eight periods in full, n + 1 is kept when at most half a step above, 31 saturates,
       code 0 is measured when every bit clears, and rep_out is sampled on both clock edges.
     - The logic bench (cases at codes 0, 1, 30, 31 and halfway, dead and stuck replicas), the trim tests in
       tests/test_trim.py, and calibrate at ff_cold. Met.
   * - DR5
     - Half a step, count, tracking and mismatch added to 6.1%, and with gm following I^0.7 the DAC's floor
       did not reach the fast corner.
     - serious
     - Weak-inversion loads (exponent 0.85 or more), a 0.8% count, tracking within 0.5% and mismatch within
       1.3% at 3 sigma.
     - tuned.centre_code0_mhz and centre_code31_mhz at every corner, and the centre_frequency row with
       mismatch.
   * - DR6
     - The 0.5 pF pin load adds 4.5% to cpole_hi alone and moves the centre to 1.957 MHz, which calibration
       can't see.
     - serious
     - Each node's MIM plus its real load equals the replica's node capacitance per unit of g_eff.
     - tuned.tracking_pct and tuned.centre_mhz, with the pin load in the bench.
   * - DR7
     - Dividing the output noise by abs(H) reads equal input noise 3 dB low, and the budget left out the
       loads.
     - serious
     - Divide by the root-sum-square of abs(H_II) and abs(H_QI), with noiseless source resistors, and size
       gm_in to 450 uS with about 1,200 um2 of load gate per node.
     - tests/test_measure.py (equal resistor noise reads back sqrt(4kTR)) and the noise row.
   * - DR8
     - Tuned noise goes as T/C, so the low capacitor corner at 85 C is the noisiest and was missing.
     - serious
     - A corner ss_hot_lowcap.
     - The noise row at ss_hot and ss_hot_lowcap.
   * - DR9
     - At code 0 at ss_hot the eighth rising edge comes after 7 us, and a replica powered down gives no start
       step.
     - serious
     - The start-up figure counts to the fourth transition of rep_out, and the replica tail is on before the
       clamp releases.
     - startup at codes 0 and 31 at every corner.
   * - DR10
     - A failed measure keeps its old value, so one trial can read the last.
     - minor
     - The trim search reads each trial from the vectors of its own plot, checks that the plot is new, and
       treats a missing vector as a failed run.
     - tuned; its run log lists one count for each trial.
   * - DR11
     - A 2% mismatch between the Q-to-I and I-to-Q M_IM devices costs about 2 dB of image rejection.
     - minor
     - The budget carries it, and the M_IM pairs are laid out common-centroid.
     - The image_rejection row with mismatch, on the extracted sections, whose M_IM rows are drawn A B C D D C B A
       (layout/cpole.py).
   * - DR12
     - A PMOS comparator pair at the replica's 0.55 V output needs 1.81 V at ss and -40 C.
     - serious
     - An NMOS input pair in weak inversion, DC-coupled.
     - startup at ss_cold at codes 0 and 31, and calibrate at ss_cold.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R2.1
     - Every row can pass while the controller settles on a wrong code, because tuned runs its own copy of the
       rule and a 2 MHz tone loses only 6 to 8 dB when the filter is 50% off centre.
     - serious
     - The calibrate bench times each trial's ring at the replica's analog output, applies the rule to those
       counts, and prints the difference from the controller's code.
     - Row calibrate_agrees of signoff/ragtune.toml.
   * - R2.2
     - A replica real part of a tenth of the filter's changes the ring threefold over a trial. Growing, it
       compresses the loads and reads 4% slow; decaying below the hysteresis plus offset, it stops the count
       and done never rises.
     - serious
     - A trial ends as slow when rep_out shows no edge for 2.5 us, so a dead replica still ends within 40 us.
       The clamp step is 8 to 16 mV over the DAC range, and the replica's ten-period amplitude ratio stays within
       0.77 to 1.35 at every corner and code (block bench replica_ring, schematic). The comparator's offset is now
       kept out of the count by AC coupling (R3.4).
     - The logic bench (dead and stuck replicas), calibrate and calibrate_agrees at every corner with mismatch.
   * - R2.3
     - Rows that bind on the extracted core are planned on schematics, and a replica without wiring
       capacitance would track sections that have it.
     - serious
     - tuned simulates both sections' extracted netlists and fails where they are missing, and the replica
       gets the extracted wiring capacitance per unit of g_eff.
     - Every bench simulates the extracted netlists of the sections and of the replica, which the sections'
       layout script draws (signoff/ragtune.toml). Met.
   * - R2.4
     - No signal tells the analog side when to open the bias shorting switches, and rep_clamp or rep_en would
       short the inputs at the wrong times.
     - serious
     - ragtune_ctrl drives bias_short, high in reset, while en is low and over the 1 us settle.
     - calibrate at every corner, and the logic testbench.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R3.1
     - 3 of 20 fresh samples at ff_cold calibrate to 2.18 to 2.41 MHz, because trials over an offset ring see no
       edge, end on the no-edge limit as slow, and the search climbs. The rule and the controller agree, so
       calibrate_agrees can't see it.
     - serious
     - The count is made independent of DC offset (R3.4), with ring rows at 20 samples a corner and make
       mismatch on a fresh seed.
     - Rows ring_first_edge, ring_largest_gap and ring_low_phase, make mismatch, and the centre_frequency row. The
       failing case put 20 of 20 samples at 1.954 to 2.065 MHz on the schematic sections, before the layout.
   * - R3.2
     - The first-cut comparator's tail has 0.03 V at ss_cold, with -6 mV of systematic offset and 43 to 46 ns of
       delay.
     - serious
     - A new comparator with its pair gates at vbcn and a low-density pair, 0.16 to 0.22 V on the tail at every
       locked corner (operating point in the comparator block bench, schematic).
     - The ring rows at ss_cold, the comparator block bench (operating point) and make crossed. Delay is 18.8 to
       29.8 ns against the plan's 20 ns and stays in signoff/pending.
   * - R3.3
     - tuned reads the tail headroom at code 12, not at the calibrated code.
     - minor
     - It reads it at the calibrated code.
     - Row tail_headroom (at least 0.2 V) at every corner.
   * - R3.4
     - The replica's own offset (2.3 mV sigma) can't be cancelled while it is clamped, and the ring at release
       (3.6 to 7 mV) follows the code and the resistor corner.
     - serious
     - The comparator's preamplifier is AC-coupled into its second stage, and the clamp step comes from
       switched copies of the load devices (about 16.7 mV at every code). That step could still be cancelled by
       the replica's own offset, and both were replaced by the damped clamp, the release kick and the auto-zeroed
       comparator input of R5.3.
     - The ring rows at 20 samples at every corner, and make mismatch.
   * - R3.5
     - The replica's real part has about 12 kHz sigma, so the ring can change threefold over a trial.
     - serious
     - An edge every period to 4 sigma with at most 0.5% pull is required. With the larger step and the AC
       coupling, a 4 sigma offset or a 4 sigma decay alone keeps every edge.
     - The ring rows, and the same rows with 4-sigma offset and decay or growth injected (R5.3). Every edge is
       kept at 4 sigma, but a grown ring pulls -0.97 to -4.86% and that row stays in signoff/pending. A trim of the
       replica's real part was not attempted.
   * - R3.6
     - The cells carry different shares of MIM per unit, so tracking moves 1.1% between the cap corners.
     - serious
     - The replica is drawn in the sections' placement and its MIM is retrimmed on its extracted netlist.
     - Row tracking at every corner. The cap corners agreed within 0.1%, and the spread of about 1% that
       remained came mostly from the replica's tail fingers (R5.1). The row is met on the drawn replica (R5.2).
   * - R3.7
     - Fed each first-cut sample's own fitted poles, a scalar complex-pole model gives 35.8 to 36.7 dB of image
       rejection where the transistors give 34.2 to 40.2 dB, more than 2 dB off in 6 of 25 samples.
     - serious
     - Each section is a real I/Q two-port with its own input gain, real part and capacitance in each path and
       both cross terms, fitted from AC runs of port probes in the session and netlist of the transistor run.
     - Row model_agreement at every corner with 3 samples, at most 0.020 dB in the CI run at commit 2455ce3, and
       at most 0.078 dB on 50 fresh samples at tt (make mismatch). The channel record (make channel) agrees within
       0.02 dB over 1.5 to 2.5 MHz.
   * - R3.8
     - M_IM carries 29% of each node's current and cpole_lo's nodes swing 1.7 times the input at 5 MHz, so a
       two-tone model with only the input pairs nonlinear is about 5 dB off at the +2 MHz product.
     - serious
     - The large-signal model fits each section's load currents over its four node voltages, common mode
       included, and each input pair's transfer, on forced copies of the extracted sections at the corner and code.
     - make twotone at commit 6281439, with one level checked against a transistor transient at tt: the product
       agrees within 0.04 dB. Without the load nonlinearity the model reads the product about 4 dB low (a fit at tt that was not
       kept), so the loads add to the pairs' product here rather than cancel part of it.

Fifth review: calibration on every die
--------------------------------------

The built circuit was read again with operating points, fresh mismatch samples and the calibrate and tuned benches
side by side. Each finding is covered by a run of the CI configuration unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R5.1
     - The replica's tail was one 50 um finger against cpole_hi's two of 25 um, so the binned models gave it 0.982
       to 0.990 of cpole_hi's current per um, moving by 0.8% over the corners. The replica was not drawn and
       carried estimated wire loads.
     - serious
     - Every replica device is built from the sections' finger geometry, the replica is drawn by the sections'
       script and simulated extracted, its estimated loads and their generator are gone, and its MIM is retrimmed.
     - signoff/ragtune_layout.toml (DRC, LVS and the ring at codes 0 and 31 on the replica alone), SIGNOFF PASS
       in the CI run at commit 8117df7, and the tracking row of signoff/ragtune.toml at every corner.
   * - R5.2
     - The comparator's input capacitance followed the code, so tracking read +0.72% at code 0 and -0.22% at code
       31 at tt.
     - serious
     - The comparator's preamplifier gates are AC-coupled and set while clamped, so its input no longer follows the
       replica's common mode. tuned reads tracking at codes 0, 12 and 31 and at the calibrated code, and the
       row takes the worst.
     - Row tracking (tuned.tracking_pct) at every corner, met in the CI run at commit 8117df7 (-0.47 to +0.47%).
   * - R5.3
     - An offset of about 2.7 sigma along the clamp step cancels the ring, and such a die calibrates to code 31.
       A 4-sigma real part changes the ring threefold over a trial.
     - serious
     - The clamp damps every node with a switched load finger so the replica settles at its own offset, and a
       fixed charge from rep_clamp starts the ring at release.
     - The ring rows at 20 samples a corner, and the same rows with a 4-sigma offset and a 4-sigma decay or
       growth injected (at = foursigma), met in the CI run at commit 8117df7. The pull of a grown ring
       (ring_pull_4sigma, -0.97 to -4.86%) misses and stays in signoff/pending.
   * - R5.4
     - tuned started every trial from a settled operating point, counted 130 where calibrate's controller counted
       128 at ss_hot, and read the centre at code 25 while the controller chose 24.
     - serious
     - tuned runs its search as one transient from en, timed as the controller, and calibrate measures its own
       die's centre and image rejection after done.
     - Rows calibrate_centre and calibrate_image_rejection at every corner with 3 samples, met in the CI run at
       commit 8117df7, where calibrate and tuned also end on the same code at all five corners (README).
   * - R5.5
     - en rose on a clock edge in the co-simulated benches, the tone fit could take seven periods, startup began
       with en high, and vgate and vbcn were 60 to 80 mV low at the first release.
     - minor
     - en and rst_n move to mid-period, the tone is fitted over exactly eight periods, startup starts from en low,
       a fast copy of the vgate generator drives the line while bias_short is high, and the vbcn diode takes
       12 uA.
     - tests/test_calibrate.py (the seven-period case), and rows startup_vgate and startup_vbcn at every corner
       at codes 0 and 31. startup_vbcn is met. startup_vgate missed after the comparator's auto-zero was
       merged (+7.6 to +41.6 mV in the CI run at commit 8117df7). With the comparator joining vbn only after
       bias_short falls it is met, -7.3 to +2.2 mV (signoff run on a fresh clone of commit c46fd43).

Sixth review: the count against the ring's amplitude
----------------------------------------------------

The landed circuit was run on cases that its benches did not cover (calibrate with 4-sigma replica mismatch
injected, en high through a supply ramp, en moved within the clock period), and the replica's real part was
measured on mismatch samples against the ring bench's injection. Status is as of ``signoff run signoff/ragtune.toml`` on a fresh clone of commit c46fd43, whose figures the
whole CI run of commit fff5f95 repeated, with the sections and the replica extracted and the comparator, DAC and
bias tree from their schematics, and the other runs that a row names.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R6.1
     - A ring that grows reads slow, so 23 of 25 tuned samples centre above 2.000 MHz, and 4-sigma growth
       injected into calibrate ends on code 12 against 10 at ff_cold (2.127 MHz).
     - serious
     - A trim of the replica's real part or an amplitude regulation. Both were built and not kept, because each
       broke the tracking row (design notes, Replica trim of the real part, and Amplitude regulation of the
       replica's ring). No fix is built.
     - Rows count_pull (tuned, 5 samples), centre_growth_4sigma and centre_decay_4sigma (calibrate copies), and
       the centre's mean over 50 fresh samples in make mismatch. count_pull misses at ff_cold (-1.02%) and ss_cold
       (-0.66%) on one sample each and stays in signoff/pending. centre_growth_4sigma is met (2.060 MHz at ff_cold,
       code 11, whose count is the target itself), and so is centre_decay_4sigma (signoff run on a fresh clone of
       commit c46fd43). The centre's mean over 50 fresh samples at ff_cold lies
       0.65% above the nominal die's and 1.2% above at ss_cold (seed 6029, commit c46fd43).
   * - R6.2
     - With a 0.3 us clamp the second trial at a code rings 0.3 to 1.0% slower than the first.
     - serious
     - The clamp is 16 clocks (1.0 us) in ragtune_ctrl, in tuned's trim search and in the ring bench, and the
       replica's clamp copy is two load fingers a node, so the ring settles within it at code 0. The ring bench
       takes a step of a two-hundredth of a ring period, so rep_out's edges are resolved.
     - Row ring_trial_shift (second trial against the first within 0.25%) at every corner with 20 samples, and
       calibration_time at every corner. Met: -0.04 to +0.03% over 100 samples, calibration in 29.1 to 31.3 us
       (signoff run on a fresh clone of commit c46fd43).
   * - R6.3
     - With en high while avdd ramps over 10 us, trials released at 0.27 to 1.19 V see no edge, read slow, and
       the search ends on code 29 (2.789 MHz).
     - serious
     - A trial without an edge restarts the search from code 16, at most three times, without a bias_short
       pulse. A dead replica still ends on code 31.
     - Rows ramp_code, ramp_done and ramp_centre on the bench calibrate_ramp at every corner, and the logic
       testbench's late and dead cases. Met at every corner: code shift 0, done 25.3 to 28.6 us after avdd reaches 1.62 V, centre 1.974 to 2.003 MHz
       (signoff run on a fresh clone of commit c46fd43, extracted sections and replica, the other blocks from
       their schematics). The logic testbench passes in the same run.
   * - R6.4
     - Area and a smaller ring alone leave 0.8% of pull.
     - serious
     - As R6.1.
     - Row ring_pull_4sigma. Misses (-1.00 to -2.92%, signoff run on a fresh clone of commit c46fd43) and
       stays in signoff/pending with out_of_reach and its three recorded attempts in doc/attempts.
   * - R6.5
     - The pull row timed the replica's own crossings, while the controller counts rep_out, whose delay grows
       as a decaying ring shrinks.
     - serious
     - ring_pull_4sigma is timed on the counted rising edges of rep_out, with 4-sigma decay and with 4-sigma
       growth, against the nominal replica's same trial.
     - Row ring_pull_4sigma, timed on rep_out's counted rising edges in the ring bench. Misses as R6.4.
   * - R6.6
     - The ring bench's injection assumed a weak-inversion gm/Id of 38.3 /V where the loads sit at 27.4 /V, so
       it was 1.2 to 1.8 times 4 sigma of the samples at ff_cold.
     - serious
     - The injection takes the gm slope of a load finger against the kit's threshold term, and the gm/Id of a
       pair finger, each held at the replica's voltages.
     - README, Fresh mismatch samples: the injection read by the same envelope fit as 40 samples at ff_cold and
       20 at ss_hot (seed 2026). The mean of decay and growth is 0.99 and 0.91 times the samples' 4 sigma. The
       earlier 1.50 at ff_cold compared a small-signal figure with the fit, which reads a ring that compresses.
   * - R6.7
     - A slower supply ramp or a rising iref with en high, a temperature change after done, or another pin load
       moves the centre.
     - minor
     - Datasheet and README state these limits.
     - Whole-circuit runs outside the project. No bench.
