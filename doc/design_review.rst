Design review
=============

Before any design work the plan was read against the specification by readers who had no part in it,
working concrete cases through it (headroom, range, stability and start-up at the worst corner, the budgets).
A second reading of the plan followed, and the first schematic runs added findings of their own.
Each row gives the failing case, its severity, the fix, and the test or run that covers it. Figures
marked *schematic* come from the runs named in `Measured against the estimates`_.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With a = 1.5, b = 2, c = 4, Q9 and Q10 enter state 1 with weight 4; core shot noise alone is
       1.87 nA at tt and 2.38 nA at fast_hot, over the 2 nA row.
     - fatal
     - Dynamic-range scaled state space a = 0.5, b = 1, c = 1.5 on the same loops (0.5 Io into x1,
       2 Io sink at x2, Q7:Q8:Q9:Q10 areas 3:2:2:2).
     - noise row at every corner
   * - 2
     - The kit draws 10% sigma on IS for each npn13G2 instance and m= copies share one draw; one
       instance per device gives sigma(c) near 20%.
     - fatal
     - Q7 to Q10 from 16 separate instances per area unit (144), PTAT pair of 8 and 64 instances.
     - fo_mismatch, q_mismatch rows (16 seeds)
   * - 3
     - Q moves -8.25% per 1% error in the x2 sink with the old set.
     - serious
     - -4.5 with the new set; the x2 sink is two NMOS units whose reference drain is held at vlift.
     - q, q_mismatch rows
   * - 4
     - With C1 and C2 on vssa, a vlift disturbance reaches iout as Io/UT.
     - serious
     - C1 and C2 return to vlift.
     - ripple_1m, noise, core_loops rows
   * - 5
     - npn13G2 of ptat_bias at 1.7 to 1.9 V collector to emitter at fast_hot.
     - serious
     - sg13_hv NMOS collector cascodes inside ptat_bias, gate at VBE + VGS from vssa.
     - npn_vce row; sine probes every core npn, the PTAT cell's are listed open
   * - 6
     - rppd end capacitance to vssa couples the 1 MHz tone from the PMOS side.
     - serious
     - Every PMOS-side rppd has its body on vdda.
     - ripple_1m row
   * - 7
     - Ripple budget at 10 nA, over 1% of Io at slow_cold.
     - serious
     - Budget in nA at slow_cold, 7 nA per tone.
     - ripple_10k, ripple_1m rows
   * - 8
     - THD budget added harmonics in rss.
     - serious
     - Linear budget, -41.9 dB.
     - thd row
   * - 9
     - Model fo from Io and the netlist's C misses the transistors by up to 12%.
     - serious
     - C, thermal voltage and beta shift measured at the corner (model not built yet).
     - model_fo row, open
   * - 10
     - A budget of the core's collector noise alone sits 1.5 to 3 dB from .noise.
     - serious
     - The budget carries every source (budget not built yet).
     - budget_noise row, open
   * - 11
     - With vdig late, all-low trim pins must give the nominal code.
     - serious
     - Two's-complement trim, MSB segment held shorted from vdda, released by trim2.
     - startup row (vdig 20 us late)
   * - 12
     - Node table errors for b5 and the trim node levels.
     - minor
     - Table corrected.
     - none needed
   * - 13
     - The input common mode of 0.8 to 1.2 V does not fit under 2.25 V: the PMOS pair's sources sit
       one VSG above the inputs, plus the signal, plus the tail.
     - serious
     - See the input common-mode range in the README; thd and ripple are also run at both ends.
     - thd_common_mode, ripple_10k_common_mode, ripple_1m_common_mode rows
   * - 14
     - The startup row could pass with a bias that never starts, timed against its own dead final
       value, and the other benches can start from a dead operating point.
     - serious
     - The startup bench times the PTAT resistor voltage against the live operating point of the
       same run, starts from every node at zero, and fails when the operating point is dead or the
       level is never reached.
     - startup row
   * - 15
     - The fo budget omits the mismatch of c; about 1% of parts at fast_hot exceed 80 kHz.
     - serious
     - fo mismatch seeds also run at fast_hot. Doubling the instances is left to the mismatch work.
     - fo_mismatch_fast_hot row

