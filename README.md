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
 (vdig logic)   (PTAT Io)    (cascoded sources, sink, vcasn, lift regulator)
```

## Results

Every figure below comes from one whole `signoff run signoff/ilotra.toml` on the schematic netlists
of the five blocks with the estimated wire loads (no block is drawn yet), at the corners tt
(2.5 V, 27 C), slow_cold (ss, 2.25 V, 0 C) and fast_hot (ff, 2.75 V, 85 C), with 16 fixed mismatch
seeds where a row names them. None comes from a model or an extracted layout. The rows marked not
built yet have no bench, and signoff/pending lists them.

| Row | Limit | Worst figure | Range over the runs | Status, view |
|---|---|---|---|---|
| Cutoff frequency fo, untrimmed | at least 45, at most 80 kHz | 49.103 kHz at slow_cold | 49.103 to 73.079 | met, schematic |
| Quality factor Q, untrimmed | at least 1.7, at most 2.4 | 1.9245 at slow_cold | 1.9245 to 1.9575 | met, schematic |
| Cutoff frequency fo over fixed-seed mismatch at typical | at least 45, at most 80 kHz | 55.25 kHz at tt sample 10 | 55.25 to 61.805 | met, schematic |
| Quality factor Q over fixed-seed mismatch at typical | at least 1.7, at most 2.4 | 1.7999 at tt sample 16 | 1.7999 to 2.0514 | met, schematic |
| Passband gain at 10 kHz over the DC gain, transient, typical | at least 0.98, at most 1.07 | 1.0238 at tt | 1.0238 | met, schematic |
| Passband gain at 10 kHz over the DC gain, transient | at least 0.95, at most 1.1 | 1.0357 at slow_cold | 1.0154 to 1.0357 | met, schematic |
| THD at m = 0.44, 10 kHz | at most -40 dB | -56.48 dB at slow_cold | -62.607 to -56.48 | met, schematic |
| Highest collector-emitter voltage of any npn13G2 during the 10 kHz tone | at most 1.5 V | 1.0907 V at fast_hot | 1.0907 | met, schematic |
| Integrated output noise, 1 Hz to 200 kHz, rms | at most 2 nA | 1.5176 nA at fast_hot | 1.0186 to 1.5176 | met, schematic |
| Output ripple for a 50 mV supply tone at 10 kHz | at most 1 % of full scale | 0.034928 % of full scale at slow_cold | 0.022953 to 0.034928 | met, schematic |
| Output ripple for a 50 mV supply tone at 1 MHz | at most 1 % of full scale | 0.70948 % of full scale at slow_cold | 0.40498 to 0.70948 | met, schematic |
| Supply current from the 2.5 V rail, idle, from a transient | at most 45 uA | 21.846 uA at tt | 21.846 | met, schematic |
| Bias current reaches 90% of its final value after a supply ramp | at most 50 us | 18.045 us at slow_cold | 14.587 to 18.045 | met, schematic |
| Peak loop gain of the self-biased PTAT loop, over frequency | at most -3 dB | -9.1918 dB at slow_cold | -9.9259 to -9.1918 | met, schematic |
| Smallest phase margin of the negative-feedback loops: the core's input follower loop and the vlift regulator | at least 45 deg | 65.86 deg at slow_cold | 65.86 to 69.431 | met, schematic |
| SystemVerilog model fo against the transistors at the same corner | at most 5 % | not built yet | | |
| Noise budget at m = 0 against ngspice .noise, absolute difference | at most 2 dB | not built yet | | |
| Failures of the self-checking trim logic bench and reset test | at most 0 | not built yet | | |
| Worst setup and hold slack of the routed trim logic, slow and fast | at least 0 ns | not built yet | | |
| Routing and antenna violations of the trim logic | at most 0 | not built yet | | |
| SNR at m = 0.44, noise budget | at least 50 dB | not built yet (stretch row) | | |
| fo error from 61 kHz after trim at the best code | at most 10 % | not built yet (stretch row) | | |
| Cutoff frequency fo over fixed-seed mismatch at fast_hot | at least 45, at most 80 kHz | 76.0 kHz (15 of 16 seeds) | 68.0 to 76.0 | open: seed 15 fails its operating point, schematic |
| THD at m = 0.44, 10 kHz, at both ends of the input common-mode range | at most -40 dB | -56.478 dB at slow_cold vcm=0.85 | -62.675 to -56.478 | met, schematic |
| Output ripple for a 50 mV supply tone at 10 kHz, at both ends of the input common-mode range | at most 1 % of full scale | 0.034932 % of full scale at slow_cold vcm=0.85 | 0.022952 to 0.034932 | met, schematic |
| Output ripple for a 50 mV supply tone at 1 MHz, at both ends of the input common-mode range | at most 1 % of full scale | 0.70951 % of full scale at slow_cold vcm=0.85 | 0.40496 to 0.70951 | met, schematic |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda | supply | 2.25 to 2.75 V analog rail, shared with switching logic |
| vssa | ground | analog ground |
| vinp, vinn | input | differential voltage, common mode 0.6 to 0.85 V (0.75 V nominal); full scale (m = 1) is vid = Io/Gm, about 0.55 V peak at 27 C |
| iout | output | current into the next stage, DC = Io, full scale Io peak |
| trim2..trim0 | input | Io trim code at vdig levels (1.2 V), two's complement, 000 nominal |

Pins that are low, or a vdig that is absent or late, give the nominal code, so the bias never waits
for the logic. At full scale (m = 1) the input stage keeps its THD within its share only for a common
mode of 0.80 to 0.85 V at every corner; at m = 0.44 the whole 0.6 to 0.85 V range holds.

## Blocks

| Block | Source | Function |
|---|---|---|
| lpf_core | xschem/lpf_core.sch | Q1 to Q10 (168 npn13G2 instances), C1 and C2 as 16 units of 6.25 pF each, 1.35 pF follower compensation |
| vi_input | xschem/vi_input.sch | degenerated PMOS pair, 1 uA split tails, 1 Mohm rppd, output Iin sunk at node a |
| ptat_bias | xschem/ptat_bias.sch | npn13G2 delta-VBE cell of 8 and 64 instances, trimmed rppd, start-up, vbp and vbpc gate lines |
| bias_sources | xschem/bias_sources.sch | PMOS unit sources into the core, 2 Io sink at x2, vbn, vcasn, collector cascode, lift regulator |
| out_mirror | xschem/out_mirror.sch | collector cascode of Q6 and a cascoded 1:1 PMOS mirror to iout |
| ilotra_lpf | spice/ilotra_lpf.spice | hand-written top level; ilotra_lpf_open exposes the three loop-break pairs for the stability benches |

Each leaf is an xschem schematic in xschem/, the source that you edit, with the reason for each
size beside its device. `make` netlists the leaves into build/. spice/wire_loads.spice holds the estimated load of each
inter-block net, and spice/op_guess.spice gives ngspice operating-point guesses.

## Tools

You need:
- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is
  signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
- ngspice 45, xschem, and the IHP SG13G2 kit under `PDK_ROOT`.
- Python 3 with numpy and pytest, and make.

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

## Benches

| Bench | Figures | Method |
|---|---|---|
| ac | fo_khz, q | AC from vid to iout; fo where the phase is -90 degrees, Q = abs(H(fo))/abs(H(0)) |
| sine | gain_10k, thd_db, vce_max_v | 10 kHz at m = 0.44, m set at Iin from a DC transfer in the same run, five settled periods, VCE of the core's npn13G2 |
| noise | noise_na | .noise of the load current, 1 Hz to 200 kHz |
| ripple | ripple_10k_pct, ripple_1m_pct | 50 mV tone on the supply at 10 kHz and at 1 MHz |
| idle | idd_ua | supply current from a transient at vid = 0 |
| startup | t90_us | supply ramp 0 to VDD in 10 us from every node at zero, vdig 20 us later; time for the PTAT resistor voltage to stay above 90% of its value at the live operating point |
| ptat_loop | loop_gain_db | peak return ratio of the PTAT self-bias loop (Tian probe between pref and vbp) |
| loops | pm_min_deg | smaller phase margin of the core's follower loop and the lift regulator (Tian probes) |

Every bench feeds the inputs through 1 kohm per pin and the supply through 10 ohm, drives the trim
pins from register outputs at code 000, and loads iout with the next stage: 1 kohm into 100 kohm to
1.0 V, with 2 pF. benches/measure.py turns what the decks write into figures; tests/test_measure.py
checks it on signals with known answers.

## Open items

signoff/pending lists every figure not yet met and every part not yet built, and CI prints it.
The behavioural model, the noise budget, the trim logic and its flow, and the layout of lpf_core
are not built yet. One of the 16 mismatch seeds at fast_hot stops ngspice's operating point, so
that row stays open with the figures of the other 15.

doc/design_review.rst holds the review of the plan with the test that covers each finding, and
doc/design_notes.rst the failures met while the circuit was built.
