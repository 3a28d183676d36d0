Ilotra datasheet
================

Ilotra is a second-order log-domain low-pass filter for IHP SG13G2, built as the anti-alias stage
ahead of an ADC. You drive it with a differential voltage and it returns a current into your next
stage. Inside, the input voltage becomes a current Iin = Io + Gm vid, a current-mode state-space
core of npn13G2 dynamic translinear loops filters it, and a PMOS mirror delivers the core's output
current to the iout pin.

The cutoff is fo = Io/(2 pi C UT), 61 kHz at Io = 1 uA and C1 = C2 = 100 pF, with Q = 2 and a DC
gain of one. The core's state space is scaled for dynamic range, with a = 0.5, b = 1 and c = 1.5.
Io comes from a self-biased PTAT cell, so fo depends on one rppd resistor and the cap_cmim
capacitors, and a 3-bit code trims it.

Every figure in this datasheet comes from ngspice on the extracted core (lpf_core drawn in Magic
and extracted with its capacitance) with the other four blocks as schematics with estimated wire
loads, unless it says otherwise.

Block diagram
-------------

The input stage and the bias both feed the core, and the bias also sets the output mirror's
cascodes. The trim pins act on the PTAT cell alone.

::

   vinp, vinn --> vi_input --Iin--> lpf_core --Iout--> out_mirror --> iout
                     ^               ^      ^               ^
                     |        Io sources, 2 Io sink, vlift  |
   trim2..trim0 --> ptat_bias --> bias_sources -------------+
   (vdig levels)    (PTAT Io)     (cascoded sources, sink, vcas, ccol, lift regulator)

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Function
   * - vi_input
     - degenerated PMOS pair with a 1 Mohm rppd between the sources, Gm = 2 uS, sinks Iin at the core's node a
   * - ptat_bias
     - npn13G2 delta-VBE cell of 16 and 128 instances, trimmed rppd string, start-up kick
   * - bias_sources
     - cascoded PMOS sources into the core, 2 Io sink at x2, collector cascodes, vlift regulator near 0.3 V
   * - lpf_core
     - Q1 to Q10 as 312 npn13G2 instances, C1 and C2 as 16 units of 6.25 pF each on vlift
   * - out_mirror
     - collector cascode of Q6 and a cascoded 1:1 PMOS mirror to iout

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - vdda
     - supply
     - analog rail, 2.25 to 2.75 V, may be shared with switching logic
   * - vssa
     - ground
     - analog ground
   * - vinp, vinn
     - input
     - differential voltage; full scale (m = 1) is vid = Io/Gm, about 0.55 V peak at 27 C
   * - iout
     - output
     - current into the next stage, DC = Io, full scale Io peak
   * - trim2, trim1, trim0
     - input
     - Io trim code at vdig levels, two's complement, 000 nominal

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Least
     - Typical
     - Greatest
   * - vdda
     - 2.25 V
     - 2.5 V
     - 2.75 V
   * - Temperature
     - 0 C
     - 27 C
     - 85 C
   * - vdig (trim pin high level)
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Input common mode
     - 0.6 V
     - 0.75 V
     - 0.85 V
   * - Modulation m at the THD limit
     -
     - 0.44
     -

The sign-off corners are tt (2.5 V, 27 C), slow_cold (ss, 2.25 V, 0 C, resistors, capacitors and
HBT at their worst case) and fast_hot (ff, 2.75 V, 85 C, best case). Every bench loads iout with
the next stage assumed here, 1 kohm into 100 kohm to 1.0 V with 2 pF, and feeds each input pin
through 1 kohm.

Full scale is set in current. Gm is fixed while Io tracks absolute temperature, so the input
voltage that reaches m = 1 grows with temperature (about -9% at 0 C and +19% at 85 C against 27 C).

Results
-------

The table below is written by ``make results`` from the values of a whole ``signoff run`` and is
included here as it stands. Its first version was written from the last whole run before the trim
bench was added, so the trim row shows as not measured there.

.. include:: results.rst

Trimming the cutoff
-------------------

The three trim pins switch segments of the PTAT resistor, so each code scales Io, and fo with it.
The code is two's complement: 000 is nominal, 011 raises Io most and 100 lowers it most. Pins
that are low, or a vdig that is absent or late, give the nominal code, so the bias never waits for
the logic. The trim register on the 1.2 V logic supply holds the code, resets to 000 and drives the
pins. You choose the code once, for example from a test-time measurement of fo.

The figures below come from the trim bench (``signoff sim signoff/ilotra.toml trim``) at each
corner. It runs the whole filter's ac at every code, with the pins driven from vdig-level sources
through 1 kohm with 5 ns edges, and takes fo where the phase of iout/vid reaches -90 degrees.

.. list-table::
   :header-rows: 1
   :widths: 10 10 16 16 16 16

   * - Code
     - Step
     - Io at tt (uA)
     - fo at slow_cold (kHz)
     - fo at tt (kHz)
     - fo at fast_hot (kHz)
   * - 100
     - -4
     - 0.784
     - 38.16
     - 46.15
     - 56.72
   * - 101
     - -3
     - 0.828
     - 40.35
     - 48.81
     - 59.94
   * - 110
     - -2
     - 0.879
     - 42.85
     - 51.81
     - 63.37
   * - 111
     - -1
     - 0.936
     - 45.64
     - 55.19
     - 67.49
   * - 000
     - 0
     - 1.002
     - 48.86
     - 59.09
     - 72.65
   * - 001
     - 1
     - 1.076
     - 52.51
     - 63.50
     - 78.02
   * - 010
     - 2
     - 1.163
     - 56.80
     - 68.67
     - 83.96
   * - 011
     - 3
     - 1.265
     - 61.79
     - 74.71
     - 91.29

