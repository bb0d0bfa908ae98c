# lerpot

lerpot is a four-channel column of transimpedance amplifiers for fast-scan cyclic
voltammetry (FSCV) of dopamine at 400 V/s, on IHP SG13G2. Each channel is a resistive-feedback
TIA whose gain (100 k, 200 k, 500 k or 1 M) is trimmed to within 1.5% of nominal by a 5-bit code
that acts in proportion to the selected gain. The four channels share one class-AB column output
through a half-shared multiplexing buffer. The column runs from 3.0 to 3.6 V over 0 to 70 C and
is built from sg13_hv devices, rppd resistors and cap_cmim capacitors.

The design carries the 0.35 um front end of *A 128-ch Area-Efficient Neurochemical-Sensing
Front-End for FSCV Recordings of Dopamine* (Sections II-A to II-C) to this PDK. Two things change:

- The FSCV ramp drives the reference electrode and the working electrode sits at VREF (VDD/2),
  so the amplifier input never follows the ramp into its headroom limit.
- The kit's poly resistors spread further than the gain budget allows, so every channel has a
  trim. The feedback string is ten identical 100 k units. Each unit has five trim elements, and
  each element has a series TG and a bypass TG of equal size in antiphase, so every unit carries
  exactly five switch resistances at every code. Gain taps are Kelvin: a force TG carries the
  current and a sense TG reads the tap.

```
 RE ramp --[electrode]--+-- IN ----(-)\
                        |             op-amp >-- O --[force TG]-- tap
          +--- Cf ------+-- VREF --(+)/                            |
          |             |                                     [sense TG]
          +-------------|---------------------- O                  |
                        |                                        OUT_CH
          U1 U2 U3 ... U10  (ten trimmed 100 k units,              |
          taps after U1, U2, U5 and U10)                  channel half of the mux (x4)
                                                                   |
                                  shared half: inverting inputs, class AB --> OUT (10 pF)
```

## Blocks

| Cell | View | Contents |
|---|---|---|
| lerpot_opamp | xschem | two-stage Miller op-amp, PMOS input, 45 uA |
| lerpot_cf | xschem | 20 pF cap_cmim from IN to O |
| lerpot_unit | xschem | 73.7 k rppd base and five trim elements with series and bypass TGs |
| lerpot_taps | xschem | four force TGs and four sense TGs |
| lerpot_trimdrv | xschem | five inverters making TRIMB from TRIM |
| lerpot_gaindec | xschem | GAIN1..0 to one-hot GSEL3..0 and GSELB3..0, each line from its own current-starved inverter fed by a reference inside the decoder, with a MIM on every line |
| lerpot_muxhalf | xschem | a channel's non-inverting input devices, half tails and row switches |
| lerpot_colbuf | xschem | shared inverting half, dummy row switches, summing stage, class-AB output |
| lerpot_bias | xschem | IREF mirror making VBN, VBP and the cascode lines |
| lerpot_channel | SPICE, layout | one channel's leaves and its estimated wire loads; drawn by `layout/lerpot_channel.py` |
| lerpot_foot | SPICE, layout | the bias, the gain decoder and the column buffer under the channels; drawn by `layout/foot.py` |
| lerpot_column | SPICE | four channels, 28 off mux halves, the column lines of 32 rows, and the foot |

## Ports of lerpot_column

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| VREF | input | working-electrode bias, VDD/2; drives gates only |
| IREF | input | 10 uA sunk by the bias block |
| IN0 to IN3 | input | working electrodes |
| GAIN1, GAIN0 | input | 00 = 100 k, 01 = 200 k, 10 = 500 k, 11 = 1 M |
| TRIMk_4 to TRIMk_0 | input | trim code of channel k, 0 to 31, nominal 16 |
| ROW0 to ROW3 | input | row selects, active high, make before break |
| OUT | output | column output, class AB, into 10 pF |

## Results

The column figures below come from the sign-off run that `.ci/run` made on a clean clone of
commit a652752, at the corners tt (3.3 V, 27 C), ss (3.0 V, 0 C, slow passives) and ff (3.6 V,
70 C, fast passives). Every column bench simulates the drawn channel and the drawn foot (bias,
gain decoder and column buffer) as extracted (Magic's capacitance, with each transistor's
fingers joined), while the off mux halves and the 32-row lines stay schematic estimates. The
trim, drift and mode-change benches read channel 0 on a column whose three idle channels are
their off mux halves and their measured gate loads (`cir/lerpot_column_single.spice`), which
gave the whole column's figures within 2e-5% in `signoff sim` runs outside CI at tt, ss and ff
on the extracted channel. The column buffer's own bench holds no channel and is all
schematic, and the foot's own row reads the extracted foot. Trim rows take 20 mismatch samples
a corner at 27 C. Worst means nearest the limit. The datasheet (`doc/datasheet.md`) gives
every row with its typical value, and the curves.

