# Design notes

Failures met while building Newsid, each with its cause and fix. Figures are from schematic runs
at the corner named, with the scratch bias stand-in or the bias bank as stated.

## Memory cell: gate leakage of the NMOS capacitor

The first integrator (memory gates on an inverted sg13_lv_nmos capacitor, 1.8 pF) showed a pole
error of 0.23% at state 0 and tt, and the error grew with the clock period: 0.37% at twice the
period and 0.65% at four times. With an ideal capacitor in its place it fell to 0.12% at four
times the period, so the held gate was drooping through the capacitor's gate leakage. The
leakage depends on the gate voltage, and the gate voltage on the state, so the droop acts as a
leak. A 100 um^2 NMOS capacitor leaks 270 pA at 0.45 V (tt) with a slope of 2.7 nS.

Fix: the gate capacitance is five sg13_lv_pmos capacitors (10/10 um) with source, drain and well
on VSS. They run in depletion at 3 fF/um^2 instead of 11, but leak about 3 pA for each 100 um^2,
which is about 25 times less for each pF. The pole error at state 0 fell to 0.10% and no longer
depends on the period.

## Memory cell: output conductance when hot

At ff_hot the pole error was 1.2% at every state. The booster's Vgs, which sets the memory
transistor's drain, fell to 0.13 V, so the memory transistor sat deep in triode: its gm dropped
to 95 uS and the cell's output conductance rose to 270 to 400 nS. The booster device was made
longer (8/4 um, from 12/1 um), which puts the drain at 0.26 V (tt), 0.32 V (ss_cold) and 0.20 V
(ff_hot), and the cascode went from L = 0.5 to 1 um for its own gain. The cell's conductance
ratio at ff_hot fell to 0.03 to 0.12% over 11.4 to 38.6 uA.

## Memory cell: booster phase margin

Without compensation the booster loop had 40 to 43 degrees of margin in the sampling phase at tt
(crossover near 250 MHz, against a second pole at the memory drain). A 0.17 pF MOS capacitor on
the booster output moves the crossover to about 25 MHz, for 74 to 80 degrees at all three corners
in both phases.

The first loop-gain bench broke the loop with a 1 H inductor. At the booster's 400 kohm output
that is not an open circuit at low frequency, and it read 0.7 dB of loop gain. The bench now uses
double injection (a voltage and a current run at the same break), which needs no ideal break.

## Integrator: output copy offset

The half-size output copy gave 1.06 uA at state 0. The memory transistor was one 5 um finger and
the copy one 2.5 um finger, and the narrow-width effect of sg13_lv_nmos made their current
densities differ. With the memory transistor as two 2.5 um fingers the offset is 5 nA.

## Memory cell: no room for the cascode at 11.4 uA

With the drain raised as above and a 5/2 um memory device, the summing node at 11.4 uA sat only
0.09 to 0.10 V above the memory drain at every corner, so the cascode left saturation, the
booster lost its loop and the drain moved between sampling and holding. A cell that sampled
11.4 uA held 16 uA. The memory device is now 4/2 um (gm/ID near 6 at 25 uA), which raises the
summing node to 0.36 to 0.61 V over corners and currents and leaves the cascode 0.15 V or more.

## Integrator: output copy cascode

After the cascode grew to 32/1 um the copy's cascode was still 8/0.5 um, so the copy's drain no
longer sat at cell B's drain and the copy read 4.5 uA for a state of 13.6 uA. The copy cascode is
now two of the cascode's fingers (16/1 um).

## Benches: a diode load that cannot source

The first integrator benches held the second summing node with a bare diode-connected device.
For negative states the output copy and the DAC half together took current out of the node, the
diode could not supply it, and the node fell to ground. The load is now a replica of a sampling
memory cell, its 25 uA source and a diode-connected memory device, which takes either sign.

## NMOS sinks on the summing nodes

