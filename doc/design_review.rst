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
