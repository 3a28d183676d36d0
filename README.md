# Ilotra

Ilotra is a second-order log-domain low-pass filter IP for IHP SG13G2. It is the anti-alias stage
ahead of the ADC on a low-power mixed-signal SoC, where it shares a 2.5 V analog rail with switching
logic. A differential input voltage becomes a current Iin = Io + Gm vid, a current-mode state-space
core of npn13G2 dynamic translinear loops filters it, and a mirror delivers it to the next stage as
a current. The cutoff is fo = Io/(2 pi C UT), 61 kHz at Io = 1 uA and C1 = C2 = 100 pF, with Q = 2.
Io is PTAT, so fo depends on one rppd resistor and the cap_cmim capacitors, and a 3-bit code trims it.

The core uses the four loops Q1-Q2-Q3-Q11, Q11-Q4-Q12-Q13, Q7-Q10 and Q6-Q5-Q12-Q13 of the
second-order example in *Noise analysis of higher-order translinear filters* (section V), with its
state space scaled for dynamic range: a = 0.5, b = 1, c = 1.5, in place of the paper's 1.5, 2 and 4,
whose shot noise alone exceeds the noise limit. Every loop's grounded emitter, and both capacitors,
return to a lifted reference vlift of about 0.3 V, so that a disturbance on vlift is common to
loops and capacitors and cancels to first order.

```
 vinp,vinn --> vi_input --Iin--> lpf_core --Iout--> out_mirror --> iout (next stage)
                  ^                ^   ^                 ^
                  |       Io sources, 2Io sink, vlift    |
 trim[2:0] --> ptat_bias --> bias_sources ---------------+
 (vdig logic)   (PTAT Io)    (cascoded sources, sink, vcas, ccol, lift regulator)
```

## Results

Every figure below comes from one whole `signoff run signoff/ilotra.toml` on the extracted core
(lpf_core drawn in Magic and extracted with its capacitance) and the schematic netlists of the other
four blocks with their estimated wire loads, at the corners tt (2.5 V, 27 C), slow_cold (ss, 2.25 V,
0 C) and fast_hot (ff, 2.75 V, 85 C), with 16 fixed mismatch seeds where a row names them. The
model, noise budget, logic and flow rows name their own view in the last column. The run is the
sign-off of a clean-clone CI run of the present design, with the start-up follower on vcas and the
QCC collector resistor (22 min 26 s in all), in which every binding row holds and every run has an
operating point. The two stretch rows that miss stand in signoff/pending. doc/datasheet.rst holds
the same figures in its results table (doc/results.rst, written by `make results`).

