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

Two protections hold every device within its rating in the modes a board can
produce. The regulator's pass gate is held at VBAT by a stacked hv PMOS pair
whose gate comes from a diode ladder that needs no bias current, and the
soft-start capacitor is emptied while BIAS_OK is low, so a battery connected
in 50 ns with EN high does not lift VREG. Each IF pin has a 1 pF cmim shunt
to VSS and an sg13_lv PMOS clamp to VREG, so a -10 dBm RF burst, the absolute
maximum input, leaves every npn13G2 under the kit's 1.6 V at its onset.

## 2 Results

The table below gives the worst figure over the three locked corners of each
specification row. Every figure comes from the last CI run, the `signoff run`
of `signoff/gimlet_front.toml` in `make test`. In those runs the core is
extracted from its layout, while the bias generator, which is not drawn, and
the regulator, whose extracted netlist is too slow for the whole macro (see
section 3), come from their schematics. signoff labels such a run
"schematic". Loop margins of the TIA and the ΔVBE core come from schematic
copies of the core, because an extracted netlist cannot be opened for a
probe. The model's figures come from the error-budget model in `model/`,
whose parameters are block simulations of the same netlists at the same
corner. The corners are tt (3.0 V, 27 C), ss_cold (2.4 V, -40 C, wcs
passives and HBT) and ff_hot (3.6 V, 85 C, bcs).

| Row | Limit | Worst figure | Bench, corner | Netlist |
|---|---|---|---|---|
| Conversion gain at 179 MHz | ≥ 22 dB | 24.88 dB (tt 25.92, ff_hot 26.68) | receive, ss_cold | extracted core |
| Conversion gain, 10 mismatch samples at tt | ≥ 22 dB | 24.36 dB | receive, tt sample 1 | extracted core |
| Gain spread, 2.4 to 3.6 V and -40 to 85 C | ≤ 3 dB | 0.94 dB (tt 0.62, ff_hot 0.41) | spread, ss_cold | extracted core |
| LNA noise figure at 1575.42 MHz | ≤ 3.5 dB | 2.02 dB | lna_noise, ff_hot | extracted core |
| S11 at 1575.42 MHz | ≤ -9 dB | -14.7 dB | lna_sparam, ff_hot | extracted core |
| Largest S11 at the RF_IN pad, 0.1 to 20 GHz | ≤ 0 dB | -0.15 dB | lna_sparam, ss_cold | extracted core |
| Largest npn13G2 VCE, RF at -30 dBm | ≤ 1.5 V | 1.42 V | vce, ss_cold at 3.6 V | extracted core |
| Supply current at 3.0 V | ≤ 8.5 mA | 7.72 mA | receive, tt | extracted core |
| Regulator phase margin at 12 mA | ≥ 55 deg | 93.2 deg | ldo_loop, ff_hot | schematic |
| Regulator phase margin at 1.2 mA | ≥ 55 deg | 82.2 deg | ldo_loop, ff_hot | schematic |
| Start-up settling | ≤ 20 us | 2.04 us | startup, ss_cold at 3.6 V | extracted core |
| Start-up settling, 10 mismatch samples at 2.4 V | ≤ 20 us | 2.01 us | startup, tt sample 5 | extracted core |
| Input 1 dB compression | ≥ -30 dBm | -29.20 dBm (tt -28.77, ss_cold -28.51) | model, ff_hot | model on the extracted core's blocks |
| Model against transistors | ≤ 1 dB | 0.08 dB | model, ss_cold | model and extracted core |
| SSB noise figure (stretch) | ≤ 8 dB | 5.81 dB, mixer noise estimated | model, ss_cold | model on the extracted core's blocks |
| Image rejection (stretch) | ≥ 6 dB | -0.98 dB, missed | lna_sparam, ss_cold | extracted core |

The datasheet, `doc/datasheet.rst`, gives every figure with its minimum,
typical and maximum over the locked and the crossed corners, the curves, the
trim table and the application notes.

The project's own rows hold every device to its rating, show each loop stable
and reach the crossings of the locked corners that matter most.

| Row | Limit | Worst figure | Bench, corner | Netlist |
|---|---|---|---|---|
| Largest npn13G2 VCE over start-up | ≤ 1.5 V | 1.07 V | startup, ss_cold at 3.6 V | extracted core |
| Largest sg13_hv device voltage over start-up | ≤ 3.3 V | 3.16 V | startup, ff_hot at 3.6 V | extracted core |
| Largest sg13_lv device voltage over start-up | ≤ 1.5 V | 0.81 V | startup, tt at 3.6 V | extracted core |
| Largest sg13_lv device voltage, RF at -30 dBm | ≤ 1.5 V | 0.81 V | vce, tt at 3.6 V | extracted core |
| Battery current with EN low | ≤ 1 uA | 0.12 uA | startup, ff_hot at 3.6 V | extracted core |
| Gain drop from -50 to -30 dBm | ≤ 1 dB | 0.57 dB | vce, ff_hot at 3.0 V | extracted core |
| Lowest gain over battery and temperature | ≥ 22 dB | 23.95 dB | spread, ss_cold | extracted core |
| LNA noise figure at -40 and 85 C | ≤ 3.5 dB | 2.76 dB | lna_noise, ss_cold at 85 C | extracted core |
| S11 at -40 and 85 C | ≤ -9 dB | -11.98 dB | lna_sparam, ss_cold at 85 C | extracted core |
| Conversion gain, 10 mismatch samples at ss, 85 C | ≥ 22 dB | 22.33 dB | receive, ss_cold at 85 C sample 1 | extracted core |
| TIA phase margin | ≥ 45 deg | 64.5 deg | tia_loop, ff_hot | schematic copy |
| Delta-VBE loop margin below unity gain | ≥ 6 dB | 9.8 dB | dvbe_loop, tt | schematic copy |
| TIA kick residual after 1 ns | ≤ 5 % | 0.62 % | tia_kick, ff_hot | extracted core |

