Design review
=============

Each finding of the review of the plan is kept here with its failing case, its severity, the fix
(or the reason there is none) and the run that covers it. Figures are from schematic runs at the
corner named. Cases from the second review of the
plan follow as S1 and S2. "Pending" means the covering part is not built yet and stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Plain cascoded memory cells on a 0.3 to 0.45 V summing node leak 1 to 6% per period,
       because sg13_lv_nmos has a gm/gds near 40.
     - Breaks pole_error
     - Regulated cascode in every memory cell. The booster is a single NMOS common-source
       device (8/4 um, 3 uA) rather than the planned PMOS-input stage: its Vgs sets the memory
       drain and follows the memory device's threshold over corners, and a single device adds
       the least noise. Long-L PMOS sources. The cell's output conductance is 13 to 49 nS at
       tt (gm 110 to 200 uS).
     - integrator_pole (states 0, +-6.8, +-13.6 uA); booster_stability
   * - 2
     - The summing node sits at only 0.3 to 0.45 V, where a plain cascoded NMOS sink loses
       current and has up to 1.4 uS of output conductance at ff_hot.
     - Breaks pole and DC rows at ff_hot
     - Memory device at 4/2 um puts SUM at 0.36 to 0.61 V over corners and currents. Every NMOS
       sink on a summing node has a regulated cascode; sources stay below 16 nS from 0.30 to
       0.65 V, except the input stage's PMOS output at ss_cold above 0.55 V (34 nS at 0.65 V).
     - benches/compliance.sp at tt, ss_cold and ff_hot; integrator_pole
   * - 3
     - A model with one conductance error misses the state-dependent leak (HD3 near -62 dBc).
     - Model misses the transistors
     - The model will fit its leak as a function of state from integrator_pole's states.
     - Pending (model)
   * - 4
     - An NMOS gate capacitor leaks enough at 85 C to add 0.37% of pole error.
     - Breaks pole_error at ff_hot
     - The gate capacitance is a PMOS capacitor with its well on VSS (depletion), about 25 times
       less leakage for each pF. Droop over 190 ns, as a share of the state swing: 0.002% at tt
       and 0.011% at ff_hot per transfer (budget 0.04%).
     - benches/hold_droop.sp at tt and ff_hot
   * - 5
     - Sampled noise counted once per event instead of about 2.7 kT/C.
     - Misses sndr
     - Noise budget of 2.7 kT/C; memory gate near 1.7 pF. Not yet estimated from .noise.
     - Pending (model)
   * - 6
     - Bias-line noise through the 25 uA sources.
     - Misses sndr
     - Each integrator filters VBP with a 100 kohm rhigh resistor against about 18 pF of source
       gates (corner near 90 kHz). Not yet estimated from .noise.
     - Pending (model)
   * - 7
     - Settling judged at the bias point passes wrongly; the worst case is a step to 11.4 uA.
     - Misses settling_error
     - 1.7 pF of gate capacitance; the bench steps cell A of a real integrator from 38.6 to
       11.4 uA and compares with a four times longer phase.
     - memcell_settling and integrator_settling, also at the crossings (0.071% at most, at ff,
       85 C and 1.14 V)
   * - 8
     - MOS capacitance taken as Cox W L.
     - Thin sndr margin
     - Sized from the measured C-V tables (characterization/moscap_*.csv).
     - Pending (model noise estimate)
   * - 9
     - NMOS switches stay off at ss_cold near 0.5 to 0.7 V.
     - Breaks rows at ss_cold
     - CMOS transmission gates with half-size dummies of both types on every such node.
     - memcell_settling, integrator_pole, modulator_dc at every corner
   * - 10
     - Summing node left open in the gaps.
     - Risk to pole and settling
     - Dump switch driven from PH1B, so SUM is held whenever cell A does not sample.
     - integrator_pole (SUM1 range printed for each state)
   * - 11
     - Cells power up near cut-off and the DC mean at zero input reaches 4.7% FS.
     - Breaks dc_mean
     - RST_N clears both integrators through CLEAR; every whole-modulator bench starts with four
       cycles of reset and counts from the first LAT after CLEAR falls.
     - modulator_dc at iin = 0
   * - 12
     - A live sense current leaks into the input in test.
     - Breaks the self-test
     - IIN is steered to a parked replica of the input diode in test.
     - testmode with a live IIN of -10 and +10 uA
   * - 13
     - A LEVEL change leaves a stale count.
     - Risk
     - LEVEL is synchronised; a change clears DONE and restarts the count (with a clear).
     - Pending (logic bench)
   * - 14
     - d_cosim interface traps make the test rows pass by accident.
     - Test rows pass wrongly
     - Bridge thresholds both at VDD/2, reset taken at clock edges, outputs at the corner's VDD,
       BS counted with if (bs).
     - testmode checks DONE at 150 to 151.5 periods after TEST and fails otherwise
   * - 15
     - Pin voltage through a 1 Mohm bench source costs 3 to 5% FS.
     - Breaks dc_mean from the bench alone
     - IIN and IREF from a current source with 100 Mohm and 1 pF in every bench.
     - Bench decks
   * - 16
     - Pole budget counted each error once.
     - Thin margin
     - Budget of 0.04% per transfer for each error.
     - integrator_pole; the model's reproduction of the pole is pending
   * - 17
     - Input-stage mismatch with units at gm/ID 15.
     - Breaks dc_mean_mismatch
     - PMOS input mirror of 11/8 um units at gm/ID 5.8 (tt); 48 nA at one sigma referred to IIN
       in 30 fixed-seed samples of the stage at tt.
     - dc_mean_mismatch
   * - 18
     - Model against transistors within two counts.
     - Misses model_agreement
     - The model will start from the transistor run's states, with gains and offsets measured at
       the corner.
     - Pending (model)
   * - 19
     - CPU time of a whole run underestimated.
     - Risk
     - Whole runs timed. The first took 17 min 54 s. After trimming (86-transistor clock
       generator, fewer kit drivers, the normal-mode benches without the d_cosim logic) a
       modulator_dc run takes 9 min 30 s and a testmode run about 20 min at one thread with
       other runs sharing the machine, both over the 5-minute aim. The CI run took 68 min 49 s
       on 8 cores.
     - Timed runs
   * - 20
     - The open-loop pole bench drifts to a clipped state.
     - pole_error at the wrong state
     - Each state is preloaded over two cycles and then held at zero net input, and the two runs
       (with and without a 1 uA pulse) share the preload; the first cycle after the pulse is
       left out so the input stage's settling tail does not count.
     - integrator_pole
   * - 21
     - Flicker noise of the input stage and DAC not budgeted.
     - Misses sndr
     - Large-area input and DAC devices; in-band noise from .noise is 1.3 nA referred to IIN for
       the input stage and 0.7 nA for a DAC unit (estimates, tt).
     - Pending (model)
   * - S1
     - Self-test started right after normal operation at full scale can count before the loop
       has recovered from saturated integrators.
     - Breaks test_count
     - The test logic clears both integrators for two cycles when TEST rises or LEVEL changes,
       before the 16 settling cycles.
     - testmode raises TEST after 20 cycles of normal operation at IIN = -10 or +10 uA
   * - S2
     - The noise budget leaves out the boosters, whose noise reaches the cell through the memory
       device's drain conductance.
     - Misses sndr
     - The memory drain sits at 0.20 to 0.32 V, nearer saturation than the planned 0.15 V, and
       each booster is one device. The .noise run of the complete cell at every corner and over
       the current range is not done yet.
     - Pending (model)