Findings from the first schematic runs
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - sg13_hv devices need 0.9 to 1.3 V of gate drive at 1 uA for W/L near 1, against the plan's
       0.65 V; cascoded sources did not fit under 2.25 V.
     - serious
     - Shared units of wide devices in weak inversion (PMOS 20u/5u behind 200 kohm, NMOS 20u/5u
       behind 100 kohm); PMOS compliance 1.90 V at slow_cold.
     - every row at slow_cold
   * - 17
     - Body effect raises the ccol cascode's VGS to 0.79 to 0.96 V, so a 1.9 V gate left the core
       collectors near 1.0 V, with Q2 and Q3 base-collector junctions forward by 0.6 V.
     - serious
     - vcasn from a replica stack (VGS + VBE + Io R) fed by a low-drop mirror: 2.0 to 2.1 V at
       slow_cold, ccol 1.1 to 1.2 V.
     - sine row at every corner
   * - 18
     - vlift carries almost no capacitance, since every core node follows it, so the lift
       regulator crossed at 54 MHz with 2.4 degrees of margin in the whole filter at tt.
     - serious
     - CLIFT, 12.5 pF of cap_cmim on vlift inside bias_sources.
     - core_loops row
   * - 19
     - The lift regulator's output impedance is 1 to 2.5 kohm near 1 MHz, not the planned 500 ohm,
       at a few uA of tail current.
     - minor
     - Kept: lift disturbances are common to the loops and both capacitors; the ripple rows judge
       the effect.
     - ripple_1m row
   * - 20
     - ptat_bias's operating point does not converge, and ngspice's silent fallback lands on the
       zero-current state inside the whole filter.
     - serious
     - Start-up reworked so that a plain op converges to the live state.
     - startup row (dead operating point fails it)

Findings on the first cut
-------------------------

