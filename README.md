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

Every figure below is from the schematic (no layout is drawn yet) in one CI run (`signoff run`
with the configuration of commit 03eb5e4, one ngspice thread a run, 68 min 49 s on 8 cores).
Nothing comes from the model yet. Rows not met or not built stand in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Met |
|---|---|---|---|---|---|
| Integrator pole error, worst over 0, +-6.8, +-13.6 uA | 0.4% | 0.31% | 0.46% | 0.95% | tt only |
| Memory-cell settling error, 38.6 to 11.4 uA | 0.1% | 0.023% | 0.015% | 0.097% | yes |
| Booster phase margin, 11.4 to 38.6 uA, both phases | 60 deg | 71.3 deg | 68.8 deg | 71.8 deg | yes |
| DC mean error at -5 / 0 / +5 uA | 4% FS | 1.56 / 0.00 / 0.00% | no run / no run / 0.00% | 1.56 / 0.00 / 1.56% | tt and ff_hot |
| DC mean error, five mismatch samples at -5 and +5 uA, tt | 4% FS | worst 3.13% in 8 runs | | | no (2 runs stopped) |
| Test count, plus half, live IIN -10 and +10 uA | 92 to 100 | 96, 96 | 96, 96 | 96, 96 | yes |
| Test count, minus half, live IIN -10 and +10 uA | 28 to 36 | 32, 32 | 32, 32 | 32, 32 | yes |
| Supply current, VDD plus IREF | 300 uA | 250.2 uA | | | yes |
| SNDR at -6 dBFS on the model | 60 dB | not built | | | no |

"No run" marks whole runs that stopped with "timestep too small" at the IREF pin (the ss_cold runs
at -5 and 0 uA, and mismatch sample 4 at both inputs), which is open (doc/design_notes.md). DONE
rose 150.5 periods after TEST in every testmode run.

## Set-up

Two commands, from a clone:

```
make typical    # runs the modulator at typical and prints its figures
make test       # unit tests, signoff run on each configuration, and the pending list
```

`make typical` prints the bitstream mean at DC inputs of -5, 0 and +5 uA, the supply current and
the self-test counts. `make test` is what CI runs (.ci/run installs the tools first).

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
