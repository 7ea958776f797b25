# gimlet-front

gimlet-front is a GPS L1 receiver front end for IHP SG13G2. It takes the
1575.42 MHz signal from a 50 Ohm antenna path through an LNA and a
single-balanced mixer to a first IF of 179 MHz, with the LO at 1396.42 MHz. The
LNA and the mixer transconductor run on PTAT collector currents set by ΔVBE
over an rsil resistor, and the resistors that set the gain are rsil too, so the
conversion gain follows a ratio of like resistors and stays nearly flat from
-40 to 85 C. A 1.4 V regulator feeds the RF core, so the lithium cell (2.4 to
3.6 V) reaches only the bias generator and the regulator.

## 1 Block diagram

```
 VBAT ────┬────────────────────────┬─────────────────────────────────────
          │                        │
   ┌──────┴──────┐  I_EA, BIAS_OK ┌┴─────────────┐
EN─┤ ptat_bias   ├───────────────►│ regulator    ├── VREG 1.4 V ──┬── IF load return
TRIM┤ ΔVBE 4:1   │                │ Miller + pass│◄── VREF 1.2 V  │
   └──────┬──────┘                └──────────────┘                │
          │ I_LNA1, I_LNA2, I_MIX (PTAT, 100 uA)                  │
   ┌──────┴───────────────────────────────────────────────────────┴──┐ core
RF_IN┤ lna: Q1a + replica ──► Q3 TIA ──||──► mixer: Q4 ──► Q5/Q6 ├── IF_P, IF_N
RF_E ┤                                         LO_IN ──||──►       │
   └──────────────────────────────────────────────────────────────────┘
```

The leaf blocks are xschem schematics in `xschem/`. `netlist/core.spice`
joins the LNA and the mixer into the core, and `netlist/gimlet_front.spice`
joins the bias generator, the regulator and the core.

Three protections hold the rail and the devices within their ratings in the
modes a board can produce. The regulator's pass gate is held at VBAT by a
stacked hv PMOS pair whose gate comes from a diode ladder that needs no bias
current, and the soft-start capacitor is emptied while BIAS_OK is low, so a
battery connected in 50 ns with EN high does not lift VREG. A battery
detector in the regulator returns it to that state whenever the battery
falls below about 2 V, so VREG comes back through the soft start after a
brown-out. Each IF pin has a 1 pF cmim shunt
to VSS and an sg13_lv PMOS clamp to VREG, so a -10 dBm RF burst, the absolute
maximum input, leaves every npn13G2 under the kit's 1.6 V at its onset,
whatever the LO's phase there.

## 2 Results

The table below gives the worst figure over the three locked corners of each
specification row. Every figure comes from the last CI run, the `signoff run`
of `signoff/gimlet_front.toml` in `make test`. In those runs the core and
the regulator are extracted from their layouts, while the bias generator,
which is not drawn, comes from its schematic. signoff labels such a run
"schematic". Loop margins of the TIA and the ΔVBE core come from schematic
copies of the core, because an extracted netlist cannot be opened for a
probe. The model's figures come from the error-budget model in `model/`,
whose parameters are block simulations of the same netlists at the same
corner. The corners are tt (3.0 V, 27 C), ss_cold (2.4 V, -40 C, wcs
passives and HBT) and ff_hot (3.6 V, 85 C, bcs).