The review of the first cut (*Ilotra design review*, section "Review of the first cut", findings
13 to 18) reran the first cut's benches outside CI. Each row below is one of those findings,
numbered on from the rows above, with its figure after the fix. Figures marked *extracted* come
from the signoff run of the current design that the README lists; the others name their run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix and figure after it
     - Covered by
   * - 21
     - (13) fo over 16 seeds at slow_cold had a mean of 48.52 kHz and a sigma of 3.1%, so mean minus
       3 sigma was 44.0 kHz; Q had a mean of 1.90 and a sigma of 3.9%, mean minus 3 sigma 1.68.
     - serious
     - Q7 to Q10 units of 32 instances, the PTAT pair of 16 and 128 instances, RNX2 2% longer so
       that Q is 2.04 at tt. Over 16 seeds at slow_cold, fo spans 46.67 to 50.71 kHz
       (mean 48.77, sigma 2.06%, mean minus 3 sigma 45.75 kHz) and Q 1.971 to 2.213 (sigma 2.93%,
       mean minus 3 sigma 1.849); at fast_hot, over the 15 seeds with an operating point, fo spans
       69.41 to 75.42 kHz (mean plus 3 sigma 77.17 kHz) and Q 2.019 to 2.211 (extracted).
     - fo_mismatch_extremes, q_mismatch_extremes, fo_mismatch_3sigma, q_mismatch_3sigma
   * - 22
     - (14) ccol sat 0.4 to 0.5 V below the bases of Q2, Q3 and Q8: VCE 0.17 V at rest at slow_cold,
       0.08 V for Q8 at m = 1, where THD was -35.8 dB.
     - serious
     - npn13G2 collector followers QCC on vcas (`Findings on the collector change`_), behind a
       20 kohm collector resistor, with a start-up follower on vcas (row 43). At m = 0.44 the
       smallest VCE is 0.440, 0.446 and 0.363 V at slow_cold, tt and fast_hot, and the largest
       1.173 V at fast_hot. At m = 1 the smallest is 0.346, 0.346 and 0.204 V and THD -35.2, -38.7
       and -42.1 dB (whole run); the full-scale THD comes mostly from outside the core
       (doc/design_notes.rst).
     - vce_min, npn_vce, npn_vce_ramp, npn_vce_ramp_1us, thd_full_scale (stretch)
   * - 23
     - (15) Seed 15 at fast_hot had no operating point; with rshunt = 1e11 every seed converged but
       fo moved 0.4% and Q 1.3%.
     - serious
     - No weak node: with and without rshunt no node moves by more than 4.6 mV, and the shift is
       rshunt's own load on about 336 core nodes (doc/design_notes.rst). rshunt stays out of the
       benches. The failures are ngspice's Newton steps through the kit's rppd and PSP internal
       nodes; three changes were recorded (input resistor nodes left out of the guesses, selft=0 on
       the extracted transistors, a guess set for each input common mode). All 16 seeds at tt and slow_cold now converge; at fast_hot
       seed 10 and the loops bench still have no operating point (extracted).
     - fo_mismatch_extremes (open, signoff/pending)
   * - 24
     - (16) The first lines of both planted faults and two figures of this review misstated their
       runs.
     - minor
     - The C2 row fault now says that it lowers Q (1.94 to 1.36 at tt) and raises fo (59.3 to
       68.5 kHz), the cap unit fault that it raises fo by a third (59.3 to 78.6 kHz). The first
       cut's table below gives 1.21 nA and -60.6 dB at tt, with the slow_cold and fast_hot figures
       beside them.
     - faults check; the README's table from signoff's spec/table.md
   * - 25
     - (17) The schematics were written by a general writer, so an edit in xschem was lost at the
       next build.
     - minor
     - The writers are gone; the schematics in xschem/ are the source and `make` netlists them.
     - every row (netlists from xschem/)
   * - 26
     - (18) The startup bench timed only the PTAT resistor voltage, not the output.
     - minor
     - The startup bench also prints output_t90_us, the time for iout to stay above 90% of its
       value at the operating point of the same run. With the vbpc kick MKICKC added for the crossings, it is
       35.5 us at tt, 42.0 us at slow_cold and 30.1 us at fast_hot, and 42.6 us at 2.25 V and 85 C
       on the slow process (extracted).
     - output_startup

Findings on the collector change
--------------------------------

Before it was built, the collector change was written as below and given, with the
specification, to one reader with no part in it, who hunted faults in it and measured the first
netlist of the change.

*The change.* ccol moves from three hv NMOS followers MCCOL, whose gates sat on vcasn, to three
npn13G2 followers QCC (collector on vdda, base on vcas, emitter on ccol). vcas, renamed from vcasn,
comes from a replica stack fed by a low-drop PMOS mirror MPFM: an npn13G2 diode QCR over the
eight-instance diode QCAS over RCAS, so that vcas = 2 VBE + Io RCAS and ccol = vcas - VBE =
VBE + Io RCAS. An npn13G2 VBE is 0.2 to 0.3 V below the hv NMOS VGS with body effect, so ccol
rises by about that much at the same vcas. RCAS is about 1.58 times longer than before, so that
ccol sits within about 0.3 V of the bases of Q2, Q3 and Q8 at every corner, and QCC's VCE stays
below 1.5 V at fast_hot.