Review of the first cut
-----------------------

The first cut was reviewed at tt, ss_cold and ff_hot with its rows rerun, and six findings
followed. Their fixes and the runs that cover them are below. Figures marked extracted come from
runs with integrator 1's drawn and extracted layout in both integrator places.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The pole bench read the input stage's settling tail as pole: at ff_hot and state 0 the
       first ratio of the pulse response was 1.0045 and the next two 0.9973 and 0.9963, and the
       bench printed 0.063%.
     - pole_error measured wrong
     - The pulse goes straight into each summing node from a bench source (100 Mohm, 1 pF)
       with the input stage static, eight reads follow it, and the pole comes from a geometric
       fit whose residual must stay under 5e-4 or the bench fails. The fit is in
       newsid/measure.py with tests for a geometric sequence, the same with noise and a
       sequence that is not geometric.
     - integrator_pole; tests/test_measure.py
   * - 23
     - Integrator 2's pole was never measured, and integrator 1's output copy was a plain
       cascode with 0.09 to 4.7 uS of output conductance on SUM2.
     - Breaks pole_error of integrator 2
     - The copy has its own booster on its own source node. Its conductance is 1.11 nS at tt
       (memcell_conductance) and 5.8 nS at the worst crossing, ff at 85 C and 1.14 V. Both
       integrators are measured in place, integrator 2 with integrator 1's copy and DAC unit 2
       on SUM2 and the comparator as its load.
     - integrator_pole (both integrators); memcell_conductance
   * - 24
     - Capacitance between a cell's drain node and its held gate acts as output conductance,
       about 0.024% of pole error for each 0.1 fF.
     - Breaks pole_error once drawn
     - The schematic carried 0.3 fF per cell until the layout was drawn. In the layout each
       held gate runs inside a VSS shield with its drain node on the far side. Extracted,
       C(NA-GA) is 0.078 fF and C(NB-GB) 0.064 fF.
     - signoff/si_integrator.toml (DRC, LVS, extraction); integrator_pole on the extracted view
   * - 25
     - Whole runs stopped with "timestep too small" at the comparator strobe, not at IREF.
     - dc_mean and dc_mean_mismatch unmeasured
     - Latch wire loads, a LAT wire load and Y held low during CLEAR are in the circuit. At
       trtol 7 every stop of a count fell on LAT's falling edge, which came off the slow ramp
       of a 27 ns delay tap; LAT is now d3, with both edges about 5 ns after a clock edge, and no run
       stops there, so the whole runs are back at trtol 7. Three of the 19 modulator_dc runs of
       CI still stop as the latch starts to regenerate after LAT rises, so the fix is not
       complete; neither trtol 1 nor a slower LAT rise removed those. The operating point at
       ss_cold comes from a pseudo-transient. The design notes give the diagnosis and the
       counts.
     - Every whole run of CI; stop count in doc/design_notes.md
   * - 26
     - The memory drain level follows threshold while the memory device needs its saturation
       voltage, so at ff_hot M1 is in triode at 38.6 uA.
     - Breaks pole_error at ff_hot
     - Not fixed. The local cascode line and the cascoded booster moved the drain, but M1's
       Vds - Vdsat at 38.6 uA is still -0.017 V at tt and -0.071 to -0.173 V at three of the
       crossings (table below). A drain reference that tracks the saturation voltage is not
       built. The pole error at ss_cold and ff_hot stays in signoff/pending.
     - memcell_conductance prints M1's margin; integrator_pole
   * - 27
     - Simulation cost sits at the clock edges, and two looser step controls changed the loop's
       dynamics.
     - Risk to CI time
     - Looser controls than ngspice's default are not used. With LAT taken from d3 (finding 25)
       the runs are back at trtol 7, testmode too through xtrtol, judged against reltol 1e-4,
       and a run takes about 183 time points a period instead of 436 at trtol 1. CI took 274
       CPU-minutes (commit 29cc70e), still over the 200 aimed at; the extracted integrators
       (135 devices each) are more than half of the 514 transistors evaluated at every point.
     - Timed runs
   * - 28
     - The pole bench ties y to the state's sign and never runs a state of 0 or above with
       y = -1, where integrator 1 fails at ss_cold.
     - Breaks pole_error at ss_cold
     - Not fixed.
     - signoff/pending (pole_error)