At the best code the cutoff is within 1.3% of 61 kHz at slow_cold (code 011, 61.79 kHz), 3.1% at
tt (000, 59.09 kHz) and 1.7% at fast_hot (101, 59.94 kHz), against the 10% of the stretch row.
One step moves fo by 5.7% to 8.8%, so a part whose untrimmed fo lets 61 kHz fall inside its code
range can be trimmed to within about half a step.

.. figure:: trim.png

   fo against trim code at the three corners, from the trim bench (signoff sim trim, extracted
   core, other blocks schematic).

Offset and cutoff error before trim
-----------------------------------

The offset is the DC error of iout against Io with vid = 0. The idle bench measures both in the
same transient: iout as the load current, and Io as the drain current of MB, the PMOS that feeds
the Q2 side of the PTAT cell and of which every core source is a copy. The cutoff error is fo from
the ac bench against 61 kHz. Both are at code 000.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 30

   * - Run
     - Io (uA)
     - Offset (nA)
     - fo (kHz)
     - Cutoff error from 61 kHz
   * - slow_cold
     - 0.827
     - +0.50
     - 48.861
     - -19.9%
   * - tt
     - 1.002
     - -2.10
     - 59.092
     - -3.1%
   * - fast_hot
     - 1.334
     - -5.95
     - 72.654
     - +19.1%
   * - tt, 16 mismatch seeds
     - 0.982 to 1.025
     - -273 to +361, sigma 166
     - 56.454 to 61.327
     - -7.5% to +0.5%

The offset rows come from ``signoff sim signoff/ilotra.toml idle`` at each corner and with
``--samples 16`` at tt, the fo rows from ``signoff sim signoff/ilotra.toml ac`` in the same way.
Without mismatch the offset stays within 6 nA. Over the 16 seeds its sigma is 166 nA, 17% of Io.
The IS mismatch of Q1 to Q6, four instances each, scales the DC gain and is the expected cause,
but the spread has not been split by device. The corner spread of fo, about -20% to +19%, is what
the trim corrects.

Plots
-----

.. figure:: ac.png

   Response from vid to iout at the three corners, normalised to the DC gain, from the ac bench
   (signoff sim ac, extracted core, other blocks schematic).

.. figure:: noise.png

   Output noise density at iout from ngspice .noise at the three corners (signoff sim noise,
   extracted core, other blocks schematic). The noise budget's estimate is drawn over it once
   ``make plots`` has the budget's PSD.

.. figure:: thd_frequency.png

   THD at m = 0.44 against tone frequency at tt: -60.6 dB at 10 kHz, -42.7 dB at 30 kHz and
   -30.1 dB at 60 kHz (signoff sim sine with tone = 10, 30 and 60 kHz, extracted core, other blocks
   schematic). The state x1 swings by about 2.8 times the input at fo, so at m = 0.44 it reaches
   zero near the cutoff and the distortion rises as the tone approaches it. The SystemVerilog model's curve from 1 to 100 kHz is drawn over it
   once ``make plots`` has the model bench's THD record.

.. figure:: thd_modulation.png

   THD at 10 kHz against modulation at tt: -74.0, -67.9, -60.6, -55.7 and -38.9 dB at m = 0.1, 0.2,
   0.44, 0.7 and 1.0 (signoff sim sine with modulation swept, extracted core, other blocks
   schematic).

.. figure:: startup.png

   PTAT resistor voltage and iout after a 10 us supply ramp from zero, with vdig 20 us later, at
   the three corners (signoff sim startup, extracted core, other blocks schematic). The bias
   reaches 90% within 8.7 to 9.8 us and iout within 30.1 to 42.0 us.

.. figure:: lpf_core.png

   The drawn core, 562.2 um by 465.6 um.

Cascading two sections
----------------------

Later work cascades two sections into a fourth-order low-pass filter. The core's transfer from Iin
to Iout follows from its state space,

   Iout/Iin = 1 / (s^2 tau^2 + (b - a) s tau + (c - ab)),  tau = C UT/Io,

so with c - ab = 1 each section keeps fo = Io/(2 pi C UT) and unit DC gain, and its Q is
1/(b - a). A fourth-order Butterworth response needs Q = 0.541 and 1.307, that is b - a = 1.848
and 0.765, which you set with the x2 sink and the x1 source and then c = 1 + ab with the Q7 to Q10
areas. Neither section has been drawn or simulated.

The sections meet in current. iout carries DC = Io and a full scale of Io peak, which is exactly
the input range that the core takes at node a, so the first section's iout can replace the second
section's vi_input. Note that iout is sourced by a PMOS mirror while node a must have its current
sunk, so a 1:1 NMOS mirror has to sit between them. Both sections must run from one PTAT cell, or from two cells at the same trim
code, because the second section reads any difference between the first's DC output and its own
Io as an input offset. With the mismatch offset of the table above (sigma 166 nA at tt), that
difference is the main DC error of a cascade.

Behavioural model
-----------------

This section will describe the SystemVerilog real-number model, its parameters and its agreement
with the transistors.

Noise budget
------------

This section will give the noise budget's estimate, its split by block and the SNR at m = 0.44.

Trim logic
----------

This section will describe the trim register, its reset and its self-checking bench.

Logic flow
----------

This section will give the OpenROAD flow results of the trim register (slack and violations).