The reader's operating points of that first netlist (schematic, code 000):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - slow_cold
     - fast_hot
   * - Io
     - 0.84 uA
     - 1.33 uA
   * - vcas
     - 2.063 V
     - 2.079 V
   * - ccol
     - 1.357 V
     - 1.495 V
   * - VDS of MPFM
     - 0.19 V
     - 0.67 V
   * - VCE of QCC
     - 0.89 V
     - 1.255 V
   * - VCE of Q2
     - 0.42 V
     - 0.60 V

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix and figure after it
     - Covered by
   * - 27
     - The sine bench's probe list missed QCC and QCR, so vce_min_v and vce_max_v could not see
       them.
     - serious
     - The bench probes every npn13G2 of the netlists, and measure.py fails when a listed probe is
       missing; tests/test_sine_probes.py checks the list against the netlists. Over all 15
       probes, vce_min_v is 0.363 V and vce_max_v 1.173 V, both at fast_hot (whole run).
     - vce_min, npn_vce
   * - 28
     - The change's VBE table was wrong: one npn13G2 at 1 uA has 0.710, 0.665 and 0.574 V, with
       beta 478, 694 and 940, at slow_cold, tt and fast_hot.
     - minor
     - The levels now come from operating points, not from the table: ccol is 1.355, 1.420 and 1.509 V at slow_cold, tt and
       fast_hot (schematic operating points).
     - vce_min
   * - 29
     - At code +3 and slow_cold, Io times RCAS rises by a fifth and MPFM leaves saturation, so
       supply ripple reaches vcas (about 2.1 nA at iout).
     - minor
     - RCAS is split like the PTAT trim string and switched by the same pins, so Io times RCAS
       holds at every code: MPFM keeps 0.187 V at code 011 against 0.190 V at 000 (slow_cold,
       whole filter with the extracted core, operating point outside the benches).
     - ripple_1m at code 000; the trim search bench runs every code
   * - 30
     - At codes -3 and -4 and fast_hot, QCC's VCE reaches 1.43 to 1.53 V and its base current
       reverses.
     - minor
     - Same fix: QCC's VCE is 1.167 V at code 100 and at 000 (fast_hot, operating points of the
       idle bench's deck, with the collector resistor of row 43).
     - npn_vce at code 000
   * - 31
     - The collector change lowers the resistance that the follower loop's zero sees by 12 to 20%,
       so the loops must be run again.
     - minor
     - Run again: 75.43 degrees at tt and 71.82 at slow_cold
       (extracted). At fast_hot the loops bench has no operating point in the signoff run; the same
       bench with ngspice's KLU solver, outside CI, gave 75.30 degrees.
     - core_loops

Findings on the drawn core
--------------------------