| Row | Limit | Worst figure | Range over the runs | Status, view |
|---|---|---|---|---|
| Cutoff frequency fo, untrimmed | at least 45, at most 80 kHz | 48.752 kHz at slow_cold | 48.752 to 72.453 | met, extracted core, other blocks schematic |
| Quality factor Q, untrimmed | at least 1.7, at most 2.4 | 2.0126 at slow_cold | 2.0126 to 2.0506 | met, extracted core, other blocks schematic |
| Cutoff frequency fo over fixed-seed mismatch at typical | at least 45, at most 80 kHz | 57.059 kHz at tt sample 4 | 57.059 to 61.239 | met, extracted core, other blocks schematic |
| Quality factor Q over fixed-seed mismatch at typical | at least 1.7, at most 2.4 | 2.1899 at tt sample 3 | 1.9367 to 2.1899 | met, extracted core, other blocks schematic |
| Passband gain at 10 kHz over the DC gain, transient, typical | at least 0.98, at most 1.07 | 1.0248 at tt | 1.0248 | met, extracted core, other blocks schematic |
| Passband gain at 10 kHz over the DC gain, transient | at least 0.95, at most 1.1 | 1.0368 at slow_cold | 1.016 to 1.0368 | met, extracted core, other blocks schematic |
| THD at m = 0.44, 10 kHz | at most -40 dB | -55.953 dB at slow_cold | -60.168 to -55.953 | met, extracted core, other blocks schematic |
| Highest collector-emitter voltage of any npn13G2 during the 10 kHz tone | at most 1.5 V | 1.1725 V at fast_hot | 1.1725 | met, extracted core, other blocks schematic |
| Integrated output noise, 1 Hz to 200 kHz, rms | at most 2 nA | 1.503 nA at fast_hot | 1.006 to 1.503 | met, extracted core, other blocks schematic |
| Output ripple for a 50 mV supply tone at 10 kHz | at most 1 % of full scale | 0.021881 % of full scale at slow_cold | 0.015117 to 0.021881 | met, extracted core, other blocks schematic |
| Output ripple for a 50 mV supply tone at 1 MHz | at most 1 % of full scale | 0.49792 % of full scale at slow_cold | 0.32651 to 0.49792 | met, extracted core, other blocks schematic |
| Supply current from the 2.5 V rail, idle, from a transient | at most 45 uA | 22.781 uA at tt | 22.781 | met, extracted core, other blocks schematic |
| Bias current reaches 90% of its final value after a supply ramp | at most 50 us | 9.8086 us at slow_cold | 8.4762 to 9.8086 | met, extracted core, other blocks schematic |
| Peak loop gain of the self-biased PTAT loop, over frequency | at most -3 dB | -9.1071 dB at slow_cold | -9.7698 to -9.1071 | met, extracted core, other blocks schematic |
| Smallest phase margin of the negative-feedback loops: the core's input follower loop and the vlift regulator | at least 45 deg | 74.564 deg at fast_hot | 74.564 to 77.943 | met, extracted core, other blocks schematic |
| SystemVerilog model fo against the transistors at the same corner | at most 5 % | 0.83644 % at slow_cold | 0.64994 to 0.83644 | met, model, parameters from the extracted core and schematic blocks |
| Noise budget at m = 0 against ngspice .noise, absolute difference | at most 2 dB | 0.1477 dB at slow_cold | 0.1317 to 0.1477 | met, noise budget estimate against the extracted core |
| Failures of the self-checking trim logic bench and reset test | at most 0 | 0 at tt | 0 | met, RTL and model in Icarus |
| Worst setup and hold slack of the routed trim logic, slow and fast | at least 0 ns | 0.2354 ns at tt | 0.2354 | met, routed trim register |
| Routing and antenna violations of the trim logic | at most 0 | 0 at tt | 0 | met, routed trim register |
| SNR at m = 0.44, noise budget | at least 50 dB | 47.97 dB at tt | 47.97 | missed, stretch, noise budget estimate against the extracted core |
| fo error from 61 kHz after trim at the best code | at most 10 % | 3.3629 % at tt | 1.0807 to 3.3629 | met, stretch, extracted core, other blocks schematic |
| Cutoff frequency fo in a client deck that includes the top netlist alone | at least 45, at most 80 kHz | 48.777 kHz at slow_cold | 48.777 to 72.498 | met, extracted core, other blocks schematic |
| Cutoff frequency fo over fixed-seed mismatch at slow_cold and fast_hot, every seed | at least 45, at most 80 kHz | 47.17 kHz at slow_cold sample 4 | 47.17 to 75.2 | met, extracted core, other blocks schematic |
| Quality factor Q over fixed-seed mismatch at slow_cold and fast_hot, every seed | at least 1.7, at most 2.4 | 1.9059 at slow_cold sample 1 | 1.9059 to 2.1842 | met, extracted core, other blocks schematic |
| Cutoff frequency fo, mean plus and minus 3 sigma over 16 seeds, at slow_cold and fast_hot | at least 45, at most 80 kHz | 46.298 kHz at slow_cold, 3sigma of 16 samples | 46.298 to 76.269 | met, extracted core, other blocks schematic |
| Quality factor Q, mean plus and minus 3 sigma over 16 seeds, at slow_cold and fast_hot | at least 1.7, at most 2.4 | 1.8239 at slow_cold, 3sigma of 16 samples | 1.8239 to 2.2368 | met, extracted core, other blocks schematic |
| Largest gain from vid to iout from 3 to 30 MHz, relative to the gain at 1 kHz | at most -55 dB | -55.752 dB at fast_hot | -59.853 to -55.752 | met, extracted core, other blocks schematic |
| Output DC error iout - Io, idle, over fixed-seed mismatch at typical, every seed | at least -250, at most 250 nA | -111.91 nA at tt sample 3 | -111.91 to 102.08 | met, extracted core, other blocks schematic |
| Smallest collector-emitter voltage of any npn13G2 during the 10 kHz tone at m = 0.44 | at least 0.3 V | 0.363 V at fast_hot | 0.363 to 0.44555 | met, extracted core, other blocks schematic |
| THD at m = 1, 10 kHz | at most -40 dB | -35.247 dB at slow_cold modulation=1 | -42.084 to -35.247 | missed, stretch, extracted core, other blocks schematic |
| Smallest Vds - Vdsat of every MOS current source, sink and cascode at the operating point | at least 50 mV | 81.067 mV at slow_cold | 81.067 to 115.07 | met, extracted core, other blocks schematic |
| Smallest Vds - Vdsat of every MOS current source, sink and cascode at the operating point, trim code 011 | at least 50 mV | 62.597 mV at slow_cold trim_code=3 | 62.597 to 86.517 | met, extracted core, other blocks schematic |
| Smallest Vds - Vdsat of every MOS current source, sink and cascode at the operating point, trim code 100 | at least 50 mV | 68.332 mV at slow_cold trim_code=4 | 68.332 to 99.423 | met, extracted core, other blocks schematic |
| Output current reaches 90% of its DC value after a supply ramp | at most 50 us | 41.696 us at slow_cold | 29.846 to 41.696 | met, extracted core, other blocks schematic |
| Output current reaches 90% of its DC value after a supply ramp, at 2.25 V and 85 C | at most 50 us | 42.216 us at slow_cold temp=85 vdd=2.25 | 31.256 to 42.216 | met, extracted core, other blocks schematic |
| Highest collector-emitter voltage of any conducting npn13G2 after a supply ramp of 10 us | at most 1.5 V | 1.306 V at fast_hot | 1.306 | met, extracted core, other blocks schematic |
| Highest collector-emitter voltage of any conducting npn13G2 after a supply ramp of 1 us | at most 1.5 V | 1.424 V at fast_hot ramp_time=1e-06 | 1.424 | met, extracted core, other blocks schematic |
| THD at m = 0.44, 10 kHz, at both ends of the input common-mode range | at most -40 dB | -55.957 dB at slow_cold vcm=0.6 | -60.602 to -55.957 | met, extracted core, other blocks schematic |
| Output ripple for a 50 mV supply tone at 10 kHz, at both ends of the input common-mode range | at most 1 % of full scale | 0.021882 % of full scale at slow_cold vcm=0.85 | 0.015116 to 0.021882 | met, extracted core, other blocks schematic |
| Output ripple for a 50 mV supply tone at 1 MHz, at both ends of the input common-mode range | at most 1 % of full scale | 0.49795 % of full scale at slow_cold vcm=0.85 | 0.3265 to 0.49795 | met, extracted core, other blocks schematic |
| SystemVerilog model fo, from its step response, with parameters from the block benches | at least 45, at most 80 kHz | 49.16 kHz at slow_cold | 49.16 to 72.923 | met, model, parameters from the extracted core and schematic blocks |