| Row | Limit | Worst figure | Bench, corner | Netlist |
|---|---|---|---|---|
| Conversion gain at 179 MHz | ≥ 22 dB | 24.83 dB (tt 25.89) | receive, ss_cold | core, regulator extracted; bias schematic |
| Conversion gain, 10 mismatch samples at tt | ≥ 22 dB | 24.72 dB | receive, tt sample 1 | core, regulator extracted; bias schematic |
| Gain spread, 2.4 to 3.6 V and -40 to 85 C | ≤ 3 dB | 1.035 dB (tt 0.6608) | spread, ss_cold | core, regulator extracted; bias schematic |
| LNA noise figure at 1575.42 MHz | ≤ 3.5 dB | 1.948 dB (tt 1.933) | lna_noise, ff_hot | core, regulator extracted; bias schematic |
| S11 at 1575.42 MHz | ≤ -9 dB | -15.55 dB (tt -19.88) | lna_sparam, ff_hot | core, regulator extracted; bias schematic |
| Largest S11 at the RF_IN pad, 0.1 to 20 GHz | ≤ 0 dB | -0.1557 dB (tt -0.1628) | lna_sparam, ss_cold | core, regulator extracted; bias schematic |
| Largest npn13G2 VCE, RF at -30 dBm | ≤ 1.5 V | 1.379 V | vce, ss_cold vdd=3.6 | core, regulator extracted; bias schematic |
| Supply current at 3.0 V | ≤ 8.5 mA | 7.725 mA | receive, tt | core, regulator extracted; bias schematic |
| Regulator phase margin at 15 mA | ≥ 55 deg | 88.23 deg (tt 90.03) | ldo_loop, ff_hot | regulator extracted; bias schematic |
| Regulator phase margin at 1.5 mA | ≥ 55 deg | 78.17 deg (tt 81.19) | ldo_loop, ff_hot | regulator extracted; bias schematic |
| Start-up settling | ≤ 20 us | 9.684 us | startup, ss_cold vdd=2.4 | core, regulator extracted; bias schematic |
| Start-up settling, 10 mismatch samples at 2.4 V | ≤ 20 us | 8.741 us | startup, tt vdd=2.4 sample 9 | core, regulator extracted; bias schematic |
| Input 1 dB compression | ≥ -30 dBm | -28.75 dBm (tt -28.4) | model, ss_cold | model; core, regulator extracted; bias schematic |
| Model against transistors | ≤ 1 dB | 0.05731 dB (tt 0.05077) | model, ss_cold | model; core, regulator extracted; bias schematic |
| SSB noise figure (stretch) | ≤ 8 dB | 5.766 dB (tt 5.579) | model, ss_cold | model; core, regulator extracted; bias schematic |
| Image rejection (stretch) | ≥ 6 dB | -1.055 dB (tt -0.7259) | lna_sparam, ss_cold | core, regulator extracted; bias schematic |

The datasheet, `doc/datasheet.rst`, gives every figure with its minimum,
typical and maximum, the blocks that were extracted in each run, the
absolute maximum ratings, the curves, the trim table and the board-part
tolerances.

The project's own rows hold every device to its rating over start-up,
battery connection, brown-out, standby and RF overload, show each loop stable and hold the gain
at slow and hot under mismatch.

