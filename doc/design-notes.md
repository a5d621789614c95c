# Design notes

Each design failure met while building the stage: symptom, cause, fix. Rows still missed carry their
recorded attempts at the end. Figures name the bench and corner that gave them; "dev run" means a
design-time deck run at one corner outside CI, whose deck is not kept.

## Sixth cut: D before PH2, a longer amplify phase, the cmfb's refresh gates, the largest step (R10, R25)

- **Steps that turn the output round missed 1.2 mV at ss_cold** (stage bench's turn-round steps on the
  fifth cut, dev runs): 13.9 mV for +165 mV after -595 mV and 12.6 mV for its mirror, 0.7 to 2.1 mV for
  +-185 to +-250 mV, against 0.30 mV at tt. Cause: the Cs plates float until DV, so the flipped Cf first
  drives the output toward the input, and D came 0.9 ns after PH2 rose at ss_cold (1.1 ns just past a
  threshold). The bench held only the rising full-scale step, which never turns round. Fix: the bench
  holds nine more steps (row residue_turn_round), the main MDAC samples on a phase of its own, PS, 2 ns
  before PH2, so D is valid before PH2 rises at every corner, and PH2 and the strobes start 1 ns before
  T/2 and 3T/4 (tadv): 0.45 mV at tt and 0.77 mV at ss_cold, with D valid 0.46 ns (ss_cold) to
  1.36 ns (ff_cold) before PH2 rises (dev runs and the CI run of commit d0e736f); ff_cold and ss_hot
  still miss with the calibration. Over the 8 mismatch samples at tt, which the row does not judge, the
  worst step is the falling full-scale one, 0.30 to 1.87 mV (one sample over 1.2 mV).
- **With D early the ringamp settled worse at ss_cold** (PS 2 ns ahead, PH2 at T/2, dev run): the
  turn-round steps left 1.1 to 1.4 mV and the gain fell to -0.29 %; with PS 3 ns ahead, 1.4 mV and
  -0.34 %. Cause: the output no longer starts with Cs floating, where the loop's feedback factor is
  highest, and it reaches the last millivolt about 8 ns into PH2. Fix: the longer amplify phase
  (turn-round steps 0.77 mV with tadv = 1 ns, 0.47 with 1.5 ns, 0.52 with 2 ns). The gain at ss_cold
  fell (next entry).
- **The gain at ss_cold moved from -0.20 to -0.40 %** (ramp's D = 0 region; -0.44 and -0.46 % with tadv
  1.5 and 2 ns). Symptom: at +-107 mV the output reached the ideal residue 6 ns into PH2 and then crept
  1 to 1.3 mV back toward zero, peaking 12 ns in and recovering over some 40 ns of a held PH2, while
  stages 1 and 2 held the summing node 0.4 mV off so that stage 3 pushed against the creep (main path at
  code 15 with a 0 V probe in each block's output lead, dev run). Cause: the cmfb, which delivered up to
  140 nA into OUTP and none into OUTN from 7 to 20 ns into PH2. Its PH2 transmission gates (0.3/0.6 um)
  pass 0.5-0.7 V at 1.08 V and -40 C nearly off, so the refresh capacitors' top plates followed the
  outputs slowly, and their charge, which differs between the sides by the differential output, arrived
  after stage 3 had fallen to its nA rest current; a longer PH2 only caught more of it. Fix: the PH2
  gates at 3/6 um (2/4 um left -0.11 %): -0.03 % in a ramp of the main path (dev runs), and -0.12 % at
  ss_cold and -0.16 % at tt in the stage bench (CI run of commit 38bfbdf); the layout's cmfb rows carry
  them, and the cmfb's wiring follows its re-extraction (OUTP, OUTN, RTP and RTN about 5 fF more each).
- **With the pull gone the turn-round steps at ss_cold read 1.37 mV** (+-165 mV after the opposite full
  scale; stage bench, dev run, 2 ns largest step), against 0.77 mV before. Cause: the ringamp overshoots
  those steps' final value by about 0.9 mV and crawls back with stage 3 near its rest current (tau ~5
  ns); the cmfb's pull toward zero had held the overshoot back. Part of the figure was the simulator:
  with a 2 ns largest step the turn-round residue read 0.31 mV high and the full-scale step's 0.21 mV
  (table below). Fix: the benches' largest step is 0.25 ns (tmax in `benches/lib/clock.inc`; CI's stage
  bench took 7 % more CPU time, its model bench 10.3 CPU-minutes against 6.3): 0.84 mV at ss_cold and
  0.44 mV at tt, with the gain -0.12 % and -0.16 % (CI run of commit 38bfbdf). Tried and not kept: less
  stage-3 rest current, I3 = Icgm/175 and Icgm/200 (less overshoot): 0.93 and 0.67 mV at ss_cold, but
  tt's gain -0.175 and -0.187 % and its full-scale residue 0.54 and 0.64 mV (2 ns step, dev runs),
  moving tt's gain toward -0.25 %, where the mismatch run then had 0.005 % of margin.

Convergence at code 15, where the failed search leaves the stage (`make convergence CODE=15
CORNER=ss_cold` and `CORNER=tt`, main path, a D = +1 ramp, a -0.165 V turn-round step after +0.595 V
held 4 T and a held full-scale step; dev runs on the tree of commit 38bfbdf). The reference is
trapezoidal, reltol 1e-4, 0.1 ns:

| options, largest step | ss_cold settle (mV) | gain (%) | turn-round (mV) | tt settle (mV) | gain (%) | turn-round (mV) |
|---|---|---|---|---|---|---|
| trapezoidal 1e-3, 2 ns | 0.2314 | -0.1174 | 1.1450 | 0.4281 | -0.1626 | 0.0925 |
| trapezoidal 1e-3, 0.5 ns | 0.0421 | -0.1341 | 0.9623 | 0.4120 | -0.1531 | 0.0699 |
| trapezoidal 1e-3, 0.25 ns (used) | 0.0179 | -0.1418 | 0.8624 | 0.4136 | -0.1520 | 0.0707 |
| gear 1e-3, 0.25 ns | 0.0171 | -0.1392 | 0.9716 | 0.3896 | -0.1476 | 0.0495 |
| trapezoidal 1e-3, 0.1 ns | 0.0193 | -0.1402 | 0.8376 | 0.4177 | -0.1523 | 0.0734 |
| trapezoidal 1e-4, 0.1 ns | 0.0192 | -0.1410 | 0.8316 | 0.4172 | -0.1527 | 0.0728 |

The options in use lie within 0.031 mV and 0.0008 % of the reference at ss_cold and 0.0036 mV and
0.0007 % at tt.
- **Input switches opened on a copy of PE: gain -6.8 % at tt** (first attempt, dev run). The sub-ADC was
  clocked from the input switches' phase so that its kick stayed off the bottom plates. Cause: the
  ringamp's auto-zero, which ends with PH1, stores the summing nodes' level, and the switches' turn-off
  before it couples their boosted gate swing (the input plus VDD) into the floating bottom plates, so the
  stored level follows the input. Fix: the input switches open with AZ on PH1 as before; only the top
  plates and the sub-ADC move to PS.
- **The detector's high edge moved from 2.2 to 6.2 mV at tt** when the replica shared the earlier edge
  (detector bench, dev run): its comparator nodes float from PH1E's fall and leak while they float. Fix:
  PH1E keeps its place 0.4 ns before PH2 for the replica and the detector; PS is the main MDAC's alone.
- **The sub-ADC's thresholds at the MDAC's input moved in.** With PS the comparators fire 1.75 ns before
  the input switches open, on settled pins, and read +-152.8 mV at tt, ss_hot and ss_cold and +-157.8 mV
  at ff_cold (model bench, dev runs), against +-152.8 to +-192.8 mV on the fifth cut.
- **Every turn-round hold came two cycles early.** Cause: ngspice pastes a brace expression into a
  B-source as text, so v(kh) - {kturn + 1} read as v(kh) - kturn + 1. Fix: {kturn} - 1.

## The model, the logic's bench, the flow and the datasheet

- **The flow counted 15 KLayout markers on a clean route.** Cause: the deck's global density and
  coverage rules (Activ, GatPoly, Metal1 to TopMetal2) judge a finished chip after its fill, and the
  kit's filler fills only inside a seal ring, so a block gets none. Fix: the flow prints them as
  density_markers beside violations (routing, antenna and every other rule), since this block is
  filled with the chip's logic around it.
- **The slow corner's setup slack fell from 0.85 to 0.02 ns once SETTLED's budget took the detector's
  measured decision time** (2.49 ns at 0.5 mV of overdrive at ss_cold, detector bench). Cause: the SDC
  that the flow writes for its later steps drops set_timing_derate, so the repair after global routing
  timed without the 5 % derate. Fix: the derate is set again before global routing, with a 0.3 ns
  setup margin: 0.068 ns at the slow corner (flow bench, dev run).
- **SETTLED is captured by several flops at once.** A decision slower than the 2.6 ns budget (under
  about 0.5 mV of overdrive) could reach done and the code register on opposite sides of a clock edge,
  ending the search one code high. Open (settled_capture). A plain register in front of the logic reads
  each code's second decision at the vote, one that the replica's start can still fake; one way that
  keeps three cycles a code is to register the vote alone, step the code at once, and step it back as
  done rises one cycle later.
- **The model put the sub-ADC's thresholds at +-156.5 mV at ff_cold, and its residue missed the
  transistors' by 599.6 mV at +-0.17 V** (model bench, dev run). Cause: the sub-ADC alone decides at
  +-150 mV, but at the MDAC's input its comparators fire about 0.13 ns after PE falls, while the
  bootstrapped input switches still turn off, and the input pins move by about 3 % of the input there;
  the comparators' kick through 50 Ohm adds 4-6 mV. Fix in the model bench: the thresholds are measured
  at the MDAC's input (+-162.8 mV at tt, +-152.8 at ss_hot and ss_cold, +-192.8 at ff_cold). The sixth
  cut's PS brings them within 8 mV of +-150 mV.
- **A held residue remembers the point held before it.** Symptom: the model missed by 0.29 mV at tt and
  0.36 mV at ss_cold when its fit points ran in another order than the compared inputs. Cause: a held
  +0.14 V input read 279.417 mV after two cycles at 0 V and 279.274 mV after a held +0.59 V (main path,
  dev runs). Fix: the fit points run in the compared inputs' order: 0.07 to 0.15 mV.
- **The replica's error still moved 5 cycles after a jump from code 8 to 15** (its CMFB follows a code
  change over several cycles). Fix: the model bench runs one replica deck a code, the bias settled
  before the phases start.

- **vvp crashed on the logic's bench** while it built a string byte by byte from a plusarg. Fix: one
  plusarg a temperature.