The cascoded NMOS sinks that sit on a summing node (the input stage's 6 uA subtraction and the
feedback DAC's NMOS half) had 80 to 200 nS of output conductance at 0.45 V and up to 1.4 uS at
0.30 V (ff_hot), where the sink and its cascode share 0.30 V and each device has a gm/gds of only
5 to 15. Every conductance on the node leaks the integrator, and the sinks cannot leave the node,
since only an NMOS device can take current out of it. Each got a regulated cascode. A single
NMOS common-source booster, as in the memory cell, held the sink's drain at its own Vgs (0.23 to
0.33 V), where the sink gains current with drain voltage, and the DAC's NMOS level came out 3 to
8% above the PMOS level. The boosters are therefore small differential stages that hold the
drain at a reference node: the drain of the input stage's own 12 uA unit, and a 2.5 uA reference
branch for the DAC. The sinks now stay at or below 16 nS from 0.30 to 0.65 V at every corner, with
77 degrees or more of loop phase margin (benches/compliance.sp and benches/sink_stability.sp).

## Clock generator: simulation time

The first clock generator used a chain of 22 kit delay cells and two kit flip-flops, 310
transistors in all, which made it the largest block in every whole-modulator run. The clock
generator became 86 sg13_lv transistors: three taps from long-channel inverters with MOS loads
(about 2, 7 and 27 ns) decoded into the phases, and a transmission-gate flip-flop for CLEAR. Over
the three corners the gaps are 4.1 to 6.8 ns, the early phases lead by 2.1 to 2.7 ns and LAT is
30 to 35 ns wide (benches/clock_block.sp). The 27 ns tap, which served only LAT's fall, has since
been removed, because Newton failed on the edge it made (see "Whole runs: LAT's falling edge").
The clock generator is now 78 transistors.

## Whole-modulator runs: simulator time

The first whole run (modulator_dc at +5 uA, tt, gear integration, a 10 ns time-step limit, the
complete top level with the d_cosim test logic, 443 transistors) took 17 min 54 s at one thread
while three other simulations shared the machine. Three things were found while making it cheaper:

- Any XSPICE instance in the circuit doubles the number of time points, even an adc_bridge on a
  static node (838 against 1247 points for a plain inverter chain). This was first put down to
  the bridges' events, which was wrong: ngspice cuts trtol from 7 to 1 whenever an XSPICE device
  is present, and the smaller truncation-error tolerance takes the extra points, spread over the
  settling after every clock edge. `set xtrtol=N` overrides it. The d_cosim test logic brings
  its bridges, so every run it is in has run at trtol 1.
- Trapezoidal integration needs about two thirds of gear's time points here, but it is not usable
  for this circuit: it stopped with "timestep too small", reported at IREF (with the bias bank's poly link
  resistor, with an NMOS link in its place, and with xmu at 0.4 or 0.2), and once it ran through
  (with a 1 pF capacitor added at IREF) it gave a bitstream mean of 0.33 at +5 uA, where gear
  gives 0.50 on the same netlist. The whole runs therefore stay on gear. The capacitor was taken
  out again, because with gear it made the run at -5 uA stop at IREF after 70 cycles; without it
  that run completes (mean -0.484). The poly link resistor between IREF and VBN, which printed
  voltage-range warnings from its model in every run, is now an always-on NMOS.
- The kit drivers of COUNT and DONE, the bench's own control buffers and four of the five gate
  capacitor instances in every memory cell were only simulator load; they were removed or merged
  (COUNT and DONE now leave from the bridge, the controls come through 1 kohm, and the gate
  capacitor is one instance of five fingers).

The normal-mode benches (modulator_dc, supply) use the core of the modulator without the test
logic, which in normal mode only holds its outputs at their reset levels. The test logic stays
in every testmode run, where it acts. With these changes a modulator_dc run takes 9 min 30 s and a
testmode run about 20 min at one thread, with other runs sharing the machine, so both are still
over the 5-minute aim; the first CI run took 68 min 49 s on 8 cores.

## Whole runs that stop at IREF (diagnosis overturned)

In the first CI run, some whole-modulator runs stopped with "timestep too small" at the IREF
pin: at ss_cold the run at -5 uA could not find its operating point at all, the run at 0 uA
stopped after 108 cycles, and two of the ten mismatch runs at tt stopped after 22 and 73 cycles.
The other runs of the same netlist completed. The pin node carries the bias bank's reference
loop (a diode-connected unit under a cascode whose gate line is itself made from IREF) and is
driven by the bench's ideal current source through 100 Mohm and 1 pF. Setting initial node
voltages on IREF and the four bias lines with .nodeset let the ss_cold run at -5 uA find its
operating point and start; whether that and a change to the reference loop also cure the
stops later in a run has not been run yet. The IREF diagnosis was wrong: the next section gives
the real place of these stops.