The core alone, `signoff run signoff/lpf_core.toml`: zero DRC errors, an LVS match, and core_q
(Q of the extracted core fed by bench sources at Io = 1 uA, at least 1.7, at most 2.4) 1.9429 at
tt, 1.9266 at slow_cold and 1.9513 at fast_hot; its planted layout fault is caught by LVS. The
planted faults of signoff/ilotra.toml are caught too: one C2 row short gives Q 1.41 at slow_cold,
56 um capacitor units give fo 95.2 kHz at fast_hot on the extracted core and 96.5 kHz from the
model, and the trim register with its two low bits crossed gives 10 logic bench failures.

## Model and trim logic

model/ilotra_lpf_model.sv is a real-number SystemVerilog model of the filter for Icarus. It
integrates the core's state space at a fixed 2 ns step, with tau1 = C1 UT/(k Io) and
tau2 = C2 UT/(k Io), where k is the ratio of the state currents of Q3 and Q4 to Io at DC. Io follows
the trim code through a ratio for each code. Seeded white noise enters at the input, so the filter
shapes it as it shapes the signal, and the output adds the supply coupling (a gain and a
capacitance from vdda to iout). Its defaults are the tt parameters, and
plusargs (+io, +ut, +c1, +c2, +core_factor, +psrr_gain, +psrr_cap, +noise_density and
+io_ratio_0 to +io_ratio_7, indexed by the code read as unsigned) set another corner's.

The model bench (benches/model.py) measures these parameters on the blocks at each corner: Io and
its ratios on ptat_bias, UT as delta-VBE/ln 8 of the PTAT pair, C1 and C2 from the extracted core's
capacitors alone, k from a DC run of the core at Io = 1 uA, the supply coupling from an ac run of the
whole filter, and the noise density from the noise budget. It then reads fo and Q from the model's
step response and compares fo with the whole filter's ac bench. It never sets a parameter from that
result. The figures below come from the model bench in the whole signoff run of the results table, on the
extracted core. The noise density from the budget was 3.19 pA/rtHz at tt in the same run.
The density comes from `model/noise_budget.py density`, which scales the core's shot noise with
the corner's Io, UT and C but takes every other block's noise from the sources in
model/budget_parameters.toml, fitted from one budget run at tt. At slow_cold and fast_hot the
model's noise is therefore an estimate that holds the tt block densities; the budget bench's own
.noise figures at each corner are in the noise budget table below.