- **The stage bench's step-response file came out empty** ("different lengths"): a vector sliced from a
  transient keeps the plot's whole time scale. Fix: the window is written on its own scale, set after
  every figure is printed.

## Fifth cut: wiring, the DAC's range, a time-scaled replica, real sources (R30-R33, R35-R37)

Every schematic now carries its estimated wiring as plain capacitance to VSS (elements named CW...).
The ringamp and the cmfb carry their drawn core's extraction a node (each net's total coupling to
every other net, lumped to VSS; the ringamp's from the core redrawn for this cut's sizes). Every other
cell carries 1 fF plus 0.5 fF a device terminal on each node, rounded to 0.5 fF, and each net that joins
two blocks in a parent (mainpath, subadc, replica, stage) 5 fF more. The LVS views of the drawn cells are
their schematics less the CW lines (`make layout` writes them into build/lvs/).

The wire-load table (fF a node; ringamp from `signoff run signoff/core.toml` on the redrawn core, commit
aeced59; the rule's figure elsewhere):

| net | wiring | net | wiring |
|---|---|---|---|
| GNP / GNN (stage-1 gates) | 25.9 / 27.8 | GPP / GPN (stage-3 PMOS gates) | 35.4 / 34.1 |
| O1P / O1N | 23.1 / 24.9 | GNP3 / GNN3 (stage-3 NMOS gates) | 23.5 / 23.0 |
| G2P / G2N | 18.9 / 18.5 | OUTP / OUTN (ringamp) | 18.6 / 18.8 |
| XP / XN | 32.9 / 32.8 | VB3NF / VB3PF | 61.3 / 63.3 |
| IB1 / IB2 | 20.2 / 28.4 | AZ / AZB | 31.5 / 41.2 |
| cmfb VCMFB / VCM / VBCM | 29.3 / 34.7 / 23.8 | cmfb OUTP / OUTN | 17.5 / 20.3 |
| leaf-cell node (rule) | 1 + 0.5 a terminal | inter-block net (parent) | 5 |

- **With the wiring the fourth cut's ringamp met 1.2 mV at no code at ss_hot or ss_cold.** Symptom: the
  cal bench's main table (dev run, four corners, fourth cut's ringamp and DAC with the wiring in): tt
  best 13, ff_cold 10 but failing again at 11-15, ss_hot 15-52 mV and ss_cold 24-454 mV at every code.
  Causes and fixes, each from a dev run of the main table at the four corners:
  - the stage-3 gates' own 20-30 fF of wiring divided X's swing to 0.76 of itself through the 120 fF
    couplings, so the pull-up slewed at 28-40 mV/ns at ss_hot: couplings 240 fF (code 15 at ss_hot
    16.5 -> 1.8 mV);
  - O1 and X's 22-28 fF lowered the stage-1/2 poles and ss_cold rang rail to rail (period ~4 ns) at every
    code: more current, from the DAC's wider range (below);
  - at 1.08 V, 125 C the stage-1/2 current sources left saturation at the top codes and stage 2's gain
    collapsed into a crawl: sources 24 um (diodes 6 and 3 um, the mirror ratios kept) and the stage-1
    diode load 0.2 um. Not kept: a diode on X (ss_cold 38 -> 4 mV, ss_hot 35 mV), a 0.6 um stage-1 load
    (ss_hot 27 mV), stage 3 at 1.5 and 2 times its width (tt 5-25 mV), the stage-3 NMOS at 1 um (ss_cold
    9 mV), I3 = Icgm/100, a 0.15 um load or 48 um stage-2 sources (each only moved ss_hot's zero crossing).
- **The DAC's range (R30).** I1pin = (code + 9) Iu with Iu = Iref/2 (5 uA at tt; 5.8 uA measured by the
  idac4 bench): nine always-on units and a unit twice the fourth cut's. REP_EN low still cuts every
  replica branch (0.1 nA at code 15, 0.24 nA at 125 C and 1.08 V; idac4 bench, four corners).
- **The main's table is no longer monotonic in the code.** At tt it passes at code 0 (1.206 mV, within
  the simulator's uncertainty of the limit), fails at 1-6 and passes from 7; at ss_cold it passes at 3,
  fails at 4-7 and passes from 8; at ss_hot it passes at 1 alone (0.56 mV) and grows to 80 mV at 15 as the
  sources leave saturation (dev runs). Cause: the full-scale step overshoots and then crawls back with
  stage 3 near its rest current (tau ~2.5 ns at tt), so the error at the end of PH2 changes sign as the
  code rises and the lowest passing code can be a zero crossing. Open: stage 2's dead-zone resistor
  (R34) is the next step.
- **The DAC's law was chosen from two main tables that cover 3 to 24 units.** With I1pin = (code + 3) Iu
  and (code + 9) Iu (dev runs of the main table at the four corners, commit e5379a9 with the always-on
  group changed), the lowest current at which the main meets 1.2 mV is 15 Iu at tt (and an isolated window
  at 5-6 Iu), 9 Iu at ss_hot (the only passing current), 7 Iu at ff_cold and 17 Iu at ss_cold. Seven
  always-on units put those at codes 8, 2, 0 and 10, every best code at 13 or below and tt's at 2 or above
  (R30), with two codes below ss_hot's and five above ss_cold's.