| Row | Limit | Worst figure | Bench, corner | Netlist |
|---|---|---|---|---|
| Largest VREG over battery edges, ramp, EN toggles and brown-out | ≤ 1.5 V | 1.456 V | startup, ff_hot vdd=2.4 | core, regulator extracted; bias schematic |
| Largest VREG over the same events at ss, 85 C | ≤ 1.5 V | 1.462 V | startup, ss_cold temp=85 vdd=3.6 | core, regulator extracted; bias schematic |
| VREG settled after a brown-out to 1.5 V | ≤ 20 us | 7.485 us | startup, ss_cold vdd=2.4 | core, regulator extracted; bias schematic |
| Largest npn13G2 VCE over start-up, battery edges and brown-out | ≤ 1.5 V | 1.23 V | startup, ss_cold vdd=3.6 | core, regulator extracted; bias schematic |
| Largest sg13_hv device voltage over start-up, battery edges and brown-out | ≤ 3.3 V | 3.153 V | startup, ff_hot vdd=3.6 | core, regulator extracted; bias schematic |
| Largest sg13_lv device voltage over start-up, battery edges and brown-out | ≤ 1.5 V | 0.8084 V | startup, tt vdd=3.6 | core, regulator extracted; bias schematic |
| Largest sg13_hv device voltage with EN low | ≤ 3.3 V | 3.596 V | standby, ss_cold vdd=3.6 | core, regulator extracted; bias schematic |
| Largest sg13_lv device voltage with EN low | ≤ 1.5 V | 0.008268 V | standby, tt vdd=2.4 | core, regulator extracted; bias schematic |
| Battery current with EN low | ≤ 1 uA | 0.1195 uA | startup, ff_hot vdd=3.6 | core, regulator extracted; bias schematic |
| Largest npn13G2 VCE, -10 dBm burst at eight onset phases | ≤ 1.6 V | 1.590 V | vce, ss_cold vdd=2.4 | core, regulator extracted; bias schematic |
| Largest sg13_lv device voltage, RF at -30 and -10 dBm | ≤ 1.5 V | 1.217 V | vce, ss_cold vdd=2.4 | core, regulator extracted; bias schematic |
| Largest sg13_hv device voltage, RF at -30 and -10 dBm | ≤ 3.3 V | 2.402 V | vce, ff_hot vdd=3.6 | core, regulator extracted; bias schematic |
| Gain drop from -50 to -30 dBm | ≤ 1 dB | 0.5015 dB | vce, tt vdd=2.4 | core, regulator extracted; bias schematic |
| Lowest gain over battery and temperature | ≥ 22 dB | 23.8 dB (tt 25.4) | spread, ss_cold | core, regulator extracted; bias schematic |
| LNA noise figure at -40 and 85 C | ≤ 3.5 dB | 2.674 dB | lna_noise, ss_cold temp=85 | core, regulator extracted; bias schematic |
| S11 at -40 and 85 C | ≤ -9 dB | -12.22 dB | lna_sparam, ff_hot temp=-40 | core, regulator extracted; bias schematic |
| Conversion gain, 10 mismatch samples at ss, 85 C | ≥ 22 dB | 22.61 dB | receive, ss_cold temp=85 sample 1 | core, regulator extracted; bias schematic |
| Conversion gain, mean less three sigma at ss, 85 C | ≥ 22 dB | 22.05 dB | receive, ss_cold temp=85, 3sigma of 10 samples | core, regulator extracted; bias schematic |
| TIA phase margin | ≥ 45 deg | 64.18 deg (tt 64.73) | tia_loop, ff_hot | schematic copy |
| Delta-VBE loop margin below unity gain | ≥ 6 dB | 9.808 dB | dvbe_loop, tt | schematic copy |
| TIA kick residual after 1 ns | ≤ 5 % | 0.3641 % (tt 0.3339) | tia_kick, ff_hot | core, regulator extracted; bias schematic |

The gain's mismatch sigma on CI's ten samples is 0.55 dB at tt and 0.57 dB
at slow and hot, where the lowest sample is 22.61 dB and the mean less three
sigma 22.05 dB, so both slow-hot rows are met, the three-sigma row by a
small margin. Thirty samples give 0.45 and 0.46 dB (`doc/mismatch.rst`),
still over the 0.35 dB aimed at. The -10 dBm burst, the absolute maximum RF
input, starts at eight phases an eighth of an LO period apart, and takes Q5
to 1.590 V at ss_cold at the worst of them, under the kit's 1.6 V, where the
IF clamps hold each pin about 0.6 V above VREG. At the crossing ss_bcs the
same burst reaches 1.626 V (`doc/crossings.rst`). Over the next 480 ns the
IF common mode recovers, and Q5 peaks again at 1.504 V at ss_cold, 169 ns
after the onset (`doc/overload.rst`). Start-up takes up to 9.7 us, because
the soft start ramps the reference again at every enable. A battery
brown-out to 1.5 V for 5 us trips the regulator's battery detector, and VREG
comes back through the soft start within 7.5 us with no overshoot. VREG's
largest value, 1.462 V at ss, 85 C and 3.6 V (1.454 V at tt), comes when EN
falls and the core's current stops before the pass gate is held. With EN low
at 3.6 V the regulator's pass stack puts 3.596 V across M_SENSE at ss_cold
and 3.310 V at tt, over the 3.3 V sg13_hv rating (`standby` bench), which is
open. Q4's lowest V_CE at -30 dBm is 0.33 V at ss_cold, under the 0.4 V
where the HBT model's measurements start, and is left to the LO buffer. The
crossings in `doc/crossings.rst` and the board-part tolerances in
`doc/board.rst`, slow and hot included, were recorded on this design.

The plot below shows the conversion gain of the `spread` bench at the three
corners. It is drawn by `doc/plots/gain_spread.py` from the runs of
`make test`. The three battery voltages of each corner lie on one line,
because the RF core sees only the regulated rail.

![Conversion gain over temperature](doc/plots/gain_spread.png)

## 3 Layout