| Corner | Io | UT | C1, C2 | k | Model fo, Q | Transistor fo, Q | fo error |
|---|---|---|---|---|---|---|---|
| tt | 1.0018 uA | 26.413 mV | 100.94, 100.95 pF | 0.9929 | 59.377 kHz, 1.999 | 58.858 kHz, 2.037 | 0.88 % |
| slow_cold | 0.8273 uA | 23.909 mV | 110.91, 110.92 pF | 0.9901 | 49.160 kHz, 1.999 | 48.690 kHz, 2.013 | 0.96 % |
| fast_hot | 1.3344 uA | 31.841 mV | 90.97, 90.98 pF | 0.9946 | 72.923 kHz, 1.998 | 72.316 kHz, 2.052 | 0.84 % |

The model row model_fo_range holds the model's fo between 45 and 80 kHz. With 56 um capacitor
units (the planted fault) the model gives 96.54 kHz at fast_hot against 95.19 kHz on the
transistors, so the circuit fault moves the model out of range.

rtl/ilotra_trim.sv is the trim register on vdig. Codes are two's complement: 011 (+3) raises Io
most and 100 (-4) lowers it most.

| Port | Direction | Description |
|---|---|---|
| clk | input | register clock, 50 MHz in the flow's constraints |
| rst_n | input | asynchronous reset, active low; trim returns to 000 |
| write_enable | input | strobe; write_data is taken at the rising clock edge while it is high |
| write_data[2:0] | input | new trim code |
| trim[2:0] | output | code to the ptat_bias trim pins |

The logic bench (benches/logic.py) runs two Icarus testbenches. tests/logic/tb_trim.sv checks that
trim has no X or Z and reads 000 in and after reset, writes every code from -4 to +3, and requires
each step up to raise the model's fo by 3% to 12% (the tt ratios step by 5.7% to 8.8%).
tests/logic/tb_model_tt.sv holds the model's tt fo and Q within 5% of an earlier whole sign-off run
at tt (59.09 kHz and 2.043, extracted core; the latest gives 58.86 kHz and 2.037) and checks its noise against its density. The planted
fault tests/faults/trim_bit_order.patch crosses the two low bits and gives 10 failures.

flow/run.sh takes the register through the stock ihp-sg13g2 OpenROAD flow into build/flow, with
the slow and fast Liberty corners, a hold margin of 0.1 ns, and a derate of 5% in
flow/constraint.sdc. flow/report.tcl then times the routed block with its extracted parasitics at
both corners. In `signoff sim signoff/ilotra.toml flow` the worst slack was 0.235 ns (hold, fast),
with 0 routing and 0 antenna violations, 21 cells and 341.1 um2 of cell area.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda | supply | 2.25 to 2.75 V analog rail, shared with switching logic |
| vssa | ground | analog ground |
| vinp, vinn | input | differential voltage, common mode 0.6 to 0.85 V (0.75 V nominal); full scale (m = 1) is vid = Io/Gm, about 0.55 V peak at 27 C |
| iout | output | current into the next stage, DC = Io, full scale Io peak |
| trim2..trim0 | input | Io trim code at vdig levels (1.2 V), two's complement, 000 nominal |

Pins that are low, or a vdig that is absent or late, give the nominal code, so the bias never waits
for the logic. At m = 0.44 the THD row holds over the whole 0.6 to 0.85 V common-mode range. At
full scale (m = 1, common mode 0.75 V) THD is -35.3 dB at slow_cold, -38.9 dB at tt and -42.5 dB
at fast_hot, against the stretch row's -40 dB (extracted core).

## Using the filter in a deck

spice/ilotra_lpf.spice holds the top level, ilotra_lpf, with the ports above. It reads no parameter
of its own and sets no option. Include it with the five leaf netlists that `make` writes into build/
(build/lpf_core.extracted.spice for the drawn core) and the kit's ngspice models.

spice/wire_loads.spice holds the estimated capacitance of the inter-block nets as the subcircuit
ilotra_wire_loads, and the bench fixture places it by hierarchical name. Place it the same way if
your netlist has nothing for those nets, and leave it out when your own extraction covers them, so
that they are not counted twice.

From an all-zero start, ngspice often finds no operating point for the filter: with the gate lines
vbp and vbpc at 0 V every PMOS source is fully on, and Newton's first steps go to NaN. Start the
operating point from a supply ramp, as the project's benches do. Run your deck once with the supply
rising from 0 V in 10 us, without other `.nodeset` lines and with this control block in place of
your analyses, which writes the state near the end of a 60 us transient:

```
Vdd vdd 0 dc {VDD} pwl(0 0 10u {VDD})
.control
stop when time > 59u
tran 50n 60u uic
wrnodev ramp_end.ic
.endc
```

