ragtune datasheet
=================

ragtune is a self-calibrating complex channel-select filter for the low-IF receiver of a 2.4 GHz Bluetooth Low
Energy radio, on SKY130 at 1.8 V. It is a second-order Butterworth complex bandpass centred at 2 MHz with 1 MHz
bandwidth, and it rejects the image at -2 MHz. The filter is built from two current re-use gm-C complex-pole
sections, cpole_lo (pole at -0.354 + j1.646 MHz) and cpole_hi (-0.354 + j2.354 MHz). Each section is a
pseudo-differential I/Q cell whose input pairs share their current with diode-connected loads, cross-connected
devices between the I and Q paths set the frequency shift, and a cross-coupled pair cancels part of the load for
differential signals.

After every enable, a replica complex-pole cell built from the same unit devices and capacitors rings at
gm_IM/C, a comparator squares the ring, and the controller ragtune_ctrl sets a 5-bit current DAC so that the
replica rings at 2 MHz. Every tail current in the filter follows the DAC, so the sections follow the replica, and
the centre frequency, gain and image rejection hold after each enable over process, supply and temperature. The
replica and the comparator are powered down when calibration ends.

.. code-block:: text

    in_i± --||--> [ cpole_lo ] --||--> [ cpole_hi ] ---> out_i±
    in_q± --||--> [          ] --||--> [          ] ---> out_q±
                       ^ tail currents      ^
                       |                    |
    iref --> [ bias ] --> [ idac ] ---------+----> [ replica ] --> [ comparator ]
                            ^ code[4:0]                                 | rep_out
                            |                                           v
                  clk, rst_n, en --> [ ragtune_ctrl ] --> done

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 28 12 60

   * - Pin
     - Direction
     - Description
   * - avdd, avss
     - supply
     - analog supply and ground
   * - in_ip, in_in, in_qp, in_qn
     - input
     - I and Q differential inputs, AC-coupled on chip
   * - out_ip, out_in, out_qp, out_qn
     - output
     - I and Q differential outputs, about 0.55 V common mode
   * - iref
     - input
     - reference current, sourced into the pin
   * - en
     - input
     - enables the bias tree and the filter and starts calibration. en must rise only after avdd has reached
       1.62 V and iref has settled at 10 uA.
   * - clk
     - input
     - controller clock
   * - rst_n
     - input
     - asynchronous controller reset, active low
   * - done
     - output
     - calibration finished

code[4:0], rep_en, rep_clamp, bias_short and rep_out run between ragtune_ctrl and the analog top and are not
pins of the finished IP.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply avdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Reference current into iref
     -
     - 10
     -
     - uA
   * - Controller clock clk
     -
     - 16
     -
     - MHz
   * - Source resistance at each input pin
     -
     - 1
     -
     - kOhm
   * - Load capacitance at each output pin, at which every figure holds
     -
     - 0.5
     -
     - pF

en must rise only after avdd has reached 1.62 V and iref has settled at 10 uA. The output load is part of
cpole_hi's pole capacitance, and the replica does not see it, so another load moves the centre frequency.

Every testbench that contains the filter drives its inputs through 1 kOhm from a source at 0.9 V and loads each
output with 0.5 pF. The clock reaches the controller through 50 Ohm with 2 ns edges.

Electrical characteristics
--------------------------

Typical figures are from the tt corner without mismatch. Min and max are taken over every corner and mismatch
sample that the run holds. Where a bench prints a figure several times at one corner (every DAC code, for
example), the worst of them at that corner is used. The source column gives the netlist behind each figure:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Source
     - Netlist
   * - extracted core
     - cpole_lo, cpole_hi and the replica from their extracted layout (capacitance only), the comparator, the DAC
       and the bias tree from their schematics with estimated wire loads
   * - extracted sections
     - cpole_lo and cpole_hi from their extracted layout, every other block from its schematic
   * - schematic
     - every block from its schematic, the undrawn ones with estimated wire loads

Image rejection is the ratio of the differential output for a complex +2 MHz input (Q lagging I by 90 degrees) to
that for a complex -2 MHz input, the worse of the I and Q outputs. Gain is the +2 MHz output over the input
amplitude of one path. The centre frequency is the middle of the two -3 dB edges. Noise is the .noise density of
the differential I output at the calibrated code, divided by the root-sum-square of the gains from the I and from
the Q input alone, with the source resistors noiseless. ngspice has no periodic noise analysis, so noise coupled
from the clock, which keeps running in ragtune_ctrl after done, is not included. Power is taken from avdd after
done, while a complex 2 MHz tone of 0.5 mV differential per path passes, and the tone gain is measured over the
same window.

The table is made by ``make datasheet`` from ``signoff run signoff/ragtune.toml`` on a fresh clone of commit c46fd43,
with the fixed-seed mismatch samples of each row. The model bench fits the model and runs the transistors' AC in
one ngspice session, so its rows give the model and the transistors at the same code and on the same sample. The
logic and flow rows have no analog corner and are given once.

.. include:: characteristics.rst

Calibration
-----------

ragtune_ctrl holds code 12 and keeps the input bias resistors shorted (bias_short) in reset and while en is low.
After en rises it turns the replica on, keeps the resistors shorted for 1 us, and then runs five successive
approximation trials from the MSB.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Step
     - Duration
   * - input gates settle with bias_short asserted and the vgate line driven by its fast copy, replica on
     - 1 us (16 clocks)
   * - each trial: replica held damped at its own offset (rep_clamp asserted), then kicked by a fixed charge as
       rep_clamp falls
     - 1.0 us (16 clocks), so the previous trial's ring has settled
   * - each trial: release, skip two rising edges of rep_out, count eight periods
     - about 5 us at 2 MHz
   * - done asserted, rep_en deasserted
     - one clock after the last trial