The LNA, the mixer, their IF shunts and clamps and 20 pF of VREG decoupling
are drawn as one cell, core, of 323.9 x 235.7 um (0.076 mm²) by
`layout/core.tcl` in Magic, which sources `layout/lna.tcl` and
`layout/mixer.tcl`. Every device is a kit PCell that `layout/devices.py`
writes to GDS. `signoff/core.toml` judges the cell alone with the kit's
KLayout DRC (no errors), LVS against the lna and mixer schematics (match)
and extraction, and runs one receive row on the extracted core, which holds
127 devices. The regulator is drawn as its own cell, regulator, of 308.3 x
324.6 um (0.098 mm²) by `layout/regulator.tcl`, and `signoff/regulator.toml`
judges it the same way with one ldo_loop row on the extracted regulator,
which holds 156 devices and 807 coupling capacitors. The macro's runs
simulate both cells extracted. The floorplans, the matching, every joint's
current against its limit, the emitter returns and the route resistances are
in `doc/layout.rst`. The picture of the core is drawn by
`doc/plots/core_layout.py` from `build/layout/core.gds`.

![Core layout](doc/plots/core_layout.png)

## 4 Use

`make receive` netlists the schematics, draws the core and the regulator and
runs the receive bench once at the typical corner, printing its figures
(`CORNER=ss_cold` picks another corner). `make sim BENCH=startup` runs any
other bench the same way. Both leave out the mismatch samples, which `make
test` runs. `make layout` draws the two cells alone. `make crossings`
runs the short benches once at nine crossed corners outside CI (17 to 26
minutes on 3 cores) and writes their figures into `doc/crossings.rst`. PDK_ROOT
defaults to `/opt/pdk` and PYTHON_EXE, the Python with the klayout module, to
`/opt/eda/bin/python3`.

Records too long for CI are make targets that write their results into
`doc/`: `make p1db-sweep` (a whole-path power sweep beside the model's P1dB,
`doc/p1db.rst`), `make trim-table` (receive at every trim code,
`doc/trim.rst`), `make board-tolerance` (S11 and gain with L_b, L_e and the
IF chokes off nominal, `doc/board.rst`), `make overload-recovery` (a
-10 dBm burst held to 500 ns, `doc/overload.rst`), `make mismatch` (the
mismatch sensitivity run) and `make mismatch-extracted` (30 samples at tt
and at slow and hot on the extracted core), both in `doc/mismatch.rst`.
The board tolerances, the 30-sample record and the crossings were made on
this design. The overload recovery was made before the split bias core, the
smaller C_B and the battery detector. The trim table and the power sweep
were made with the regulator's schematic and before the windows of 5 IF
periods, the unit input stage and the IF and regulator repairs. None of
these three was run again.
After `make test` and `make crossings`, `make datasheet-tables` writes the
datasheet's characteristics and headroom tables and `make plots` redraws
its curves.

A schematic that is redrawn or tidied must netlist to the same devices. `make
netlist-save` keeps the four leaf netlists in `build/schematics/before`, and
`make schematic-check` then compares the fresh netlists with them by
`python3 -m gimlet.netcompare`. It fails on any device that was added, lost or
changed in its nodes, model or parameters, and on a change of port order,
while the order of the device lines is ignored.

`make test` is the test command. It netlists the schematics, draws the core
and the regulator, runs the pytest tests of the measurement code, runs
`signoff run` on every configuration in `signoff/` at once, prints each
run's output when all are done, and prints `signoff/pending`. The last run
of `.ci/run`, on a clean clone with a copy of the shared documents beside
it, an empty HOME and 8 cores and nothing else started beside it, took 24
minutes 46 seconds. In it the spec check of `signoff/gimlet_front.toml`
took 19.4 minutes and its two planted faults 4.7 minutes, while `signoff/core.toml` and
`signoff/regulator.toml` ran beside it. Earlier clean-clone runs of the same
or nearly the same design took 15 minutes 2 seconds to 46 minutes 19 seconds, and one
look at `ps` during a 46 minute run showed each ngspice process at about
55 % of a core, so this machine's speed varies and CI's time with it.
`signoff/core.toml` and `signoff/regulator.toml` end in SIGNOFF PASS and
`signoff/gimlet_front.toml` in SIGNOFF OPEN, with the standby stress row in
`signoff/pending`, and `.ci/run` exits 0.