- **ss_hot meets 1.2 mV at one current only, and the error grows 5.5-6 mV a unit above it.** Waveforms at
  code 15 (main path, held PH2, dev run): the output crawls from 0.485 to 0.572 V over the two held cycles,
  X and the stage-3 gates creep with it, and the idac4 pins sit at 0.15 V. Cause: at 1.08 V and 125 C the
  stage-1 current sources carry up to ~0.58 mA a side at the top codes, far beyond what 24 um at L = 0.5 um
  holds in saturation, so stages 1 and 2 lose their gain and the DAC's outputs leave saturation too. Open:
  the current the wiring asks for at tt (15 Iu, four times the fourth cut's) is at the edge of what these
  devices carry at ss_hot; stage 2's resistor (R34) and the floor plan by stage (R38) are the next steps.
- **The replica as a time-scaled copy (R31).** The replica is the same ringamp at the main's bias (idac4's
  replica branches equal the main's) with every capacitance its loop sees krep times the main's: mdac_rep's
  Cs and Cf units krep x 100 fF, its output load krep (200 + 80) fF less what the detector and its own
  blocks already put there, its summing nodes by a top-plate-switch drain dummy and cap_cmim, and its own
  stage-1 and stage-2 outputs (the ringamp's new pins O1P O1N XP XN) by dummies of the devices already on
  them (NMOS and PMOS drains, gate-on NMOS) and cap_cmim for the wiring's share. krep is one parameter.
- **Decisions 3 ns apart were blind at ss_cold (R32).** Symptom: with krep 1.1 the flags passed from code 5
  while the replica rang by +-130 mV (dev run of the flags transient). Cause: at full current the
  replica's ringing period is about 3 ns, so two decisions 3 ns apart read the same phase. Fix: 1.8 ns
  apart about 3T/4, half a period; codes 3-8 at ss_cold then fail on readings of opposite sign.
- **The cal bench's table disagreed with the flags.** Symptom: flag 1 with the replica 89 mV (tt) and 120
  mV (ss_cold) outside the window at the strobe. Cause: the phase gate and the detector's clock delay the
  comparators' clock by 0.35-0.4 ns, and a ringing replica moves 60 mV in that time. Fix: the bench reads
  the replica where the comparators' clock rises.
- **The detector bench's high edge moved with the earlier first decision.** Symptom: -8.8 mV at tt and
  -16.3 mV at ss_cold with the new strobes. Cause: the first decision lands while the bench's drive still
  recovers from the reference plates' 0.6 V step. Fix: the high-edge capacitor CBH 1.5 % larger: edges
  -6.0 to +7.4 mV at the four corners (detector bench, dev run).
- **The flag does not follow the code.** Symptom: at the first decision the replica's error is nearly the
  same at every code: -109 mV at tt, -300 mV at ss_hot, +20 mV at ff_cold, -155 mV at ss_cold with krep 1.4
  (flags transient at the four corners, dev run on commit e5379a9). Cause: the replica's first 4 ns are
  stage 3's slew and its first approach, and stage 3's drive does not follow the code; the codes differ
  only in the last few millivolts of the main's tail at the end of PH2, which a +-60 mV window at 3T/4
  cannot resolve. A smaller krep moves every code together (tt -52 mV at krep 1.1, -81 at 1.25, -109 at 1.4;
  with krep 1.1 the flags pass at codes 0-11 and fail at 12-15). Open (cal_mapping): the flag needs a
  response whose early part follows the code, which stage 2's resistor and a dead zone set by it (R34) are
  meant to give.
- **The stage's gain depended on its source impedance (R37).** Symptom: -0.34 % through 50 Ohm a side
  against +0.15 % from an ideal source (main path, tt, code 7, dev run). Cause: the sub-ADC's comparators
  were clocked from PH1E through one light inverter and fired about 60 ps after PH1E began to fall, while
  the MDAC's own sampling edge PE was still above 0.7 V: their kick drew -11.5 mV on a +0.43 V input through
  the source with the summing nodes still tied to VREFN. Fix: the MDAC brings PE out, and the sub-ADC is
  clocked from it through three inverters; up to the kick the input moves by less than 0.11 mV. Through 50
  Ohm against ~0 Ohm the gain now differs by +0.04 % at tt and +0.01 % at ff_cold (whole stage, codes
  forced, dev runs). One inverter on PE was tried and let part of the kick into the sample at ff_cold
  (-0.28 % against -0.22 %).
- **The sub-ADC decides later.** dv_delay 795 ps at tt (504 before) and 1450 ps at ss_cold (991): PE lags
  PH1E by ~90 ps, the inverters add ~110 ps and the wiring ~90 ps. The sixth cut samples earlier
  instead (PS).
- **CPU (R35).** The stage bench stops one cycle after its held step and, above 60 MS/s, carries no ramp
  (11 whole-stage cycles less in each 80 MS/s run); it prints sim_cycles. Its cycles: 4 before the logic,
  the search (21-60), 15 after DONE at 50 MS/s or 4 at 80 MS/s, 8 T held and 1 T.

The per-code tables of this cut at the four corners (cal bench, CI run of commit fcef13f). Each cell reads
main error at the end of PH2 (mV) / replica error at the first and second decision (mV, read where the
comparators' clock rises) / flag:

| code | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| 0 | 2.54 / -120, 23 / 0 | 5.04 / -310, -212 / 0 | 0.12 / 24, 5 / 1 | 122.58 / -179, -16 / 0 |
| 1 | 3.59 / -118, 22 / 0 | 2.60 / -310, -212 / 0 | 0.39 / 18, 6 / 1 | 33.73 / -175, -15 / 0 |
| 2 | 4.75 / -116, 23 / 0 | 0.37 / -309, -214 / 0 | 0.10 / 15, 2 / 1 | 20.28 / -172, -15 / 0 |
| 3 | 5.09 / -115, 24 / 0 | 4.25 / -309, -215 / 0 | 0.06 / 14, -7 / 1 | 14.59 / -169, -16 / 0 |
| 4 | 4.57 / -114, 23 / 0 | 9.43 / -310, -218 / 0 | 0.32 / 14, -16 / 1 | 12.35 / -167, -18 / 0 |
| 5 | 3.67 / -114, 22 / 0 | 14.91 / -311, -220 / 0 | 0.62 / 15, -22 / 1 | 9.81 / -165, -22 / 0 |
| 6 | 2.67 / -115, 20 / 0 | 20.95 / -312, -223 / 0 | 0.65 / 17, -25 / 1 | 7.03 / -164, -27 / 0 |
| 7 | 1.69 / -115, 16 / 0 | 27.25 / -313, -226 / 0 | 0.78 / 20, -25 / 1 | 4.82 / -164, -33 / 0 |
| 8 | 0.67 / -116, 11 / 0 | 34.41 / -315, -229 / 0 | 0.80 / 22, -24 / 1 | 2.95 / -164, -39 / 0 |
| 9 | 0.14 / -117, 6 / 0 | 40.17 / -317, -233 / 0 | 0.79 / 24, -24 / 1 | 1.29 / -165, -47 / 0 |
| 10 | 0.63 / -119, 0 / 0 | 46.68 / -318, -236 / 0 | 0.72 / 26, -23 / 1 | 0.14 / -165, -53 / 0 |
| 11 | 0.72 / -120, -5 / 0 | 53.02 / -320, -240 / 0 | 0.58 / 28, -21 / 1 | 0.21 / -166, -60 / 0 |
| 12 | 0.54 / -122, -11 / 0 | 59.54 / -323, -243 / 0 | 0.42 / 29, -20 / 1 | 0.14 / -167, -65 / 0 |
| 13 | 0.28 / -124, -16 / 0 | 65.41 / -325, -247 / 0 | 0.17 / 29, -18 / 1 | 0.12 / -167, -71 / 0 |
| 14 | 0.05 / -125, -21 / 0 | 70.91 / -327, -251 / 0 | 0.03 / 30, -16 / 1 | 0.36 / -168, -76 / 0 |
| 15 | 0.19 / -127, -26 / 0 | 75.84 / -329, -255 / 0 | 0.19 / 29, -14 / 1 | 0.64 / -169, -80 / 0 |

Best code (lowest meeting 1.2 mV) and calibrated code: tt 8 and 15 (search failed), ss_hot 2 and 15
(failed), ff_cold 0 and 0, ss_cold 10 and 15 (failed). The calibrated code's margin (R36): at tt the
code 15 where the failed search leaves the bias settles to 0.19 mV (0.31 mV in the stage bench), at
ss_cold to 0.64 mV (0.59 mV), at ff_cold code 0 to 0.12 mV on the full-scale step while the stage's
mid-size steps miss gain by -16 %, and at ss_hot code 15 misses by far (75.8 mV). At the best code + 1
the margin would be 0.14 mV at tt, 4.25 mV (none) at ss_hot, 0.39 mV at ff_cold and 0.21 mV at ss_cold.

The replica's error at the first decision against krep, flags transient at the four corners (dev runs on
commit e5379a9, I1pin = (code + 9) Iu; each cell: range over the 16 codes, mV, and the codes whose flag
passes):

| krep | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| 1.1 | -51 to -74, flags 0-11 | -268 to -302, none | +1 to +15, all | -93 to -108, none |
| 1.25 | -81 to -102, none | -286 to -315, none | +10 to +24, all | -125 to -137, none |
| 1.4 | -108 to -127, none | -300 to -326, none | +18 to +31, all | -153 to -162, none |

- **Why the mapping stays out of reach on this ringamp.** Three facts of the per-code tables above,
  each at odds with any replica flag. (1) The replica's error at the first decision is set by stage 3's
  slew, which the code does not set, so it moves by at most 20 mV over the 16 codes at every corner while
  the offset between corners is 340 mV; krep moves every code together (table below), so one factor
  gives flags at every code at ff_cold or at none at ss_hot, never a first pass near each corner's best
  code. (2) The main's error at the end of PH2 is not monotonic in the code: the full-scale step
  overshoots and crawls back, and the best code is where that tail's zero crossing passes, which a
  window on the replica's envelope does not see. (3) At ss_hot the main meets 1.2 mV at code 2 alone
  (2.60 mV at code 1, 4.25 mV at code 3), so even a search landing within one code of the best could
  not meet residue_settling there. The calibration rows (cal_code_error and its mismatch run,
  force_agreement and its mismatch run, cal_code_tt) and the rows that follow the failed search's
  code 15 (power, stage_power_tt, gain_error_mismatch) stay on the pending list with the attempts at the
  end of these notes. The next step is a ringamp whose early response follows the code: stage 2's
  resistor, whose drop sets stage 3's dead zone and rest current (R34).
- **R25 at the calibrated code.** `make convergence CODE=15` at tt (main path, commit fcef13f): trapezoidal
  reltol 1e-3 trtol 1 gives 0.2417 mV and -0.1726 %, reltol 1e-4 gives 0.2355 mV and -0.1681 %: 0.006 mV
  and 0.005 % apart, inside R25's 0.1 mV and 0.02 %; gear at reltol 1e-3 gives 0.2448 mV and -0.2002 %.
  The reltol 1e-4 gear and 1e-5 runs did not finish within the bench's hour on a loaded machine; the
  trapezoidal 1e-4 deck was then run by itself.

## Fourth cut: the detector in circuit, stage 3's pull-up, the CM margin (R7, R19, R27, R28)

- **The detector's redesign (R7) flagged the replica at ss_cold at code 4.** Symptom: with the
  comparators of the R7 redesign (merged from their branch; detector bench: window edges within -3.9 to
  +4.2 mV at the four corners) the search stopped at code 4 at ss_cold and 12 at ff_cold; the stage at
  ss_cold then missed by far (43.9 mV, +32.8 %; stage bench, dev run). At tt over 8 mismatch samples the
  calibrated code's error went from -2..+14 to 0..+5 and the forced codes' disagreement from 0..11 to
  0..2 (cal bench, commit a7dbfe5, dev run). Cause: comparators that no longer decide on their own
  mismatch read the replica's ringing at ss_cold as inside the window at both instants at one low code;
  before, the search failed there and the fail path's code 15 happened to settle. Open (cal_mapping).
- **Stage 3's PMOS pulls up at a third of the NMOS's pull-down.** Symptom: at ss_hot no flag passed at
  any code: the replica's error at the first decision stayed near -148 mV at codes 8-15 and, from 4 to 7
  ns into PH2, followed the same slow ramp at every code (a dev bench of the replica's error at 14
  instants of PH2 per forced code). Waveforms (code 12, ss_hot): X sat at 0.005 V from 1 to 4.5 ns, the
  PMOS gate 0.74 V below VDD, and OUTP rose at 41 mV/ns while OUTN fell at 98 mV/ns (tt: 74 against 280
  mV/ns). Cause: the 1 um PMOS at 0.26 um, driven by X's fall from its ~0.46 V rest, carries a third of
  what the 0.5 um NMOS carries on X's rise to VDD. Halving the replica's load made it slower still at
  ss_hot (its approach is the pull-up's, not the load's) and made it ring at ss_cold (+-400 mV). A
  stronger PMOS fixed the slow corners' mapping and the main at ss_cold, per code (cal bench, main error
  at the end of PH2 meets 1.2 mV from "best"; "flag" is the first code whose flag passes; dev runs):

  | stage 3 PMOS, replica | tt best / flag | ss_hot | ss_cold | ff_cold |
  |---|---|---|---|---|
  | 1 um, FR 4/25 (third cut, CI run of ec2a986) | 6 / 7 | 10 / none | none / none | 7 / 7 (falls back) |
  | 2 um, FR 4/25 | 6 / none (replica rings) | 7 / 6 | - | - |
  | 2 um, FR 4/25, replica stage 3 at half density | 6 / none | 7 / 10 | - | - |
  | 1.5 um, FR 4/25 | 4 / 10 | 3 / 9 | 12 / 4 only | 6 / 14 |
  | 1.5 um, FR 7/25 | 4 / 6 | 3 / 5 | - | - |
  | 1.5 um, FR 17/50, 500 fF on the bias lines | 5 / 5 | 3 / 5 | 12 / 10 | 9 / 9 |

  At 1.5 um the main met 1.2 mV at ss_cold from code 12 (12-15: 1.17, 0.98, 0.32, 0.53 mV), where at 1 um
  it rang at every code. But with FR 3/10 the stage bench (signoff run of commit dbefe89, stopped after
  the stage's four corners) gave gain errors of -1.27 % at tt (code 6; ramp points 3-4 mV off while the
  full-scale step settled to 0.21 mV), -0.73 % at ss_hot, +0.41 % at ff_cold, and at ss_cold code 11
  with 6.3 mV: the stronger pull-up undoes the third cut's balance, in which I3 = Icgm/150 made the
  full-scale step the hardest case, and ss_hot's best code sits two below tt's while the replica passes
  at the same current at both. Not kept: the stage is back at 1 um and FR 4/25. The next step is the
  stronger pull-up together with a lower I3 (more copies in cgm_bias), so that mid-size steps settle
  first again.
- **CM margin below 50 deg at the cold corners.** Symptom: 48.7 deg at ss_cold and 49.7 at ff_cold (loop
  bench, CI run of ec2a986), and 10-12 deg below the differential margin even with the CMFB path cut.
  Cause: the ringamp's IB1/IB2 mirror gate lines move with the common mode of O1 and X (IB2 by 3.6 % of X
  at 50 MHz): ~6 deg of lag in stage 1 and ~12 in stage 2 of the CM loop only (AC, ss_cold). Fixes
  (the cmfb from its own branch, merged): a lead from VCMFB to VSS (CL 500 fF in series with RL
  ~20 kOhm) that weakens the CMFB path below ~16 MHz and keeps it above ~100 MHz; a PH1 gate (2u/4u) that
  sets VCMFB to VBCM, since CL alone let the refresh move VCMFB only 3.4 % a cycle (still ~0.25 V after 10
  cycles; with a 1u/2u gate it crept 1 mV a cycle at ss_cold); and 500 fF from each of the main's bias
  lines to VDD in idac4 (the replica's lines stay bare: at 4/25 of the current they would take ~50 ns to
  follow a code step at code 0). Loop bench at the CI's codes with the new cmfb: 56.9 (ss_cold, 15), 57.4 (ff_cold, 7), 61.2 (tt),
  71.4 deg (ss_hot); with ideal 0.5 pF on the bias lines too: 59.9, 70.8, 72.8, 79.6 deg (dev runs). The
  differential margin moved by less than 0.5 deg; the output CM still sits 13-19 mV above VCM.
  With the lead network and the decoupling together (signoff run of commit 30e5504): 72.8 deg at tt,
  80.0 at ss_hot, 70.7 at ff_cold (code 12); at ss_cold the loop bench found no DC point (the main at
  code 4 is not at rest). The same run's stage settled slower at tt (1.08 mV at code 7, against 0.60
  mV with the lead network alone, dev run, and 0.61 on the third cut) and one mismatch sample's
  gain fell to -0.64 %: the decoupling is the one change on the main's path between those runs, so it
  is the first suspect (open; the lead network alone gave 56.9-71.4 deg at the CI's codes).
- **The cmfb's booster (bootsw) peaks at 1.41 V at ff_cold** (switches bench): the peak is at turn-on,
  not turn-off: as SO rises G follows through XM3, CT through XM2 and X through XM5's gate while CB is
  still near 0 V. A weaker XSOBP gave 1.365 V; the fix belongs in bootsw and moves the MDAC's boosters
  too (open, booster_stress_peak).
- **Crossed corners: the replica's mirrors leaked 30 nA at ff, 1.08 V, 125 C** (idac4 bench, replica_off
  against 10 nA; `make corners-crossed`, commit d373b61). Cause: with REP_EN low the group node SRE sat
  near VSS and the mirrors, their gates at VSS, leaked subthreshold into the pins. Fix: a PMOS lifts SRE
  to VDD while REP_EN is low, so each mirror sees V_GS = -V(pin): 14 pA (project row
  replica_off_hot_low_supply keeps the case at 125 C and 1.08 V on every process corner).
