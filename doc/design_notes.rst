Design notes
============

Each entry is a failure met while the circuit was built, with its cause and the fix. Figures are
schematic simulations at the corner named.

Core follower loop without compensation
---------------------------------------
The Q1-Q2 follower loop has its poles at node b (Q1 collector, about 100 fF) and node a (Q2 emitter
with the vi_input output), both near 38 uS over a few tens of fF. With no capacitor at b, a flat core
run with ideal bias (tt) gave about 47 degrees of phase margin at 45 MHz, and the crossing moves with
the wire load at a. The fix is C3, 1.35 pF of cap_cmim from b to vlift, which sets the crossing
near 4 MHz with about 85 degrees. That is 65 times fo, so the filter response does not move.

High thresholds of the hv devices
---------------------------------
The plan assumed about 0.65 V of gate drive for the sg13_hv devices. At 1 uA a W/L near 1 needs
0.9 to 1.3 V (sg13_hv_pmos 2u/10u: 1.26 V at tt), which left no room for the cascoded sources under
2.25 V. Wide devices in weak inversion fix it: the shared PMOS unit is 20u/5u behind 200 kohm of
rppd, with a compliance of 1.90 V at slow_cold, and the NMOS unit is 20u/5u behind 100 kohm. The
same thresholds make the collector cascode gate window narrow at slow_cold (vcasn 1.85 to 1.95 V).

PTAT cell: silent transient operating point
-------------------------------------------
The first ptat_bias netlist gave an `.op` whose gmin and source stepping both failed, after which
ngspice fell back to a transient operating point near zero current and reported success. The
block benches then took `.nodeset` values from the end of a start-up transient. Inside the whole
filter the same fallback landed on the zero-current state, and the startup bench caught it
(operating point with no live bias). The cell is being reworked so that a plain `op` converges.

PTAT cell: second zero-current state
------------------------------------
With a start-up sense device that had no cascode, the start-up released while vbpc still sat at
vdda, every cascode stayed off and every leg stayed dry. Sensing through a complete PMOS unit with
its cascode removed that state.

PTAT cell: weak start-up kick
-----------------------------
The start-up pull-down had its well on vdda, and body effect left it near 1.2 V, so the kick gave
only 0.2 uA and t90 was 83 us at slow_cold. With the well on its own source and a 1u/2u kick device,
t90 became 17.6 us.

PTAT loop gain of +72 dB
------------------------
With the reference unit's gate on vbp, breaking the loop between pref and vbp also opened that
unit's own diode connection, and the loop bench read +72 dB. The reference unit's gate now sits on
pref inside ptat_bias, so the probe opens only the self-bias loop, which reads about -11 dB.

Lift regulator with no load capacitance
---------------------------------------
The lift regulator was designed against 10 pF and 200 pF of load on vlift. In the whole filter
every core node follows vlift through its junctions, so C1 and C2 carry no lift current and vlift
sees only parasitics. The loops bench gave 2.4 degrees of margin at 54 MHz at tt. CLIFT, two
6.25 pF cmim units from vlift to vssa, gives 69 degrees at 5.5 MHz.

Collector cascode body effect
-----------------------------
At a source near 1.25 V the hv NMOS collector cascode needs 0.79 to 0.96 V of VGS, not the 0.47 to
0.65 V of a grounded device, so a 1.9 V gate left ccol near 1.0 V and forward-biased the
base-collector junctions of Q2 and Q3 by 0.6 V. vcasn now comes from a replica stack (VGS, VBE and
Io times an rppd) fed by a low-drop mirror, which puts ccol at 1.1 to 1.2 V.

Compensation resistor end capacitance
-------------------------------------
An rppd as the regulator's zero resistor brought 36 to 270 fF onto the amplifier output and cut
the margin at 10 pF of load. A 0.3u/8u hv NMOS in triode, gate on vcasn, replaced it.

Input stage ripple through the resistor wells
---------------------------------------------
With the wells of the 1 Mohm source resistor on vdda, a 50 mV tone at 1 MHz put 29 nA into Iin:
the well capacitance drives common-mode current into both sources, and the vinn-side mirror was
too slow to cancel it. Tying the wells to the resistor's midpoint gave 1.2 nA, and a 20u/2u mirror
in place of a 20u/5u unit gave 0.5 nA.

Output mirror at high current
-----------------------------
With one PMOS unit a side, the output mirror collapsed above about 1.5 uA, because vbpc is set for
1 uA. Two units a side fixed it. The 20u/5u cascodes then coupled 9 nA of 1 MHz supply tone into
iout through their drain capacitance; 4u/1u cascodes and a 2u/1u collector cascode brought it to
1.7 to 1.9 nA, and 10u/2u main devices moved the mirror pole from 1 MHz to 4 MHz.

Fragile operating point of the whole filter
-------------------------------------------
With every block in place, the operating point failed in some benches and not in others that
differ only by a sensing source, and in 9 of 16 mismatch seeds of the ac bench at tt. Every node
read NaN after the first Newton steps. With the rppd instances replaced by ideal resistors of the
same value, the same decks converged at once, so the kit's rppd model (r3_cmc, bodies on vdda)
throws the first steps from an all-zero start. Pivot tolerances helped one deck and made the seeds
worse. scripts/make_op_guess.py now runs a start-up transient at tt from every node at zero and
writes the final voltage of every block node to spice/op_guess.spice as `.nodeset` guesses. With
them all 16 seeds converge (fo 55.5 to 63.1 kHz, Q 1.79 to 2.05, schematic, ac bench at tt).

ngspice also applies `.nodeset` to the first point of a transient run with uic, which made the
startup ramp fail at its first step. The guesses sit under `.if (op_guess == 1)`, and the startup
bench sets op_guess to 0 and resets before its ramp. That ramp also stopped on a too-small step near
19 us, where vcasn reaches its level and the core wakes up; a 10 ns maximum step passes at every
corner (t90 16.0, 18.0 and 14.6 us at tt, slow_cold and fast_hot).

Singular matrix between rppd pieces
-----------------------------------
At fast_hot, 3 of 16 mismatch seeds and the 0.6 V common-mode runs still failed their operating
point, with ngspice reporting a singular matrix inside the rppd pieces whose two ends are both
internal nodes: the second of the two series resistors of the half source into x1, and the outer
quarters of the 1 Mohm input resistor. One rppd of two unit lengths (b=19) for the half source,
and two 502 kohm halves for the input resistor, removed the nodes between pieces; the same decks
then converge by gmin stepping. The lengths match the series sums within 0.1%.

One fast_hot seed still stopped on a singular matrix at rm, the input resistor's midpoint, which
carried both wells. Each half now has its well on its own outer end (sp and sn), which keeps the
wells off vdda and the two sides alike. At tt the 1 MHz ripple moved from 0.63% to 0.56% of full
scale and the 10 kHz ripple from 0.016% to 0.030%, with THD unchanged at -60.6 dB (schematic,
ripple and sine benches).

The guesses now cover every node, the input stage's too, at the mean of the two common-mode
ends: with those nodes left out, tt itself failed its operating point.

Dummy capacitor ring over the MIM area limit
--------------------------------------------
A ring of full-size 64.5 um dummies around the 32 capacitor units would bring the core to about
250,000 um2 of MIM, against the 174,800 um2 per chip of the kit's recommended rule MIM.gR, which the
sign-off DRC runs. The ring is now made of 10 um dummy strips at the same 2 um gap, which keeps the
surroundings of the edge units alike and leaves 149,908 um2 of MIM in the core.

TopMetal1 notch at the dummy ties
---------------------------------
The first dummy ties joined a 2 um TopMetal1 neck to a 3 um pad 1 um outside the MIM, and DRC found
58 TM1.b violations (a 1.64 um space or notch) between the pad and the plate. A single 3 um wide
TopMetal1 tongue from the plate to the via removed the notch, and the top-plate exit of C3 got the
same shape.

Cells placed by their corner
----------------------------
Magic's `getcell` without options put each cell's lower-left corner at the box, which shifted every
capacitor unit by half its size, gave a Slt.c.M5 error and lost a dummy. `getcell NAME child 0 0`
places each cell by its origin.

Substrate contact row without its implant
-----------------------------------------
A contact strip painted without pSD around it gave Cnt.c and Cnt.g2 errors for the Activ and pSD
enclosure of each contact. A 1.4 um pSD strip with the 0.6 um contact row inside fixed it. The strip
must stay clear of the npn13G2 cell's own ring, because where the two merged LU.d1 flagged the
whole ring as uncontacted.

Spacing check blind to wide lines of its own layer
--------------------------------------------------
With shielding on, KLayout's separation check between a metal layer and the wide part of the same
layer reported nothing, so scripts/check_rules.py missed the Metal2 strap 0.425 um beside each
1.85 um emitter plate. The script turns shielding off, and a test with a 0.5 um line beside a narrow
one covers the case.

