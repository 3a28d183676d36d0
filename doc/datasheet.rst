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
cascodes. The trim pins switch the PTAT resistor, and two strings in bias_sources that follow it,
so that vcas and vlift hold at every code.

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
     - cascoded PMOS sources into the core, 2 Io sink at x2, collector followers behind a 20 kohm collector resistor, a start-up follower on vcas, vlift regulator at 0.29 V from a trimmed vref string
   * - lpf_core
     - Q1 to Q10 as 432 npn13G2 instances, C1 and C2 as 16 units of 6.25 pF each on vlift, 36 pF from vlift to vssa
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

The table below is written by ``make results`` from the values of a whole ``signoff run
signoff/ilotra.toml`` and from signoff/pending, and is included here as it stands. A row marked open
and no value had one run without an operating point at fast_hot, so signoff records no value for
it. signoff/pending and the README's open items give the figures of its other runs.

.. include:: results.rst

Trimming the cutoff
-------------------

The three trim pins switch segments of the PTAT resistor, so each code scales Io, and fo with it.
The code is two's complement: 000 is nominal, 011 raises Io most and 100 lowers it most. Pins
that are low, or a vdig that is absent or late, give the nominal code, so the bias never waits for
the logic. The trim register on the 1.2 V logic supply holds the code, resets to 000 and drives the
pins. You choose the code once, for example from a test-time measurement of fo.

vref, which sets vlift, and the vcas stack come from rppd strings that the same bits switch, so
Io times each string holds at every code (vlift 0.2904, 0.2909 and 0.2904 V at 000, 011 and 100,
tt). Every MOS source, sink and cascode then keeps at least 62.6 mV over Vdsat at the two extreme
codes at every corner (rows sat_margin_trim_011 and sat_margin_trim_100, idle bench).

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

The table above comes from the run before Q1 to Q6 were enlarged and vbpc was lowered. In the
latest whole signoff run, with the trimmed vref string and the present out_mirror, the best code
gives 3.36% at tt (000, 58.95 kHz), 1.08% at slow_cold (011, 61.66 kHz) and 2.01% at fast_hot
(101, 59.78 kHz), and every code at every corner has an operating point (67.30 kHz at code 111,
fast_hot).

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
     - -5.16
     - 48.752
     - -20.1%
   * - tt
     - 1.002
     - -8.52
     - 58.949
     - -3.4%
   * - fast_hot
     - 1.334
     - -13.82
     - 72.453
     - +18.8%
   * - tt, 16 mismatch seeds
     - 0.982 to 1.025
     - -111.9 to +102.1, sigma 75.7
     - 57.059 to 61.239
     - -6.5% to +0.4%

The offset rows come from ``signoff sim signoff/ilotra.toml idle`` at each corner and with
``--samples 16`` at tt, the fo rows from ``signoff sim signoff/ilotra.toml ac`` in the same way,
both in the whole signoff run of the README (extracted core). Without mismatch the offset stays
within 14 nA. Over the 16 seeds its sigma is 75.7 nA (sample standard deviation), 7.6% of Io. Most of it is the IS mismatch of
Q1 to Q6, which scales the DC gain. Q1 to Q4 have 32 instances each and Q5 and Q6 have 8, because
more capacitance at b5 and c6 would raise the stopband. The next largest share, about 30 nA, is the
mismatch of the Q7 to Q10 areas, which sets c. The corner spread of fo, about -20% to +19%, is what
the trim corrects.