Mismatch
~~~~~~~~

Thirty fixed-seed mismatch samples of the input stage and DAC block benches at tt (schematic,
`make mismatch`, blocks as in commit 20d0002, unchanged since), referred to IIN where marked:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Mean
     - Sigma
   * - Input stage offset at IIN
     - -28.1 nA
     - 56.2 nA
   * - Input stage gain error
     - -0.052%
     - 0.129%
   * - DAC unit 1 level, y = 1
     - 5.014 uA
     - 0.046 uA
   * - DAC unit 1 level, y = 0
     - -5.013 uA
     - 0.062 uA
   * - DAC unit 1 offset at IIN
     - 0.8 nA
     - 65.1 nA
   * - DAC unit 1 gain error
     - 0.27%
     - 0.88%
   * - DAC unit 2 offset at SUM2
     - -1.2 nA
     - 31.1 nA
   * - Test DAC plus half
     - 5.022 uA
     - 0.044 uA
   * - Test DAC minus half
     - -4.995 uA
     - 0.054 uA

The input stage and DAC unit 1 together give about 86 nA of offset at IIN for one sigma, 0.86%
of full scale, against the 4% of dc_mean_mismatch.

Crossings
~~~~~~~~~

Each block's shortest bench at the crossings of the specification's ranges (schematic, `make
crossings`, build/crossings2 on the pole-bench branch, before the comparator and clock changes,
except the rows marked): ss at 85 C and 1.14 V (ss_hot_low), ff at -20 C and 1.26 V
(ff_cold_high), ff at 85 C and 1.14 V (ff_hot_low), sf and fs at 27 C and 1.14 V, and tt with
resistors and capacitors at wcs and at bcs. The kit's passives in the design are only bias
filters, so the two tt cases agree.