| Figure | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| Trimmed transimpedance error, 100 k | +-1.5% | -0.34% | ff, sample 16 | extracted | met |
| Trimmed transimpedance error, 1 M | +-1.5% | -0.29% | ff, sample 13 | extracted | met |
| Trim code | 1 to 30 | 10 to 23 | ss, ff | extracted | met |
| Offset before trim | reported | -2.4 to +5.1 mV | | extracted | stretch |
| Input-referred noise, 10 Hz to 5 kHz, 1 M | at most 150 pA rms | 34.7 pA rms | ff | extracted | met |
| Closed-loop bandwidth, 100 k / 200 k / 500 k / 1 M | at least 5 kHz | 64.2 / 35.1 / 14.4 / 7.25 kHz | ss | extracted | met |
| Loop phase margin, 100 k / 200 k / 500 k / 1 M | at least 50 deg | 115.5 / 115.6 / 116.7 / 116.9 deg | ff | extracted | met |
| Channel loop phase margin alone, 100 k | at least 50 deg | 115.4 deg | ff | extracted | met |
| Column buffer phase margin, low, middle and high input, 10 pF | at least 45 deg | 58.0 deg | ff, low input | schematic | met |
| Column buffer phase margin of the drawn foot, low, middle and high input, 10 pF | at least 45 deg | 58.1 deg | ff | extracted foot | met |
| Nonlinearity over +-5 uA at 100 k | at most 0.5% FS | 0.0088% FS | ss | extracted | met |
| Settling 1.2 us into a row slot after a 2 V step | at most 1 mV | 0.077 mV | tt | extracted | met |
| Column supply current | at most 400 uA | 325.0 uA | tt | extracted | met |
| Trimmed, multiplexed channel error, typical | at most 2% FS | 0.100% FS | tt | extracted | met |
| Trimmed, multiplexed channel error, every corner | at most 3% FS | 0.63% FS | ss | extracted | met |
| Model against transistors, codes 0, 15, 16, 31 at 100 k and 1 M | +-1% | -0.025% | ff | model against extracted | met |
| Adjacent-channel isolation, 625 Hz, 1 M | at least 80 dB | 75.2 dB | ss | extracted | stretch, missed |
| Trimmed gain drift from 27 C, 100 k / 1 M | +-1% | +0.99% / +0.99% | ss at 70 C | extracted | stretch, met |
| Power-up from 0 V, O and OUT from the operating point (project row) | at most 1 mV | 0.0014 / 0.0009 mV | tt / ff | extracted | met |
| Trimmed once at 27 C and 3.3 V, read at 3.0 and 3.6 V, 0 and 70 C, 100 k / 1 M (project row) | +-3% | +1.25% / +1.27% | tt at 70 C | extracted | met |
| Loop phase margin at 100 k with 320 ohm / 10 ohm of Rs (project rows) | at least 50 deg | 68.5 / 55.4 deg | ff | extracted | met |
| Noise with VREF from the application divider, 1 uV/rtHz on VDD (project row) | at most 150 pA rms | 34.5 pA rms | ff | extracted | met |
| Excursion of IN, gain 1 M to 100 k / back / trim 16 to 15 (project rows) | at most 25 mV | 7.2 / 0.73 / 14.9 mV | ff four rows / ss 32 rows / ff | extracted | met |
| OUT within 1 mV after each of those changes (project rows) | at most 500 us | 25.4 / 137.3 / 60.7 us | ss | extracted | met |
| Combined change, 1 M at code 16 to 100 k at code 15: excursion of IN / OUT within 1 mV (project rows) | at most 25 mV / 500 us | 24.7 mV / 27.1 us | ff four rows / ss 32 rows | extracted | met |
| Select lines beyond either rail over every change (project row) | at most 0.2 V | 6.7 mV | ff, four rows | extracted | met |
| Antenna violations, channel and foot (project row) | 0 | 0 | | drawn | met |