The input match was re-centred for slow and hot (ss with wcs passives and
HBT, 85 C), where S11 is now -11.9 dB and the noise figure 2.76 dB, and the
Delta-VBE core was split into unit devices, which cuts the gain's mismatch
sigma from 0.81 to 0.46 dB (30 samples at tt, `doc/mismatch.rst`). At -30 dBm Q4's lowest V_CE is 0.32 V at ss_cold and Q5's
base-collector junction reaches +0.73 V forward at ff_hot, and the gain drops
by under 0.6 dB. The crossings of the locked corners (slow process at both
temperature and battery ends, fast process hot at 2.4 V and cold at 3.6 V,
transistors against passives, sf and fs) are run by `make crossings` and
listed in `doc/crossings.rst`. Every figure there meets its row, and the
closest is the npn13G2 V_CE of 1.46 V at ff with bcs passives, -40 C and
3.6 V, against 1.5 V.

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
KLayout DRC (no errors), LVS against the lna and mixer schematics (match) and
extraction, and runs one receive row on the extracted core, which holds 127
devices. The regulator is drawn as its own cell, regulator, of 303.3 x
324.6 um (0.097 mm²) by `layout/regulator.tcl`, and `signoff/regulator.toml`
judges it the same way with one ldo_loop row on the extracted regulator,
which holds 142 devices. The macro's runs still take the regulator's
schematic, with wire loads read from its extraction, because the extracted
regulator's 640 coupling capacitors made a whole-macro receive transient
take 378 s against a budget of about 120 s. The floorplans, the matching,
every joint's current against its limit, the emitter returns and the route
resistances are in `doc/layout.rst`. The picture of the core is drawn by
`doc/plots/core_layout.py` from `build/layout/core.gds`.

![Core layout](doc/plots/core_layout.png)

## 4 Use

`make receive` netlists the schematics, draws the core and the regulator and
runs the receive bench once at the typical corner, printing its figures
(`CORNER=ss_cold` picks another corner). `make sim BENCH=startup` runs any
other bench the same way. Both leave out the mismatch samples, which `make
test` runs. `make layout` draws the two cells alone. `make crossings`
runs the short benches once at nine crossed corners outside CI (about 15
minutes on 3 cores) and writes their figures into `doc/crossings.rst`. PDK_ROOT
defaults to `/opt/pdk` and PYTHON_EXE, the Python with the klayout module, to
`/opt/eda/bin/python3`.

Records too long for CI are make targets that write their results into
`doc/`: `make p1db-sweep` (a whole-path power sweep beside the model's P1dB,
`doc/p1db.rst`), `make trim-table` (receive at every trim code,
`doc/trim.rst`), `make board-tolerance` (S11 and gain with L_b, L_e and the
IF chokes off nominal, `doc/board.rst`), `make mismatch` (the mismatch
sensitivity run) and `make mismatch-extracted` (30 samples at tt and at slow
and hot on the extracted core), both in `doc/mismatch.rst`. After `make test` and `make crossings`, `make
datasheet-tables` writes the datasheet's characteristics and headroom tables
and `make plots` redraws its curves.

A schematic that is redrawn or tidied must netlist to the same devices. `make
netlist-save` keeps the four leaf netlists in `build/schematics/before`, and
`make schematic-check` then compares the fresh netlists with them by
`python3 -m gimlet.netcompare`. It fails on any device that was added, lost or
changed in its nodes, model or parameters, and on a change of port order,
while the order of the device lines is ignored.

`make test` is the test command. It netlists the schematics, draws the core,
runs the pytest tests of the measurement code, runs `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`. A whole run took
21 minutes on 8 cores (`.ci/run` on a clean clone with an empty HOME, nothing
else running), and both configurations end in SIGNOFF PASS. The spread bench is the longest, because its nine receive
transients run one after another in one deck.

| Folder | Contents |
|---|---|
| `xschem/` | ptat_bias, regulator, lna and mixer schematics |
| `netlist/` | core and top level in SPICE |
| `benches/` | ngspice testbenches, board and supply fixtures |
| `gimlet/` | measurement code: windowed DFT, S11, noise figure, Tian loop gain, settling, stress probes, opened-loop copies, netlist comparison, datasheet tables |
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

`signoff/pending` lists only the image rejection stretch row, which is missed
as the design review expected. The gain's mismatch sigma is 0.46 dB at tt
(30 samples), against the 0.3 dB aimed at, because the LNA input pair and the
mixer's Q4r replica are not split into unit devices (`doc/mismatch.rst`).
The lowest mismatch sample at slow and hot, 22.33 dB, draws I_PTAT 7.6 % low
and Q1a's current 15 % low at once (operating point of sample 1 at tt).
The largest npn13G2 V_CE at -30 dBm is 1.46 V at the crossing of ff with bcs
passives, -40 C and 3.6 V, closer to its 1.5 V row than any locked corner.
Q3's current source in the LNA uses two sg13_lv_pmos devices on the 1.4 V
rail, because an hv device would need more gate drive than the rail gives.