The review of the drawn core (*Ilotra design review*, section "Review of the drawn core", findings
19 to 25) reran the benches, a plain client deck and a sweep to 100 MHz outside CI. Each row below
is one of those findings, numbered on from the rows above, with its figure after the fix. Figures
marked *whole run* come from one `signoff run signoff/ilotra.toml` of the merged design (extracted
core, the other four blocks as schematics); the others name their run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix and figure after it
     - Covered by
   * - 32
     - (19) Five sign-off items and one crossing had no operating point (loops at fast_hot, ac
       seed 10 at fast_hot, ss at 2.75 V and 0 C), and which run failed moved with the fourth
       decimal of the stored guesses.
     - serious
     - The stored guesses are gone. Every bench ramps the supply from zero for 60 us and starts
       its operating point from the end state on 94 nets. core_loops gives 76.21, 77.94 and 74.57
       degrees at tt, slow_cold and fast_hot (whole run), and seed 10 at fast_hot converges. Seed 4
       of 16 at fast_hot still has no operating point, so the four mismatch rows at the extremes
       stay pending with their figures. Newton's iteration converges at once at tt and slow_cold,
       while at fast_hot it still falls back on gmin stepping (0 of 17 ac runs at tt and at
       slow_cold used gmin stepping, 17 of 17 at fast_hot, whole run; design notes, "Operating point from
       a dead start").
     - core_loops; the four mismatch rows; `make robustness`
   * - 33
     - (20) The top netlist read the bench parameters vdd, vcm and op_guess and included the
       guesses and the wire loads, so a plain client deck stopped on "Undefined parameter [vcm]".
     - serious
     - spice/ilotra_lpf.spice defines and reads no parameter and includes nothing. The wire loads
       are the subcircuit ilotra_wire_loads, which the bench fixture places by hierarchical name.
       The client deck gives fo 58.88, 48.71 and 72.35 kHz at tt, slow_cold and fast_hot
       (`signoff sim signoff/ilotra.toml client`), with the nodesets that the README gives.
     - client_fo
   * - 34
     - (21) From a zero start sp, rm and sn of vi_input formed an island held by gmin alone, and
       the operating point failed at tt with a singular matrix at xinput.rm.
     - serious
     - M10, a 0.3u/50u NMOS on vbn, gives rm a DC path of about 6 nA, shared by both sides. The
       singular matrix at rm is gone. A plain deck still reaches its operating point through gmin
       stepping, so the README lists 15 nodesets and tells the integrator to fall back on a supply
       ramp.
     - client_fo
   * - 35
     - (22) The response rose above 2 MHz to -42.8 dB (re DC) at 10 MHz at tt, through 10.6 fF
       between the rails b and b5 and through vlift, which b5 did not follow.
     - serious
     - The core's rails are reordered so that b runs beside no node that it disturbs, CBX
       (7.35 pF) ties b5 to x2, and vlift has 36 pF to vssa from the dummy ring's top plates and
       CDEC, with Metal3 strips on vlift under CBX and the ends of the b5 and x2 rails. Q1 to Q4 are
       32 instances each and Q5 and Q6 eight, because more at b5 and c6 raised the floor.
       stopband_db is -59.26, -60.91 and -56.99 dB at tt, slow_cold and fast_hot (whole run).
       LVS, DRC and core_q are clean in `signoff run signoff/lpf_core.toml`.
     - stopband
   * - 36
     - (23) At slow_cold every PMOS source on vbp ran at Vds 0.117 V against Vdsat 0.130 V, and the
       x1 half source ran in triode.
     - serious
     - vbpc is 0.16 to 0.21 V lower (RC in ptat_bias at 1.6 units), the x1 half source is one
       20u/10u main under one 20u/10u cascode, and the output mirror's mains are 6u/3.5u. The
       idle bench gives sat_margin 62.2, 55.5 and 78.0 mV at tt, slow_cold and fast_hot (whole
       run), with the x2 sinks and MNREF now smallest. The 1 MHz ripple did not move with this
       change alone (0.848% at slow_cold), so it was not the sources' output resistance that set
       it. With the core's vlift decoupling it is 0.50% at slow_cold (whole run).
     - sat_margin; ripple_1m
   * - 37
     - (24) The output DC error over 16 seeds at tt spanned -273 to +361 nA, sigma 166 nA.
     - serious
     - `make spread` split it by device group: Q1 to Q6 gave a sigma of 166 nA, Q7 to Q10
       30 nA, every outer block under 10 nA (datasheet, offset section). Q1 to Q4 went from 4 to
       32 instances and Q5 and Q6 to 8, in common-centroid columns. Over the 16 seeds the offset
       spans -98.6 to +123.7 nA, sigma 58.1 nA (whole run).
     - offset_mismatch
   * - 38
     - (25) benches/core.sp typed the ccol, vlift and c6 levels of each corner, and the model's
       noise densities came from one tt run.
     - minor
     - The core bench takes its levels from a replica of the filter's bias in the bench (core_q
       moved by under 0.002). The model section of the README and datasheet states that the
       model's block noise densities are the tt fit at every corner. XMSU is left as it is.
     - core_q; model

Findings on the operating-point work
------------------------------------

