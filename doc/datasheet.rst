ragtune datasheet
=================

ragtune is a self-calibrating complex channel-select filter for the low-IF receiver of a 2.4 GHz Bluetooth Low
Energy radio, on SKY130 at 1.8 V. It is a second-order Butterworth complex bandpass centred at 2 MHz with 1 MHz
bandwidth, built from two current re-use gm-C complex-pole sections (poles at -0.354 + j1.646 MHz and
-0.354 + j2.354 MHz). A replica complex-pole cell of the same units rings at gm_IM/C, a comparator squares it, and
ragtune_ctrl trims a 5-bit current DAC after every enable so that the replica rings at 2 MHz. Every tail current
follows the DAC, so the sections follow the replica.

Operating conditions are 1.62 to 1.98 V and -40 to 85 C. Electrical figures over corners and mismatch are in the
results table of the README, with the run that made them.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - avdd, avss
     - supply
     - 1.62 to 1.98 V analog supply and ground
   * - in_ip, in_in, in_qp, in_qn
     - input
     - I and Q differential inputs, AC-coupled on chip, driven from 1 kOhm
   * - out_ip, out_in, out_qp, out_qn
     - output
     - I and Q differential outputs, about 0.55 V common mode, 0.5 pF load each
   * - iref
     - input
     - 10 uA reference current, sourced into the pin
   * - en
     - input
     - enables the bias tree and starts calibration
   * - clk
     - input
     - 16 MHz controller clock
   * - rst_n
     - input
     - asynchronous controller reset, active low
   * - done
     - output
     - calibration finished

code[4:0], rep_en, rep_clamp, bias_short and rep_out run between ragtune_ctrl and the analog top and are not
pins of the finished IP.

Calibration
-----------

ragtune_ctrl holds code 12 and keeps the input bias resistors shorted (bias_short) in reset and while en is low.
After en rises it turns the replica on, keeps the resistors shorted for 1 us, and then runs five successive
approximation trials from the MSB. Each trial holds the replica at its clamp step for 0.3 us, releases it, skips
two rising edges of rep_out and counts both clock edges over the next eight periods. The target is 128 counts
(8 periods of 2 MHz). A trial keeps its bit while the replica is still slower than the target.

.. list-table::
   :header-rows: 1

   * - Rule
     - Behaviour
   * - final code
     - n, the highest code still slower than the target, or n + 1 when its count lies at most as far below 128 as
       n's lies above
   * - every bit cleared
     - a sixth trial measures code 0 before the rule is applied
   * - code 31 still slow
     - the code saturates at 31
   * - no edge for 2.5 us
     - the trial ends as slow, so a dead replica still finishes
   * - done
     - asserted with rep_en low, the code held until en falls or reset

Calibration takes 25.4 to 28.6 us from en (calibrate bench at every corner with the sections extracted, in the
run behind the README's results).

Response
--------

.. image:: response_tt.png

The complex response at tt after calibration, with the sections extracted, with the response at the reset code and
the ideal Butterworth response scaled to the same peak.

.. image:: response_corners.png

The wanted response at every corner after calibration (solid) and at code 12 (dashed), with the sections
extracted.

Both plots are made by ``python3 -m ragtune.plots build/signoff/ragtune doc`` from the nominal runs of
``make check``. ``make plots`` makes the same plots from ``signoff sim signoff/ragtune.toml tuned --samples 0``
(no mismatch sample).

.. include:: twotone.rst

Layout
------

.. image:: cpole_lo_layout.png

.. image:: cpole_hi_layout.png

cpole_lo (369.8 x 639.0 um) and cpole_hi (369.8 x 462.0 um), drawn by ``layout/cpole.py`` from the kit's device
generators and pictured by ``make layout-pictures``. The coupling capacitor arrays are at the bottom, then the bias
resistors and switches, the tails, the input pairs, the three load rows and the load capacitor array
with its ring of dummy units at the top.