The code is held from done until en falls or rst_n is asserted, so a change of temperature or supply after
calibration moves the centre frequency.

rep_out is sampled on both clock edges, so a count of eight periods of 2 MHz is 128 half clock periods. A trial
keeps its bit while the replica is still slower than that target.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Behaviour
   * - final code
     - n, the highest code still slower than the target, or n + 1 when its count lies at most as far below 128 as
       n's lies above
   * - every bit cleared
     - a sixth trial measures code 0 before the rule is applied
   * - code 31 still slow
     - the code saturates at 31
   * - no rising edge for 2.5 us
     - the search starts again from code 16 with bias_short left low, at most three times, so a trial released
       during a 10 us supply ramp with en high is not read as slow. After that the trial ends as slow, and a
       dead replica still finishes on code 31. With en high through a slower supply ramp, or while iref is still
       rising, calibration can end on a wrong code
   * - rising edge after fewer than three low samples
     - ignored, which rejects comparator chatter
   * - en falls, or rst_n is asserted
     - code 12, bias_short asserted, done deasserted. Calibration runs again once en is high and rst_n is
       released

.. image:: calibration_tt.png

Calibration at tt, from the calibrate bench of ``signoff run signoff/ragtune.toml`` on a fresh clone of commit
c46fd43 (nominal, without mismatch, with the 1.0 us clamp between trials), with ragtune_ctrl in d_cosim, the
sections and the replica extracted and every other block from its schematic. The top panel shows the code, and
the count of each trial over its counting window (shaded). Counts are timed at the replica's analog output as the
controller's rule counts them. The trials at codes 16, 24, 20, 18 and 17 read 132, 107, 118, 125 and 128, so n is
16, and the controller keeps 17, whose count equals the target and so lies within half a step of it. The
vertical line marks the end of the last trial, one clock before done. The middle panel shows the
replica's differential I node and rep_out. The bottom panel shows the differential I output for the complex 2 MHz
tone applied after done, against the source scaled by the measured gain. The plot is made by ``python3 -m
ragtune.plots --calibration build/signoff/ragtune doc``.

Response
--------

.. image:: response_tt.png

The complex response at tt after calibration (code 17), with the wanted response at the reset code and the ideal
Butterworth response scaled to the same peak. The sections and the replica are extracted and every other block is
from its schematic.

.. image:: response_corners.png

The wanted response at every corner after calibration (solid) and at code 12 (dashed), with the sections and the
replica extracted.

Both plots are made by ``python3 -m ragtune.plots build/signoff/ragtune doc`` from the nominal tuned runs of the CI
run at commit 8117df7.

Model and linearity
-------------------

The model in ``ragtune/model.py`` writes each section as a real I/Q two-port, C dv/dt = -G v + A u + B du/dt on
the differential I and Q voltages, whose diagonals are each path's real part and capacitance and whose
off-diagonals are the cross terms, so that I/Q mismatch shows as image leakage. The replica is a complex pole of
the same form, whose imaginary part gives its ring period at each code, and the controller's rule picks the code
from those periods. Every parameter is fitted from AC runs of port probes (AC currents into each block's output
nodes) in the ngspice session of the transistor run, at the same corner and on the same mismatch sample.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (CI run at 8117df7, codes from the CI run at 190db0c)
     - Model
     - Transistors
     - Difference
   * - code at tt, ss_hot, ss_hot_lowcap, ss_cold, ff_cold
     - 16, 24, 18, 14, 9
     - 17, 25, 19, 14, 10 (calibrate)
     -
   * - centre after calibration, nominal (MHz)
     - 1.933 to 1.982
     - 1.932 to 1.982
     - at most 0.001
   * - centre after calibration, 3 samples a corner (MHz)
     - 1.948 to 2.006
     - 1.947 to 2.007
     - at most 0.001
   * - image rejection at 2 MHz, nominal (dB)
     - 35.48 to 36.25
     - 35.47 to 36.23
     - at most 0.022
   * - image rejection at 2 MHz, 3 samples a corner (dB)
     - 33.67 to 35.92
     - 33.67 to 35.93
     - at most 0.023

The transistors' figures of the model bench are the AC response of the whole circuit at the model's code, with the
sections and the replica extracted. On 50 fresh samples at tt (``make mismatch``, seed 9107, on the circuits of the
CI run at commit 2455ce3, before the replica was drawn) the difference stayed within 0.078 dB while image rejection
spread from 30.2 to 36.0 dB; that record was not rerun on the drawn replica. The model's replica is a small-signal
complex pole and rings about 1% faster than the transistor replica, whose 14 mV ring is slowed by the loads'
compression, so the model calibrates one code below the controller at every corner. Gain and image rejection
over the channel and calibration over supply and temperature through the model are recorded in the records
document (``doc/records.rst``).

.. include:: twotone.rst

Layout
------

.. image:: cpole_lo_layout.png

.. image:: cpole_hi_layout.png

cpole_lo (369.8 x 639.0 um) and cpole_hi (369.8 x 462.0 um), drawn by ``layout/cpole.py`` from the kit's device
generators and pictured by ``make layout-pictures``. The coupling capacitor arrays are at the bottom, then the bias
resistors and switches, the tails, the input pairs, the three load rows and the load capacitor array with its ring
of dummy units at the top.