## Whole runs that stop at the comparator strobe

The stops are Newton failures at the comparator's LAT edges. ngspice names IREF only because it
is the second node of the netlist, so the earlier diagnosis of a stop at the IREF pin was wrong.
A local `signoff run -j 6 signoff/newsid.toml` on the integrators of the corner issue (schematic,
commit 20d0002) stopped in 8 modulator_dc runs: tt at -5 uA (after 6.45 us), ss_cold at 0 uA (no
operating point) and +5 uA (after 17.0 us), and the mismatch samples 1, 2 and 3 at -5 uA and 2
and 4 at +5 uA (after 3.0 to 55.7 us).

Saving every node of the tt run at -5 uA up to its stop shows what happens. The simulator crosses
every LAT rise in two steps of about 0.3 ns, and the latch regenerates inside the second one. LAT
falls 30 ns later, when the steps have grown to about 3 ns, and that edge is crossed in one or two
steps. Nothing before either edge moves fast, so the truncation-error control has no warning of
it. On an unlucky strobe Newton does not converge in such a step. The PSP models are loaded
through OSDI, which evaluates them at the last Newton iterate (ngspice keeps no predictor), so a
diverged iterate stays in place when the step is cut by 8, and every later try fails until the
step falls below its minimum. That is why a stop is sudden, why it names the first free node, and
why it moves or vanishes when anything in the run changes (tmax by 0.1%, a saved node, a 1 pF
capacitor on IREF did not move it). Only a count over many runs judges a cure.

What was tried, each counted on modulator_dc at every corner with the five mismatch samples at
tt (`signoff sim signoff/newsid.toml modulator_dc testmode`):

| Change | Stops | Run |
|---|---|---|
| None (commit 20d0002, schematic) | 8 of 19 modulator_dc runs | local signoff run |
| Latch wire loads (5 fF on O1 and O2, 3 fF on D1, D2 and TAIL, 2 fF on S1 and S2) and Y held low by CLEAR through a kit three-input NOR, schematic | 7 of 19 modulator_dc (ss_cold at -5 uA without an operating point), 2 of the 10 testmode runs that finished, at xtrtol 3 | build/count1, the tree of commit 0b2bfa3 before its LAT load and IIN ramp |
| The above with a 20 fF wire load on LAT, integrators extracted | 6 of the 15 runs that had started, the three at ss_cold without an operating point; with the pseudo-transient operating point those three stopped after 2.2, 5.7 and 13.9 us. Stops now also on LAT's falling edge | build/count2, commit 223b7b4, stopped early |
| The above with trtol 3 | no stop in the three ss_cold runs that stopped at 2.2 to 13.9 us, run past twice that time | build/var, single runs |

The latch loads and the LAT load are kept, because a drawn latch and a LAT line crossing the
modulator carry that much wiring, and the latch now regenerates over about 1.5 ns in six steps
instead of inside one. The defined state of the output latch during CLEAR is kept for its own
sake. None of them cures the stops. Tighter step control cuts them: the testmode runs, which
ngspice runs at trtol 1 because of their XSPICE bridges, never stopped in any earlier CI run,
while normal runs at the default 7 did. Every whole run now runs at trtol 1 (modulator_dc and
supply set it, testmode gets it from ngspice). At trtol 3 two of the testmode runs of
build/count1 still stopped, so 3 is not enough. A run costs about 1.7 times as much as at 7 (95,
124 and 160 s of CPU for the first 10 us at tt with trtol 7, 3 and 1, extracted integrators,
build/var).

trtol 1 is not a complete cure either. In the CI run of commit 57fb28d (extracted, every whole
run at trtol 1) three whole runs stopped:

| Bench | Runs | Stopped |
|---|---|---|
| modulator_dc, three inputs at tt, ss_cold and ff_hot | 9 | none |
| modulator_dc, five mismatch samples at -5 and +5 uA | 10 | sample 2 at -5 uA after 2.545 us, sample 3 at +5 uA after 33.0 us |
| testmode | 8 of 12 finished | none; the four minus-half runs at ss_cold and ff_hot were still running when the CI run was stopped to start the next one |
| supply | 1 | after 3.33 us |
| integrator_pole | 3 | none |

Each of the three stops falls about 6 ns after a rising CLK edge, while the latch regenerates
slowly with both outputs near 0.65 V, at steps of about 0.13 ns (sample 2 rerun with every node
saved, build/var/s2). The step there is already small, so a further cure must come from the
latch itself. Its next candidates were a regeneration that keeps the losing side above the output
inverters' threshold with the new node loads, and a strobe whose edge the simulator sees coming.
The first was measured and holds already: the losing output dips to 0.82 V at least in the
stopped run and to 0.64 V at ss_cold in comparator_block, above the inverters' 0.44 to 0.52 V,
and S1 and S2 are never high together. The second was the cure (next section).

The operating point is a separate failure. With the extracted integrators Newton, gmin and source
stepping found no operating point at ss_cold at any input, and with a reltol of 1e-4 not at tt
either: the iterate drives the IIN pin through its 100 Mohm far negative and a model returns
NaN. The whole-run benches now find it with a pseudo-transient (`optran 0 0 0 20n 30u 0`), as
the pole bench already did, and IIN rises from zero over the first microsecond, inside the reset.

## Whole runs: LAT's falling edge, the cause of the stops

A count at the default trtol of 7 found where the runs stopped. modulator_dc at tt was run at ten
inputs (-6.2, -4.4, -3.1, -1.7, -0.6, +0.4, +1.3, +2.9, +4.1 and +5.8 uA) for 30 us each, from
the deck of commit 9d6d74f with extracted integrators (build/cnt, scratch copies of the signoff
run folder, one thread a run):

| Circuit | Runs that stopped, of 10 | Where |
|---|---|---|
| As committed (5 fF on O1 and O2) | 3 | 32.6 to 33.8 ns after a CLK rise |
| 20 fF on O1 and O2 | 7 | 32.6 to 33.3 ns after a CLK rise |
| 40 fF on O1 and O2 | 5 | 32.9 to 33.9 ns after a CLK rise |
| LAT taken from d3 (below) | 0 | |

Every one of the 15 stops fell on LAT's falling edge. LAT was d3 and not dl, and dl came from a
27 ns delay tap: two long-channel inverters with MOS loads whose output ramps for about 10 ns.
The run at -0.6 uA, rerun with every node saved up to its stop (build/var/lf), shows the steps
growing to 2.2 to 3.2 ns over that smooth ramp, LAT starting to fall inside a 1.1 ns step, and
Newton failing on the next one, with the whole comparator latch resetting at once. A heavier
latch load made it worse, since more charge moves in that step. The runs at trtol 1 stopped less
often because their steps never grew so long. The three stops left at trtol 1 fell elsewhere,
about 6 ns after a CLK rise during a regeneration; the count over CI's whole runs below shows
whether any such stop is left.

The cure is in clock_gen: LAT is now d3 itself, through an inverter. It rises where it did, in the
gap after PH2 falls, and falls with d3 5.5 ns after the falling clock edge, in the gap after PH1 and
as PH2 rises, so the comparator decides once and rests in reset through PH2, when its input
settles. Both LAT edges now follow a clock edge by about 5 ns (4.6 and 5.5 ns at tt), where the
simulator's steps are still short (0.2 to 0.3 ns at the rise in build/var/s5), not the 1 to 3 ns
before the old fall. The delay stage of dl (6 transistors) is gone, and d3 keeps its load through
a wider MOS capacitor, so the gaps stay 4.3 to 6.7 ns over tt, ss_cold and ff_hot (clock_block) and at least
3.24 ns at the crossings (ff at -20 C and 1.26 V). LAT is now 196 ns wide. None of the ten count
runs stopped, and each took 184 s of CPU for its 30 us against 245 s before, since the ramps of
dl also took time points.