wrnodev writes every node as an `.ic` line. Turn them into start values with
`sed 's/^\.ic /.nodeset /' ramp_end.ic > ramp_end.nodeset`, and `.include ramp_end.nodeset` in the
deck of your real runs. This start names no net by hand, so it holds when the blocks change inside.
Write it again for each corner, supply and trim code that you simulate.

A shorter start, kept as a fallback, names fifteen nets, the lines between the blocks and two
inner nets of the core, with X your instance of ilotra_lpf and VDD your supply in volts:

```
.nodeset v(X.vbp)={VDD-1.06} v(X.xlpf.vbpc)={VDD-1.43} v(X.xlpf.vbn)=0.74
.nodeset v(X.vlift)=0.3 v(X.xlpf.x2)=0.3 v(X.a)=0.86 v(X.xlpf.x1)=0.86
.nodeset v(X.xlpf.b5)=0.9 v(X.xlpf.c6)=1.13 v(X.xlpf.h)=1.38 v(X.xlpf.b)=1.41
.nodeset v(X.xlpf.ccol)=1.43 v(X.xlpf.vcas)=2.08 v(X.xlpf.xcore.c4)=0.85 v(X.xlpf.xcore.m9)=0.85
```

These levels are within 0.13 V of the live ones at every corner, but they are not enough in every
deck. `make robustness` places the top netlist alone in eight variants of a plain deck
(benches/client_variants.sp): the supply straight or through 10 ohm, the inputs from two
independent sources or from one differential source through two controlled sources, each pin
through 1 kohm, and the trim pins tied to vssa or through 1 kohm. It runs each with no start, with
the fifteen lines, and from the supply ramp above, done exactly as written here (the deck ramps,
writes wrnodev's file and runs a copy of itself with the .nodeset lines included), at tt, slow_cold
and fast_hot on the extracted core and the schematics of the other blocks. Every run that converges
reaches the same live operating point.

| Start | tt | slow_cold | fast_hot |
|---|---|---|---|
| Supply ramp | 8 of 8, Newton's iteration alone | 8 of 8, Newton's iteration alone | 8 of 8, through gmin stepping |
| Fifteen lines | 4 of 8 | 8 of 8 | 8 of 8 |
| None | 4 of 8 | 8 of 8 | 8 of 8 |
| Live point: Io, fo, Q | 1.0018 uA, 58.98 kHz, 2.034 | 0.8273 uA, 48.78 kHz, 2.012 | 1.3344 uA, 72.50 kHz, 2.049 |

From the fifteen lines or from no start, ngspice reaches the operating point only through gmin
stepping, whose outcome turns on details that leave the circuit alone, so which decks fail moves
from one revision of the filter to the next. No single line is at fault. At fast_hot Newton's
iteration never ends, from any start, because of the npn13G2 card's own convergence test at that
corner (design notes, "Operating point from a dead start"), and the ramp start relies on gmin
stepping there too. The design notes, section "Client deck start", list every variant.

benches/client.sp is a plain deck with the ramp start and nothing else added, in one file: it
ramps, writes ramp_end.ic, and runs a copy of itself that includes the start values
(benches/ramp_start.py makes the copy). The own row client_fo holds its fo at every corner
(design notes, "Client deck start").

## Blocks

| Block | Source | Function |
|---|---|---|
| lpf_core | xschem/lpf_core.sch, layout/lpf_core.tcl | Q1 to Q10 (432 npn13G2 instances), C1 and C2 as 16 units of 6.25 pF each, 1.35 pF follower compensation, 7.35 pF across Q5, 36 pF from vlift to vssa; drawn and extracted |
| vi_input | xschem/vi_input.sch | degenerated PMOS pair, 1 uA split tails, 1 Mohm rppd, output Iin sunk at node a |
| ptat_bias | xschem/ptat_bias.sch | npn13G2 delta-VBE cell of 16 and 128 instances, trimmed rppd, start-up kick on vbp and vbpc, vbp and vbpc gate lines |
| bias_sources | xschem/bias_sources.sch | PMOS unit sources into the core, 2 Io sink at x2, vbn, vcas from a replica stack trimmed with Io, npn13G2 collector followers onto ccol behind a 20 kohm collector resistor, a start-up follower that holds vcas near the supply until its feed is live, lift regulator |
| out_mirror | xschem/out_mirror.sch | collector cascode of Q6 and a cascoded 1:1 PMOS mirror to iout |
| ilotra_lpf | spice/ilotra_lpf.spice | hand-written top level; ilotra_lpf_open exposes the three loop-break pairs for the stability benches |

Each leaf is an xschem schematic in xschem/, the source that you edit, with the reason for each
size beside its device. `make` netlists the leaves into build/. spice/wire_loads.spice holds the
estimated load of each inter-block net outside the core.

## Layout

lpf_core is drawn by layout/lpf_core.tcl, a Magic Tcl script that places the kit's npn13G2 and
cap_cmim cells and wires them; `make layout` writes build/lpf_core.gds. The core is 562.2 um by
465.6 um.

| Part | Arrangement |
|---|---|
| Q7 to Q10 | one array of 32-instance units in mirrored columns, common centroid, with a dummy column at each side |
| Q1 to Q6 | a second array beside the first: Q1 to Q4 in full mirrored columns of 32, Q5 and Q6 in the top four rows of theirs (8 each) over dummies |
| C1 and C2 | 8 by 4 checkerboard of 64.5 um cap_cmim units, 16 a capacitor, ringed by 10 um dummy strips from vlift to a vssa ring |
| C3, CBX, CDEC | right of the arrays, on the rails of b, b5, x2 and vlift |
| rails | c6 and b5 lowest and only over Q5 and Q6, the input rails a, afb and b highest |
| substrate ties | rows after every fourth row of the array, so every N+ area outside a well lies within 20 um of a tie |

`make` extracts the drawn core with its capacitance through `signoff extract` into
build/lpf_core.extracted.spice, removing the 112 dummy npn13G2 whose terminals are all on vssa and
setting selft=0 on the others as the schematic does. Every row of signoff/ilotra.toml simulates
that netlist in place of the core's schematic. signoff/lpf_core.toml signs the core off on its own:
DRC, LVS, extraction, the row core_q from benches/core.sp (the core fed by bench sources at
Io = 1 uA), and a planted layout fault, one C2 unit's top plate left off x2, that LVS must catch.
`make rules` runs scripts/check_rules.py on the GDS, which measures the latch-up rule LU.b and the
wide-metal spacing rules and exits non-zero on a violation. doc/lpf_core.png is the picture
(`make picture`).

![lpf_core layout](doc/lpf_core.png)

## Tools

You need:
- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is
  signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
- ngspice 45, xschem, Magic, Netgen, KLayout, and the IHP SG13G2 kit under `PDK_ROOT`.
- Python 3 with numpy, scipy and pytest, a Python with the klayout module in `PYTHON_EXE`, and make.
- Icarus Verilog 13 (iverilog, vvp), Yosys, OpenROAD, and the OpenROAD flow scripts under
  `FLOW_HOME` for the model, the trim logic and its flow.

## Running

Run every bench once at the typical corner (this netlists the schematics first):

```
make typical
```

Run the tests that CI runs, which are the measurement tests and `signoff run` on each
configuration in signoff/, and print the open items:

```
make test
```

While you design, `signoff sim signoff/ilotra.toml BENCH --corner tt` runs one bench at one corner.

| Target | What it does |
|---|---|
| `make` | netlists the leaves, draws and extracts lpf_core, lists the leaves' inner nets for the fixture's start-up ramp |
| `make layout` | draws build/lpf_core.gds |
| `make rules` | measures LU.b and the wide-metal spacing on the drawn core |
| `make picture` | redraws doc/lpf_core.png |
| `make typical` | runs every bench once at tt |
| `make crossings` | runs ac, idle, startup and loops once at the six crossings of crossings/crossings.toml, outside CI; doc/crossings.rst holds the figures |
| `make robustness` | runs the ac bench over 16 seeds, the loops bench and the 24 client deck variants at tt, slow_cold and fast_hot, the step bench over 16 seeds and at code 111 at fast_hot, then `make crossings`, outside CI, and prints whether every run converged with fo and Q inside their rows, whether each client variant reached the live operating point, and the step bench's fo and Q beside the ac bench's; use `make -j2 robustness` |
| `make supply-events` | holds every npn13G2 below 1.5 V of VCE at fast_hot on the return from a 20 us dip of vdda to 0 V and on a 1 ms supply ramp (robustness/transient.toml), outside CI |
| `make test` | the tests that CI runs |
| `make flow` | places and routes the trim register in build/flow and prints its slack and violations |
| `make plots-transistor` | draws the datasheet plots in doc/ from signoff sim runs in build/plots, outside CI |
| `make plots` | the same, with the noise budget's PSD and the model's THD curve drawn over them |
| `make results` | writes doc/results.rst from the last whole sign-off run |
| `make spread` | splits the idle bench's offset spread over 16 seeds at tt by device group into build/spread/spread.rst, outside CI |

## Benches

| Bench | Figures | Method |
|---|---|---|
| ac | fo_khz, q | AC from vid to iout; fo where the phase is -90 degrees, Q = abs(H(fo))/abs(H(0)) |
| sine | gain_10k, thd_db, vce_min_v, vce_max_v | 10 kHz at m = 0.44 (m = 1 for the full-scale row), m set at Iin from a DC transfer in the same run, five settled periods, smallest and largest VCE of every npn13G2 |
| noise | noise_na | .noise of the load current, 1 Hz to 200 kHz |
| ripple | ripple_10k_pct, ripple_1m_pct | 50 mV tone on the supply at 10 kHz and at 1 MHz |
| idle | idd_ua, offset_na | supply current from a transient at vid = 0; iout DC minus Io, with Io the drain current of the PTAT cell's MB |
| startup | t90_us, output_t90_us, vce_ramp_max_v | supply ramp 0 to VDD in 10 us (1 us for the row npn_vce_ramp_1us) from every node at zero, vdig 20 us later; time for the PTAT resistor voltage, and for iout, to stay above 90% of their values at the live operating point; highest VCE of every npn13G2 while its VBE is within 60 mV of its value at the operating point, printed with the device's name |
| trim | fo_error_pct, code, fo_khz_000 to fo_khz_111 | command bench benches/trim.py: whole-filter ac at each of the eight codes, with the code's pins high from the start of the fixture's supply ramp; the code nearest 61 kHz |
| ptat_loop | loop_gain_db | peak return ratio of the PTAT self-bias loop (Tian probe between pref and vbp) |
| loops | pm_min_deg | smaller phase margin of the core's follower loop and the lift regulator (Tian probes) |
| client | fo_khz, q | the top netlist alone in a plain deck, as an integrator writes it: op, then AC from vid to iout |
| core | q, fo_khz | lpf_core alone, extracted, fed by bench sources at Io = 1 uA; AC from Iin to Q6's collector (signoff/lpf_core.toml) |
| step | fo_khz, q | a 20 mV step on vid after a supply ramp from zero, with no operating point solved; fo and Q of the one pole pair fitted to the ringing (robustness/transient.toml, outside CI) |
| supply_events | vce_dip_max_v, vce_slow_ramp_max_v | from every node at zero, a 10 us ramp and then a dip of vdda to 0 V for 20 us with a 10 us return, and a 1 ms ramp; highest VCE of every npn13G2 while it conducts, on the return and on the slow ramp (robustness/transient.toml, outside CI) |
| budget | spice_error_db, snr_db, cross_term_db, td_match_db, split and source figures | command bench benches/budget.py: the noise budget at the corner's Io, UT and C against .noise of the whole filter |
| model | fo_error_pct, fo_khz, q and the model's parameters | block runs for the parameters, the model's step response in Icarus, and the ac bench of the whole filter |
| logic | failures | the trim register and the model in Icarus, with the reset test (no corners) |
| flow | slack_ns, violations, cells, area_um2 | flow/run.sh and the routed block timed at slow and fast with a 5% derate (no corners) |

Every bench feeds the inputs through 1 kohm per pin and the supply through 10 ohm, drives the trim
pins from register outputs at code 000, and loads iout with the next stage: 1 kohm into 100 kohm to
1.0 V, with 2 pF. benches/measure.py turns what the decks write into figures; tests/test_measure.py
checks it on signals with known answers.

The fixture also places the estimated wire loads, and it starts every bench from a supply ramp.
Before the bench's own analyses, its control block ramps vdda from 0 V in 10 us through the source
Vramp and runs 60 us from every node at zero, then gives the bench's operating point the node
voltages at the end of that ramp as `.nodeset`, on the nets of ilotra_lpf_open and the inner nets of
the five leaves, so that Newton's iteration converges without gmin stepping at tt and slow_cold
(design notes, "Operating point from a dead start"). benches/start_nodes.py
lists those nets from the netlists into build/start_nodes.spice. A bench that places ilotra_lpf_open sets the parameter dut_open to 1, and
one that ramps the supply itself, as the startup bench does, sets start_from_ramp to 0 first.

## Noise budget

model/noise_budget.py is the noise budget, an estimate from the core's current-mode state space
(a = 0.5, b = 1, c = 1.5) after *Noise analysis of higher-order translinear filters*, sections IV
and V. The shot noise of Q1 to Q10 reaches the states through the columns of G(t), and i4 of Q4,
which feeds both states, gets the cross-correlation term of that paper's eqn (11). Under
Iin = IDC (1 + m sin wt) the budget averages the output PSD over the tone's period. The other
blocks are stationary sources at the core's ports (b, x1, h, b5, the x2 sink, Iin and the output),
each carried by its own column of G(t). PTAT noise enters through vbp at every port at once, and
vlift, which the state space cancels, through the filter's own transfer from a current into vlift.

model/budget_parameters.toml holds a, b, c, Io, UT, C, m, the tone and the band, and the block
sources fitted from the budget bench at tt. The command line reads it:

```
python3 model/noise_budget.py density --io 1e-6 --ut 0.02585 --capacitance 100e-12
python3 model/noise_budget.py psd --m 0.44 --output psd.txt
python3 model/noise_budget.py report
```

`density` prints output_density_a_rthz at m = 0 and fo/100. The budget bench
(`signoff sim signoff/ilotra.toml budget --corner tt`) takes Io from the filter's operating point,
UT = k T / q, C from a run of the core's capacitors alone, and each block's noise from a .noise run
of that block alone at the filter's operating point. It compares the budget at m = 0 with .noise
of the whole filter and writes budget_psd.txt (both spectra) in its run folder.
The table below comes from the budget bench in the whole signoff run of the results table.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Io, C | 0.9946 uA, 104.63 pF | 0.8231 uA, 114.97 pF | 1.3229 uA, 94.30 pF |
| .noise, whole filter | 1.1923 nA | 1.0024 nA | 1.4959 nA |
| Budget at m = 0 (estimate) | 1.2111 nA | 1.0200 nA | 1.5220 nA |
| spice_error_db (row budget_noise, at most 2 dB) | 0.136 | 0.152 | 0.151 |
| Core shot noise (estimate) | 0.946 nA | 0.796 nA | 1.195 nA |
| bias_sources, vi_input, ptat_bias, out_mirror (estimate) | 0.589, 0.311, 0.298, 0.196 nA | 0.494, 0.261, 0.253, 0.179 nA | 0.741, 0.393, 0.368, 0.225 nA |
| i4 cross term at m = 0, 1 Hz to 200 kHz | 2.52 dB | 2.51 dB | 2.55 dB |
| Time-domain match at m = 0.44, worst 1/10-decade band, 2 to 200 kHz | 0.13 dB | 0.13 dB | 0.13 dB |
| snr_db at m = 0.44, 10 kHz (stretch row, at least 50 dB at tt) | 48.01 | 47.96 | 48.43 |

Each column is one `signoff sim` run of the budget bench on the extracted core and the schematic
blocks. The SNR row is out of reach without a change to the core, because the core's shot noise
alone leaves 50.00 dB at tt (doc/design_notes.rst). tests/test_noise_budget.py checks the averaged
PSD against a seeded time-domain run of the same equations (within 1 dB from 2 to 200 kHz, for
both coefficient sets) and against the paper's example: at m = 0.44 and a tone at fo, dropping the
cross term overstates the i4 power by 6.7 dB and its low-frequency PSD by 9.7 dB, where the paper
gives nearly 7 dB and 10 dB. Over all frequencies the cross term at m = 0 is 7.63 dB for the
paper's set and 2.43 dB for Ilotra's, and within 1 Hz to 200 kHz 7.94 and 2.53 dB.

## Open items

signoff/pending lists every figure not yet met and every part not yet built, and CI prints it. The
SNR stretch row misses 50 dB (see Noise budget), and THD at full scale (a stretch row) misses -40 dB
at slow_cold and tt. At fast_hot ngspice's Newton's iteration never converges, because of its VBIC
convergence test with the kit's npn13G2 card at hbt_bcs and 85 C, so gmin stepping decides every
operating point there. In the present design every run of the sign-off has one, and the step bench
of `make robustness` gives fo and Q for any run that has none (design notes, "Operating point from a
dead start"). `make robustness` reaches the live point in every ac, loops and step run and in all 24
client decks started from the supply ramp, and its summary fails on the eight client decks without
the ramp start that have no operating point, all at tt (see Using the filter in a deck). `make
crossings` finds the input stage's cascodes out of saturation at trim code 011 at 2.25 V and 85 C,
where the idle bench at ff has no operating point and a transient from the supply ramp stands in for
it, and the stopband 0.58 dB past its row at slow devices with fast passives (design notes,
"Crossings at the trim extremes" and "npn13G2 VCE on supply ramps"). A whole CI run takes 22 min 26
s, past the 20 min it should take, of which the filter's spec check takes 1055 s and its faults 119
s (design notes, "Run time of the whole sign-off").

doc/design_review.rst holds the review of the plan, of the first cut, of the drawn core and of the
operating-point work, and the finding on supply ramps, with the test that covers each finding and
the mismatch budget; doc/design_notes.rst holds the failures met while the circuit was built, and
doc/crossings.rst the figures of the crossings.
