# Second review: two cases checked (qsmult plan, architecture 1.1 to 1.4)

Run: `studies/review2/run.sh` (templates and post script in studies/review2/; it writes the decks
and logs into a run folder, build/review2 by default, not committed), run on 2026-12-22; a second run
of it reproduced the figures compared (the compliance table, the tt 27 C stack voltages, case 1
part B at Iin = 4 and 5 uA). ngspice 45 batch, `set num_threads=1`, models from the
kit's combined library at each corner, `.spiceinit` `set ngbehavior=hsa`. Call:
`XM1 d g s b sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1`; the library sets `.option scale=1.0u`, so W, L
are um without suffix (`t0`, tt 27 C, 5 uA diode: w = l = 4e-06, Vgs 0.743 V).
Corner note: `parameters_fet_fs.spice` shifts nfet Vth +27 mV (ss +15 mV), `sf` shifts pfet Vth
-37 mV; simulated, the NMOS is slowest at "fs", the PMOS at "sf" (header: sf = slow N / fast P).

## Case 1: standing output current at Iin = 0 nearly vanishes at Io = 0 -- holds

**Algebra.** Iin = 0 gives I1 = I01, Ic + y = bc Io + I0c + y = bc (Io + 0.12487 uA) (mapping
condition 2), so Iom(Iin=0) = a (I01 + x) bc (Io + 0.12487): proportional to Io + 0.12487. Confirmed.

**Numbers** (assumptions: everything output-referred, i.e. bo Iom; sigma = 0.145 uA, the section 1.4
allocation, taken equal at Io = 0 and Io = 1.25 uA; offsets arise ahead of the output mirror):
- Standing S(Io) = S(1.25) (Io + 0.12487)/1.37487. With S(1.25) = 4 x 0.145 = 0.58 uA:
  S(0) = 0.58 x 0.09082 = **0.0527 uA = 0.363 sigma** (case: 0.053, "about 0.4 sigma": correct).
- Fraction of samples whose offset is below -S(0), i.e. whose net mirror input is negative at
  Iin = 0, Io = 0: Phi(-0.363) = **36 %** (normal distribution assumed).
- Slope of the law at Io = 0: dIalpha6/dIin = 0.59264 x 0 + 0.074 = 0.0740 (also
  bo a b1 bc x 0.12487 = 0.59264 x 0.12487 = 0.07400). The mirror-input offset and slope both scale
  by 1/bo, so the dead band in Iin does not depend on bo. A -2 sigma sample (-0.29 uA) starts to
  pass when 0.0527 - 0.29 + 0.074 Iin = 0: **Iin = 0.2373/0.074 = 3.21 uA** (case: 3.2: correct).
  Below that, IOUT = 0 - I0o = -0.0527 uA, flat in Iin.
- 4 sigma at Io = 0 held by the Io-proportional term alone: S(2.5) = 0.58 x 2.62487/0.12487 =
  **12.19 uA** (case: 12.2: correct).
- Supply: replacing the 12 uA output-stage allocation by the output device's largest current,
  7.778 + 12.19 = 19.97 uA, gives 35 - 12 + 19.97 = **42.97 uA** against 40 (this is how the case's
  43 follows). It is a lower bound: the mirror's input side ((7.778 + 12.19)/bo) and the reference
  branches of b11 Io (11.6 uA at Io = 2.5) and I0o are not counted in it.
- With the limit 0.15556 instead of 0.145: 4 sigma = 0.622 uA, S(0) = 0.0565 uA (same picture).