The table below splits the offset spread by device group, for the core as it was before Q1 to Q6
were enlarged, with four instances each. Each run keeps the mismatch of one group and turns it off in every other device through the kit's instance parameter mm_ok=0. The figures
come from ``make spread`` (scripts/spread.py), which runs the idle bench through ``signoff sim``
over 16 seeds at tt on the extracted core with the other four blocks as schematics. The core's
npn13G2 are sorted into Q1 to Q6 and Q7 to Q10 by their nets in the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Mismatch on
     - Sigma (nA)
     - Lowest (nA)
     - Highest (nA)
   * - Every device
     - 109
     - -174
     - +239
   * - Core Q1 to Q6 (24 npn13G2)
     - 166
     - -255
     - +337
   * - Core Q7 to Q10 (288 npn13G2)
     - 30
     - -48
     - +50
   * - Core capacitors
     - 0
     - -6
     - -6
   * - vi_input
     - 8
     - -26
     - +7
   * - ptat_bias
     - 2
     - -9
     - -4
   * - bias_sources, b source
     - 2
     - -8
     - -4
   * - bias_sources, h source
     - 5
     - -12
     - +2
   * - bias_sources, b5 source
     - 1
     - -7
     - -5
   * - bias_sources, x1 half source
     - 1
     - -7
     - -5
   * - bias_sources, x2 sinks and their reference
     - 4
     - -12
     - +2
   * - bias_sources, vbn line
     - 4
     - -13
     - +2
   * - bias_sources, vref and vlift regulator
     - 0
     - -6
     - -5
   * - bias_sources, vcas generator
     - 0
     - -6
     - -6
   * - out_mirror
     - 5
     - -13
     - +5
   * - No device
     - 0
     - -6
     - -6

The IS mismatch of Q1 to Q6 set the spread, which is why they were enlarged. It scales the DC gain of the
core, and every other group together adds about 32 nA in quadrature. No block outside the core
reaches 10 nA. The mismatch of ptat_bias moves Io itself, which the offset is taken against, so
it nearly cancels. The capacitors carry no DC.

A device with mm_ok=0 draws no random number, so each run gives its devices other draws than the
run with every device does, and the groups can be compared with that run in sigma only. A sigma
from 16 seeds is known to about 18%. The group sigmas add in quadrature to 169 nA against 109 nA
with every device, and a second draw (``--seed 2``) gives 142 nA with every device, 155 nA for
Q1 to Q6 and 27 nA for Q7 to Q10.

Power-up
--------

The filter starts by itself when you ramp the supply, and the trim pins may stay low until the logic
is up. While the supply comes up, every npn13G2 stays below 1.5 V of VCE at fast_hot whenever it
conducts, that is, while its VBE is within 60 mV of its value at the operating point. The collector
followers QCC that set ccol follow vcas, whose feed waits for the PTAT bias. A start-up follower
MNPU therefore holds vcas one VGS below the supply until the feed is live and is off at rest, and a
20 kohm resistor in the followers' collectors takes up the supply while they charge the core.

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Supply event, from every node at zero
     - Highest VCE at fast_hot
     - at tt
     - at slow_cold
     - Run
   * - Ramp to the full supply in 10 us
     - 1.306 V, QCC
     - 1.492 V, QCC
     - 1.540 V, QCC
     - startup bench, row npn_vce_ramp
   * - Ramp in 1 us
     - 1.424 V, QCC
     - 1.556 V, QCC
     - 1.612 V, QCC
     - startup bench, row npn_vce_ramp_1us
   * - Ramp in 1 ms
     - 1.167 V, QCC
     -
     -
     - ``make supply-events``
   * - Return from a 20 us dip to 0 V, 10 us return
     - 1.287 V, QCC
     -
     -
     - ``make supply-events``

The figures of the 10 us ramp and the fast_hot figure of the 1 us ramp come from the whole signoff
run of the README, the others from one ``signoff sim`` run each (extracted core, other blocks
schematic). The specification bounds VCE at the highest supply, fast and hot. At tt and slow_cold,
which it does not bound, QCC passes 1.5 V by up to 0.11 V at or near the end of the ramp, at 2.5
and 2.25 V of supply.

Plots
-----

.. figure:: ac.png

   Response from vid to iout at the three corners, normalised to the DC gain, from the ac bench
   (signoff sim ac, extracted core, other blocks schematic). From 3 to 30 MHz the gain stays at
   or below -58.8 dB at tt, -60.5 dB at slow_cold and -56.6 dB at fast_hot, against the
   stopband row's -55 dB.