With that, the whole runs are back at ngspice's default trtol of 7 (modulator_dc and supply), and
the testmode runs keep 7 through `set xtrtol=7` rather than the 1 that ngspice sets for their
d_cosim bridges. The judge of trtol 7 against reltol 1e-4 is in the next section.

The CI run of commit 29cc70e on a clean clone counted the stops over every whole run:

| Bench | Runs | Stopped |
|---|---|---|
| modulator_dc, three inputs at tt, ss_cold and ff_hot | 9 | ff_hot at 0 uA after 42.00 us |
| modulator_dc, five mismatch samples at -5 and +5 uA | 10 | sample 5 at -5 uA after 4.50 us, sample 1 at +5 uA after 14.26 us |
| testmode, every corner, level and live input | 12 | none |
| supply | 1 | none |
| integrator_pole | 3 | none |

No run stopped on LAT's fall. The three stops fall 4.6 to 5.6 ns after a CLK rise, as LAT rises
(4.55 ns after CLK at tt) and the latch starts to regenerate. Sample 5 at -5 uA, rerun with every
node saved (build/var/s5), crosses LAT's rise in steps of 0.2 to 0.28 ns that the ramp of d3n
set, and Newton fails on the step after LAT reaches 0.5 V, as the tail switch turns on
and the latch nodes start to fall. These are the stops that trtol 1 left (2 of 19 modulator_dc
runs in the CI run of 57fb28d), so they do not come from the step control.

A slower LAT rise was tried against them, so that the latch would start over several steps: the
LAT inverter's PMOS at 0.3/0.5 um gives a 3.1 ns rise instead of 0.9 ns. It was counted against
the committed circuit on 40 mismatch runs each at tt (seeds 101 to 140, ten inputs from -5.3 to
+5.9 uA, 30 us each, trtol 7, build/cnt2): one of the 40 stopped in each (committed: seed 115 at
+0.3 uA after 22.9 us; slower rise: seed 110 at +5.9 uA after 8.4 us, 7.1 ns after CLK, as the
latch began to regenerate with steps of 0.37 ns). It is not a cure and was not kept. Every
measure tried so far leaves a regeneration that starts inside a step several times the latch's
time constant; the rows that the stopped runs leave without a value (dc_mean at ff_hot,
dc_mean_mismatch) stand in signoff/pending.

The CI run took 2436 s of wall time and 16464 s of CPU on 8 cores (274 CPU-minutes; the last few
minutes shared the machine with the count above). modulator_dc runs took about 400 s each and
testmode runs about 550 s with eight runs at once, integrator_pole about 920 s and supply 153 s.
A run takes about 183 time points a period, against 436 at trtol 1 with the old LAT. The CI run
of commit 2642d40 (documents only since 29cc70e) gave the same figures and the same three stops,
and took 2637 s of wall time and 18255 s of CPU, its first minutes beside two other runs.

## Whole runs: step control judged against reltol 1e-4