The review of the operating-point work (*Ilotra design review*, section "Review of the
operating-point work", findings 30 to 33) reran the filter outside CI at the trim extremes, from
supply ramps, with the fast_hot decks' libraries swapped, and in decks that include the top netlist
as an integrator would. Each row below is one of those findings, numbered on from the rows above,
with its figure after the fix. Figures marked *whole run* come from one `signoff run
signoff/ilotra.toml` of the merged design (extracted core, the other four blocks as schematics);
the others name their run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix and figure after it
     - Covered by
   * - 39
     - (30) At trim code 011 the b cascode MCB kept 26 mV over Vdsat at slow_cold, and at code 100
       the x2 sink and its reference kept 22 to 33 mV at every corner, because vlift was Io times an
       untrimmed resistor and moved 69 mV with the code. Every row but fo_trimmed ran at code 000.
     - serious
     - vref comes from a string that the trim bits switch as they switch the PTAT string, so vlift
       holds at every code (0.2904, 0.2909 and 0.2904 V at 000, 011 and 100, tt). The x2 sink and
       its reference run at 0.07 V of degeneration, and out_mirror was placed anew for its 0.2 V
       (row 42). The smallest margin is 70.1, 62.6 and 86.5 mV at code 011 and 78.4, 68.3 and
       99.4 mV at code 100 at tt, slow_cold and fast_hot (whole run); code 011 at slow_cold keeps
       every other row (design notes, "Headroom at every trim code").
     - sat_margin_trim_011, sat_margin_trim_100
   * - 40
     - (31) The recorded cause of the fast_hot failures, the substrate nodes s1, could not stop
       Newton's iteration; the failures follow the ff, 85 C models and a device's own test.
     - serious
     - Copies of the nominal and seed 4 ac decks with one corner library at a time at typical
       converge by Newton's iteration only with the HBT library at typical, at 27 C, or with
       vbic_re = 1.0 alone, which needs typical re on the npn13G2 of ptat_bias and lpf_core
       together; seed 4 then lands on 74.26 kHz and Q 2.108. The cause is ngspice's VBIC
       convergence test with the kit's npn13G2 card at hbt_bcs and 85 C, recorded with the runs in
       the design notes. The step bench, which solves no operating point, stands in for any run
       without one, and a row left without a value takes a 'tool:' reason. With the headroom
       change every fast_hot seed and code 111 have an operating point in the whole run, so those
       rows are met (fo 70.48 to 74.99 kHz, Q 1.986 to 2.165, fo_trimmed 2.01% at fast_hot), and
       the step bench reads fo 0.10 to 0.14% above the ac bench on all 16 seeds
       (`make robustness`).
     - the four mismatch rows at fast_hot, fo_trimmed; `make robustness`
   * - 41
     - (32) A plain deck with a 10 ohm supply, controlled inputs through 1 kohm and the trim pins
       through 1 kohm reached its operating point without start lines, and had none at slow_cold
       with the README's fifteen start lines.
     - serious
     - The README gives the supply-ramp start, written as `make robustness` runs it: eight deck
       variants (supply straight or through 10 ohm, independent or controlled inputs, trim pins
       tied or through 1 kohm) at each corner, each with no start, with the fifteen lines and from
       the ramp. From the ramp 24 of 24 runs reach the live point, by Newton's iteration alone at
       tt and slow_cold; the fifteen lines give 22 of 24 and no start 21 of 24, each through gmin
       stepping (design notes, "Client deck start").
     - client_fo; client variants in `make robustness`
   * - 42
     - (33) out_mirror's R1 to R4, labelled 0.2 V of degeneration, dropped 0.101 V; MSU, M1 and M10
       disagreed with their labels; the off trim switches' leakage was not measured.
     - minor
     - R1 to R4 have two unit lengths and drop 0.2 V at Io/2. M2, M3, M6 and M7 are 4u/2u with
       their wells on their own sources and M1 is 0.5u/5u, so M1 keeps 70 mV at slow_cold and
       M4 89 mV at fast_hot, both at code 011 (idle bench). The labels give the measured MSU
       (39 to 120 nA), M10 (4.2 to 9.1 nA) and Q6 VCE (0.40 to 0.57 V). The off switches XSBIT1
       and XSBIT0 leak 40.0 and 24.6 nA at fast_hot and raise Io by 0.55% (1.3344 against
       1.3271 uA without them, idle bench on a copy of the netlist).
     - sat_margin rows; offset_mismatch

Findings on supply ramps
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix and figure after it
     - Covered by
   * - 43
     - QCC reached 2.05 V VCE on a 10 us supply ramp, 2.49 V on 1 us, fast_hot.
     - serious
     - Start-up follower MNPU on vcas, 20 kohm at QCC's collectors, larger CFEED: 1.31 and
       1.42 V (whole run).
     - npn_vce_ramp, npn_vce_ramp_1us

Budget of the mismatch
----------------------

The hand budget of sigma(fo) and sigma(Q) against ac runs at tt with mismatch on that term's
devices alone (schematic, with Q7 to Q10 and the PTAT pair doubled, before the collector change).
The sum is the root of the sum of the squares of the terms.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Term
     - sigma(fo), hand
     - sigma(fo), run
     - sigma(Q), hand
     - sigma(Q), run
   * - PTAT pair, delta-VBE
     - 1.28%
     - 1.25%
     - about 0
     - about 0
   * - PTAT resistor and its mirrors
     - 0.16%
     - 0.24%
     - about 0
     - about 0
   * - c, the Q7 to Q10 ratio
     - 1.80%
     - 1.96%
     - 1.80%
     - 1.96%
   * - x2 sink
     - 0.33%
     - 0.22%
     - 2.9%
     - 2.09%
   * - half source into x1
     - 0.03%
     - 0.02%
     - 0.10%
     - 0.07%
   * - core unit sources
     - 0.29%
     - 0.20%
     - 0.52%
     - 0.42%
   * - C1 and C2
     - about 0
     - about 0
     - about 0
     - about 0
   * - sum
     - 2.26%
     - 2.36%
     - 3.45%
     - 2.89%

Measured sigma of the whole mismatch:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Run
     - sigma(fo)
     - sigma(Q)
   * - 16 seeds at tt, extracted, signoff run
     - 2.06%
     - 2.75%
   * - 16 seeds at slow_cold, extracted, signoff run
     - 2.06%
     - 2.93%
   * - 15 seeds at fast_hot, extracted, signoff run (seed 10 has no operating point)
     - 2.10%
     - 2.44%
   * - 48 seeds at tt, schematic, before the collector change
     - 2.37%
     - 2.42%

The measured sigma(fo) sits near the budget's 2.26%. sigma(Q) runs below the hand budget's 3.45%,
because the x2 sink's term is smaller in the runs (2.09%) than by hand (2.9%).

Measured against the estimates
------------------------------

The figures are schematic results of one whole `signoff run signoff/ilotra.toml` of the first cut,
before the changes of `Findings on the first cut`_, on the five blocks with estimated wire loads.
The README lists every row of the current design, with its core extracted.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Quantity
     - Estimate in the plan
     - Schematic result
   * - Output noise, 1 Hz to 200 kHz
     - 1.5 nA rss at fast_hot; core shot 0.97 nA at tt
     - 1.21 nA at tt, 1.02 nA at slow_cold, 1.52 nA at fast_hot (whole filter). The core's share was
       not separated, because the noise budget that splits the sources is not built yet.
   * - VCE of every npn13G2 at fast_hot, during the tone
     - 1.3 V
     - Q1 1.09 V (two VBE), Q6 0.75, Q7 0.55, Q5 0.54, Q4 0.49, Q9 and Q10 0.47, Q8 0.35, Q3 0.30,
       Q2 0.28; ptat_bias Q1 0.52 and Q2 0.45; bias_sources QCAS 0.52 V
   * - Bias start-up t90, vdig 20 us late
     - 20 us at slow_cold
     - 16.0 us at tt, 18.0 us at slow_cold, 14.6 us at fast_hot
   * - THD at m = 0.44
     - -41.9 dB
     - -60.6 dB at tt, -56.5 dB at slow_cold, -62.6 dB at fast_hot
   * - Ripple, 50 mV at 1 MHz
     - 7 nA at slow_cold
     - 0.71% of full scale at slow_cold (about 6 nA of 0.84 uA)
   * - Supply current at tt
     - 22 uA
     - 21.8 uA
   * - vlift swing during the tone
     - small, common to loops and capacitors
     - 0.14 mV peak to peak at tt (vlift 0.290 V), 0.17 mV at fast_hot (vlift 0.351 V), from the
       sine bench's record of v(vlift) over its five periods