Shorted dummy transistors stall the operating point
---------------------------------------------------
With the extracted core in the whole filter, ngspice's plain operating point failed at tt, gmin
stepping took 38 s, and most mismatch samples fell back to a transient operating point with a
singular matrix at the input resistor or inside a dummy npn13G2. The 36 dummy transistors around
the arrays have every terminal on vssa, so their inner nodes are held only by junctions at zero
bias. Without them the same decks converge in 2 s in every sample, with self-heating on or off.
The whole filter therefore simulates the project's own extraction, which is Magic's netlist less
the shorted dummies (build/lpf_core.extracted.spice, written by make). They carry no current, and
LVS drops them too.

Q short of its design value by base currents
---------------------------------------------
With Q7 to Q10 doubled, Q came out at 1.94 at tt against 2.0 by hand. The base currents of Q4, Q7
and Q8 add about 7.7 nA to the damping current and take 1% from Q3's current:
Q = sqrt(IE3 IE4) / (IE4 - Isrc + 2 IB4 + IC7 IB7 / IE8), and C1's wire load takes another 0.9%.
RNX2, the x2 sink's degeneration, is 2% longer (38.75 um), so the sink draws 27 nA less and Q is
2.049 at tt, 2.026 at slow_cold and 2.064 at fast_hot (schematic, ac bench).

No weak node behind the rshunt shift
------------------------------------
With rshunt = 1e11, fo moved 0.4% and Q 1.3% at fast_hot, which looked like a node held at pA per
volt. Comparing operating points with and without rshunt, no node moves by more than 4.6 mV. The
shift is the load itself: 1e11 ohm on each of the roughly 336 internal nodes of the core's units
draws about 10 pA a node, which is near the base currents that set Q (fo -0.92%, Q -2.4% at tt).
There is no circuit fault to mend there, and rshunt stays out of the benches.

Sixteen seeds understate sigma
------------------------------
At tt, 16 seeds gave sigma(fo) 1.73% and sigma(Q) 1.56%, and 48 seeds 2.37% and 2.42%, against a
hand budget of 2.26% and 3.45% (schematic, ac bench). A sigma from 16 samples has a spread of
about 18% of itself, and these seeds fell low. The 3 sigma rows are therefore read with the budget
in doc/design_review.rst beside them.

Core collectors under an hv NMOS cascode
----------------------------------------
Q2, Q3 and Q8 share ccol. Under the hv NMOS cascode, whose VGS is 0.8 to 1.0 V with body effect,
ccol sat 0.4 to 0.5 V below the bases of these devices: VCE 0.17 V at rest at slow_cold and 0.08 V
for Q8 at m = 1. Three npn13G2 followers QCC with their bases on vcas now set ccol, and the replica
stack that sets vcas gets an npn13G2 diode QCR in place of the NMOS, so that ccol = vcas - VBE sits
at 1.355 V at slow_cold, 1.420 V at tt and 1.509 V at fast_hot (schematic operating point). The
smallest VCE in the 10 kHz tone at m = 0.44 is 0.407 V at slow_cold (extracted core, sine bench).

Trim code moves the cascode line
--------------------------------
With RCAS fixed, the trim code moves Io and with it Io times RCAS, which sets vcas. At code +3 and
slow_cold the vcas feed MPFM went into triode, and at codes -3 and -4 and fast_hot QCC's VCE rose
to 1.43 to 1.53 V. RCAS is now split like the PTAT trim string and switched by the same pins, so
Io times RCAS holds at every code: at slow_cold, code 011, MPFM keeps 0.187 V against 0.190 V at
000, and at fast_hot, code 100, QCC's VCE is 1.224 V (whole filter with the extracted core,
operating points outside the benches).

Self-heating of extracted transistors
-------------------------------------
Magic writes npn13G2 without selft, so the extracted core ran with the kit's self-heating node on,
while the schematic sets selft=0. At about 1 uW a device heats by millikelvin, but ngspice printed
that the model's temperature limiting received NaN, and 3 of 16 fast_hot seeds failed their
operating point. make now sets selft=0 on every extracted npn13G2, as the schematic does.

Full-scale THD is set mostly outside the core
---------------------------------------------
Raising ccol lifted the smallest VCE at m = 1 and slow_cold from 0.08 V to 0.345 V, but THD at
m = 1 stayed at -35.3 dB there (extracted core, sine bench). The extracted core alone, fed by an
ideal 10 kHz current at m = 1 from the core bench's sources at slow_cold, gives -40.7 dB (-59.6 dB
at m = 0.44), so most of the full-scale distortion comes from the input stage and the output
mirror, where the degenerated PMOS pair runs one side to near zero current at m = 1. Those two
blocks were not run alone at m = 1. The stretch row thd_full_scale prints the figure; the
specification's THD row at m = 0.44 is met.

Operating point at fast_hot on the extracted core
-------------------------------------------------
With the extracted core, every bench at fast_hot and the input common mode of 0.75 V failed its
operating point with a singular matrix at the input resistor's midpoint, while the 0.6 V and
0.85 V runs converged; with the guesses left out, tt failed instead. The recorded attempts, in
order:

1. The input resistor's nodes left out of the guesses (schematic): fast_hot seeds 7 and 15 then
   converged, but on the extracted core 3 of 16 fast_hot seeds and the nominal runs failed.
2. selft=0 on the extracted npn13G2 ("Self-heating of extracted transistors"): the model's NaN
   message went away, and 4 of 16 fast_hot seeds and the nominal ac run still failed.
3. One guess set for each input common mode (0.6, 0.75 and 0.85 V) at each corner, picked by the
   deck's vcm, in place of the mean of the two ends: the nominal runs converge at tt and slow_cold,
   and so do all 16 seeds there.