The table below gives the run time of every bench in the spec check of the
24 minute 46 second run, as `python3 -m gimlet.runtimes
build/signoff/gimlet_front/spec` reads it from
the run folders. Each run is one ngspice process on one thread, except the
model's, which run three power-sweep decks and a receive deck side by side
and so take about three times their run time in CPU.

| Bench | Runs | Run time, s | Longest run, s |
|---|---|---|---|
| vce | 9 | 3834 | 516 |
| spread | 3 | 1314 | 443 |
| startup | 18 | 1265 | 91 |
| receive | 23 | 1048 | 80 |
| model | 3 | 923 | 319 |
| ldo_loop | 3 | 329 | 152 |
| lna_sparam | 9 | 151 | 33 |
| tia_kick | 3 | 81 | 33 |
| lna_noise | 9 | 60 | 13 |
| standby | 6 | 16 | 4 |
| dvbe_loop | 3 | 15 | 6 |
| tia_loop | 3 | 13 | 6 |
| all | 92 | 9048 | 516 |

vce is the longest, because it runs the -10 dBm burst at eight onset phases
of the LO. The design review's clean-clone run of the previous design took
53 minutes and 335 CPU minutes. The windows of 5 IF periods
(`doc/run_cost.rst`), the model's parallel sweeps and a coarser step in the
start-up bench cut that, with the regulator now extracted in every macro run
and vce running eight bursts in place of one. The brown-out takes each
start-up run from about 12,200 to 14,600 to 16,800 time points, and the
standby bench, an operating point, takes 2 to 4 s a run. The CPU time of
this last run was not measured. ngspice's KLU solver runs in the start-up
bench alone, because elsewhere it lost the whole macro's operating point in
one run in four to seven, and saved 16 % where it worked
(`doc/failures.rst`, section 16).

| Folder | Contents |
|---|---|
| `xschem/` | ptat_bias, regulator, lna and mixer schematics |
| `netlist/` | core and top level in SPICE |
| `benches/` | ngspice testbenches, board and supply fixtures |
| `gimlet/` | measurement code: windowed DFT, S11, noise figure, Tian loop gain, settling, stress probes, opened-loop copies, netlist comparison, datasheet tables, run times |
| `model/` | error-budget model of gain, noise and compression, and its command bench |
| `layout/` | Magic scripts of the core and the regulator, and the PCell writer |
| `signoff/` | sign-off configurations of the macro, the drawn core and the drawn regulator, the locked limits and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failures, layout notes, records of the long runs, plots |

## 5 Tools

The project needs the tools below. `.ci/run` installs the Python packages and
checks that the others are present.

| Tool | Use |
|---|---|
| signoff | sign-off of every specification row over the corners |
| ngspice | every simulation |
| xschem | netlists of the leaf schematics |
| Magic | layout of the core and the regulator |
| KLayout (Python module) | the kit's PCells and the layout picture |
| numpy, scipy | measurement code and the model |
| scikit-rf | S11 from the AC runs |
| matplotlib | plots |
| pytest | tests of the measurement code |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which is the case today, and SIGNOFF FAIL stops CI.

## 6 Open points

`signoff/pending` lists four items. The image rejection stretch row is
missed (-1.05 dB at ss_cold), as the design review expected. The gain's
mismatch sigma at slow and hot is 0.46 dB on 30 samples against the 0.35 dB
aimed at, because the ΔVBE core and the mixer tail, where Q4's three slices
now weigh as much as the replica, still set most of the spread
(`doc/mismatch.rst`). With EN low at 3.6 V, MID and SENSE_MID in the
regulator's pass stack lie between two off devices, and the operating point
leaves M_SENSE at 3.596 V at ss_cold and 3.310 V at tt, over the 3.3 V
rating, so the row standby_hv_stress is open until a device holds those
nodes (`doc/failures.rst`, section 26). At the crossing ss_bcs the -10 dBm
burst takes Q5 to 1.626 V against the kit's 1.6 V. Q4's V_CE at -30 dBm
falls to 0.33 V at ss_cold. Q3's current source in the LNA uses two
sg13_lv_pmos devices on the 1.4 V rail, because an hv device would need more
gate drive than the rail gives. The trim table and the whole-path power
sweep were made before the unit input stage and the IF and regulator
repairs and were not run again.