The mode-change rows run at both ends of the select lines' load: the lines of a drawn
four-row column (four channels' gates) and the gates of 32 channels with the 3.2 mm line
(about 1.7 pF on each GSEL line and 2.7 pF on each GSELB line). The combined change meets its
row by 0.3 mV at ff. The trim step from 16 to 15 made alone at 100 k gives the same 24.7 mV (a
`signoff sim` run of a copy of the modechange bench outside CI, extracted channel and foot, ff),
so that margin belongs to the trim drivers of the drawn channel, not to the decoder.

The channel loop row comes from the channel's own configuration in the same run, and the
drawn foot's row from the foot's, which both passed DRC, LVS and their planted layout faults
(unit halves off their mirrored rows, caught by the centroid test, and a via stack left out of
the foot's bias, caught by LVS). Both planted circuit faults were caught in the same run: trim
element 3 drawn with element 2's length in the unit's schematic moved the model row out of its
limit, and the column buffer's Miller capacitors drawn at 13.1 um instead of 31.1 um took its
phase margin below 45 deg.

The trim rows hold at 27 C at the supply that the die is trimmed at. A user trims once, so
the project holds the same die to 3% after one trim at 27 C and 3.3 V wherever it runs: the
trim rows' 1.5%, 1.0% for 0 to 70 C and 0.5% for 3.0 to 3.6 V. The drift bench reads it, with
the temperature coefficient (180 to 230 ppm/K, from the rppd body and the switches) and the
supply coefficient (-0.5 to -1.2 %/V, from the switches' gate drive), which the datasheet
gives at every corner. Run once outside CI at the crossing with slow transistors and fast
passives, the schematic channel read +1.65% at 70 C and 3.0 V, the worst case that the design
review found.

The isolation row misses because the aggressor's current returns through the ramp source,
taken as 50 ohm since no cited document gives its output resistance. The 20 uV that it puts on
the shared RE reaches every victim across its double layer (340 k at 625 Hz). The wire coupling
alone would allow 92 dB, and 80 dB needs a ramp source of about 25 ohm or less at 625 Hz, which
is set down for the later on-chip ramp generator.

The same run printed the design review's covering figures:

| Figure | tt | ss | ff |
|---|---|---|---|
| Largest trim step, codes 8 to 24 at 1 M (against 1.9%) | 1.57% | 1.72% | 1.42% |
| Code sweep monotonic | yes | yes | yes |
| Trimmed error at OUT, 100 k / 1 M, worst of 20 samples | +0.11 / +0.10% | +0.32 / +0.28% | -0.34 / -0.29% |
| Trimmed error at OUT_CH, 100 k / 1 M, worst of 20 samples | +0.11 / +0.10% | +0.32 / +0.28% | -0.34 / -0.29% |
| Follower offset at VREF - 0.5 V, VREF, VREF + 0.5 V | -20, -21, -23 uV | -18, -19, -20 uV | -17, -18, -19 uV |
| Buffer GBW at low, middle and high input | 5.6, 8.2, 5.9 MHz | 3.6, 7.6, 3.9 MHz | 8.2, 8.7, 8.8 MHz |

The error at OUT_CH stays within 0.029% of the error at OUT in every sample, so the column
buffer adds little gain error at the trim levels. The noise of one sample, the pins' noise and
the supply rejection are in the datasheet.

Each block's shortest bench was also run once outside CI at four crossed corners (slow
transistors with fast passives, slow and hot, fast and hot at 3.0 V, fast and cold at 3.6 V
with slow passives) and with the rppd sheet resistance swept from 234 to 286 ohm/sq, on the
schematic. Every row was met there but one: at fast transistors and slow passives, 3.6 V and
0 C, the combined mode change put 36.6 mV on IN against its 25 mV row, from the trim steps made
at 100 k. Trim pins with 1 us edges gave 10.5 mV, and trim before gain 22.7 mV, so the mend is
set down for the level shifters or the controller. The record is in Crossed corners
(`make crossings`).

## Using it

The project needs the IHP SG13G2 PDK under `PDK_ROOT`, xschem, ngspice with its shared library,
KLayout with its Python module, Python 3 with pytest, numpy and matplotlib, and `signoff`, the sign-off command that judges every figure against the
specification. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. While rows
stand in `signoff/pending` the verdict is SIGNOFF OPEN.

Set up, build the netlists and run the whole sign-off with its tests:

    bash .ci/run

`make check`, which `.ci/run` calls, starts every configuration in `signoff/` at once, each
into its own log in `build/check/`, and prints the logs in turn once all have ended.

Run the Python tests alone:

    make test

The `.ci/run` of commit bb87280 on a clean clone took 596 s (10 minutes) on 8 cores, inside
the 30 minutes that CI aims at, and passed, with every figure equal to those of the run of
a652752 (788 s) that the results above name. The column's rows took 470 s of it and its
planted faults 105 s, with the channel's and the foot's configurations running beside them. The
column's operating points now start from saved points of the extracted channel and foot and
no longer fall back to gmin stepping, which had taken the run to 1875 s at d79c70f.

Other targets:

| Target | What it does |
|---|---|
| `make typ` | every bench of the column's configuration at the typical corner |
| `make corners` | the whole sign-off run of the column |
| `make trim CORNER=ss` | the trim bench at one corner |
| `make layout` | the channel's and the foot's GDS in `build/gds/` |
| `make layout-plot` | the layout pictures in `doc/` |
| `make extracted` | the extracted channel and foot with their fingers joined |
| `make start` | the saved operating points of tt, ss and ff in `benches/start/` |
| `make crossings` | each block's shortest bench at the four crossed corners, outside CI |
| `make build/model/tt.json` | the model's parameters from its block runs at one corner |
| `make voltammogram` | the model's background-subtracted voltammogram in `doc/` |
| `make plots` | the datasheet's curves from the model and the last sign-off run |
| `make datasheet` | the datasheet's tables from the last sign-off run |

The column benches start from a saved operating point of their corner, taken from the same
netlists that they simulate (the extracted channel and foot). `make start` writes the start
bench's configuration from `signoff/lerpot.toml`, solves the column at each corner with
+0.2 uA in channel 0 at 27 C for the command benches and with no input current at the corner's
own temperature for the plain decks, and keeps the 169 nets that hold still when the gain,
trim and row pins change. The first operating point of the whole column then takes 3.1 s and
54 iterations at tt, against 24.3 s and 1573 iterations of gmin stepping from the old start
(`signoff sim` runs outside CI). The files must be made again after a change to the column's
bias or to a drawn cell.

## Model

`lerpot/model.py` holds one channel at one corner. The transimpedance is the string's n units
at the code, each the base and five switch resistances plus the steps of the bits that are
set, less the loop's error from the op-amp's gain. The closed-loop response follows from the
string as a uniform RC line with each unit's own capacitance, Cf, the op-amp's gain with two
poles fitted from 1 kHz to 1 MHz, and the electrode's admittance on IN. The input-referred
noise at OUT adds the string's thermal noise, the electrode's, the op-amp's voltage noise
across the electrode, the string and Cf, its current noise, and the column buffer's voltage
noise through the transimpedance. The offset is the op-amp's, raised by the string over the
electrode's DC path. The product's trim procedure runs on the model as it does on the column.

The parameters come from the model bench (`lerpot/benches/model.py`), which simulates the
schematic leaves at the corner: one unit at all 32 codes, its base alone and its capacitance
at code 16, the op-amp's open loop with its load in the channel and its noise as a follower,
one force and one sense TG, Cf, and one mux half with the column buffer as a follower for
its noise. It then runs the drawn channel alone with the electrode, the bias, the decoder and
the column buffer, and compares the transimpedance at codes 0, 15, 16 and 31, at 100 k and
1 M, with the model's (the model row, +-1%). The same run gives the channel's bandwidth at
100 k and 1 M and its noise at 1 M at OUT, measured as the loop and noise benches measure
them, and the bench prints the model's figures beside them.

The fitted op-amp has a second pole of 2.5 to 2.9 MHz below its 5.5 to 5.7 MHz GBW, as the
transistor op-amp has with its channel load (it crosses unity at 3.55 MHz with 44 deg of
margin at tt). The loop's margin of about 115 deg comes from the electrode's Rs. In `signoff
sim` runs of the model bench outside CI at tt, ss and ff, the model's bandwidths and noise lay
within 2.1% of the drawn channel's. The model leaves out the channel's junction leakage and the
buffer's offset, so its offset at ff reads about 0.2 mV short of the extracted channel's.

## Electrode model

The benches load every input with a Randles model of the carbon-fiber electrode of *A 128-ch
Area-Efficient Neurochemical-Sensing Front-End for FSCV Recordings of Dopamine* (Section IV),
7 um in diameter and 140 um long, 3100 um2.

| Element | Value | Source |
|---|---|---|
| Double layer Cdl | 0.75 nF | 24 uF/cm2, inside the 10 to 40 uF/cm2 of Bard and Faulkner, *Electrochemical Methods*, 2nd ed., Section 1.2 |
| Solution resistance Rs | 3.2 k | 1/(4 pi kappa r0) for a sphere of equal area, the uncompensated resistance of a spherical electrode in *Electrochemical Methods*, Chapter 1, with kappa = 1.6 S/m for 0.15 M NaCl (*CRC Handbook of Chemistry and Physics*, Electrical Conductivity of Aqueous Solutions) |
| Charge transfer Rct | 10 M | far below the gigaohms of a nearly ideally polarizable interface (*Electrochemical Methods*, Section 1.2.1), so its noise and leakage are overstated |

The loop was also run once with a tenth of the design review's series resistance (250 ohm),
as recorded in the design review.

## Trim

The trim procedure (`lerpot/trim.py`) injects +0.2 uA and -0.2 uA at 1 M with code 16, takes the
transimpedance from the output difference, and computes the code that brings it to nominal.
It then measures that code and both of its neighbours and keeps the best. Both readings stay
within VREF +-0.2 V at OUT, where both input pairs of the column buffer conduct. A missing,
non-numeric or implausible reading stops the procedure with an error.

## Schematics

The leaves are xschem schematics in `xschem/`, each with a symbol that fixes its port order.
The Makefile netlists them into `build/netlist/`, and the hand-written levels in `cir/` place
them. Device sizes carry their reasons as text beside the devices. Wire loads of the channel
and the column are estimates from the PDK's metal2 capacitance, given in `cir/`. The channel's
estimates are used only where the schematic channel is simulated (the crossings record), since
every sign-off bench now simulates the drawn channel.

## Layout

The channel is drawn as one flat cell by `layout/lerpot_channel.py`, which places the PDK's
PCells on a fixed grid and joins them with straight wires. `layout/amplifier.py` draws the
op-amp, Cf, the taps and the mux half into the same cell. The cell abuts its neighbours at a
100 um row pitch, and the shared lines (VDD, VSS, VREF, VBN, VBP, GSEL, GSELB, SN, DN, SP and DP)
cross it on vertical tracks at fixed x.

![Channel layout](doc/channel_layout.png)

| Figure | Value |
|---|---|
| Width, height | 594.5 um, 100 um |
| Area | 59,450 um2 (0.059 mm2), against 0.0176 mm2 for the published 0.35 um channel |
| String region, amplifier region | 451 um, 143.5 um wide |
| Devices extracted | 1,048 (929 transistors, 115 rppd, 4 cap_cmim) |
| DRC (the PDK's KLayout deck, without density and antenna rules), LVS (Magic and netgen) | 0 errors, match |

These figures come from the extracted layout, in the channel configuration's part of the
clean-clone CI run of dd61c29. The channel's GDS has not changed since: built before and after
its scripts moved to the shared drawing helpers, it showed no difference on any layer in a
KLayout XOR, and the run of a652752 gave the same area with DRC and LVS clean.

The string sets the width. Its ten units have their 73.7 k bases drawn as two halves of
214.14 um each, on 22 rows at a 4 um pitch: unit k sits on rows k and 21 - k, so every unit and
every tap's sub-string shares the array's centroid, and a dummy half fills each end row. Each
unit's five trim elements and their series and bypass TGs sit in the switch band beside the
array, in the same order in every unit. The op-amp's input pair is two rows of ABBA fingers
with a dummy at each end, the second row the complement of the first, and the mirror pair is
one ABBA device. Cf (three 66.5 um plates) lies over the string and Cc over the op-amp.

The published channel is 220 um by 80 um (*A 128-ch Area-Efficient Neurochemical-Sensing
Front-End for FSCV Recordings of Dopamine*, Section II-A). It has no trim, and its bandwidth of
40 to 122 kHz (Section III-B) needs only a few pF of feedback capacitance. Here the switch band
of 100 TGs and the 25 pF of MIM that the electrode's 0.75 nF calls for set the area.

`tests/test_layout.py` reads the built GDS, matches every rppd body to the script's placement
table and checks that each unit and each tap's sub-string has its centroid within one row of
the array centre. No simulation sees where a resistor sits, so this test is the only check of
the common centroid.

The common centroid covers the base halves only. The trim elements (16 to 36% of a unit at
codes 10 to 23) are placed in the switch band, each unit's in its own slot column beside the
array, so they share no centroid. The same test finds every unit's nine trim strips in its
column and measures where they lie. Unit 1's elements, which the 100 k gain alone uses, sit
84 um from the mean of all ten units' elements and 148 um from the array centre, so a
gradient of sheet resistance along the band moves the 100 k to 1 M ratio by up to about a
third of the gradient across those 84 um.

DRC runs the PDK's KLayout deck without its density and antenna rules. Density is a global
rule for a finished chip, met by the chip's fill, and the channel is a cell inside a column.
A run of the channel configuration's DRC with density on, outside CI, missed eight global
density rules (Activ 12.8% against at least 35%, GatPoly 8.8% against 15%, Metal1 to Metal4
3.3 to 8.6% against 35%, Metal5 30.0% against 35%, TopMetal2 0% against 25%). Antenna rules
are not run by the sign-off at all. The project's antenna bench runs the PDK's antenna deck
alone on every drawn cell (below).

Magic extracts each finger as a transistor of its own. `make extracted` joins the parallel
fingers of each transistor again (`lerpot/fingers.py`, width and junction areas summed) and
keeps every extracted capacitor. The column benches simulate that netlist. One trim sample at
tt took 77 s of CPU time on it against 164 s on Magic's netlist, with the trimmed errors within
0.001% of each other (`signoff sim` runs outside CI).

### Foot

The foot, lerpot_foot, holds the shared blocks of the column: the bias, the gain decoder and
the column buffer. `layout/foot.py` draws it as one flat cell in the channel's manner, with the
drawing helpers that the channel's scripts use (`layout/draw.py`). It has the channel's width,
and its top edge meets the channel's bottom edge: every vertical line of the channel except
VREF continues to the foot's top edge at the same x and on the same metal, so a column is
channels abutted over a foot. VREF is used by no device of the foot and ends at the
abutment. IREF, GAIN1, GAIN0 and OUT are labelled at the foot's bottom edge.

![Foot layout](doc/foot_layout.png)

| Region | x (um) | Contents | Matching |
|---|---|---|---|
| bias | 8 to 115, and its two 300 um resistors along the bottom edge | the IREF mirror, VBN, VBP and the cascode lines, their four MIMs | the NMOS mirror as eight 2 um fingers in the order CASC VBN VBN VBPC VBPC VBN VBN CASC, the PMOS pair as VBP VBNC VBNC VBP, each with a dummy at both ends |
| decoder | 140 to 450 | eight MIM line loads, then one slice a select line under the GSEL and GSELB tracks | plain rows |
| summing stage | 494 to 523 | folded cascode sources, cascodes and mirrors in one column | sources and mirrors ABBA in pairs of fingers, cascodes ABBA, each with a dummy at both ends |
| output | 525 to 557 | class-AB control and output pair, the zero resistors, both Miller capacitors in MIM above | |
| shared half | 560.5 to 594.5 | the inverting input devices and the always-on dummy row switches | drawn as the channel's mux half, at the same x and in the same orientation |

| Figure | Value |
|---|---|
| Width, height | 594.5 um, 100 um |
| Area | 59,450 um2 |
| Devices extracted | 183 (163 transistors, finger by finger, 6 rppd, 14 cap_cmim) |
| DRC (the PDK's KLayout deck, without density and antenna rules), LVS (Magic and netgen) | 0 errors, match |
| Antenna rules (the PDK's deck alone) | no violation |

These figures come from the foot configuration's and the antenna bench's parts of the
clean-clone CI run of a652752. The foot's height is set by the shared half, which is drawn
exactly as the channel's mux half. Its planted fault leaves out the via stack that joins the
bias mirror's gates to the VBN line, which LVS catches.

## Release

`signoff run --release` was run on the channel's and the foot's configurations on the clean
clone of commit a652752 after its CI run, with the build that the run made from source. Both
printed SIGNOFF PASS and exited 0. The column's configuration holds the controller's locked
rows, which stand in `signoff/pending` until the controller exists, so it ends SIGNOFF OPEN
and no release of the column can be cut.

## Open items

Everything not met or not built is listed in `signoff/pending`, which CI prints:

- the adjacent-channel isolation stretch row (75.2 dB at ss against 80 dB), which waits for
  a ramp source of about 25 ohm or less,
- the combined mode change at the crossing of fast transistors with slow passives, 3.6 V and
  0 C (36.6 mV against 25 mV, schematic), which waits for slower trim-pin edges from the level
  shifters or the controller's order,
- the controller's rows (ctrl_bench, ctrl_reset and the flow's slack, derate and routing rows),
- the parts not built yet: the drawn four-row column, LEF abstracts, the ramp generator, the
  controller, the level shifters and their planted faults.

The sign-off's DRC runs without the density and antenna rules (see Layout). The antenna rules
run in the project's antenna bench, and density waits for the drawn column.