Also run and rejected: KLU (the nominal runs converge, but 10 of 16 fast_hot seeds fail, and
ngspice's noise analysis does not run with it), a transient operating point with the supply ramped
(it landed on a state with fo 120 kHz and Q 0.56), a larger iteration limit, reltol 1e-3, the
input resistor's wells on vssa, and guesses for the nodes inside the kit's subcircuits.

At fast_hot the outcome moves with the fourth decimal of the guesses: one set left the 0.85 V runs
and seeds 3, 7 and 12 without an operating point, and the set written after MKICKC was added,
which differs only in that decimal, leaves the loops bench and seed 10. The failures sit in
Newton steps through the internal nodes of the kit's rppd and PSP devices, which no guess
reaches, and no weak node of the circuit shows in them ("No weak node behind the rshunt shift").
The runs without an operating point stay in signoff/pending with the figures of the others.

Crossing with the wrong guesses
-------------------------------
The guesses pick their set by the supply, so ss at 2.75 V and 0 C started from fast_hot's set and
had no operating point in any bench. crossings/crossings.toml now names the set of the corner's own
process and temperature (op_guess = 2 or 3), and ss at 2.75 V converges (fo 48.89 kHz, Q 2.023,
`make crossings`).

Bias held off by the slow cascode line
--------------------------------------
At the crossing of ss, 2.25 V and 85 C, iout took 50.4 us to reach 90% of its value, over the
50 us row, and 49.9 us at slow_cold. The start-up kick pulled vbp down, but vbpc, with its 3.75 pF
to vdda, slewed down at 0.1 V/us on the sink's own current, and the PTAT cell stayed off until
about 17 us, 7 us after the supply ramp. MKICKC, a copy of the kick device on vbpc, pulls both
lines down together: at slow_cold the bias t90 falls from 18.5 to 9.8 us and the output t90 from
49.9 to 42.0 us, and at the crossing from 50.4 to 42.6 us (startup bench, extracted core, signoff
run and `make crossings`). The output is then set by
its own ring: the core wakes with an overshoot near twice the final value, and at Q = 2 and 48 kHz
the ring decays by 10 in about 30 us.

Circuit faults under the extracted core
---------------------------------------
Once every row simulated the extracted core, the two planted circuit faults, written as slips in
the core's schematic, stopped the rows with an error: the extraction no longer matched the patched
schematic, so no row could fail on its figure. Each slip is now made in both the schematic and
layout/lpf_core.tcl, as a designer who sized the array wrong would make it, and the fault's build
draws and extracts the core again.

Budget decks without the fixture's root
---------------------------------------
The first budget bench run stopped in its whole-filter deck: benches/fixture.spice reaches the top
level through $ROOT, which signoff sets for its own deck runs and not for a command bench's
ngspice. benches/budget.py now passes ROOT, the project's folder, to every ngspice it starts.

Floating nets in the capacitor-only run
---------------------------------------
The run of the core's capacitors alone had no operating point ("singular matrix, check node c4"),
because the extracted coupling capacitors from x1 and x2 reach c4 and m9, which touch no other
device in that deck. The deck now sets rshunt to 1e15 ohm, a conductance far below the 0.6 uS of
100 pF at the 1 kHz of the measurement.

Per-device noise of the whole filter
------------------------------------
The budget's split was meant to be checked against ngspice's own split, from the integrated
contribution of each noise generator that .noise writes when it is given points per summary. Those
contributions did not add up to onoise_total (their sum was about 0.07 V against 1.14 nV at tt), so
they were left out. The bench takes each block's noise from that block run alone instead.

Raising the SNR from outside the core
-------------------------------------
The stretch row asks for 50 dB at m = 0.44 from the budget. The budget bench at tt
(`signoff sim signoff/ilotra.toml budget --corner tt`, extracted core) gives 1.283 nA at m = 0.44 and 10 kHz, for 47.90 dB against an output tone of 318.5 nA rms.
The split at m = 0 puts 0.966 nA in the core's shot noise and 0.597 nA in bias_sources, 0.317 nA
in vi_input, 0.289 nA in ptat_bias (through vbp) and 0.210 nA in out_mirror. The largest single
source outside the core is the 2 Io sink at x2 (0.416 nA), whose white level of 8.4e-25 A^2/Hz is
2.6 times 2 q Io. The next are the source into h (0.318 nA, which enters state 1 with a weight of
2c = 3) and the input stage (0.317 nA).

The gains below are taken from that split, as the total with one source removed.

=====================================  ==============
Change                                 SNR gain at tt
=====================================  ==============
x2 sink silent                         0.53 dB
source into h silent                   0.30 dB
vi_input silent                        0.30 dB
every block outside the core silent    2.1 dB
=====================================  ==============

The sink has 0.3 V at slow_cold for its NMOS and 0.1 V of degeneration, so its noise can't be
halved in bias_sources without the headroom that the core needs. Even a silent sink gives less
than the 1 dB that a change in one leaf must be worth, and with every other block silent the
core's own shot noise (1.008 nA at m = 0.44) still leaves 49.996 dB. The row can only be reached
through the core, where the SNR rises as C and Io grow together at a fixed fo (3 dB for twice the
capacitor area and core current). No circuit was changed, and the row stays in signoff/pending.

Model bench decks without the project's root
--------------------------------------------
The model bench composes its decks from benches/ac.sp and its own decks, and benches/fixture.spice
includes the top level through $ROOT. In a command bench signoff does not expand it, so ngspice
stopped with "Cannot read environmental variable ROOT". The bench now runs ngspice with ROOT set to
the project's root, the folder it starts in, so a fault's copy reads its own files.

Model parameters read as NaN
----------------------------
The first model run gave a record of NaN. The plusargs were written with Python's repr of numpy
values ("np.float64(1.00176e-06)"), which Icarus refuses with only a warning and leaves the value
unset. Every plusarg is now formatted as a plain number, and the record reader fails on any value
that is not finite.

Device currents behind bracketed names
--------------------------------------
The schematic netlists name arrayed devices XQ2[0] and so on, and ngspice's @device[ic] syntax cannot
address a name with brackets. Io is read instead from XMN2, the Q2 collector cascode, whose name
has none, and the core's state currents come from an operating point written with savecurrents to
an ASCII raw file, where every device current is listed under its full name.

Core alone below the formula
----------------------------
With ideal 1 uA sources the extracted core gives fo 58.62 kHz at tt (the core bench's deck, run
outside signoff), 4.7% below Io/(2 pi C UT) with UT = kT/q. The npn13G2 emission coefficient is
1.018, and delta-VBE/ln 8 of the PTAT pair (26.41 mV at tt against 25.87 mV for kT/q) carries it
into the model. The state currents of Q3 and Q4 at DC (0.9866 and 1.000 uA) give the model a further
0.67% at tt. The rest of the core's shortfall, about 2.7%, was not traced to a device. The whole
filter runs 0.6% above the core alone scaled to its Io, and against it the model's fo lies within
0.72% at every corner (model bench, signoff sim, extracted core), so no further term was added.

Swept sine runs multiplied by the rows' own settings
----------------------------------------------------
The first THD against modulation plot ran `signoff sim ... sine --at modulation=...` and drew 15
points for 5 levels: signoff combines a sweep given with --at with the at settings of every row of
the bench, so each level also ran at both ends of the common-mode range, and the full-scale row's
modulation = 1 joined the tone sweep. scripts/datasheet_plots.py now keeps only the run folders
that the sweep alone names (tt_modulation_0.44, tt_tone_30000.0) and fails when none is left. The
extra runs still cost simulation time, 10 of the 15 sine runs of the modulation sweep.

Source headroom under vbpc
--------------------------
vbpc came from a 4u/5u PMOS diode under one unit of rppd, which in weak inversion stands only about
n UT ln 5 above the VSG of a 20u/5u cascode. Every PMOS main on vbp therefore ran 10 mV short of its
Vdsat at every corner (Vds 0.117 V against 0.130 V at slow_cold), and the x1 half source, two mains
and two cascodes in series, ran its upper devices at 0.03 to 0.09 V. RC above the diode now has 1.6
unit lengths (b = 15), which puts vbpc 0.16 to 0.21 V lower, and the x1 half source is one 20u/10u
main under one 20u/10u cascode. The mains keep 97, 110 and 139 mV over Vdsat at slow_cold, tt and
fast_hot (idle bench, signoff sim, extracted core).

The lower vbpc took the output mirror's input cascodes (M4, M5) out of saturation at fast_hot, with
Vds 0.147 V against 0.153 V, because the mirror's 10u/2u mains stand 0.15 V below a unit's VSG.
Mains of 6u/3.5u have the same gate area and about 0.1 V more VSG. The input cascodes then keep
96 mV at fast_hot and the collector cascode M1 below them 91 mV at slow_cold, where 5u/4u mains had
left M1 64 mV.

The 1 MHz ripple at slow_cold stayed at 0.848% of full scale against 0.845% before (ripple bench),
so the sources' lost output resistance was not what sets it. THD at m = 0.44 (-57.46 dB at
slow_cold), noise (1.502 nA at fast_hot), both start-up times and the PTAT loop gain (-9.09 dB at
slow_cold) moved by less than 1%.

The smallest margin is now that of the x2 sinks and their reference MNREF, 56 mV at slow_cold. Their
drains sit 0.1 V of degeneration below vlift, and raising vlift would take the same room from the
cascode of the b source, which keeps 103 mV there.

With the operating-point guesses stored for the old vbpc, the idle bench found no operating point at
fast_hot. Guesses written again by ``make spice/op_guess.spice`` fixed it at the middle common mode,
but with them the idle, ac and sine benches still find none at fast_hot and vcm = 0.6 V. The same
decks converge with the guesses turned off (op_guess = 0), and the sine deck then gives -62.60 dB of
THD there, so the failure lies in the guesses and not in the circuit.

Core stopband floor above 2 MHz
-------------------------------
The ac bench, run to 100 MHz on the extracted core, rose to -42.7 dB (re DC) from 3 to 30 MHz at
tt. C1 returns the unfiltered state current of Q3 into vlift, so vlift moved by 5.8 mV per volt of
vid at 3 MHz, and b5, held by about 80 fF to vssa (the b5 rail, the source's drain, the collector
substrate junctions of Q5), lagged it. Cw23 from b to b5 and the collector-base capacitance of Q6
into c6 added to it. The first sizing for mismatch, 32 instances in each of Q1 to Q6, made the
schematic core reach -37.6 dB. The fix has four parts, and each was tried alone on the extracted
netlist before it was drawn:

- CBX, 7.35 pF from b5 to x2. Q5 carries a constant Io, so b5 follows x2 at every frequency
  without the capacitor carrying signal, and a current into b5 now moves it by C/CBX.
- The dummy ring of C1 and C2 has its top plates on a vssa ring of TopMetal1, which puts 24 pF
  from vlift to vssa with no MIM area added. CDEC adds two 6.25 pF units, which keeps the core's
  MIM area at 163,100 um2 against the 174,800 um2 that MIM.gR recommends.
- Q5 and Q6 have 8 instances each, not 32. Their capacitance scales with the count, and at 16 the
  schematic reached only -56.0 dB at tt.
- c6 and b5 are the lowest rails and run only where Q5 and Q6 are, so no strap of a, afb or b
  crosses c6. The input rails a, afb and b lie highest, and C3 and CBX sit right of the arrays,
  over Metal3 strips on vlift that take the substrate capacitance of CBX's bottom plate and of
  b5's wiring.

