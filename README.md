# Newsid

Newsid is a second-order, one-bit switched-current delta-sigma modulator on IHP SG13G2 that turns
a PMIC load-sense current into a bitstream. A sense current of up to 10 uA full scale (FS) into
IIN is sampled at 2.56 MHz; with an oversampling ratio of 128 the signal band is 10 kHz. It is
built only from sg13_lv transistors, the kit's passives and kit standard cells for the digital
interface, and it has a self-test mode that a production tester can run without touching the
analog input.

The loop is the Boser-Wooley form with both coefficients one half. Each integrator is the
non-inverting lossless switched-current integrator of two second-generation memory cells, with a
regulated cascode in every cell and a half-size output copy. See doc/design_review.rst for the
review of the plan and doc/design_notes.md for the failures met while building it.

```
            TEST, LEVEL --> test logic (SystemVerilog, d_cosim) --> COUNT[7:0], DONE
                                |  park, up, down, clear request        ^ BS
                                v                                       |
IIN -[steer]-+-> input stage 2:1 -> SUM1 -> integrator 1 -(x0.5)-> SUM2 -> integrator 2 -(x0.5)-> comparator -> Y, BS
             ^                        ^                              ^                                 |
       test DAC (+-5 uA, 0)           +-------- feedback DAC, +-5 uA on each summing node <------------+
IREF -> bias bank -> VBN, VBNC, VBP, VBPC        CLK, RST_N -> clock generator -> PH1, PH2, PH1E, PH2E, LAT, CLEAR
```

## Results

The figures below come from the CI runs of commits 29cc70e and 2642d40 on clean clones (`bash
.ci/run` with an empty HOME, one ngspice thread a run, 8 cores), which gave the same figures; the
second also ran the drawn cell's own configuration. Integrator 1 is drawn
(doc/si_integrator_layout.png), and every bench that places si_integrator simulates its
capacitance extraction, in both integrator places; the benches that place a memory cell or a sink
on its own simulate the schematic. Nothing comes from the model yet. Rows not met or not built
stand in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | View | Met |
|---|---|---|---|---|---|---|
| Integrator pole error, worst of both integrators over 0, +-6.8, +-13.6 uA | 0.4% | 0.212% | 0.353%, fails with y = -1 (1) | no figure (2) | extracted | tt, in the cases run (1) |
| Memory-cell settling error, 38.6 to 11.4 uA | 0.1% | 0.0008% | 0.0007% | 0.018% | extracted | yes |
| Integrator settling error, drawn cell alone (si_integrator.toml) | 0.1% | 0.0025% | 0.0058% | 0.0005% | extracted (3) | yes |
| Booster phase margin, 11.4 to 38.6 uA, both phases | 60 deg | 81.5 deg | 81.5 deg | 81.2 deg | schematic | yes |
| Sink booster phase margin | 60 deg | 76.8 deg | 76.7 deg | 77.0 deg | schematic | yes |
| DC mean error at -5 / 0 / +5 uA | 4% FS | 1.56 / 1.56 / 0% | 0 / 0 / 0% | 1.56 / run stopped / 1.56% | extracted | where run (4) |
| DC mean error, five mismatch samples at -5 and +5 uA, tt | 4% FS | worst 1.56% in 8 runs, 2 runs stopped (4) | | | extracted | where run |
| Test count, plus half, live IIN -10 and +10 uA | 92 to 100 | 96, 96 | 96, 96 | 96, 96 | extracted | yes |
| Test count, minus half, live IIN -10 and +10 uA | 28 to 36 | 32, 32 | 32, 33 | 32, 32 | extracted | yes |
| Supply current, VDD plus IREF | 300 uA | 266.5 uA | | | extracted | yes |
| SNDR at -6 dBFS on the model | 60 dB | not built | | | | no |

A DC mean error of 1.56% is one count of the 128 bits. DONE rose 150.5 periods after TEST in
every testmode run. The drawn integrator has C(NA-GA) = 0.078 fF and C(NB-GB) = 0.064 fF in its
extraction, against the 0.3 fF per cell that the schematic carried.