.. figure:: noise.png

   Output noise density at iout from ngspice .noise at the three corners (signoff sim noise,
   extracted core, other blocks schematic), with the noise budget's estimate at tt and m = 0 over
   it (model).

.. figure:: thd_frequency.png

   THD at m = 0.44 against tone frequency at tt: -60.6 dB at 10 kHz, -42.7 dB at 30 kHz and
   -30.1 dB at 60 kHz (signoff sim sine with tone = 10, 30 and 60 kHz, extracted core, other blocks
   schematic). The state x1 swings by about 2.8 times the input at fo, so at m = 0.44 it reaches
   zero near the cutoff and the distortion rises as the tone approaches it. The line is the
   SystemVerilog model at its tt parameters (scripts/model_thd.py, model), whose only large-signal
   term is that clipping, so it shows no distortion below about 45 kHz.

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
Io as an input offset. With the mismatch offset of the table above (sigma 75.7 nA at tt), that
difference is the main DC error of a cascade.

Trim register
-------------

The trim register (rtl/ilotra_trim.sv) sits on the 1.2 V logic supply and holds the code for the
trim pins. You write a code by holding write_enable high with the code on write_data at a rising
clock edge. An asynchronous reset returns the code to 000.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - register clock, timed at 50 MHz
   * - rst_n
     - input
     - asynchronous reset, active low; trim returns to 000
   * - write_enable
     - input
     - write strobe, sampled at the rising edge of clk
   * - write_data[2:0]
     - input
     - new trim code
   * - trim[2:0]
     - output
     - code to the trim pins (trim2 is the sign bit)

The logic bench (``signoff sim signoff/ilotra.toml logic``) runs two Icarus testbenches around the
behavioural model. The first holds trim free of X and Z and at 000 during and after reset, writes
every code from -4 to +3, and requires each step up to raise the model's fo by 3% to 12%. The
second holds the model's fo and Q at tt within 5% of the last whole sign-off run and checks the
model's noise against its density. A planted fault that crosses the two low bits of the written
code gives 10 failures.

The register goes through the stock ihp-sg13g2 OpenROAD flow (``make flow``) with the slow and fast
Liberty corners, a hold margin of 0.1 ns and a 5% derate. The routed block is timed again with its
extracted parasitics at both corners.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure (``signoff sim signoff/ilotra.toml flow``)
     - Value
   * - Worst slack, setup and hold at slow and fast
     - 0.235 ns (hold, fast)
   * - Setup slack, slow and fast
     - 15.065 ns and 15.490 ns
   * - Hold slack, slow
     - 0.841 ns
   * - Routing and antenna violations
     - 0 and 0
   * - Cells and cell area
     - 21 cells, 341.1 um2

Behavioural model
-----------------

model/ilotra_lpf_model.sv is a real-number SystemVerilog model for Icarus with the ports iin,
supply_ripple, trim[2:0] and iout. It integrates the core's state space at a fixed 2 ns step:

   tau1 dIx1/dt = a Ix1 - c Ix2 + Iin + in,   tau2 dIx2/dt = Ix1 - b Ix2,   Iout = Ix2 + PSRR terms

with tau1,2 = C1,2 UT/(k Io), where in is seeded white noise at the budget's density and k is the
state current of Q3 and Q4 over Io at DC. Io follows the trim code through a measured ratio for
each code. Ix1 and Ix2 are collector currents, so the model holds them above zero, and this
clipping is its only large-signal term. The supply coupling is a gain and a capacitance from vdda
to iout.

The model bench (``signoff sim signoff/ilotra.toml model``) measures the parameters on the blocks
at each corner and never reads the transistor ac result to set one: Io and its ratios on ptat_bias,
UT as delta-VBE/ln 8 of the PTAT pair, C1 and C2 from the extracted core's capacitors alone, k from
a DC run of the core, and the supply coupling from an ac run of the whole filter. It then reads fo
and Q from the model's step response and compares fo with the whole filter's ac bench at the same
corner.