trtol 1 was judged the way the review asks, on modulator_dc at tt and +5 uA with the extracted
integrators, from the same start, against the same run at reltol 1e-4 (build/judge, commit
2aa4b12's deck). Both give a mean of 0.500 over the 128 counted bits. The bits are identical up
to bit 53 and then part, as two runs of a loop at a near-tie must. The runs of ones are 1 to 5
long against 1 to 6, and the zeros come singly against at most two. The held gate voltages of
both cells of both integrators over the counted bits agree within 1.3 mV in mean and 0.5 mV in
spread (for example cell A of integrator 1: 477.6 mV, 22.8 mV sigma, against 477.4 mV and
22.4 mV). The run took 877 s of CPU at trtol 1, and 1682 s at reltol 1e-4.

The same judge was made again for trtol 7 with the clock generator of commit 29cc70e
(modulator_dc at tt and +5 uA, extracted integrators, same start, build/judge/n_t7, n_t1 and
n_rel4; the d3 load was then still the narrower capacitor):

| Run | Mean | Runs of ones, lengths 1 to 6 | Runs of zeros, 1 and 2 | Held gates, mean / sigma (mV) | CPU |
|---|---|---|---|---|---|
| reltol 1e-4 (trtol 1) | 0.500 | 4, 7, 10, 7, 4, 0 | 30, 1 | 477.0 / 22.1, 536.4 / 17.8, 494.1 / 18.7, 522.0 / 17.1 | 1349 s |
| trtol 7 | 0.500 | 2, 9, 12, 6, 2, 1 | 30, 1 | 477.3 / 21.5, 536.2 / 17.4, 494.4 / 18.8, 521.8 / 17.1 | 366 s |
| trtol 1 | 0.500 | 9, 5, 5, 8, 6, 0 | 32, 0 | 477.6 / 22.4, 535.9 / 18.2, 495.8 / 19.0, 520.4 / 17.6 | 637 s |

The held gates are cells A and B of integrator 1, then of integrator 2, over the 128 counted
bits. trtol 7 keeps the bits of the reference up to bit 38 (trtol 1 up to bit 51), and its run
lengths and states lie at least as close to the reference as those of trtol 1: the states within
0.3 mV in mean and 0.6 mV in sigma. The whole runs therefore run at trtol 7.

## Drawn integrator behind the schematic

The drawn integrator (layout/si_integrator.py) matched the cell as it stood before the local
cascode line (XMLD, XMLS and XCLD) was added and the cascode gates moved onto it. The schematic
also still carried its wire-load estimates (CWS, CWA, CWB, CWO and each cell's CWDG), which LVS
refuses as ideal elements, so LVS did not compare and the planted missing via was not caught.

Fix: the layout is redrawn on the present cell and the estimates are gone from the schematics.
XMLS is six 2/2 um fingers under the VBC diodes, with its gate bar tied straight to the VM strip
of XMVD. XMLD and XCLD (four 20/20 um fingers, about 1600 um^2 of gate) needed a well row of
their own above the bias line filter, which took the cell from 8,765 to 11,720 um^2. VBPCL
reaches that row on a Metal3 column beside the booster line, and XMVC keeps its gate on the
bank's VBPC with a short stub at the left end of the old cascode gate line. No device was resized.
DRC is clean in both kit decks, LVS matches 65 devices and 14 ports, and the planted missing via
is caught by LVS again. newsid.toml now has the cell's layout key, so every bench that places
si_integrator simulates its extraction. The memory cell and output copy benches (hold_droop,
booster_stability, memcell_conductance) place those subcircuits directly and still simulate the
schematic, now without CWDG.

In a local run of the analog configuration (`signoff run signoff/si_integrator.toml`) the
extraction holds 136 devices, one per finger, and 835 fF of wiring.

| Coupling | Extracted |
|---|---|
| C(NA-GA), cell A drain node to held gate | 0.078 fF |
| C(NB-GB), cell B drain node to held gate | 0.064 fF |
| C(OUT-GB) | 0.0016 fF |
| C(GA-VSS) | 68.5 fF |
| C(GB-VSS) | 69.6 fF |

Two things in Magic's netlist make it pessimistic on the held gates. The kit's extraction rules
give every poly type, the transistor gates included, 87.4 aF/um^2 to the substrate, so each gate
area is counted once by the model and once more as wiring. The 500 um^2 gate capacitor alone
gets about 44 fF of the 68.5 fF on GA.
The same rule puts about 140 fF of XCLD's gate on VBPCL, which does no harm there. The shorted
PMOS dummies on the held gates (XDP) also come out with 3.7 and 4.2 um^2 of source junction
against 0.34 um^2 drawn, which adds junction capacitance and leakage to the held gate. The first
finger of cell B's gate capacitor gets 247 um^2 and 1.02 mm of source junction, which is all the
p+ on VSS, ptap rows included. It sits between VSS and VSS, so it loads nothing.

## Pole bench: operating point after each reset

The pole bench changes its stored state and pulses with alterparam, which takes effect only after
`reset`, and `reset` puts ngspice's own operating-point sequence back in place. Every run therefore
went through dynamic gmin, true gmin and source stepping, which all fail on this circuit, before
the pseudo-transient found the point. The deck now issues `optran 0 0 0 20n 30u 0` again after
each reset. At tt (schematic, `signoff sim` into build/pole_tt_before and build/pole_tt) the bench
took 747 s of CPU before and 654 s after.

The figures moved a little, because the operating point is not unique on nodes that are isolated
at t = 0. Cell A's gate (GA) came out at 0.22 V after the failed stepping and at 0.004 V after the
pseudo-transient alone, and the comparator's hold latch came up the other way. CLEAR does not wipe
this out completely, so it shows in the fit:

| Integrator, state | Before (%) | After (%) |
|---|---|---|
| 1, -13.6 uA | 0.2514 | 0.2513 |
| 1, -6.8 uA | 0.2679 | 0.2674 |
| 1, 0 | 0.2205 | 0.2203 |
| 1, +6.8 uA | 0.2298 | 0.2294 |
| 1, +13.6 uA | 0.2146 | 0.2145 |
| 2, -13.6 uA | 0.2005 | 0.2017 |
| 2, -6.8 uA | 0.2172 | 0.2159 |
| 2, 0 | 0.2287 | 0.2289 |
| 2, +6.8 uA | 0.2386 | 0.2388 |
| 2, +13.6 uA | 0.2317 | 0.2324 |
| worst | 0.2679 | 0.2674 |

The differences, up to 0.0013 percentage points, are the bench's sensitivity to its starting
point, so figures closer than that should not be told apart. At ss_cold the runs before and after
differ by 0.0014 points at most (worst 0.5694% before, 0.5681% after). At ff_hot the negative
states moved more, integrator 1 at -13.6 uA from 0.2807% to 0.2666% and at -6.8 uA from 0.2637%
to 0.2510%. There the ratio of successive reads drifts by about 2e-4 over the eight reads, so the
response is not purely geometric, and its slow part depends on where the operating point leaves
the isolated nodes. The ff_hot run still gives no figure, as before, because integrator 2's
response at +13.6 uA fails the geometric fit. Under a shared machine the CPU time went from 887 to
701 s at ss_cold and from 743 to 684 s at ff_hot, but the runs before had more load beside them.

Most of the remaining time is the transient itself. One run at tt takes about 6.5 s for the
pseudo-transient and 35 s for the 4.3 us transient (4281 accepted and 1889 rejected time points,
with device loading 92% of it). Of the accepted steps 86% are shorter than 1 ns and sit at the
clock edges and the comparator strobe, and only 81 are at the 20 ns limit, so the print step and
the four saved vectors are not where the cost is. The 2.5 cycles before the pulse are the clear
and the preload, which the measurement needs. All runs of one sign of state start from
the same operating point, but ngspice cannot carry it from one run to the next across `reset`, and
.ic with uic would leave the models' internal nodes at zero. The 4-minute aim is therefore not
reached without changing the step control or the circuit.

## Pole bench: repeatability

The pole bench was rerun at tt on the extracted integrators at the states 0 and +-13.6 uA, once
with a 1 uA pulse and once at reltol 1e-5, and compared with the bench as it stands (2 uA,
reltol 1e-4) in the CI run of commit 57fb28d. The variants ran from the same deck in build/polevar.

| Integrator, state | Bench (%) | 1 uA pulse (%) | reltol 1e-5 (%) |
|---|---|---|---|
| 1, -13.6 uA | 0.2008 | 0.1992 | 0.2054 |
| 1, 0 | 0.1607 | 0.1599 | 0.1615 |
| 1, +13.6 uA | 0.1730 | 0.1732 | 0.1845 |
| 2, -13.6 uA | 0.1509 | 0.1484 | 0.1554 |
| 2, 0 | 0.1686 | 0.1689 | 0.1699 |
| 2, +13.6 uA | 0.1896 | 0.1869 | 0.2004 |

The pulse size moves no figure by more than 0.003 points, and the tighter tolerance none by more
than 0.012 points (integrator 1 at +13.6 uA), both inside the 0.02 points asked of the bench.

## Pole bench: the DAC level follows the state

integrator_pole ties the DAC level and the input to the sign of the preloaded state, y = +1 and
IIN = +10 uA from state 0 up and y = -1 and IIN = -10 uA below. The running loop also holds a
state of 0 or above with Y at -1 whenever the input is negative, and the bench never runs that
case. A copy of the deck with only the DAC level forced to y = -1 (IIN = -10 uA), at ss_cold on
the extracted integrator and read through the same eight-read geometric fit, put integrator 1
over the 0.4% limit at the states of 0 and above, while its -6.8 uA case gave the bench's own
figure. The leak grew with the input stage's output current, which flows through its PMOS
output unit, the source of highest conductance on a summing node at ss_cold (design review,
finding 2). That copy is not committed and its figures are not quoted here.

Not fixed. pole_error stays pending at ss_cold as well as at ff_hot, and the bench does not run
the case yet, at any corner.

## Crossings: comparator decisions

The crossing table counted 0 of 10 comparator decisions right at every crossing. The comparator
clears Y when IN is above REF, which is the case for a positive input current, so Y is high for a
negative input. The table expected the opposite. Every crossing gave the same ten decisions as tt,
and a look at the tt waveforms confirms it (IN at 0.620 V for -0.2 uA gives Y high, 0.627 V for
+0.2 uA gives Y low, 1.3 ns after LAT). The table now expects Y high for negative inputs and
reads 10 of 10 at every crossing.

## Memory cell at the crossings

The memory-cell benches now run at the crossings too (schematic, build/crossings2):

| Crossing | M1 Vds - Vdsat at 38.6 uA (V) | g/gm (%) | Settling, memcell_settling (%) | Settling, integrator_settling (%) | Booster margin (deg) | Droop (%) |
|---|---|---|---|---|---|---|
| ss_hot_low | -0.071 | 0.033 | 0.0067 | 0.036 | 81.6 | 0.0012 |
| ff_cold_high | +0.011 | 0.0078 | 0.0004 | 0.0070 | 81.3 | 0.0084 |
| ff_hot_low | -0.173 | 0.024 | 0.015 | 0.071 | 81.1 | 0.013 |
| sf_low | +0.004 | 0.015 | 0.0008 | 0.0021 | 81.5 | 0.0034 |
| fs_low | -0.037 | 0.013 | 0.0009 | 0.0099 | 81.5 | 0.0043 |
| tt_rc_wcs | -0.017 | 0.011 | 0.0007 | 0.0092 | 81.5 | 0.0032 |
| tt_rc_bcs | -0.017 | 0.011 | 0.0008 | 0.0095 | 81.5 | 0.0032 |

The memory device is below saturation at 38.6 uA at five of the seven crossings, and deepest at
ff_hot_low, where the booster's Vgs and so the memory drain are lowest. The booster loop keeps
the cell's conductance small regardless, and ff_hot_low is also where settling is worst (0.071%
in the integrator against the 0.1% row).

## Settling bench: it measured its own source

With the integrator extracted, the integrator_settling bench read 0.0125% (tt), 0.0028% (ss_cold)
and 0.0895% (ff_hot), close to the 0.1% limit at ff_hot. Most of that was the step source's own
1 pF on SUM1, which the cell has to charge through its settling. In the modulator SUM1 carries
only its 20 fF wire estimate besides the input stage and the DAC, which the bench already has.
The step source now has 20 fF, as in the pole and memory cell benches.

The bench is checked against a known answer. An ideal RC of 25 ns is sampled through ideal
switches on PH1E and PH2E, as cell A and cell B pass a sample on, and read by the same
measurements and formula. PH1E of cycle 3 is on for 188.31 ns between its half-supply crossings,
so the bench must read 100 exp(-188.31/25) = 0.0536%. It reads 0.0527% at every corner, because
the gear steps of up to 2 ns make the RC decay about 0.2% fast. With reltol = 1e-5 and 0.2 ns
steps it reads 0.0536%. The RC stays in the deck and prints known_answer_pct in every run.

| Corner | Settling error, extracted | Known answer |
|---|---|---|
| tt | 0.0025% | 0.0527% |
| ss_cold | 0.0058% | 0.0527% |
| ff_hot | 0.00051% | 0.0527% |

The tight run at ff_hot gives 0.0017% for the cell, against 0.00051% at the bench's own tolerance,
so figures below about 0.002% are at the bench's numerical floor and only show that the cell is
settled. In the waveforms the cycle 3 sample reaches OUT in PH2, OUT recovers from the small
step at the start of PH1 of cycle 4 well before the read, and the stretched run reads at the
same point of its cycle.