After the fix the stopband is -58.8 dB at tt, -60.5 dB at slow_cold and -56.6 dB at fast_hot
(`signoff sim signoff/ilotra.toml ac`, extracted core). At fast_hot the rest is mostly the filter
itself, whose response at 3 MHz is -64.6 dB there, and b5 against x2. The crossing of slow
devices with fast passives (`signoff sim crossings/crossings.toml ac`) gives -55.1 dB, the least
margin found.

With the stored operating-point guesses, written for the smaller Q1 to Q6, the crossing of ff at
2.75 V and 0 C found no operating point, where the old core had found one. Guesses written afresh
by scripts/make_op_guess.py for the new core reach it (fo 73.144 kHz), so spice/op_guess.spice
must be written again from this core.

The first drawing of the vssa ring failed DRC on TV1.d, as its TopMetal1 enclosed the TopVia1 by
less than 0.42 um. The drop from the ring to the substrate ring is now 3.3 um wide.

Output DC error over mismatch
-----------------------------
The idle bench gave an offset of -273 to +361 nA over 16 seeds at tt, sigma 166 nA. With
mismatch left on in one group at a time (mm_ok=0 on every other device, same 16 seeds), the
sigma was 166.8 nA for Q1 to Q6, 30.1 nA for Q7 to Q10, 8.1 nA for vi_input, 5.9 nA for
bias_sources, 5.6 nA for out_mirror and 1.5 nA for ptat_bias. The DC gain is
(IS3 IS4 IS6)/(IS1 IS2 IS5), and the npn13G2 model gives each instance a 10% sigma of area, so
Q1 to Q4 now have 32 instances and Q5 and Q6 have 8, the most the stopband allows. The spread is
-132 to +96 nA, sigma 65.5 nA (`signoff sim signoff/ilotra.toml idle --corner tt --samples 16`,
extracted core).

A trial with 32 instances in Q5 and 8 in Q6 gave a DC gain of a quarter. The counts must keep
N3 N4 N6 = N1 N2 N5, so Q5 and Q6 always have the same count.

Core bench levels from replica bias
-----------------------------------
benches/core.sp took vlift, ccol and c6 from levels typed per supply. It now sets them with bench
copies of the filter's own bias at Io = 1 uA: the lift reference resistor, the vcas stack at code
000 with one collector follower, and the output mirror's input cascode. The levels are 0.289,
1.349 and 1.085 V at tt, 0.317, 1.469 and 1.163 V at slow_cold, and 0.263, 1.183 and 0.946 V at
fast_hot. They differ from the whole filter's, whose Io is 0.83 to 1.33 uA, but core_q moved by
less than 0.002 at every corner against the typed levels.