The noise density is the one limit of the model across corners. It scales the core's shot noise
with each corner's Io, UT and C, but the other blocks' noise comes from sources fitted at tt alone
(model/budget_parameters.toml). At slow_cold and fast_hot you should read the model's noise as an
estimate and take the whole filter's .noise figures from the noise section.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 16 10 18 18 10

   * - Corner
     - Io
     - UT
     - C1, C2
     - k
     - Model fo, Q
     - Transistor fo, Q
     - fo error
   * - slow_cold
     - 0.8273 uA
     - 23.909 mV
     - 110.85, 110.75 pF
     - 0.9900
     - 49.208 kHz, 1.996
     - 48.861 kHz, 2.022
     - 0.71%
   * - tt
     - 1.0018 uA
     - 26.413 mV
     - 100.87, 100.78 pF
     - 0.9933
     - 59.473 kHz, 1.995
     - 59.092 kHz, 2.043
     - 0.64%
   * - fast_hot
     - 1.3344 uA
     - 31.841 mV
     - 90.91, 90.81 pF
     - 0.9957
     - 73.105 kHz, 1.995
     - 72.654 kHz, 2.057
     - 0.62%

The figures come from ``signoff sim signoff/ilotra.toml model`` at each corner (model, with
parameters from block runs on the extracted core and schematic blocks). With 56 um capacitor units,
the planted capacitor fault, the model gives 96.54 kHz at fast_hot against 95.19 kHz on the
transistors, outside the model's own 45 to 80 kHz row.

The model's Q is set by a, b and c alone, so it reads 1.995 at every corner against 2.02 to 2.06 on
the transistors. THD from the model (see the THD against frequency plot) comes only from the
clipping of x1, which sets in above m = 0.35 near fo. Below about 45 kHz the model has no
distortion, and the transistor figure there (about -60 dB at 10 kHz) comes from the input stage
and the output mirror.

Noise
-----

The integrated output noise from 1 Hz to 200 kHz is 1.207 nA at tt, 1.016 nA at slow_cold and
1.512 nA at fast_hot (noise bench, .noise on the extracted core). The noise budget
(model/noise_budget.py) estimates the same figure from the core's state space, following Noise
analysis of higher-order translinear filters, sections IV and V. It carries the collector shot
noise of Q1 to Q10, each through its own signal-dependent transfer to the states, with the cross
term of Q4's source that feeds both states, and the noise of the other blocks at their ports, each
measured on that block alone at the filter's operating point. Its results are estimates.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (budget bench, estimate)
     - slow_cold
     - tt
     - fast_hot
   * - .noise of the whole filter
     - 1.016 nA
     - 1.207 nA
     - 1.512 nA
   * - Budget at m = 0
     - 1.037 nA
     - 1.232 nA
     - 1.547 nA
   * - Difference (row budget_noise, at most 2 dB)
     - 0.18 dB
     - 0.18 dB
     - 0.20 dB
   * - Core shot noise
     - 0.812 nA
     - 0.966 nA
     - 1.219 nA
   * - Cross term of Q4's source, 1 Hz to 200 kHz
     - 2.51 dB
     - 2.53 dB
     - 2.55 dB
   * - SNR at m = 0.44 and 10 kHz
     - 47.84 dB
     - 47.90 dB
     - 48.32 dB

At tt the blocks outside the core add 0.597 nA (bias_sources, of which 0.416 nA is the 2 Io sink
at x2), 0.317 nA (vi_input), 0.289 nA (ptat_bias through vbp) and 0.210 nA (out_mirror). The budget
matches a seeded time-domain simulation of its own noisy state-space equations within 0.13 dB over
the band.

The budget bench (``signoff sim signoff/ilotra.toml budget``) holds the budget at m = 0 within 2 dB
of .noise. Under a 10 kHz tone at m = 0.44 the budget gives 1.283 nA at tt, for an SNR of 47.9 dB
against the 50 dB stretch row. The core's own shot noise at m = 0.44 leaves 50.0 dB with every other
block silent, so the row can only be reached by raising C and Io together.