- **The loop bench gave no margin at 125 C (crossed corners, then ss_hot).** Symptom: its DC point
  differed from the transient by 6.37 and 5.38 mV at the outputs (common mode) at ff 1.08 V 125 C and ss
  125 C with fast passives (commit d373b61), and by 5.41 mV at ss_hot once the new cmfb was in, over
  R9's 5 mV. Causes: (1) the stage-1 offsets were read at the gate nodes, which sit below the servo's
  source by the 10 MOhm hold's leakage drop; the held source of the AC point then subtracted that drop a
  second time, and 75 dB of gain turned a microvolt into millivolts at the outputs; (2) with VCMFB held
  at its transient value the common-mode loop is open at DC, and the cmfb's new PH1 gate leaks ~0.4 nA
  into VCMFB at 125 C (4.1 mV across 10 MOhm). Fixes: the offsets are read at the servo's source; VCMFB
  is found by a servo on the outputs' common mode and held through 1 MOhm (its ~600 fF put that corner
  at ~0.3 MHz). The 5 mV check is unchanged.

## Fourth cut: the drawn core against its wiring

- **With the extraction at tt the stage's ramp was off by up to 15 mV.** Symptom: stage bench with the
  drawn ringamp and cmfb (third cut's sizes, commit d373b61, tt): the search failed to code 15, full-scale
  settling 0.32 mV but gain -4.33 %; the ramp at code 15 missed its points by -2.4 to +15.5 mV (-4.54 %)
  and at code 7 gave -11.6 % and 6.7 mV (dev runs). The same wiring lumped to VSS in the schematic gave
  -1.05 % and 4.36 mV at code 15 (gate nodes alone: 2.51 mV; O1, X and OUT alone: -0.84 %, 0.60 mV), and
  fewer stage-3 copies' worth of current (I3 = Icgm/250, /400) did not help (-1.6 % and +1.7 %).
- **A re-planned ringamp layout (branch wt-ringx, not merged).** One row of tall, narrow
  coupling capacitors, each above its own devices, cut the wiring from GN 27, O1 22, G2 19, X 28, GP 30,
  GN3 20, OUT 16 fF to 20.5, 21, 16.5, 21, 14, 15, 12 fF and the G2-X coupling from 3.9 to 2.1 fF.
  Failures met on the way, each fixed there: a GN spine beside the output's coupled 0.73 fF and put
  -0.75 % of gain error on the floating summing node (outputs joined at stage 3, an M4 shield: 0.10 fF);
  unequal AZ couplings into GNP and GNN gave -10 mV of offset (AZ between them, equal stubs, symmetric
  quiet tracks: -3.9 mV); M2 DRC errors where strip vias were cut (partial coverage from the stub end).
  With damping added for the extracted loop (a 0.3 um diode on X, XDL 0.5 um, stage 3 at 0.9 um) the
  extracted stage met tt at codes 12-15 (code 12: +0.09 %, 0.81 mV; core sign-off PASS, ringamp_x 0.69
  mV), but ss_hot then missed by far (extracted, code 12: -4.2 %, 30 mV; schematic: -1.29 %, 5.8 mV):
  the damping narrows X's swing and the narrower stage 3 slews slower, the same pull-up limit as above.
  With the third cut's sizes on that layout ringamp_x gave 6.3 mV. Not merged: its sizes and the
  fourth cut's stronger pull-up have to be brought together first (open, core_extracted_rows).

## Third cut: ringamp accuracy (gain error, R22)

- **Gain error -0.48 % at tt at every tolerance.** Symptom: on the second cut at code 8 the held
  residue of a 0.536 V input sat 3.9 mV short (slope of two held points: -0.53 %), while the same MDAC
  around an ideal amplifier of gain 10^4 gave -0.057 % (dev runs of the main path, trapezoidal, reltol
  1e-4). Cause: the stage-3 gates were released on EN, the edge on which the summing nodes step; X had
  already swung by 0.25 V while the gate-reset switches were still closing, and when X then reached a
  rail (0.02 V) the NMOS gate, AC-coupled 0.27 V below it, was clamped near 0 V through its reset switch:
  the stored gate-to-X offsets moved from 0.312/-0.271 V to 0.449/-0.018 V within 0.2 ns, by an amount
  that follows the step, so the loop had to hold X 70 mV off its rest and its effective gain fell to
  ~450. Fix: the stage-3 gates are released on AZ with stages 1 and 2, before PH2 (-0.226 %, held);
  the coupling capacitors doubled where their division cost loop gain (stages 1 and 2, 100 -> 200 fF)
  and where a leaking reset switch's charge is divided (stage 3, 60 -> 120 fF): -0.153 % held and
  -0.170 % on the stage bench at tt (calibrated code 12; settling 0.157 mV; PM 65.3 deg, CM PM 53.3 deg,
  loop bench). The main's per-code table at tt became monotonic from code 3: 72.0, 7.60, 6.44, 2.84,
  1.17, 0.30, 0.07, 0.19 ... 0.10 mV at codes 0-15 (cal bench, tt, dev run).

## Third cut: calibration mapping and the stage-3 current (R19, R28)

- **Mid-size steps still rang at the code where a full-scale step first settles.** Symptom: at tt with
  I3 = Icgm/100 the main first met 1.2 mV on the full-scale step at code 4 (1.15 mV), but the stage
  bench's ramp there missed gain by -0.98 % (points 0.04-0.26 V off by up to 3.8 mV), and code 6 still
  gave -0.46 % (dev runs of the stage bench's ramp at forced codes, tt). Cause: a full-scale step slews
  and leaves a short linear tail; a mid-size step is linear from the start, and with stage 3's
  code-independent gm the loop's unity-gain frequency stays put while stages 1 and 2 (the code) set
  its phase margin, so at the lowest settling code the small-signal ringing is barely damped. Fix: I3 =
  Icgm/150 (150 copies in cgm_bias): the unity-gain frequency falls, the full-scale tail lengthens, and
  the full-scale step becomes the hardest case. At tt the main's full-scale errors became 86.1, 10.9,
  5.97, 3.97, 2.48, 1.76, 1.15, 0.72, 0.40, 0.20, 0.04 ... mV at codes 0-10 (best code 6), and the ramp
  gave -0.13 % at code 6 and -0.12 % at code 7 (dev runs). 200 copies put the best code at 8 (0.85 mV).
- **The replica's flags follow its I1, not the code.** With the stage-3 gates released on AZ the
  replica's response no longer crawls and the flags rise once with the code; where they first pass is set
  by the replica's own current: FR (c + 1) Iu1 at the first pass stays near 1.3-1.5 Iu1 (flags tables of
  the cal bench at tt, replica stage 3 at the main's density):

  | I3 | bias fraction FR | replica stage 3 | first pass | main best |
  |---|---|---|---|---|
  | Icgm/100 | 1/4 | 5.9x density | 12 | 4 |
  | Icgm/100 | 1/4 | main's | 5 | 4 |
  | Icgm/100 | 5/16 | main's | 4 | 4 |
  | Icgm/100 | 1/2 | main's | 2 | 4 |
  | Icgm/100 | 1 | main's | 1 | 4 |
  | Icgm/150 | 5/16 | main's | 4 | 6 |
  | Icgm/150 | 7/32 | main's | 5 | 6 |
  | Icgm/150 | 1/5 | main's | 6 | 6 |

  FR = 7/40 aims at code 7: one above the best code, where the main settles with margin (0.72 mV) and
  the ramp's gain holds; the first pass at the best code itself would leave the stage's own settling
  within its numerical uncertainty of the limit.
- **ss_hot: the replica is still slewing at the first decision.** Its error at DSTB2 stays near -100 mV
  at every code (codes 8-15: -116 to -100 mV, I3 = Icgm/100, FR 5/16): stage 3's slew does not follow
  the code, so no replica setting of this form passes there (open).
- **ss_cold: the main rings through PH2 at every code.** X swings rail to rail every ~2 ns through PH2
  (code 14, waveform, dev run); best codes 12 (0.86 mV) with 13-15 at 3.0-4.9 mV (I3 = Icgm/100, wider
  auto-zero switches), 12 (1.00 mV) and 15 (1.76 mV) with the auto-zero switches as drawn, none at
  I3 = Icgm/150 (15: 1.33 mV). Widening the auto-zero and stage-3 reset switches twofold (to finish the
  reset within PH1 with the larger coupling capacitors) made it worse (15: 3.31 mV) and moved the tt
  best code from 4 to 5; not kept (open).

## Third cut: the drawn core

`layout/core.tcl` draws ringamp (matched to `cells/ringamp.spice` as of commit 666c9bc, unchanged since),
cmfb (bootsw flattened) and core (main and replica ringamp side by side, the cmfb under the main);
`signoff run signoff/core.toml` passes DRC and LVS on all three and the planted layout fault is caught
by LVS.

- **No devices in the layout (LVS: 0 transistors).** `getcell` re-read device cells saved outside its
  search path. Fix: each device cell made with `cellname create` / `pushstack` / `popstack`, as the kit's
  `gencell` does, in one Magic session run from build/layout.
- **DRC errors (Cnt.b, Gat.b) on a second run.** Device cells of the previous run were read back over the
  fresh ones. Fix: the script deletes build/layout/*.mag first.
- **LVS: the rppd resistor was no device.** Magic's GDS omits EXTBlock and this Magic saves the
  MASKHINTS_EXTBLOCK property empty. Fix: the script writes the hint into the saved rppd cell.
- **O1P and O1N shorted to VSS.** A sign slip sent the M1 strap from the rppd's substrate ring across the
  NMOS row (found with Magic's `select short`); the strap goes to the ring on its own side.
- **The extracted loop rang: 88.6 mV against 0.30 mV on the schematic** (`ringamp_x` bench, tt, code 8).
  Cause: couplings of a few fF between nodes in phase round the loop (GN to X, G2 to OUT, 4.2 fF) and
  ~10 fF of Miller coupling between the auto-zero switches' stubs. Fix: grounded shield tracks between
  channel tracks (28 mV), switch drains taken out on the gate side, devices and spines ordered so that
  neighbours are in antiphase: 0.20 mV; later pin and strap changes left it at 1.08 mV (row 2 mV).
- **core: OUTP, OUTN and VCMFB shorted; a cmfb device reached VSS only through the substrate.** Sign slips
  in the cmfb's offset and strap; fixed (LVS).
- **With the drawn ringamp and cmfb the stage misses at tt (open).** Symptom: stage bench at tt, settling
  3.79 mV and gain -4.74 % at code 15 (7.35 mV, -3.44 % with only the ringamp drawn), against 0.158 mV
  and -0.17 % on the schematic (dev runs with layout keys for ringamp and cmfb, I3 = Icgm/100). Cause:
  16-30 fF of wiring a node (O1 22, X 28 fF); the `ringamp_x` bench's error at codes 2, 5, 8, 12, 15 is
  84, 27, 1.1, 4.1, 2.3 mV extracted against 22, 0.15, 0.30, 0.26, 0.26 mV on the schematic, and +20 fF
  on X alone in the schematic gives 3.1 mV at code 5. The ringamp's final approach has to tolerate
  ~30 fF a node, which the schematic never carried as wire load. The layout keys stay out of
  `signoff/rubringamp.toml` until it does (pending `core_extracted_rows`).

## Second cut: ringamp (R20, R21, R22)

The first cut's stage 2 was sized as a ratio of stage 1 (its trip point set by that ratio) and its
dead zone by stacked V_GS in cgm_bias; both failed at 1.08 V, -40 C (R20). Every stage is now
auto-zeroed at its own level and stage 3's gates are AC-coupled and reset to constant-Gm levels.

- **Residue 25 mV off, with the sign of D.** Symptom: tt code 7 read 614.7 mV against 590 mV, the
  summing node 12 mV differential (dev run). Cause: stage 2's auto-zero opened on EN, the edge that steps
  the summing node, so part of the step was stored. Fix: stage 2's auto-zero opens on AZ, before PH2.
- **Auto-zero incomplete at ss_cold.** Symptom: the stage-1 gate ended PH1 150 mV from its drain, the
  summing node 16 mV off (dev run). Cause: a 0.5u/0.5u transmission gate near 0.6 V is 74-150 kOhm at
  ss, 1.08 V, -40 C. Fix: 2u NMOS and 4u PMOS halves (~18 kOhm), settled within PH1.
- **Ringing through the whole PH2 at ss_cold, code 15.** Symptom: X swung rail to rail with a ~2 ns
  period (dev run). Cause: stage 3 too strong against P1 and P2 when cold. Fix: I3 = Icgm/100 (was /25),
  stage 3 at half width, stage-1 and stage-2 sources at 16u; settling then falls with the code from 5 up.
- **Stage-3 PMOS gate above VDD + VT at 1.32 V (open).** Symptom: gain error -0.35 % after a held PH2 at
  ff_cold (dev run). Cause: the gate, level-shifted above X, rises 0.41 V over VDD and turns its reset
  PMOS on, losing the stored level. Tried: a 12 fF divider to VDD on each PMOS gate: ff_cold -0.16 %, but
  ss_cold code 15 then settled to 1.15 mV and ss_hot went non-monotonic; not kept.
- **Creep in the held PH2 (R22, open).** 0.5-0.77 mV at ss_hot codes 3-11 and up to 0.35 mV at tt codes
  13-15 (dev runs at gear, reltol 1e-3; see the convergence note: those options move residues by up to
  1.3 mV). With I3 this small, stage 3 is slow once locked.
- **A slow crawl after the slew.** Symptom: the replica, identical to the main, slewed to within 200 mV
  of its 0.54 V target in 2.3 ns, then crawled at ~20 mV/ns until the detector's first strobe kicked it
  (tt, code 9, dev run). Its response at half the amplify phase is then the same at every code. Cause:
  after the slew, stage 3 is held near its reset levels while the stages before it recover; open (see the
  calibration mapping below).

Rest levels and stage currents in reset, per side (dev run, gear, reltol 1e-3):

| corner/code | O1 (V) | X (V) | VB3P (V) | VB3N (V) | VBCM (V) | IB1 pin (V) | I1/2 (uA) | I2 (uA) | I3 N/P (nA) | A1 / A2 / A3 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 0 | 0.419 | 0.426 | 0.864 | 0.279 | 0.324 | 0.774 | 11.2 | 11.2 | 147/119 | 9.2 / 13.1 / 44 |
| tt 7 | 0.528 | 0.540 | 0.864 | 0.279 | 0.468 | 0.594 | 83.0 | 82.9 | 147/119 | 9.3 / 14.2 / 44 |
| tt 15 | 0.580 | 0.595 | 0.864 | 0.279 | 0.544 | 0.491 | 159.7 | 159.4 | 147/119 | 9.5 / 14.9 / 44 |
| ss_cold 0 | 0.499 | 0.505 | 0.658 | 0.386 | 0.403 | 0.603 | 6.4 | 6.4 | 78/66 | 12.9 / 18.0 / 54 |
| ss_cold 7 | 0.582 | 0.592 | 0.658 | 0.386 | 0.505 | 0.476 | 47.6 | 47.4 | 78/66 | 11.1 / 17.1 / 54 |
| ss_cold 15 | 0.622 | 0.634 | 0.658 | 0.386 | 0.559 | 0.405 | 91.6 | 91.3 | 78/66 | 10.9 / 17.2 / 54 |
| ss_hot 0 | 0.410 | 0.419 | 0.782 | 0.256 | 0.322 | 0.662 | 11.9 | 11.8 | 169/125 | 8.8 / 11.9 / 35 |
| ss_hot 7 | 0.533 | 0.547 | 0.782 | 0.256 | 0.509 | 0.440 | 87.7 | 87.4 | 169/125 | 8.6 / 12.4 / 35 |
| ss_hot 15 | 0.591 | 0.607 | 0.782 | 0.256 | 0.608 | 0.317 | 166.5 | 165.9 | 169/125 | 8.1 / 11.6 / 35 |
| ff_cold 0 | 0.412 | 0.418 | 0.983 | 0.276 | 0.310 | 0.911 | 11.9 | 11.9 | 145/130 | 9.3 / 14.5 / 54 |
| ff_cold 7 | 0.515 | 0.526 | 0.983 | 0.276 | 0.433 | 0.753 | 88.1 | 87.9 | 145/130 | 9.7 / 16.4 / 54 |
| ff_cold 15 | 0.564 | 0.579 | 0.983 | 0.276 | 0.499 | 0.661 | 169.8 | 169.5 | 145/130 | 10.0 / 17.3 / 54 |

Headroom (V_DS - V_DSAT): at ss_cold at least 236 mV on every ringamp device, 528 mV on the cgm_bias
legs; the least anywhere is 112 mV (stage-2 source, ss_hot code 15) and 66 mV on idac4's IB1 output at
ss_hot code 15. Stage 3 at rest carries 147/119 nA (N/P) and gm3 = 7.2 uS at all 16 codes at tt
(78/66 nA, 5.3 uS at ss_cold, R1); locked after a held PH2 its current drifts about 1.6:1 across codes.
DC gain at code 8 (offsets stored on the coupling capacitors, one input swept; the capacitive division
at the couplings, ~2-3 dB, left out): 73-77 dB at tt, 69-72 dB at ss_hot, 78-81 dB at ss_cold, 77-81 dB
at ff_cold over outputs of 0.3-0.9 V (dev run).

## Second cut: MDAC switches (R23)

Input and flip switches are bootstrapped NMOS (`bootsw`, gate = IN + ~0.88 VDD), the summing nodes reset
to VREFN, D = 0 by a split Cs (one half to each reference), the CMFB's output reset boosted from VCM:
the worst switch is 235 Ohm at ss_cold (12.3 kOhm in the first cut).

- **Booster's discharge device stressed at turn-off.** Symptom: 1.39-1.42 V across it at ff_cold and
  ss_cold (switches bench). Cause: CK fell faster than the boosted gate, still fed from the capacitor.
  Fix: the early complement grounds the capacitor's bottom plate as the gate starts to fall (1.29-1.31
  V). A weaker CK pull-down (turn-off 0.65 ns at ss_cold) and a local discharge node (35 mV less boost)
  were tried and dropped. The CMFB's booster keeps the late complement (no current from VCM): its edge
  peak is 1.41 V for ~20 ps, over 1.32 V (open, `switches.stress_peak_v`).
- **Held residue error grew from 1.06 to 1.74 mV at tt, code 10.** Cause: the summing-node reset became a
  single NMOS. Fix: a 16 um PMOS half on PEB, which passes little at 0.3 V but cancels the NMOS's charge:
  1.25 mV, the output CM 601 instead of 614 mV (dev run).
- **ff_cold codes 10-12 rang with the first-cut ringamp and the new MDAC.** The bootstrapped input
  switches leave -35 mV (differential) on the summing nodes at the start of PH2 where the transmission
  gates left +105 mV; the first-cut ringamp had little phase margin there. Not rerun on the new ringamp.

## Second cut: detector and replica (R16, R18, R19, R28)

A capacitive-subtraction front end feeds two two-input double-tail comparators at a fixed common mode;
each window edge is a capacitor ratio times the reference span (plates swapped between VREFP and VREFN
at PH2's rise); the comparators decide twice (DSTB2, then DSTB 1.3 ns later) and SETTLED needs both.

- **A single-StrongARM PMOS comparator never resolved.** Symptom: 1 mV undecided after 0.55 ns at tt.
  Cause: the input pair charged its drains to the rail within 0.2 ns, leaving the latch no gain. Fix:
  double-tail form.
- **Reference plates on the T240 taps pulled the low edge to 462 mV.** Cause: the plates drew ~2 uA a tap
  from the ladder. Fix: plates on VREFP/VREFN, edges by capacitor ratio.
- **Shared plates flipped the other comparator.** Symptom: the high edge's second decision wrong at 0.58 V.
  Cause: one comparator's kick reached the other through the shared plates. Fix: one plate pair an edge.
- **VCM transmission gates shrank the window at ss_cold** (edges near 0.44 and 0.50 V). Cause: the gates
  barely conduct at 1.08 V, -40 C. Fix: plates only at VREFP or VREFN.
- **Detector bench edges left the sweep window at ss_hot.** Cause: the drive, recovering from the plates'
  0.6 V swing, sat ~10 mV low at the decision. Fix: 2 mV steps over +-20 mV, edges taken against the
  drive's actual value at the decision.
- **Mismatch (R7, open).** In four mismatch samples at tt every sample had an edge more than 10 mV off
  (dev run). Cause, found with a dev deck of 16 comparators that binary-searches each trip point: the
  latch's NMOS tail switched on at the strobe and the 1u release devices could not hold its outputs, so
  it regenerated on its own mismatch, while the full-strength tail drove the first stage's outputs to
  0.84 V in 0.1 ns: offset sigma above 100 mV. A redesign (an NMOS second-stage pair on DA/DB under a
  latch precharged high, longer latch devices, a tail keeper, and the front end's edge capacitors trimmed
  by -0.6/+0.4 % against the two comparators' mutual kick) gave sigma 2.3 mV at the comparator, edges
  within +-7.7 mV in 8 samples at tt and within 4.3 mV nominal at the four corners, with the decision
  at 383 ps (tt) to 619 ps (ss_hot) inside DSTB2's 0.9 ns (dev runs, detector bench). It is on branch
  wt-det2 and not yet in the stage: it came after this cut's CI run had started, and it moves the
  flags.
- **'Timestep too small' at the second decision**, twice in dev runs (0.25 ns after DSTB); not seen since
  the front end's last change.

## Second cut: calibration mapping (R3, R19, R28)

The per-code tables at tt on the integrated second cut (cal bench decks, trapezoidal, reltol 1e-3,
trtol 1; main table `cal_main.sp`, flags `cal_flags.sp` with the replica varied in dev runs of the same
deck): the main first meets 1.2 mV at code 8 (main error 52.0, 13.8, 1.26, 3.74, 3.36, 2.79, 1.87, 1.53,
0.97, 0.56, 0.59, 0.26, 0.31, 0.23, 0.10, 0.04 mV at codes 0-15).

| replica (bias fraction, extra load a side) | flags, codes 0-15 | first pass | main best |
|---|---|---|---|
| 1/2, 200 fF (the first cut's choice, on its ringamp) | 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 | 1 | 8 |
| 1/2, 100 fF | 0 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 | 1 | 8 |
| 1/2, 50 fF | 0 0 1 1 1 0 0 0 0 0 0 0 0 1 1 1 | 2 | 8 |
| 1/2, none (kept) | 0 0 1 1 1 1 0 0 1 1 1 1 1 1 1 1 | 2 | 8 |
| 1 (identical), 200 fF | all 0 | never | 8 |
| 1, 100 fF | 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 | 0 | 8 |
| 1, 50 fF | 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 | 0 | 8 |

- **The flag does not map the code on the second-cut ringamp.** Symptom: the first pass is at code 0 to 2
  in every variant, six or more codes below the best, or never. Cause (waveforms of the replica at every
  code, tt and ss_hot): at half the amplify phase the response is set by the slew and the crawl after it
  (R20's fix leaves stage 3 at its constant-Gm rest current near lock), which do not depend on the code;
  at low codes the replica, slower in its first two stages, lands near its target early and settles
  smoothly, while the main's failure there is a slow tail of 2-4 mV at the end of PH2 that no +-60 mV
  window at half PH2 can see. Higher codes make the early response slower, not faster. Open: the fix
  belongs in the ringamp (a final approach whose speed follows the code); more stage-3 current in the
  replica (below) gave monotonic flags but no setting that lands on 8 or 9.
- **More stage-3 current in the replica makes its flags monotonic.** With the replica's stage 3 at
  krep times the main's density (cgm_bias's replica legs) the crawl near lock shortens and the flags
  rise once; the bias fraction then moves the first pass (dev runs of `cal_flags.sp`, tt, no extra load):

  | bias fraction | krep | flags, codes 0-15 | first pass |
  |---|---|---|---|
  | 1/2 | 1.5 | 0 0 1 1 1 1 0 0 1 1 1 1 1 1 1 1 | 2 |
  | 1/2 | 3 | 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 | 3 |
  | 1/2 | 6 | 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 | 5 |
  | 1/2 | 10 | 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 | 5 |
  | 3/8 | 3 | 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 | 4 |
  | 3/8 | 6, 8, 10 | 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 | 7 |
  | 1/4 | 3, 4, 4.5 | 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 | 6 |
  | 1/4 | 5 | 0 0 0 0 0 0 1 1 0 1 1 1 1 1 1 1 | 6 |
  | 1/4 | 6 (kept) | 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 | 10 |

  No setting tried puts the first pass on 8 or 9; the pass jumps from 6 to 10 between krep 5 and 6 at
  a quarter of the bias, so the mapping is sensitive and will scatter over corners and mismatch. The
  replica ships at 1/4 and krep = 100/17 (as fewer diode copies at the main's leg current, not more
  current): its first pass at tt is two codes above the best, where the main settles (0.59 mV), rather
  than one below (1/4 and 3/8 at krep 6 give 10 and 7), where it does not (1.53 mV).
- **The detector's strobes kick the replica.** The first decision moves the replica's output CM by
  ~70 mV and its differential by tens of mV within 1 ns (waveforms, tt, code 9), so the second decision
  reads a disturbed response (R18 is met on the detector bench's 2.4 kOhm drive, not on the replica).

## Second cut: benches and the simulator (R25, R26)

- **The residue moved by 1.3 mV with ngspice's default trtol.** Symptom: at tt, code 9 (first-cut
  ringamp), the main path's settling error read 1.35 mV at gear, reltol 1e-3 against 0.0004 mV at
  reltol 1e-5 (`make convergence CODE=9`). Cause: decks without XSPICE devices run at trtol 7, which lets
  the step grow past the ringing; the decks with d_cosim run at trtol 1. Fix: `[spice]` sets
  trtol = 1 for every deck, and trapezoidal integration (table below).
- **Time points cluster on the phase edges.** A 20 ns cycle of the replica loop takes ~300 time points,
  ~50 at each edge pair of break points (the clock's, PH2's, the strobes'), few in between (profile of
  the search deck, tt). Fix: the clock and the strobes are left out of decks that have no logic or no
  detector (`bench_clock`), and the largest step is 2 ns so held phases cost little.
- **The loop bench's DC point missed the transient by 17 mV.** Cause: the CM loop is still moving at the
  end of PH2, so VCMFB frozen at its transient value put the outputs' CM elsewhere. Fix: VCMFB through
  10 MOhm from a DC servo on the outputs' CM; every AC-coupled gate held at its transient offset; the
  boosted flip-switch gates, which a DC point cannot charge, forced to the booster's level over the output.

Convergence at tt, first-cut ringamp at code 9, main path, a ramp in the D = +1 region and a held full-
scale step (`make convergence CODE=9`, commit 95c7976):

| options | settling (mV) | gain error (%) | against gear 1e-5 (mV, %) | wall (s) |
|---|---|---|---|---|
| gear, reltol 1e-3 (trtol 7) | 1.3547 | -0.1782 | +1.354, +0.025 | 35 |
| gear, reltol 1e-3, trtol 1 | 0.2898 | -0.2335 | +0.289, -0.030 | 55 |
| trap, reltol 1e-3 (trtol 7) | 1.6435 | +0.1513 | +1.643, +0.355 | 31 |
| trap, reltol 1e-3, trtol 1 | 0.0958 | -0.2010 | +0.095, +0.002 | 52 |
| gear, reltol 1e-4, trtol 1 | 0.0257 | -0.2118 | +0.025, -0.009 | 126 |
| trap, reltol 1e-4, trtol 1 | 0.0083 | -0.2053 | +0.008, -0.002 | 115 |
| gear, reltol 1e-5, trtol 1 | 0.0004 | -0.2032 | reference | 246 |

Trapezoidal at reltol 1e-3 with trtol 1 moved settling by 0.088 mV and gain by 0.004 % against the same
method 10x tighter on the first-cut ringamp, inside R25's 0.1 mV and 0.02 %: those became the sign-off
options. The same run on the second cut, at code 8, the best code at tt (`make convergence CODE=8`; every
set inherits trtol 1 from `[spice]`):

| options (trtol 1) | settling (mV) | gain error (%) | against gear 1e-5 (mV, %) |
|---|---|---|---|
| gear, reltol 1e-3 | 1.5912 | -0.6132 | +1.008, -0.130 |
| trap, reltol 1e-3 (sign-off) | 1.0369 | -0.4465 | +0.454, +0.037 |
| gear, reltol 1e-4 | 0.8337 | -0.4850 | +0.250, -0.002 |
| trap, reltol 1e-4 | 0.6378 | -0.4766 | +0.054, +0.007 |
| gear, reltol 1e-5 | 0.5834 | -0.4832 | reference |

- **The sign-off options do not meet R25 on the second-cut ringamp (open).** Trapezoidal at reltol 1e-3
  sits 0.40 mV and 0.031 % from the same method at 1e-4; only reltol 1e-4 meets 0.1 mV and 0.02 %, at
  about twice the CPU, which would put CI past its 120 minutes. The options stay, and every settling
  figure within ~0.5 mV of 1.2 mV (and gain within ~0.04 % of 0.25 %) is undecided by this run; at code
  8 the settling passes at the reference (0.58 mV) and the gain fails at every tolerance (-0.48 %).

The same run on the third cut at code 7, the calibrated code at tt (`make convergence CODE=7`, dev run of
the main path as at commit ec2a986; every set inherits trtol 1 from `[spice]`, so the rows without t1
repeat those with it):

| options (trtol 1) | settling (mV) | gain error (%) | against gear 1e-5 (mV, %) |
|---|---|---|---|
| gear, reltol 1e-3 | 1.1202 | -0.0516 | +0.431, +0.045 |
| trap, reltol 1e-3 (sign-off) | 0.8204 | -0.1112 | +0.131, -0.015 |
| gear, reltol 1e-4 | 0.7702 | -0.0902 | +0.081, +0.006 |
| trap, reltol 1e-4 | 0.7252 | -0.0999 | +0.036, -0.003 |
| gear, reltol 1e-5 | 0.6896 | -0.0965 | reference |

- **R25 on the third cut.** The sign-off options sit 0.095 mV and 0.011 % from the same method 10x
  tighter, inside R25's 0.1 mV and 0.02 % (by 5 uV on settling), so the options stay. A settling figure
  within ~0.13 mV of 1.2 mV is still undecided (the distance to gear at 1e-5).

## First cut: ringamp

- **Switch-bank resistor pulled the PMOS gate bias to 1.1 V.** Symptom: in the first transient VB3P
  (filtered) rose from 0.35 to 1.05 V during PH2, 73 µA flowing into its source. Cause: the bank's unit
  switches were written `d s g b` where the kit's MOS subcircuits take `d g s b`, so each switch's source
  sat on its gate net. Fix: `XSNAP AP GNA BP VSS ...` (drain, gate, source, bulk); a DC check of the
  cell with EN high now draws 0.2 nA from VB3N/VB3P.
- **Stage-1 common mode ran to a rail in reset.** Symptom: stage-1 outputs at 0.1 V (or 1.17 V) while EN
  was low, then a rail-to-rail common-mode oscillation of ~2 ns period through PH2. Cause: the planned
  stage 1 (a PMOS current-source tail over CMOS inverters over an NMOS tail on VCMFB) stacks two current
  sources; with the CMFB loop open in reset nothing sets the node between them. Fix: stage 1 became
  pseudo-differential NMOS inverters, each loaded by a PMOS current source from IB1, auto-zeroed (gate
  tied to drain) in reset, so O1 rests at V_GS for I1/2, the stage-2 trip point; VCMFB steers the common
  mode through two small NMOS devices on O1 (a departure from the plan's stage 1, README).
- **Rail-to-rail limit cycle with a 24 µm/12 µm output stage.** Symptom: residue oscillating by ±0.2 V
  around its target through all of PH2 at every code. Cause: the output stage slewed ~2 V/ns while the
  loop delay through stages 1 and 2 was ~0.5 ns, so each correction overshot by far more than the dead
  zone. Fix: stage 3 at 2 µm/1 µm with L = 0.26 µm, a diode load on stage 1 (gain ~4, P1 ~5x higher), and
  no PMOS input device in stage 2 (it added gate load and no transconductance under the current source):
  at tt, code 7 then settled to 2 mV and code 11 to 0.1 mV of the ideal residue (dev transient).
- **Stage 3 conducted while the ringamp was disabled.** Symptom: in PH1 the stage-3 PMOS fought the CMFB's
  output reset (outputs at 0.98 V). Cause: with the bank open the stage-2 nodes A/B floated. Fix: EN-low
  clamps pull A to VDD and B to VSS.
- **12 mV of the summing-node step lost in the auto-zero.** Symptom: the settled residue sat 12 mV off
  with the stage-1 gates 12.5 mV away from the summing nodes. Cause: the auto-zero switches opened on EN's
  rise, the same edge that moves the summing nodes, so part of the step was auto-zeroed. Fix: a separate
  AZ port driven by PH1, which falls 0.25 ns before PH2 rises.
- **Gain error at the limit (0.25 %).** Symptom: the settled residue 1.5 mV below 2·Vin at codes 11-15.
  Cause: finite loop gain (stage 1 ~2.8, stage 2 ~8, stage 3 ~43: A ~ 840). Longer stage-3 or stage-2
  devices raised it but rang at mid codes. Open: recorded under gain_error below.

## First cut: bias

- **VB3N sagged from 0.90 to 0.73 V in the whole stage.** Symptom: stage bench at 80 MS/s, vb3n_mv = 729.
  Cause: each EN rise charges the bank's switch gates from VB3N (about 1.4 µA on average per ringamp at
  50 MS/s), more than the 2 µA replica stack could give. Fix: the stacks carry 20 µA in ten copies of the
  replica devices, each at the old density (VB3N = 0.90 V at tt, start bench).
- **VB3N 80 mV low after widening the stack.** Cause: the stage-3 copy was drawn as 2 µm fingers while the
  ringamp's device is one 1 µm finger (narrow-width VT shift). Fix: one finger per copy.
- From the bias block's first cut (kept from its notes): I2/I1 spread with the corner until every mirror
  used 0.5 µm fingers; Iu1 is 7 % high at tt (DIBL at L = 2 µm), absorbed by the calibration; the start-up
  injector leaked 37 nA at ff 125 C until it became 0.5 µm/2 µm; the start bench's reference is the bias
  without its start-up leg (review R5).

## First cut: calibration mapping

- **Flag first passed two codes below the main's best code.** Symptom (dev transients at tt, identical
  replica with the main's 200 fF load): replica error at the strobe within ±60 mV from code 5, main
  settling error 2.7 mV at code 6 and 0.4 mV at code 7. Cause: the main's residual at the end of PH2 is
  the tail of a ringing decaying with τ ≈ 2 ns; at half PH2 the identical replica is already inside
  ±60 mV, and a later strobe lands on ringing zero crossings. Tried: replica bias at 0.7 of the main's
  (second review, case 2): the replica's bank current per unit fell with it, its dead zone shrank, and its
  flag passed at code 7 and failed at codes 8-13 (non-monotonic). Replica load 100 fF: first pass at the
  best code + 1 with one switch size, two codes below after the MDAC's switches were enlarged. Fix: the
  replica's switch gates get ~60 mV more drive (VB3NR/VB3PR) and its PH2 rises ~1.5 ns late, so the
  strobe reads its first overshoot: 98, 82, 66, 54, 42 mV at codes 5-9 (dev transient), crossing 60 mV
  between 7 and 8 with the main's best code at 7.
- **The detector never reported settled in the whole stage.** Symptom: the search ran to its fail path
  (code 15 after 48 cycles) at tt, while the replica's error at the strobe was -1.2 mV. Causes, in order
  found: (1) a lost block in `phase_gate` left the detector's clock RDSTB floating at 0.61 V (restored);
  (2) with the clock restored, the strobe's kickback from the 8 µm x 1 µm input devices pulls the replica's
  high-impedance output by ~140 mV within the decision (replica-only transient, code 13: V(ROUTP) 0.83 ->
  0.69 V), below the window's low edge at every code; (3) at the window edges only the two high-side input
  devices conduct (gates near 0.84-0.9 V; the low side at 0.30-0.36 V is off), so each comparator reads
  V(ROUTP) against one tap and the replica's output common mode, ~25 mV below VCM, doubles into the
  threshold. Tried: 2 µm x 0.5 µm input devices cut the kick to ~10 mV but the latch no longer
  regenerated within the strobe. Open (pending `cal_detector`): a detector with little input kick and a
  common-mode-insensitive comparison (capacitive subtraction reset in PH1, or a preamplifier), and a
  tighter output common mode.
- **Whole-stage per-code table at tt (cal bench, CI run named in the README).** Main settling error
  60.8, 247.9, 171.7, 11.1, 63.5, 9.1, 1.58, 0.65, 0.32 ... mV at codes 0-8 (best code 7); replica error
  at the strobe 198, 113, -124, -134, -97, -54, -25, -9, -2 mV, so an ideal ±60 mV window would first pass
  at code 5, two below the best; every flag read 0 (detector, above), and the search stopped at code 1 on
  a spurious flag within its first votes (cycles = 6). The replica's strobe and dead-zone offsets need
  retuning together with the new detector.
- From the comparator block's first cut: the detector's low edge sat 35 mV low from reference kickback into
  the T240 taps (8 pF there now); a NAND latch on the precharged nodes gave 19 mV of hysteresis (inverters,
  then a NOR latch, now); the sub-ADC thresholds moved 6.5 mV from tap kickback (4 pF on T75).

## First cut: benches and tools

- **`>` and `<` in ngspice control lines.** Symptom: files named `vh)` in run folders, wrong figures.
  Cause: in `.control`, `>`/`<` are I/O redirections. Fix: `gt`/`lt` in every control line.
- **Transient operating point failed in the whole stage.** Cause: with REP_EN low at t = 0 (before the
  logic runs) the replica's switches are all open and its nodes float; ngspice's gmin and source stepping
  gave up. Fix: `rshunt = 1e12` in the spice options (1 TΩ to ground on every node: 0.4 s time constants
  on the summing nodes, 0.6 pA on a 0.6 V node).
- **Whole-stage transients are slow.** Symptom: 15 s of CPU per 20 ns cycle at reltol 1e-4. Cause: ~620
  PSP devices (the replica's half of them even while idle) at ~500 time points a cycle; reltol 1e-3
  moved the residue by 1.5 mV. Fix: benches hold PH2 for their final values (static, cheap), count cycles
  from DONE (a held copy of DONE's time) rather than waiting a fixed 52 cycles, use a 0.5 ns print step,
  a 17-point ramp, and reltol 1e-3 (1.7 times faster than 2e-4; residues move by up to ~1 mV against
  1e-4, so figures within ~1 mV of a limit are not decided by this run). Open: a whole-stage run still takes
  15 to 25 minutes of one core, and
  CI's total stays far above its 30-minute aim (README).
- From the logic block's first cut: `$ROOT` is not expanded inside d_cosim's model string (make writes the
  model line); vlnggen exits 0 on a failed build (make tests for the library); Verilator starts flops at 0,
  so the reset state is all zeros; Icarus's `$isunknown` on a concatenation misreports.

## Crossed corners

`make corners-crossed` runs each block's shortest bench (detector, subadc, start, switches, idac4, and
the loop bench for the ringamp, replica and search) at the crossings the specification's ranges allow
and writes the table below, failures included.

<!-- crossed corners: begin (generated by benches/crossed/crossed.tcl, `make corners-crossed`; do not edit) -->
Run 2026-12-21 04:58 UTC on commit fcef13f (`signoff sim` on `benches/crossed/crossed.toml`, schematic). Benches: detector, subadc, start, switches, idac4, loop.

| row | unit | sf | fs | ss_hot_typ | ss_cold_typ | ff_hot_lv | ff_cold_wcs | ss_hot_bcs |
|---|---|---|---|---|---|---|---|---|
| phase_margin | deg | 80.5043 | 78.9399 | 88.5911 | 67.6772 | 87.62 | 59.506 | 88.7888 |
| subadc_hi_error | mV | 0.05 | 0.05 | -0.45 | -0.45 | 0.05 | 0.55 | -0.45 |
| subadc_lo_error | mV | 0.05 | 0.05 | 0.05 | 0.05 | 0.05 | -0.45 | 0.55 |
| start_up | % | 100.036 | 100.122 | 100.019 | 100.019 | 100.216 | 100.256 | 100.016 |
| cm_phase_margin | deg | 76.1968 | 75.2954 | 88.0157 | 65.6135 | 85.7361 | 62.2273 | 88.5554 |
| startup_leg_off | uA | 0.00242305 | 0.0079296 | 0.00111916 | 0.00111916 | 0.0139494 | 0.0161988 | 0.00110137 |
| switch_ron | Ohm | 154.23 | 193.34 | 241.49 | 249.18 | 184.58 | 136.63 | 254.28 |
| detector_low_edge | mV | -2.47165 | 1.5075 | -4.40125 | -8.55455 | -6.2774 | 2.28695 | -2.1038 |
| detector_high_edge | mV | 0.26085 | 4.23575 | 4.31905 | -0.3727 | -1.4907 | 4.75375 | 4.79625 |
| idac_monotonic | LSB | 0.000297399 | 0.00028066 | 0.000408731 | 0.000456162 | 0.000222581 | 0.000224611 | 0.000408731 |
| replica_off | uA | 1.43795e-5 | 5.55605e-5 | 6.17974e-5 | 2.80763e-6 | 0.000215619 | 9.14391e-5 | 6.17974e-5 |
| replica_off_hot_low_supply | uA | 7.21165e-5 | 0.000132019 | 6.17974e-5 | 6.17974e-5 | 0.000215619 | 0.000215619 | 6.17974e-5 |

The loop bench's figures, from each run's log (calibrated code, differential and common-mode phase margin):

| figure | sf | fs | ss_hot_typ | ss_cold_typ | ff_hot_lv | ff_cold_wcs | ss_hot_bcs |
|---|---|---|---|---|---|---|---|
| cal_code | 15 | 15 | 15 | 7 | 15 | 0 | 15 |
| pm_deg | 80.5 | 78.94 | 88.59 | 67.68 | 87.62 | 59.51 | 88.79 |
| cm_pm_deg | 76.2 | 75.3 | 88.02 | 65.61 | 85.74 | 62.23 | 88.56 |

What signoff said of each row over these corners:

- `phase_margin`: met on the schematic: 59.506 deg (at least 50) at ff_cold_wcs; 7 values from 59.506 to 88.789
- `subadc_hi_error`: met on the schematic: 0.55 mV (at least -40, at most 40) at ff_cold_wcs; 7 values from -0.45 to 0.55
- `subadc_lo_error`: met on the schematic: 0.55 mV (at least -40, at most 40) at ss_hot_bcs; 7 values from -0.45 to 0.55
- `start_up`: met on the schematic: 100.256 % (at least 90, at most 110) at ff_cold_wcs temp=125; 14 values from 99.994 to 100.26
- `cm_phase_margin`: met on the schematic: 62.2273 deg (at least 50) at ff_cold_wcs; 7 values from 62.227 to 88.555
- `startup_leg_off`: met on the schematic: 0.0161988 uA (at most 0.2) at ff_cold_wcs temp=125; 14 values from 2.1382e-07 to 0.016199
- `switch_ron`: met on the schematic: 254.28 Ohm (at most 300) at ss_hot_bcs; 7 values from 136.63 to 254.28
- `detector_low_edge`: met on the schematic: -8.55455 mV (at least -10, at most 10) at ss_cold_typ; 7 values from -8.5546 to 2.287
- `detector_high_edge`: met on the schematic: 4.79625 mV (at least -10, at most 10) at ss_hot_bcs; 7 values from -1.4907 to 4.7962
- `idac_monotonic`: met on the schematic: 0.000456162 LSB (at most 0.5) at ss_cold_typ; 7 values from 0.00022258 to 0.00045616
- `replica_off`: met on the schematic: 0.000215619 uA (at most 0.01) at ff_hot_lv; 7 values from 2.8076e-06 to 0.00021562
- `replica_off_hot_low_supply`: met on the schematic: 0.000215619 uA (at most 0.01) at ff_hot_lv temp=125 vdd=1.08; 7 values from 6.1797e-05 to 0.00021562
<!-- crossed corners: end -->

## Rows still missed: attempts

Each row still missed, with the attempts recorded so far (change, figure, run). The fifth cut's figures
are from the CI run of commit fcef13f (README), the fourth cut's from the signoff run of commit 30e5504,
the third cut's from the CI run of commit ec2a986.

- **residue_turn_round (sixth cut).** Fifth cut: 13.9 mV at ss_cold (D after PH2), 38.3 at ff_cold and
  107.3 at ss_hot, 0.30 at tt (dev runs). (1) The input switches on a copy of PE and the sub-ADC behind
  them: gain -6.8 % at tt. (2) PS 2 ns before PH2, PH2 at T/2: 1.41 mV at ss_cold (3 ns: 1.40), gain there
  -0.29 % (-0.34). (3) PH2 and the strobes 1, 1.5 and 2 ns earlier: 0.77, 0.47 and 0.52 mV at ss_cold,
  gain there -0.40, -0.44 and -0.46 %; kept at 1 ns. (4) The cmfb's PH2 gates at 3/6 um and a 0.25 ns
  largest step (with the gain, above): 0.84 mV at ss_cold and 0.44 mV at tt (CI run of commit 38bfbdf).
  It still misses at ff_cold (24.8 mV, code 0, the ringamp rings) and ss_hot (83.0 mV, code 15), where
  the calibration's misses set it (same run).
- **cal_code_error (and its mismatch run, force agreement).** (1) First cut: identical replica with a
  1.5 ns late PH2 and more switch drive: calibrated at code 1 against best 7 (CI run, commit 0deb076).
  (2) Second cut, replica at half bias with the main's load: first flag at code 1 against best 8. (3)
  Half bias, no extra load: code 2. (4) A quarter of the bias, stage 3 at 5.9 times the main's density:
  code 10 against 8 at tt (CI run, commit 27967ff). (5) Third cut, stage-3 gates released on AZ,
  I3 = Icgm/150, replica at 4/25 of the bias with stage 3 at the main's density: code 7 against best 6
  at tt and 7 against 7 at ff_cold, +5 at ss_hot, -1 at ss_cold, -2 to +14 over the mismatch samples.
  (6) Fourth cut, the R7 comparators: 0 at tt and -1 to +2 over the samples (forced codes agree in all),
  but -12 at ss_cold (flags pass at 4 and 5 on a ringing replica), +4 at ss_hot and ff_cold. (7) Replica
  load halved: slower at ss_hot, rang at ss_cold (dev runs). (8) Stage-3 PMOS at 2 and 1.5 um with FR
  4/25 to 17/50 (the table in the fourth cut's notes): flags at every corner and within +2 of the best
  code, but the stage's mid-size steps rang (-1.27 % at tt); not kept. (9) Fifth cut, the replica as the
  main slowed by krep at the main's bias, decisions 1.8 ns apart: with krep 1.1, 1.25 and 1.4 the replica's
  error at the first decision moves with krep but hardly with the code, so the flags pass at every code
  or none (+7 at tt, +13 at ss_hot, +5 at ss_cold, 0 at ff_cold with krep 1.4; +6 to +15 over the
  samples). (10) Decisions 3 ns apart (krep 1.1 and 1.2): spurious passes at codes 2-3 at tt and from code
  5 at ss_cold on a ringing replica (dev runs).
- **gain_error.** (1) First cut: -0.252 % at code 7, tt. (2) Second cut, bootstrapped MDAC at code 8:
  -0.48 % at every tolerance. (3) Third cut, stage-3 gates released on AZ and coupling capacitors
  doubled: -0.153 % held at code 8, tt. (4) I3 = Icgm/150: -0.11 % at tt, -0.31 % at ss_hot and -0.65 %
  at ss_cold (code 15 after a failed search), -0.35 % at ff_cold at code 7. (5) Fourth cut: met at tt
  (+0.13 %) and ff_cold (-0.18 % at code 11), -0.27 % at ss_hot (code 15), +16.9 % at ss_cold (code 4).
  (6) Sixth cut, D valid before PH2 and the amplify phase 1 ns longer: -0.17 % at tt, but -0.40 % at
  ss_cold against the fifth cut's -0.20 % (the turn-round attempts above give its range, -0.29 to -0.46 %).
  (7) The cmfb's PH2 gates at 3/6 um: -0.12 % at ss_cold and -0.16 % at tt; it still misses at ss_hot
  (-23.2 %, code 15) and ff_cold (-4.9 %, code 0) (CI run of commit 38bfbdf).
- **power, stage_power_tt.** Met on every cut before the fifth (0.73 mW at tt on the fourth). Fifth cut:
  2.62 mW at tt at code 15, where the failed search leaves the bias; at tt's best code 8 the stage
  draws about 2.0 mW (dev run). The wiring asks four times the fourth cut's stage-1/2 current. Its
  attempts are the calibration's (above): the stage's current is the code's, and every attempt that
  left the search failing left the stage at code 15, 2.62 mW.
- **residue_settling, gain_error (fifth cut).** ss_hot: 86.5 mV and -25.2 % at code 15; the main meets
  1.2 mV there at code 2 only. ff_cold: code 0 settles the full-scale step (1.205 mV) but not the ramp
  (-16.2 %). Attempts on the ringamp with the wiring are in the fifth cut's notes (240 fF stage-3
  couplings, 24 um sources, 0.2 um stage-1 load kept; a diode on X, a wider stage 3, a 1 um stage-3 NMOS,
  I3 = Icgm/100 not kept).
- **residue_settling, phase_margin, gain_error_mismatch.** Met on the third cut at every corner and
  sample; on the fourth cut they miss at ss_cold (1.9 mV; no DC point for the loop bench) and in one
  mismatch sample (-0.64 %), after the calibration there stops at code 4 (cal_code_error above) and
  with the bias-line decoupling (fourth cut's notes). No attempt of their own yet.
- **gain_error_mismatch (fifth cut).** -0.21 to -0.32 % over the 8 samples at code 15, where every
  sample's search fails; the nominal figure at that code is -0.24 % at tt, so the samples' spread of
  about 0.1 % puts half of them outside. Its attempts are the calibration's and gain_error's (above):
  the third cut met it in every sample at its calibrated code, the fourth missed in one sample (-0.64 %),
  the fifth misses at the failed search's code 15.
- **phase_margin, cm_phase_margin.** Met at every corner on the fifth cut (59.0 to 88.2 and 61.2 to 87.2
  deg). Their history:
- **cm_phase_margin.** (1) Third cut, the first cut's CMFB: 48.7 deg at ss_cold, 49.7 at ff_cold. (2)
  A capacitor on VCMFB or another CS: at most 51.5 and 49.9 deg (AC sweeps, dev runs). (3) The lead
  network CL/RL alone: ~55 deg but VCMFB stranded near 0.25 V. (4) With the PH1 gate: 56.9 to 71.4 deg
  at the CI's codes (dev runs). (5) With the main's bias lines decoupled: 70.7 to 80.0 deg
  where the loop bench runs; ss_cold not measured (see phase_margin).