(1) integrator_pole ties the DAC level and the input to the sign of the preloaded state, with
y = +1 and IIN = +10 uA from state 0 up and y = -1 and IIN = -10 uA below. It never runs a state
of 0 or above with y = -1, which the running loop meets whenever Y is -1 with a negative input.
In that case pole_error fails at ss_cold, in integrator 1. The 0.353% at ss_cold and the 0.212%
at tt are the worst of the cases the bench runs, and the case it leaves out is not run at tt or
ff_hot either.
(2) At ff_hot the responses at +13.6 uA are not geometric (residual 5.7e-4 for integrator 1 and
2.9e-3 for integrator 2, against 5e-4), so the bench gives no figure. Read without that check the
states give 0.16 to 0.51%. The memory device leaves saturation at 38.6 uA there (design review,
finding 26).
(3) From `signoff run signoff/si_integrator.toml` in the CI run of 2642d40, which also passed
DRC, LVS and its planted missing via (SIGNOFF PASS, 11,720 um2).
(4) Three of the 19 modulator_dc runs stopped with "timestep too small" as the comparator latch
began to regenerate: ff_hot at 0 uA, mismatch sample 5 at -5 uA and sample 1 at +5 uA. No
testmode, supply or pole run stopped. The design notes ("Whole runs: LAT's falling edge") give
the count and what was tried.

Whole runs take about 6.5 min of CPU for modulator_dc and 9 min for testmode at one thread, with
eight runs on the 8 cores, against the 3.5 and 5 minutes aimed at. Run without the others
(build/alone, the CI's decks of 29cc70e), modulator_dc at tt and +5 uA took 527 s of CPU and
testmode at tt, +10 uA and plus half 678 s, its last minutes beside a CI run. A nearly identical
modulator_dc deck (build/judge/n_t7, with the narrower load on d3) took 366 s beside two other
runs, so these times vary by about a third from run to run on this machine. The CI run of 29cc70e took 2436 s of
wall time and 16464 s of CPU (274 CPU-minutes, against the 200 aimed at), that of 2642d40 2637 s
and 18255 s (304 CPU-minutes; its first minutes shared the machine with two other runs). Before LAT was taken
from d3 and the runs went back to trtol 7, a whole run cost about twice as much and CI an estimated
9 CPU-hours.

## Set-up

Two commands, from a clone:

```
make typical    # runs the modulator at typical and prints its figures
make test       # unit tests, signoff run on each configuration, and the pending list
```

`make typical` runs the typical corner alone, every run at once, and prints the bitstream mean at
DC inputs of -5, 0 and +5 uA, the supply current and the self-test counts: eight runs, which took
9 min 35 s of wall time and 3052 s of CPU on 8 cores, with three other runs on the machine (the
tree of commit 29cc70e before its wider load on d3). `make test` is what CI runs (.ci/run
installs the tools first).

The project needs `signoff`, its sign-off command, installed on the machine with ngspice 45,
Icarus Verilog and the IHP SG13G2 kit under PDK_ROOT. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means every failing item stands in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; cells/newsid.spice is the top level |
| layout/ | the gdstk script that draws the first integrator over the kit's PCells (`make gds`, picture in doc/si_integrator_layout.png) |
| rtl/ | the test logic in SystemVerilog |
| benches/ | ngspice decks, one a row of the specification, plus block benches |
| newsid/ | measurement code used by the benches, with tests in tests/ |
| characterization/ | gm/ID and MOS-capacitor tables of sg13_lv_nmos and sg13_lv_pmos, and their generator |
| signoff/ | the sign-off configurations (the modulator, and the drawn integrator in si_integrator.toml), the locked limits and the pending list |
| doc/ | design review and design notes |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| IIN | analog in | sense current, positive into the pin, 10 uA full scale |
| IREF | analog in | 10 uA reference current into the pin |
| CLK | in | 2.56 MHz, 50% duty |
| RST_N | in | resets the test logic and clears both integrators |
| TEST | in | parks IIN on its replica and turns on the test DAC |
| LEVEL[1:0] | in | 01 plus half scale, 11 minus half, 00 and 10 zero |
| BS | out | bitstream, 1 for y = +1, changes just after CLK rises |
| COUNT[7:0], DONE | out | ones over 128 cycles, counted after a clear and 16 settling cycles; DONE when valid |

The figures hold for IIN and IREF each driven from a source of 100 Mohm or more with 1 pF, as in
every bench. The design review (finding 15) puts the cost of a 1 Mohm source, such as a plain
mirror output, at 3 to 5% FS, against the 4% FS of dc_mean.