.. [#clk] clock_block alone at the seven crossings with the clock generator of commit 29cc70e,
   where LAT falls with d3 instead of a 27 ns tap (build/crossings_clk). Before that change the
   least gaps were 5.69, 3.10, 4.66, 4.28, 4.54, 4.11 and 4.11 ns, and LAT was 24.4 to 42.5 ns
   wide.

.. [#cmp] comparator_block alone at the seven crossings with the comparator of commit 29cc70e,
   with its latch wire loads and its output latch held during CLEAR (build/crossings_cmp): 10 of
   10 decisions right at every crossing, as before the change, with a worst LAT to Y of 1.96,
   2.58, 1.51, 2.21, 2.24, 2.16 and 2.16 ns in the order of the table.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot_low
     - ff_cold_high
     - ff_hot_low
     - sf_low
     - fs_low
     - tt_rc_wcs
     - tt_rc_bcs
   * - Bias start-up (us)
     - 4.99
     - 4.99
     - 4.99
     - 4.99
     - 4.99
     - 4.99
     - 4.99
   * - Input gain
     - -0.4996
     - -0.5001
     - -0.4996
     - -0.4996
     - -0.4995
     - -0.4998
     - -0.4998
   * - Input offset at IIN (nA)
     - -34.2
     - -22.4
     - -30.0
     - -46.1
     - -12.6
     - -22.6
     - -22.6
   * - DAC level y = 1 / y = 0 (uA)
     - 4.985 / -4.970
     - 5.014 / -5.012
     - 5.044 / -5.028
     - 5.000 / -4.981
     - 4.998 / -4.996
     - 5.006 / -5.000
     - 5.006 / -5.000
   * - DAC settling to 0.1%, worst (ns)
     - 5.1
     - 47.7
     - 39.5
     - 33.4
     - 12.7
     - 21.6
     - 21.6
   * - Non-overlap gap, least (ns) [#clk]_
     - 5.98
     - 3.24
     - 4.86
     - 4.49
     - 4.76
     - 4.31
     - 4.31
   * - LAT width (ns) [#clk]_
     - 196.4
     - 196.1
     - 196.3
     - 196.3
     - 196.4
     - 196.2
     - 196.2
   * - Comparator decisions right, of 10 [#cmp]_
     - 10
     - 10
     - 10
     - 10
     - 10
     - 10
     - 10
   * - Input-stage sink at 0.30 V (nS)
     - 23.0
     - 2.8
     - 16.4
     - 16.4
     - 7.8
     - 6.5
     - 6.5
   * - Sink booster phase margin (deg)
     - 77.5
     - 76.5
     - 77.3
     - 77.7
     - 77.0
     - 76.8
     - 76.8
   * - M1 Vds - Vdsat at 38.6 uA (V)
     - -0.071
     - +0.011
     - -0.173
     - +0.004
     - -0.037
     - -0.017
     - -0.017
   * - Held cell g/gm, worst (%)
     - 0.033
     - 0.008
     - 0.024
     - 0.015
     - 0.013
     - 0.011
     - 0.011
   * - Output copy conductance, worst (nS)
     - 2.1
     - 1.1
     - 5.8
     - 1.4
     - 1.8
     - 0.6
     - 0.6
   * - Memory-cell settling error (%)
     - 0.0067
     - 0.0004
     - 0.015
     - 0.0008
     - 0.0009
     - 0.0007
     - 0.0008
   * - Memory booster phase margin (deg)
     - 81.6
     - 81.3
     - 81.1
     - 81.5
     - 81.5
     - 81.5
     - 81.5
   * - Hold droop, state-dependent part (%)
     - 0.0012
     - 0.0084
     - 0.013
     - 0.0034
     - 0.0043
     - 0.0032
     - 0.0032

Every block works at every crossing and every row these benches feed is met. The input-stage
sink at 0.30 V reaches 23 nS at ss_hot_low against the 20 nS aimed at for the summing-node
sources, and M1 is below saturation at five crossings (finding 26). Both stay as they are,
recorded here, because the pole and DC rows that they feed are judged at the locked corners.