Operating point from a dead start
---------------------------------
With the stored guesses turned off, the whole filter had no operating point at tt: dynamic gmin
stepping failed, true gmin stepping stopped on a singular matrix at xinput.rm, and source stepping
failed (the ac bench's deck at tt with op_guess = 0, extracted core). Newton's iteration alone,
with gmin and source stepping off, turned every node to NaN in its first iteration. The smallest
deck that does so is the x1 half source of bias_sources alone (XRPX1, MPX1A, MPX1B, MCX1A and MCX1B)
with vdda, vbp, vbpc and x1 held at their tt levels: the same stack behind an ideal 500 kohm also
goes to NaN, and three of its four PMOS converge. The other leaves alone, fed with ideal bias,
converge by gmin stepping. The whole filter fails from zero because vbp and vbpc start at 0 V, which
turns every PMOS source fully on. With only vbp, vbpc and vbn started near their levels
(VDD - 1.06 V, VDD - 1.25 V and 0.74 V, up to 60 mV from the live values), dynamic gmin stepping
converges in a few seconds at tt, slow_cold and fast_hot (client bench, fo 59.11, 48.88 and
72.68 kHz).

Where Newton's iteration fails, the operating point is decided by gmin stepping, and the stepping
does not start from the guesses: it first loads every node with up to 1 mS and follows the solution
down from there. Its path passes states in which M3 to M6 of vi_input are off and sp, rm and sn,
with the inner nodes of R3 and R4, are held by gmin alone, and at tt seed 6 it stalled near
4e-10 S (ngdebug trace). Whether the path gets through depends on the start to the last decimals,
which is why the failing runs moved with the fourth decimal of the stored guesses. At fast_hot, a
start from a 60 us supply ramp stopped on a singular matrix inside R3 (xinput.xr3.nr1#i2), while
the same deck with 1 Gohm from rm to vssa converged (fo 72.654 kHz).
M10, a 0.3u/50u NMOS from rm to vssa on vbn, now gives rm that path in the circuit. It draws
5.7 nA (vi_input alone at its tt levels), half from each side, so the current into a moves by
0.01 nA, and the same deck converges with it (fo 72.654 kHz, Q 2.057, ac bench at fast_hot,
extracted core). The rows of the input stage hold at slow_cold, where they have the least margin:
THD -57.49 dB at m = 0.44 (-57.52 and -57.49 dB at 0.6 and 0.85 V common mode), -35.28 dB at
m = 1 as before, ripple 0.0156% at 10 kHz and 0.845% at 1 MHz (sine and ripple benches, signoff
sim, extracted core).

The stored guesses are gone. Before its own analyses, every bench now ramps the supply from zero
for 100 us and starts its operating point from the node voltages at the end of that ramp, on the
nets of the top level and the inner nets of the five leaves (94 nets). At tt and slow_cold Newton's
iteration then converges at once, with no gmin stepping. The core's inner nets c4 and m9 are needed
for that: with the other 92 nets alone, every run went through gmin stepping and tt seed 6 had no
operating point (ac bench, 16 seeds), and with c4 and m9 added the same seed converged by Newton's
iteration alone.

At fast_hot Newton's iteration from the same start still does not converge, and gmin stepping
decides the operating point, with the outcome described above. The cause is the kit's model, not
the circuit: ngspice's VBIC convergence test does not settle with the npn13G2 card at the hbt_bcs
corner and 85 C, where cornerHBT.lib scales the emitter resistance by vbic_re = 0.73. The node
voltages themselves settle far below vntol, and a looser abstol, reltol or vntol does not help, so
the iteration limit runs out on the device's own test.

The runs below find that card. They are copies of the two decks that
`signoff sim signoff/ilotra.toml ac --corner fast_hot --samples 16` wrote, the nominal one and the
one of seed 4, which has no operating point (schematic blocks with the extracted core, before the
trimmed vref string and the out_mirror change of "Headroom at every trim code"). Each copy
differs from the deck as run in one place and ran by hand in ngspice with the same start file. A
library at typical is the kit's typical section of the same corner file, its mismatch section for
seed 4. For the hbt_bcs factors the copy carries the section's parameters itself, with one factor
set to 1.0, ahead of the `.include` of sg13g2_hbt_mod.lib (sg13g2_hbt_mod_mismatch.lib for seed 4),
as the corner file does. For one block, `.param vbic_re=1.0` inside that block's subcircuit gives
its npn13G2 instances typical re, since ngspice passes the parameter down to the instances within.
The kit was not edited. Newton tells whether the bench's operating point converged without gmin or
source stepping, and the operating point column gives the ac bench's fo where there is one.

========================================  =======  ===============  =======  ===============
Change in the copied deck                 Nominal                   Seed 4
----------------------------------------  ------------------------  ------------------------
\                                         Newton   Operating point  Newton   Operating point
========================================  =======  ===============  =======  ===============
none, the deck as run                     no       yes, 72.32 kHz   no       no
MOS lv library at typical                 no       yes, 72.03 kHz   no       yes, 73.95 kHz
MOS hv library at typical                 no       yes, 72.30 kHz   no       yes, 74.24 kHz
HBT library at typical                    yes      yes, 71.85 kHz   yes      yes, 73.77 kHz
resistor library at typical               no       yes, 65.17 kHz   no       yes, 66.92 kHz
diode library at typical                  no       yes, 72.32 kHz   no       no
capacitor library at typical              no       yes, 65.24 kHz   no       yes, 67.00 kHz
27 C                                      yes      yes, 72.89 kHz   yes      yes, 74.78 kHz
hbt_bcs written into the deck, unchanged  no       yes, 72.32 kHz   no       no
hbt_bcs, vbic_re = 1.0                    yes      yes, 72.32 kHz   yes      yes, 74.26 kHz
hbt_bcs, vbic_cje = 1.0                   no       yes, 72.29 kHz   no       yes, 74.24 kHz
hbt_bcs, vbic_cjc = 1.0                   no       yes, 72.27 kHz   no       yes, 74.21 kHz
hbt_bcs, vbic_cjcp = 1.0                  no       yes, 72.31 kHz   no       no
hbt_bcs, vbic_is = 1.0                    no       yes, 72.19 kHz   no       yes, 74.13 kHz
hbt_bcs, vbic_ibei = 1.0                  no       yes, 72.10 kHz   no       yes, 74.04 kHz
hbt_bcs, vbic_rcx = 1.0                   no       yes, 72.32 kHz   no       yes, 74.26 kHz
hbt_bcs, vbic_rbx = 1.0                   no       yes, 72.32 kHz   no       yes, 74.26 kHz
hbt_bcs, vbic_tf = 1.0                    no       yes, 72.32 kHz   no       no
hbt_bcs, every sgp_mpa factor = 1.0       no       yes, 72.32 kHz   no       no
vbic_re = 1.0 in ptat_bias                no       yes, 72.32 kHz   no       yes, 74.26 kHz
vbic_re = 1.0 in lpf_core                 no       yes, 72.32 kHz   no       yes, 74.26 kHz
vbic_re = 1.0 in ptat_bias and lpf_core   yes      yes, 72.32 kHz   yes      yes, 74.26 kHz
vbic_re = 1.0 in bias_sources             no       yes, 72.32 kHz   no       no
========================================  =======  ===============  =======  ===============

Newton's iteration converges with the HBT library at typical, at 27 C, and with vbic_re = 1.0
alone, and with nothing else. Within one deck it needs typical re on the npn13G2 of ptat_bias and
lpf_core together. vbic_re barely moves the operating point: fo changes by 0.5 Hz in the nominal
deck, and seed 4, which has no operating point as run, lands on 74.26 kHz and Q 2.108. Where
Newton's iteration does not converge, gmin stepping reaches seed 4 after some changes and not
after others, unrelated to what the change does. Changes that leave the DC equations and the
supply ramp alone (the diode library, which no device uses, and the sgp_mpa factors of pnpMPA)
fail exactly as the deck as run does, while any change that moves the ramp's end state by a little
gives gmin stepping another path. The rows cannot take a deck with typical re, because the kit's
cards and the corners stay as they are, so the step bench of the next section stands in for the
runs without an operating point.

Figures from `signoff sim signoff/ilotra.toml ac --samples 16` and the loops bench at each corner,
run as in `make robustness` (extracted core, M10 in place, 94-net start). In these runs Vramp had
the wrong sign, so the start-up transient began with vdda at twice the supply, falling to the
supply in 10 us, rather than rising from 0 V. The operating points themselves are DC solutions and
do not depend on that start, but which runs converge can:

============  ============================  =================  ===============  ===================
Corner        Runs with an operating point  fo, kHz            Q                loops, deg
============  ============================  =================  ===============  ===================
tt            17 of 17                      57.33 to 60.90     1.965 to 2.207   75.43
slow_cold     17 of 17                      47.41 to 50.35     1.944 to 2.197   71.82
fast_hot      14 of 17 (seeds 4, 6, 10)     70.48 to 74.89     1.982 to 2.196   75.30 (68 s)
============  ============================  =================  ===============  ===================

Seed 10 at fast_hot, one of the runs that the mismatch rows at the extremes need, was without an
operating point in these runs, and so were seeds 4 and 6. Every figure that was measured lies inside
its row.

With Vramp corrected, fast_hot was run again (ac bench, 16 seeds, and loops): 14 of 17 runs have an
operating point, seed 10 among them (fo 74.168 kHz, Q 2.141), and seeds 1, 13 and 14 have none.
fo spans 71.31 to 74.89 kHz and Q 1.982 to 2.196 over the others. The loops bench gives 75.30
degrees and takes 67 s. Which seeds fail changed with the start, so the fast_hot operating point
still hinges on gmin stepping until Newton's iteration converges there from the ramp's end. The
crossing ss, 2.75 V, 0 C has an operating point in all four benches with the corrected ramp
(fo 48.892 kHz, Q 2.023, 75.70 degrees), and the startup bench at tt gives the same start-up times
as before (8.84 and 35.55 us).

Two other starts were tried and rejected: ngspice's transient operating point with a 150 us supply ramp in a plain
deck gave fo 98.07 kHz and Q 0.571 at tt, a state that is not the operating point, and a start on
the 13 nets between blocks alone left the loops bench at fast_hot without the operating point of
its first ac analysis.

With the larger Q1 to Q6 and the lower vbpc merged, the ac bench over 16 seeds at fast_hot still
left 2 runs without an operating point (seeds 6 and 15, 100 us ramp at a 10 ns step, signoff sim).
The ramp cost about 55 s of every bench run, which would have taken CI past 20 minutes. A 60 us ramp
at a 50 ns maximum step gives the same ac response to within 4e-6 at slow_cold (nominal and seed 3)
and tt, and the ac run at slow_cold takes 9 s instead of about a minute (one thread, hand runs of
the signoff decks). With it, seed 6 at fast_hot reaches its operating point through true gmin
stepping (peak gain 2.199 of DC at 70.8 kHz). A hand run of seed 15 with `.option rshunt=1e12`
also converged, and one of seed 6 did not; rshunt is not used. The start-up bench at slow_cold
gives the same t90 (9.81 and 41.94 us) after the shorter ramp. The figures of the 48 runs after
this change are under "Robustness runs" below.

Step response in place of the operating point
---------------------------------------------
The step bench measures fo and Q without solving an operating point, for the runs that ngspice's
DC solution leaves without one. Like the startup bench, it ramps the supply from every node at zero.
At 150 us it steps vid by 20 mV in 100 ns and records iout for 100 us more. benches/measure.py fits
one damped pole pair, a level plus exp(-s t) (a cos wd t + b sin wd t), to the record from 1 us
after the step, and gives fo = sqrt(s^2 + wd^2) / 2 pi and Q = pi fo / s. It refuses a record
that drifts by more than 1% of the step's change in the 20 us before the step, one that moves
against the step, and one that a single pole pair does not fit within 2% rms. A 40 mV step moved
fo and Q at tt by 0.01%, so the response is linear at 20 mV.

The bench lives in robustness/transient.toml, which includes the sign-off configuration, so CI's
sign-off run does not pick it up; `make robustness` runs it at fast_hot. Each figure below is a
`signoff sim` run of the step bench (schematic blocks with the extracted core, on the same circuit
as the table above), compared with
the ac bench's run at the same corner and seed. Where the ac bench has no operating point, the
figure in brackets and the comparison come from the ac bench's copied deck with vbic_re = 1.0, as
in the table above; for code 111 that copy is of the ac bench run with `--at trim_code=7`, which
has no operating point either, as the trim bench has none at that code.

===================================  ==============  ==============  ==============  ==============  ================================
Runs                                 ac fo, kHz      Step fo, kHz    ac Q            Step Q          Step against ac, fo and Q
===================================  ==============  ==============  ==============  ==============  ================================
fast_hot, nominal                    72.32           72.57           2.052           2.046           +0.36%, -0.29%
fast_hot, 15 seeds with an op point  68.66 to 74.64  68.91 to 74.91  1.948 to 2.146  1.943 to 2.141  +0.33 to +0.37%, -0.22 to -0.31%
fast_hot, seed 4                     none (74.26)    74.52           none (2.108)    2.102           +0.35%, -0.28%
fast_hot, code 111                   none (67.18)    67.43           none (2.046)    2.041           +0.38%, -0.25%
tt, nominal                          58.86           59.05           2.037           2.031           +0.33%, -0.30%
tt, 16 seeds                         55.87 to 60.78  56.06 to 60.98  1.920 to 2.150  1.915 to 2.144  +0.30 to +0.34%, -0.20 to -0.28%
===================================  ==============  ==============  ==============  ==============  ================================

The step bench reads fo 0.30 to 0.38% higher and Q 0.20 to 0.31% lower than the ac bench in
every run, seed 4 and code 111 included. The offset lies in the ac bench's measure, which takes fo
where the phase reaches -90 degrees and Q from the gain there, so the lag of the poles above the
pair moves both. A pole pair with a pure delay, fitted by hand to the nominal ac responses up to
400 kHz, gives 72.59 kHz and 2.045 at fast_hot and 59.09 kHz and 2.029 at tt, within 0.1% of the
step bench, with 29 and 31 ns of delay. Over all 16 seeds
at fast_hot the step bench gives fo 68.91 to 74.91 kHz (mean and 3 sigma 68.01 to 77.67 kHz) and
Q 1.943 to 2.141 (1.891 to 2.228), inside the mismatch rows, and at code 111 fo 67.43 kHz.
Each step run takes about a minute on one thread, against about 30 s for the ac bench.

Client deck start
-----------------
The fifteen start lines of the README had been run in one plain deck only. benches/client_variants.sp
places the top netlist alone in the variants that an integrator may write: the supply straight or
through 10 ohm, the inputs from two independent sources or from one differential source through two
controlled sources, each pin through 1 kohm, and the trim pins tied to vssa or through 1 kohm. Each
of these eight decks runs with no start, with the fifteen lines, and from the end of a supply ramp
(start_lines 0, 1 and 2). For the ramp start the deck ramps its supply from 0 V in 10 us, stops a
60 us transient at 59 us, writes every node with ngspice's wrnodev, and runs a copy of itself with
those values as .nodeset lines (benches/ramp_start.py writes the copy). That is the start that the
README gives.

`make robustness` runs the 24 decks through `signoff sim robustness/client.toml` at tt, slow_cold
and fast_hot (extracted core, other blocks schematic, with the trimmed vref string and the out_mirror
of "Headroom at every trim code"). scripts/robustness.py calls a run live when Io lies within 20% of
its corner's value (1.0, 0.83 and 1.33 uA), iout within 10% of Io, and vlift between 0.15 and 0.5 V.
Every run that converged is live and sits on the same point at its corner: Io 1.0018, 0.8273 and
1.3344 uA, fo 58.98, 48.78 and 72.50 kHz, Q 2.034, 2.012 and 2.049 at tt, slow_cold and fast_hot.
The table gives how each run reached it.

====================================  ==============  ==============  ==============
Supply, inputs, trim pins, start      tt              slow_cold       fast_hot
====================================  ==============  ==============  ==============
straight, independent, tied, none     none            gmin stepping   gmin stepping
straight, independent, tied, lines    gmin stepping   gmin stepping   gmin stepping
straight, independent, tied, ramp     Newton          Newton          gmin stepping
straight, independent, 1 kohm, none   none            gmin stepping   gmin stepping
straight, independent, 1 kohm, lines  gmin stepping   gmin stepping   gmin stepping
straight, independent, 1 kohm, ramp   Newton          Newton          gmin stepping
straight, controlled, tied, none      gmin stepping   gmin stepping   gmin stepping
straight, controlled, tied, lines     none            gmin stepping   gmin stepping
straight, controlled, tied, ramp      Newton          Newton          gmin stepping
straight, controlled, 1 kohm, none    gmin stepping   gmin stepping   gmin stepping
straight, controlled, 1 kohm, lines   none            gmin stepping   gmin stepping
straight, controlled, 1 kohm, ramp    Newton          Newton          gmin stepping
10 ohm, independent, tied, none       gmin stepping   gmin stepping   gmin stepping
10 ohm, independent, tied, lines      gmin stepping   gmin stepping   gmin stepping
10 ohm, independent, tied, ramp       Newton          Newton          gmin stepping
10 ohm, independent, 1 kohm, none     gmin stepping   gmin stepping   gmin stepping
10 ohm, independent, 1 kohm, lines    gmin stepping   gmin stepping   gmin stepping
10 ohm, independent, 1 kohm, ramp     Newton          Newton          gmin stepping
10 ohm, controlled, tied, none        gmin stepping   gmin stepping   gmin stepping
10 ohm, controlled, tied, lines       gmin stepping   gmin stepping   gmin stepping
10 ohm, controlled, tied, ramp        Newton          Newton          gmin stepping
10 ohm, controlled, 1 kohm, none      gmin stepping   gmin stepping   none
10 ohm, controlled, 1 kohm, lines     gmin stepping   gmin stepping   gmin stepping
10 ohm, controlled, 1 kohm, ramp      Newton          Newton          gmin stepping
====================================  ==============  ==============  ==============

From the ramp's end all 24 runs reach the live point, by Newton's iteration alone at tt and
slow_cold. At fast_hot Newton's iteration does not end from any start, because of the npn13G2 card
at that corner (see "Operating point from a dead start"), and gmin stepping from the ramp's end
reached the point in all eight decks. With no start 21 of 24 runs converge, and with the fifteen
lines 22 of 24. The runs without an operating point, each after dynamic and true gmin stepping and
source stepping failed, are:

- no start, tt: straight supply, independent inputs, trim pins tied or through 1 kohm;
- no start, fast_hot: 10 ohm supply, controlled inputs, trim pins through 1 kohm;
- fifteen lines, tt: straight supply, controlled inputs, trim pins tied or through 1 kohm.

Every converged run without the ramp went through gmin stepping, whose outcome turns on details that
leave the circuit alone. On the circuit before the headroom change, the same sixteen decks without
the ramp (commit 19b0375) failed in other places: with the lines 21 of 24 converged, three of them
failing at slow_cold, and without them 14 of 24.

No single line leads Newton's iteration astray. Op-only reruns of the eight slow_cold decks of that
earlier run (ngspice by hand on the decks that signoff wrote, with the start block swapped) gave
3 failures with all fifteen lines, and 3, 6, 3, 5 and 4 failures with the line of a, b, b5, c4 or
c6 left out. Starting the fifteen nets at their exact slow_cold levels still needed gmin stepping.
Newton's iteration converged without gmin stepping only when the inner nets of ptat_bias,
bias_sources, vi_input and out_mirror were started as well, which no short list can give an
integrator. Two other starts failed by hand at tt: ngspice's transient operating point with its own
supply ramp (optran with a 10 us ramp) stopped with a timestep too small, and the same over a pwl
supply ended on a dead state with Io below 1 fA. `.option nodedamping` with the fifteen lines left
two of eight slow_cold decks without an operating point. The README therefore gives the ramp start,
and keeps the fifteen lines only as a fallback with these counts.

benches/client.sp, with the fifteen lines, had no operating point at tt in the first whole run
after the headroom change (dynamic and true gmin stepping and source stepping failed). It now starts
from the ramp as the README gives it, and gives fo 58.98, 48.78 and 72.50 kHz at tt, slow_cold and
fast_hot, by Newton's iteration alone at tt and slow_cold (signoff sim of the client bench).

Robustness runs
---------------
`make robustness` ran on the design with the trimmed vref string and the present out_mirror
(extracted core, other blocks as schematics, make -j3). Its ac, loops and client runs ran in one
go; the step runs were run again through their own make targets after an interrupted first start,
followed by `make crossings` and the summary.

=========================  ================  =================  ===============  ==============
Runs                       With an op point  fo, kHz            Q                Loops, deg
=========================  ================  =================  ===============  ==============
ac, tt, 16 seeds           17 of 17          57.38 to 61.05     1.962 to 2.169
ac, slow_cold              17 of 17          47.47 to 50.51     1.935 to 2.158
ac, fast_hot               17 of 17          70.48 to 74.99     1.986 to 2.165
loops, three corners       3 of 3                                                74.57 to 77.94
step, fast_hot, 16 seeds   16 of 16          70.56 to 75.08     1.985 to 2.165
step, fast_hot, code 111   1 of 1            67.40              2.046
client decks, ramp start   24 of 24          48.78 to 72.50     2.012 to 2.049
client decks, no start     21 of 24
client decks, 15 lines     22 of 24
crossings, ac              6 of 6            47.66 to 73.36     1.984 to 2.055
crossings, loops           6 of 6                                                69.54 to 78.04
crossings, idle            18 of 18
crossings, startup         12 of 12
=========================  ================  =================  ===============  ==============

Every ac seed at fast_hot now has an operating point, by gmin stepping. The summary fails on the
five client decks without the ramp start that have none (section "Client deck start"). It checks
convergence and fo and Q, so the crossings' saturation and stopband figures of "Crossings at the trim
extremes" come from the crossings' own row report.

Headroom at every trim code
---------------------------
Every row ran at trim code 000 while a trimmed part runs at any code. The idle bench at code 011
(highest Io) and 100 (lowest Io) gave a smallest Vds - Vdsat of 106.8, 26.0 and 37.6 mV at 011 and
25.5, 22.4 and 33.1 mV at 100 at tt, slow_cold and fast_hot (signoff sim of the idle bench with
`--at trim_code`, extracted core, other blocks schematic). vref, and with it vlift, was Io times an
untrimmed 290 kohm, so vlift moved from 0.227 V at 100 to 0.366 V at 011 at tt. At 011 the raised
vlift lifted b and h into the b and h cascodes (MCB, MCH) while vbpc fell. At 100 the x2 sink and its
reference (MNX2A, MNX2B, MNREF), whose drains sit at vlift, ran out of room. out_mirror's input
cascode M4 at fast_hot and its collector cascode M1 at slow_cold came near the edge at 011.

The fix has three parts. RREF is now a string of four rppd at 5.32 times the segments of the PTAT
string, switched by the same trim bits, so vref is Io times 290 kohm at code 000 and holds at every
code (vlift 0.2904, 0.2909 and 0.2904 V at 000, 011 and 100, tt). With vlift fixed, the x2 sink at
011 carries 1.26 Io under the same drain voltage, so its degeneration and that of its reference went
from 0.1 to 0.07 V (71 mV measured at tt, 000). out_mirror now has the 0.2 V of degeneration that its
reason gives (R1 to R4 of two unit lengths at Io/2), and its devices were placed so that M1 and M4
both keep their room.

Three attempts came before the placement that holds:

1. R1 to R4 at l = 154u and b = 19, with M1 1u/4u and M2 10u/2u, left M1 at -301 mV at slow_cold,
   011. The resistor had four unit lengths, not two, so it dropped 0.4 V.
2. With the trimmed vref string, the 0.07 V sink, R1 to R4 at two unit lengths, M2 12u/2u and
   M1 1u/3u, every device kept at least 62.6 mV except M1 at slow_cold, 011 (0.8 mV).
3. M2 24u/2u with its well on its own source and 2u/1u cascodes raised node d so that M1 kept
   144 mV, but M4 fell to -36.5 mV at fast_hot, 011.

Node d sets both devices in opposite directions: M1 needs d high at slow_cold, where vdda is 2.25 V,
and M4 needs d low against vbpc at fast_hot. A sweep of the mirror at code 011 found which sizes
widen the sum of the two margins rather than move it (idle bench, M1 at slow_cold and M4 at fast_hot,
R1 to R4 of two unit lengths in every row):

=====  ========  =========  ======  ========  ===========  ===========
Run    M2        M2 well    M4      M1        M1 margin    M4 margin
=====  ========  =========  ======  ========  ===========  ===========
a1     12u/2u    vdda       4u/1u   1u/3u     0.8 mV       131.2 mV
a2     24u/2u    source     2u/1u   1u/3u     144 mV       -36.5 mV
v3     24u/2u    source     4u/1u   1u/3u     144 mV       -57 mV
v4     12u/2u    source     4u/1u   1u/3u     108 mV       -10 mV
v5     12u/2u    source     8u/1u   1u/3u     108 mV       -31 mV
v6     6u/2u     source     4u/1u   1u/3u     65 mV        49 mV
v8     4u/2u     source     4u/1u   0.5u/3u   51 mV        89 mV
v10    6u/3.5u   source     4u/1u   0.5u/3u   32 mV        115 mV
v11    5u/2u     source     4u/1u   0.5u/4u   78 mV        66 mV
v12    4u/2u     source     4u/1u   0.5u/5u   70 mV        89 mV
v13    5u/2.5u   source     4u/1u   0.4u/4u   64 mV        93 mV
=====  ========  =========  ======  ========  ===========  ===========

A narrow M2 and a long, narrow M1 widen the sum, the well of M2 on its own source moves d up by
removing body effect, and wider cascodes or a wider M2 narrow it. v12 is the one built. M1 leaves Q6
0.40 to 0.57 V of VCE over the three corners and codes. With it every source, sink and cascode keeps
at least 62.6 mV:

=========  ==================  ==================  ==================
Code       tt                  slow_cold           fast_hot
=========  ==================  ==================  ==================
000        93.0 mV (MNREF)     81.1 mV (MPFM)      115.1 mV (MNREF)
011        70.1 mV (MNREF)     62.6 mV (MNREF)     86.5 mV (MNX2A)
100        78.4 mV (MPX1)      68.3 mV (MPX1)      99.4 mV (MPX1)
=========  ==================  ==================  ==================

The rows sat_margin_trim_011 and sat_margin_trim_100 hold these two codes at every corner. At code
011 and slow_cold, the code that the trim search picks there, the other rows with little margin were
run once (signoff sim with `--at trim_code=3`): fo 61.66 kHz, Q 2.022, stopband -56.01 dB, gain at
10 kHz 1.0227, THD -57.00 dB at m = 0.44, smallest VCE during the tone 0.388 V, supply ripple
0.0231% at 10 kHz and 0.464% at 1 MHz, bias start-up 9.81 us and output start-up 41.85 us
(42.35 us at 2.25 V and 85 C). At code 000 the 1 MHz ripple at slow_cold reads 0.491%, against
0.502% before the mirror change.

Size reasons against the operating point
----------------------------------------
Three labels disagreed with the operating point and were mended to the measured figures (idle bench
at code 000 at each corner): the start-up leak MSU of bias_sources draws 39 nA at slow_cold, 84 nA at
tt and 120 nA at fast_hot, M10 of vi_input 4.2, 5.7 and 9.1 nA, and out_mirror's M1 now leaves Q6
0.40 to 0.57 V of VCE. out_mirror's R1 to R4, labelled 0.2 V of degeneration but of one unit length
at Io/2, were mended in the device instead, as above.

At fast_hot and code 000 the off trim switches XSBIT1 and XSBIT0 of ptat_bias leak 40.0 and 24.6 nA
(0.92 and 0.56 nA at tt). The idle bench at fast_hot gives Io = 1.3344 uA with them and 1.3271 uA
with both removed from a copy of the netlist, so their leakage raises Io by 0.55%, well inside the
fo rows.

Stopband after the mirror change
--------------------------------
The out_mirror of "Headroom at every trim code" has less capacitance at d, and the stopband at
fast_hot came up from -56.99 to -55.47 dB at the nominal run and to -54.66 dB in the worst of the
16 mismatch seeds (ac bench in `make robustness`; the stopband row is judged at the nominal run).
A MOS capacitor from d to vdda lowers the mirror's pole and recovers it: 10u/7u (about 0.3 pF)
gave -61.06 dB and fo 71.83 kHz at fast_hot, and 6u/6u (0.15 pF, 0.146 to 0.159 pF over 0.9 to
1.5 V of VSG at tt) gave -58.46 dB and fo 72.13 kHz (signoff sim of the ac bench, one run each).
With either, other benches at fast_hot lost their operating point through the npn13G2 card's
convergence test: the noise bench with 10u/7u, and the loops bench and the idle bench at code 100
with 6u/6u, which all converge without the capacitor. The capacitor was therefore left out, and
the stopband row keeps 0.47 dB at fast_hot. A change to out_mirror or to the fast_hot start must
recheck it, with the mismatch seeds.

Operating point at fast_hot after the headroom change
-----------------------------------------------------
With the trimmed vref string and the new out_mirror, every one of the 16 fast_hot seeds of the ac
bench and trim code 111 at fast_hot reach an operating point in the whole run and in `make
robustness`, although Newton's iteration still never converges there and gmin stepping decides each
of them. The four mismatch rows at fast_hot and fo_trimmed are therefore met and no longer pending:
fo 70.48 to 74.99 kHz and Q 1.986 to 2.165 over the 16 seeds, mean and 3 sigma 68.50 to 77.23 kHz
and 1.910 to 2.230, and 2.01% of fo error at the best code at fast_hot. ngspice is deterministic,
so the same netlist gives the same outcome in every run, but any change to the circuit or its start
can lose a run again. The step bench keeps checking those runs without an operating point: in
`make robustness` it reads fo 0.10 to 0.14% above the ac bench and Q within 0.09% on all 16 seeds,
and 67.40 kHz and Q 2.046 at code 111. The offset against the ac bench is smaller than the 0.30 to
0.38% of the runs in "Step response in place of the operating point", because the mirror change
moved the poles above the pair.

Run time of the whole sign-off
------------------------------
The first clean-clone CI run after the headroom change took 43 min, against 19 min before. The
ripple bench at fast_hot with the input common mode at 0.6 and 0.85 V took 749 and 1496 s, against
219 s at the nominal common mode, and the sign-off runs those common-mode runs after every nominal
one, so they set the end of the run. The 0.85 V run spent at least 9 min of its 1496 s in the
1 MHz transient, after its two operating points (gmin stepping) and the 10 kHz transient, so
ngspice spends the time on rejected steps in that transient at fast_hot. The largest steps of the ripple bench (2 to 5 ns at 1 MHz, 100 to 250 ns at
10 kHz) and of the sine bench (100 to 250 ns) were relaxed, which gives the same figures at tt
(ripple 0.39914 and 0.399147% at 1 MHz, 0.019872 and 0.019878% at 10 kHz, THD -58.84 and
-58.80 dB at m = 0.44, -38.70 and -38.74 dB at m = 1, signoff sim, one run each) and at fast_hot
(ripple at 1 MHz 0.311879 and 0.311883%). With them the clean-clone CI run took 28 min 57 s, its
sign-off of the filter 1339 s, and the 0.85 V ripple run at fast_hot 594 s in the run before it,
so the run still misses its 20 min. `.option itl4=40` in the ripple bench did not shorten that
run (over 700 s, stopped), so the transient needs another change. The clean-clone CI run after the
start-up follower on vcas took 22 min 26 s, with 1055 s for the filter's spec check and 119 s for
its faults. In it the ripple bench at fast_hot took 429 s and its common-mode runs 212 and 164 s
(times of the run folders' files), so those runs no longer set the end of the run, and it still
misses its 20 min.

Crossings at the trim extremes
------------------------------
`make crossings` now also runs the two trim-code saturation rows at its six crossings (extracted
core, other blocks schematic). Code 100 keeps at least 69.9 mV everywhere, but code 011 does not at
a low supply and high temperature: at ss, 2.25 V and 85 C the input stage's cascodes M3 and M4 of
vi_input run at -31.9 mV against Vdsat, with out_mirror's M1 at 36.8 mV and the smallest npn13G2
VCE at rest 0.294 V, and at ff, 2.25 V and 85 C M3 and M4 keep 30.9 mV. At code 011 vbpc falls
with the raised Io through RC and MC of ptat_bias and takes the cascode gates of vi_input with it,
while the pair's sources sit at the input common mode plus VSG. A vbpc that tracks the code, from
an RC string that the trim bits switch, would give M3 and M4 back about 80 mV at code 011, but it
takes about 26 mV from the main sources at code 100, which keep 68.3 mV at slow_cold, so it needs a
partial string and its own round of runs. The specification's three corners hold the rows; these
two crossings stay open.

The same crossings give a stopband of -54.15 dB at slow devices with fast passives, 0.85 dB past
the -55 dB of the stopband row, and -55.20 dB at ff, 2.25 V and 85 C. The stopband row is judged
at the three corners, where it holds (-55.47 dB at fast_hot), and the note "Stopband after the
mirror change" gives the capacitor at d that recovers it and why it was left out.

npn13G2 VCE on supply ramps
---------------------------
The sine bench read npn13G2 VCE only during the tone, and the startup bench saved only the PTAT
resistor voltage and iout, so no bench looked at VCE during power-up. Read from the start of the
ramp while each device's VBE is within 60 mV of its value at the operating point, QCC reached
2.051 V at 8.45 us of the 10 us ramp and 2.488 V at 2.49 us of a 1 us ramp at fast_hot (startup
bench, before the fix). QCC's collector sat on vdda and its emitter follows vcas, whose feed MPFM
waits for the PTAT bias and then for the feed mirror chain. On the 10 us ramp the bias wakes near
7.5 us at about 2.1 V of supply, and the core then charges C1 and C2 through Q3 and Q8 from ccol
with up to 60 uA through QCC, while vcas is still 0.9 V short of its level. A series sg13_hv
cascode cannot take that voltage at rest, because QCC keeps only 0.84 to 0.90 V at slow_cold and
an hv NMOS needs 0.8 to 1.0 V of VGS.

Each attempt below ran in a copy of the fast_hot startup deck with an edited bias_sources netlist,
reading every npn13G2 in the same way with the VBE at the end of the run as its live value. The
figures are the highest VCE while conducting and the device that has it.

==============================================================  ===============  ========================
Change                                                          10 us ramp       1 us ramp
==============================================================  ===============  ========================
none                                                            2.05, QCC        2.49, QCC
rppd divider with the vcas stack, switched off by a vbp copy    1.51, QCC        2.44, QCC
npn follower from vdda, base pulled down by a feed copy         1.50, QCC        1.61, Q8; 1.59, Q3
rppd divider through an npn diode, diverted by a feed copy      1.51, QCC        1.93, QCC
the same, 1.2 pF across the divider, 6.8 kohm collector         1.37, QCC        1.70, QCC
hv NMOS follower from vdda, 4u/1u, 6.8 kohm collector           1.34, QCC        1.53, QCC; 1.50, Q3
hv NMOS follower 40u/1u, 20 kohm collector                      1.27, QCC        1.53, Q3; 1.42, QCC
the same, CFEED 30 by 30 um                                     1.31, QCC        1.42, QCC; 1.38, Q3
==============================================================  ===============  ========================

The switched divider failed because its switch gate rose with the supply on the fast ramp and cut
it off. The npn follower held vcas at vdda - VBE, so ccol floated up to 1.75 V with no load, and
Q8 and Q3 then woke with their emitters near 0 V. The diode divider lagged the fast ramp and left
QCC charging ccol 1 V short. The hv NMOS follower with gate and drain on vdda holds vcas one VGS
below the supply without lag and turns itself off at rest, where vdda - vcas stays below its
threshold, raised by body effect. A collector resistor takes up the supply while QCC carries the
core's charging current. The larger CFEED slows the feed, so that vcas reaches its level after the
core's emitters have risen, which keeps Q3 below 1.5 V when it wakes.

The fix is the last row: MNPU (40u/1u), RCC (20 kohm) from vdda to the QCC collectors, and CFEED of
30 by 30 um. At rest MNPU carries 1.1 nA at fast_hot, with VGS 0.66 V against a threshold of 0.96 V,
and under 1 fA at slow_cold, and RCC drops 73 mV at fast_hot and 54 mV at slow_cold, so QCC keeps
1.167 and 0.841 V (operating points of the idle bench's deck). The sign-off benches give, at
fast_hot: 1.306 V on the 10 us ramp (QCC at 8.81 us) and 1.424 V on the 1 us ramp (QCC at 1.00 us,
Q3 1.382 V, Q8 1.371 V) from `signoff sim signoff/ilotra.toml startup`, and 1.287 V on the return
from a 20 us dip to 0 V and 1.167 V on a 1 ms ramp from `make supply-events`. The specification
bounds VCE at fast_hot only. At tt the ramps give 1.492 V (10 us) and 1.556 V (1 us), and at
slow_cold 1.540 and 1.612 V, all QCC at or near the end of the ramp, where MNPU's VGS is larger.

The rest of the filter did not move: ccol sits at 1.354 V at slow_cold and 1.510 V at fast_hot as
before, the idle bench gives the offset at slow_cold as before (-5.164 nA) with its saturation
margins within 3 uV, and at fast_hot the margins of the last whole run (115.07, 86.517 and 99.423 mV
at codes 000, 011 and 100), all 16 fast_hot seeds of the ac bench converge (fo 70.20 to 75.20 kHz,
stopband -55.75 dB at the nominal run), and the start-up times at slow_cold are 9.81 us and 41.70 us
(42.22 us at 2.25 V and 85 C). The 1 MHz ripple at slow_cold reads 0.498% against 0.491%, and the
largest VCE during the tone at fast_hot falls from 1.245 to 1.173 V, by RCC's drop (signoff sim runs
of each bench).

The rows over fixed seeds moved in the clean-clone CI run that followed, while the nominal runs did
not: fo at tt over 16 seeds spans 57.06 to 61.24 kHz against 57.38 to 61.05 kHz, and the output
offset -111.9 to +102.1 nA against -108.1 to +193.0 nA. The likely cause, not checked by a run of
its own, is the order of the draws: ngspice draws the kit's mismatch device by device as it reads
the netlist, and MNPU and RCC come before vi_input, the core and out_mirror, so each seed now gives
those devices other draws. Every mismatch row holds.

`make robustness` after the fix reaches the live point in every ac run over 16 seeds at the three
corners, in every loops and step run, and in all 24 client decks from the supply ramp (Newton's
iteration alone at tt and slow_cold, gmin stepping at fast_hot). Without the ramp, 20 of 24 decks
converge with no start and 20 of 24 with the fifteen lines, against 21 and 22 before. The eight
without an operating point are all at tt: with no start the four decks with a straight supply, and
with the lines the straight supply with independent inputs and the 10 ohm supply with controlled
inputs, each with the trim pins tied or through 1 kohm. slow_cold and fast_hot converge in all 48.

In the crossings of the same run the idle bench at ff, 2.25 V and 85 C, code 011, has no operating
point (dynamic and true gmin stepping and source stepping fail), where the run before the fix had
one. Copies of that deck converge by dynamic gmin stepping without MNPU, without RCC, with MNPU at
20u/1u or 40u/2u, and with RCC at 10 or 40 kohm, and all of them give the same supply current,
37.78 uA, so the loss follows gmin stepping at ff and 85 C and not a second state. A transient from
the supply ramp on the deck as built, which needs no operating point, gives a smallest margin of
30.9 mV (vi_input M3) and 37.78 uA, the figures of the run before the fix. The other 17 idle runs
of the crossings converge, code 011 at ss, 2.25 V and 85 C still gives -31.9 mV, and the stopband
at slow devices with fast passives reads -54.42 dB, 0.58 dB past its row. On the ramps the crossings
give 1.28 to 1.63 V on 10 us and 1.33 to 1.71 V on 1 us, highest at ss, 2.75 V and 0 C, where the
specification sets no limit (`make crossings`).