**Suggested fix** (constant Ik at the output mirror's input, removed again through I0o): Ik =
0.58 - 0.0527 = **0.527 uA** (output-referred) gives S = 0.58 uA at Io = 0, 1.107 uA at 1.25 uA,
1.635 uA at 2.5 uA, so >= 4 sigma at every Io of the grid. It resolves the clipping in the sense
checked here (part B below). Rough supply cost: +0.53 uA in the output device (largest current
9.41 instead of 8.89 uA), +0.53/bo uA on the mirror's input side, plus the branch that derives Ik
and its removal from IBIAS (about 0.5 to 1 uA unless an existing bias branch is reused; bo >= 1
assumed): **about 1 to 2 uA**, against at least +8 uA over the allocation for the Io-proportional route. Not simulated: the added
sigma from Ik and its removal (at an assumed 1 % per copy, 0.527 x sqrt(2) x 1 % = 0.0075 uA,
negligible in quadrature with 0.145) and their systematic ratio error, which lands in c0
(zero_terms row); both Ik and its removal must be matched copies of one reference. Side effect:
the least standing current at the output mirror input (bandwidth row, Io = 0, Iin = 2.5 uA) rises
from 0.0527 + 0.185 = 0.24 to 0.76 uA output-referred.

**Simulation, part A** (`case1_mirror.sp`, tt 27 C): NMOS mirror, nfet_01v8 W/L 4/4 diode input
and 4/4 output, output drain held at 0.9 V, ideal net input Inet into the diode node.

| Inet (uA) | -0.3 | -0.1 | -0.02 | 0 | 0.01 | 0.0527 | 0.1 | 0.29 | 0.58 | 1.0 |
|---|---|---|---|---|---|---|---|---|---|---|
| Iout (uA) | 9.1e-7 | 9.1e-7 | 9.1e-7 | 1.1e-6 | 0.0106 | 0.0552 | 0.104 | 0.298 | 0.593 | 1.017 |
| V(diode) (V) | -0.576 | -0.539 | -0.485 | 0 | 0.414 | 0.482 | 0.510 | 0.557 | 0.591 | 0.621 |

Every negative net input gives 0.9 pA out: the negative part of a sample is lost. (The ideal sink
pulls the diode node to about -0.5 V, held by the drain junction: a bench artefact. Gain 1.02 to
1.05 comes from the 0.9 V output Vds against the diode's 0.41 to 0.62 V.)

**Simulation, part B** (`case1_law.sp`, tt 27 C, same mirror, gain 1): input 0.0527 - 0.29 +
0.074 Iin (Io = 0, -2 sigma sample); A without fix (I0o = 0.0527 removed at the output), B with
Ik = 0.527 (I0o = 0.58). IOUT in uA:

| Iin (uA) | 0 | 1 | 2 | 3 | 3.2 | 3.3 | 4 | 5 |
|---|---|---|---|---|---|---|---|---|
| A, no fix | -0.0527 | -0.0527 | -0.0527 | -0.0527 | -0.0527 | -0.0453 | 0.0088 | 0.0850 |
| B, with Ik | -0.2819 | -0.2067 | -0.1316 | -0.0566 | -0.0416 | -0.0341 | 0.0183 | 0.0932 |
| target -0.29 + 0.074 Iin | -0.290 | -0.216 | -0.142 | -0.068 | -0.053 | -0.046 | 0.006 | 0.080 |

A ignores Iin up to 3.2 uA; B tracks the target within 0.013 uA (the mirror's Vds gain error).

## Case 2: ideal input sources hide pin voltages a 1.8 V source cannot drive -- holds for a stacked (cascoded) input; not for a single-Vgs input

**Pin voltage with an ideal source** (`case2_stack_<corner>_<temp>.sp`, from `case2_stack.tpl` by
`run.sh`). Stack = top diode (source on bottom diode's drain) over bottom diode, bodies at 0.

| corner | stack 4/4, 5 uA | stack 8/8, 5 uA | single 4/4, 5 uA | single 8/8, 5 uA | stack 4/4, 2.5 uA | stack 4/4, 1 uA |
|---|---|---|---|---|---|---|
| tt 27 C | 1.636 V | 1.606 V | 0.743 V | 0.728 V | 1.503 V | 1.372 V |
| ss -40 C | 1.721 V | 1.686 V | 0.783 V | 0.766 V | 1.607 V | 1.495 V |
| sf -40 C | 1.623 V | 1.592 V | 0.738 V | 0.723 V | 1.510 V | 1.398 V |
| fs -40 C | 1.746 V | 1.711 V | 0.794 V | 0.777 V | 1.632 V | 1.520 V |

Same decks at 85 C: stack 4/4 at 5 uA is 1.538 (sf) to 1.662 V (fs). The body effect makes the
top Vgs 0.89 V at tt (pin 1.636 V over a 0.743 V bottom node).

**PMOS source compliance** (`case2_pmos_<corner>_<temp>.sp`, post `case2_compliance.py`):
pfet_01v8 W/L 8/2 diode fed by an ideal 5 uA sink, same-size output, drain swept 0..1.8 V.

| corner | Vsg (V) | Vsd where I is 1 % below the CLM line (fit 0.6..1.2 V) | Vsd where I is 1 % below the matched-point 5.000 uA | I at Vsd 0.3 / 0.2 V |
|---|---|---|---|---|
| tt 27 C | 1.209 | 0.290 | 0.550 | 4.894 / 4.768 |
| ss -40 C | 1.308 | 0.270 | 0.594 | 4.896 / 4.808 |
| sf -40 C | 1.336 | 0.270 | 0.610 | 4.894 / 4.807 |
| fs -40 C | 1.256 | 0.270 | 0.572 | 4.898 / 4.812 |
| 85 C (ss, sf, fs, ff) | 1.09..1.17 | 0.305 | 0.51..0.54 | 4.89 / 4.72 |

The first column is the triode knee; the second is dominated by channel-length modulation.

**Source and input together** (`case2_combo_<corner>_<temp>.sp`): the same PMOS mirror
(5 uA reference) drives each input directly. Current delivered / pin voltage:

| corner | stack 4/4 | stack 8/8 | single 4/4 |
|---|---|---|---|
| tt 27 C | 4.682 uA / 1.622 V | 4.780 / 1.596 | 4.991 / 0.743 |
| ss -40 C | 4.174 / 1.688 | 4.477 / 1.666 | 4.984 / 0.783 |
| sf -40 C | 4.774 / 1.614 | 4.831 / 1.586 | 4.985 / 0.737 |
| fs -40 C | 3.924 / 1.702 | 4.277 / 1.683 | 4.985 / 0.794 |

The stacked input loses 6 % (tt) to 22 % (fs -40 C) of a 5 uA Iin, up to 1.08 uA, which at the
law's largest slope (1.556 at Io = 2.5) is 1.7 uA of output (22 % FS). The headroom the stack
leaves at 5 uA (0.05 to 0.21 V at the four corners above, 0.14 to 0.29 V at 85 C) is below the
knee (0.27 V at -40 C, 0.305 V at 85 C) at all nine corners. At 1 uA (IBIAS) it leaves 0.28 V at
fs -40 C: no margin. A single diode leaves >= 1.0 V and loses only the source's CLM (0.3 %).

**Proposed maximum pin voltage** for IIN (at 5 uA), IO (2.5 uA) and IBIAS (1 uA) at VDD 1.8 V:
**1.45 V at all nine corners**. Basis: 1.8 V minus the largest triode knee of a simple pfet_01v8
8/2 source at 5 uA (0.305 V, 85 C; 0.27 V at -40 C), rounded down by 45 mV. Reading "saturated"
as 1 % of the mirror's matched current instead gives 1.8 - 0.610 = 1.19 V (sf -40 C). Either
limit admits a one-Vgs input (at most 0.794 V, fs -40 C, 5 uA) and excludes the two-diode stack
(1.51 to 1.75 V at 5 uA over the nine corners). Not simulated: knees at 2.5 and 1 uA (expected
lower, so the 5 uA figure is conservative), cascoded sources, the real sample-and-hold output.
Benches could then check each pin voltage against the limit that an ideal source now hides.
