# Crossed corners

The locked corners pair slow transistors with slow passives, a low supply and cold (ss), and
fast transistors with fast passives, a high supply and heat (ff). The op-amp's GBW, the trim
switches' resistance, the rppd sheet resistance and Cf do not move together on silicon.
We therefore also run each block's shortest bench at four crossings of those corners. These runs are
made outside CI from `benches/crossings.toml`, which includes the locked rows and carries the
same library, solver options and benches as the sign-off configuration.

| Corner | Transistors | Supply | Temperature | res, cap, hbt |
|---|---|---|---|---|
| ss_fastpassive | ss | 3.0 V | 0 C | bcs |
| ss_hot | ss | 3.0 V | 70 C | wcs |
| ff_hot_low | ff | 3.0 V | 70 C | bcs |
| ff_cold_high | ff | 3.6 V | 0 C | wcs |

Every figure below comes from the schematic (transistor-level leaves, the channel and column
levels of `cir/` with their estimated wire loads, no extracted layout) of commit 8cee14c.
Except for the code sweep at the end, no mismatch is drawn (`--samples 0`), and offsets are
systematic only. Each figure is judged
against the specification's locked row. Run times are wall-clock times on an 8-core machine
shared with other runs, four of these at a time.

## Running them

The `crossings` target runs six benches at the four crossings:

    make -j4 crossings

Each run is

    signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0 -j 1 --out build/signoff/crossings_BENCH_CORNER

and its printed figures are kept in `build/crossings/BENCH_CORNER.txt`, with its exit status
and time on the last line. The function, drift and crosstalk benches are left out, since they
test the whole column rather than a block and take the longest.

| Block | Bench | Rows |
|---|---|---|
| Op-amp, Cf and string | loop | bw_100k to bw_1m, pm_100k to pm_1m |
| Op-amp and string | noise | noise |
| Column buffer | colbuf | colbuf_pm |
| Multiplexer | mux | settle |
| Channel and buffer, large signal | linearity | inl |
| Trimmed string and trim procedure | trim | trim_error_100k, trim_error_1m, trim_code |
| Gain decoder and mode changes | modechange | gain_down_in to combined_change_settle, select_lines |

## Results

Every row was met at every crossing but one: the combined mode change at ff_cold_high (below).
Every run ended with exit status 0.

### Loop

Limits: bandwidth at least 5 kHz and phase margin at least 50 deg at every gain.

| Corner | Bandwidth 100 k / 200 k / 500 k / 1 M (kHz) | Phase margin 100 k / 200 k / 500 k / 1 M (deg) | Loop crossover at 100 k | Time | Status |
|---|---|---|---|---|---|
| ss_fastpassive | 89.8 / 50.5 / 21.9 / 11.3 | 112.7 / 112.8 / 113.7 / 114.3 | 3.00 MHz | 375 s | met |
| ss_hot | 62.9 / 35.0 / 14.4 / 7.29 | 121.8 / 121.9 / 122.7 / 123.0 | 1.86 MHz | 393 s | met |
| ff_hot_low | 87.8 / 50.1 / 22.0 / 11.3 | 115.6 / 115.8 / 116.9 / 117.1 | 2.27 MHz | 357 s | met |
| ff_cold_high | 65.0 / 35.5 / 14.6 / 7.42 | 120.1 / 120.1 / 120.7 / 121.6 | 2.89 MHz | 331 s | met |

The lowest bandwidth is 7.29 kHz at 1 M, ss_hot, where the slow passives set it (7.34 kHz at
ss). The margins are lowest with fast passives, 112.7 deg at 100 k, ss_fastpassive. The loop
ran with the electrode's nominal Rs of 3.2 k.

### Noise

Limit: at most 150 pA rms, 10 Hz to 5 kHz at 1 M.

| Corner | Input-referred noise | Time | Status |
|---|---|---|---|
| ss_fastpassive | 30.8 pA rms | 78 s | met |
| ss_hot | 33.2 pA rms | 129 s | met |
| ff_hot_low | 33.8 pA rms | 151 s | met |
| ff_cold_high | 27.0 pA rms | 64 s | met |

### Column buffer

Limit: phase margin at least 45 deg into 10 pF at low, middle and high input (VREF - 1 V, VREF,
VREF + 1 V). The GBW budget is at least 3 MHz and the slew budget at least 5 V/us.

| Corner | Phase margin, low / middle / high (deg) | GBW, low / middle / high (MHz) | Slowest slew | Buffer current | Time | Status |
|---|---|---|---|---|---|---|
| ss_fastpassive | 60.5 / 61.1 / 72.3 | 4.39 / 9.10 / 4.86 | 7.44 V/us | 111.1 uA | 71 s | met |
| ss_hot | 66.6 / 69.8 / 77.4 | 3.29 / 6.66 / 3.57 | 6.11 V/us | 111.3 uA | 69 s | met |
| ff_hot_low | 57.3 / 59.4 / 68.3 | 4.81 / 8.39 / 5.48 | 7.43 V/us | 114.7 uA | 80 s | met |
| ff_cold_high | 72.8 / 76.2 / 78.1 | 7.84 / 8.39 / 8.46 | 6.10 V/us | 121.2 uA | 87 s | met |

The 57.3 deg at ff_hot_low, low input, is the lowest buffer margin seen at any corner so far
(58.0 deg at ff), 12.3 deg above the row and 2.3 deg above the design target of 55 deg. The
GBW at ss_hot, low input, is 3.29 MHz against the 3 MHz budget. The follower offset stays
between -17 and -31 uV at VREF - 0.5 V, VREF and VREF + 0.5 V.

### Multiplexer

Limit: at most 1 mV of error 1.2 us into a row slot, for every row change. The step between
neighbouring rows is set by the untrimmed gain and the supply, so it is given with the result.

| Corner | Step | Worst of 7 row changes | Time | Status |
|---|---|---|---|---|
| ss_fastpassive | 1.80 V | 0.023 mV | 647 s | met |
| ss_hot | 2.23 V | 0.107 mV | 989 s | met |
| ff_hot_low | 1.82 V | 0.040 mV | 535 s | met |
| ff_cold_high | 2.18 V | 0.034 mV | 616 s | met |

The 0.107 mV at ss_hot is twice the worst of the locked corners (0.051 mV at ff), with the
largest step and the slowest buffer, and still a tenth of the limit.

### Linearity

Limit: at most 0.5% FS over +-5 uA at 100 k.

| Corner | Nonlinearity | Untrimmed gain | Time | Status |
|---|---|---|---|---|
| ss_fastpassive | 0.0088% FS | 90.28 k | 129 s | met |
| ss_hot | 0.0049% FS | 111.58 k | 79 s | met |
| ff_hot_low | 0.0013% FS | 91.03 k | 138 s | met |
| ff_cold_high | 0.00078% FS | 108.98 k | 96 s | met |

### Trim

Limits: trimmed error within +-1.5% at 100 k and at 1 M, and a code from 1 to 30. The trim
rows are held at 27 C and the bench sets 27 C itself, which leaves process, supply and
passives as the crossed terms. Because each trim row has 20 samples, `--samples 0` leaves it
out of the judgement, and the printed figures were held against the limits by reading them.

| Corner | Code | Error at OUT, 100 k / 1 M | Error at OUT_CH, 100 k / 1 M | Offset before trim | Time | Status |
|---|---|---|---|---|---|---|
| ss_fastpassive | 23 | +0.649 / +0.658% | +0.649 / +0.658% | +0.012 mV | 130 s | met |
| ss_hot | 10 | +0.184 / +0.193% | +0.184 / +0.193% | +0.056 mV | 120 s | met |
| ff_hot_low | 23 | +0.019 / +0.031% | +0.019 / +0.031% | -0.010 mV | 137 s | met |
| ff_cold_high | 10 | -0.796 / -0.779% | -0.796 / -0.778% | +0.045 mV | 127 s | met |

The codes follow the sheet resistance alone (23 at bcs, 10 at wcs), far from either end.
The -0.80% at ff_cold_high is the largest trimmed error in this record. There the sheet
resistance is highest and one step is 1.72% of nominal. Fast transistors at 3.6 V also give
the trim switches their lowest resistance, and code 10 lands 0.8% low with code 11 about 0.9%
high. That is nearly the whole half step of the error budget (0.86%). The budget's other terms
(0.55%) still fit within the 1.5% limit, but this crossing has the least trim margin of any
corner run so far.

## Sheet-resistance sweep

The trim law gives a transimpedance of n x 100 k x (0.75 + c/64) at code c, with code 16
nominal at 260 ohm/sq. The poly part of a unit scales with the rppd sheet resistance, so the
ideal code at sheet resistance rsh is 64 x (260/rsh - 0.75). The trim bench was run once at tt
(3.3 V, 27 C, typical passives) with the sheet resistance set to each of five values through
corners rsh234 to rsh286 of `benches/crossings.toml`:

    signoff sim benches/crossings.toml trim --corner rsh260 --samples 0 -j 1 --out build/signoff/crossings_trim_rsh260

The pattern rule of the `crossings` target runs the same command for
`make build/crossings/trim_rsh260.txt`.

Each corner sets `.param rsh_rppd` in the header after the kit's res_typ section, and the
later definition is the one that holds. A single rppd of the unit's base (1.5 um by
142.67 um), checked in a one-resistor deck with that header, reads 24.58 k with res_typ alone
and 22.13 k with the parameter at 234 ohm/sq, a ratio of 0.900 (the deck was not kept). In the trim runs, the chosen
code moves as the law predicts, which shows that the parameter reaches the string.

| Sheet resistance | Ideal code | Code chosen | Error at OUT, 100 k / 1 M | Offset before trim | Time | Status |
|---|---|---|---|---|---|---|
| 234 ohm/sq | 23.1 | 23 | +0.001 / +0.012% | +0.030 mV | 216 s | met |
| 247 ohm/sq | 19.4 | 19 | -0.472 / -0.460% | +0.042 mV | 223 s | met |
| 260 ohm/sq | 16.0 | 16 | -0.002 / +0.010% | +0.054 mV | 147 s | met |
| 273 ohm/sq | 13.0 | 13 | -0.001 / +0.011% | +0.066 mV | 188 s | met |
| 286 ohm/sq | 10.2 | 10 | -0.464 / -0.453% | +0.078 mV | 211 s | met |

The trimmed errors agree with the law too. We scale the unit's 73.74 k base and 1.5625 k
steps by rsh/260 and hold the rest of its 100 k at code 16 (1.26 k, mostly switch resistance)
fixed. The law then gives -0.03, -0.48, 0.00, +0.02 and -0.44% at the chosen codes. The two largest errors, at 247 and
286 ohm/sq, are the quantization of a code that falls near a half step.

The bench prints the code sweep (step_max_pct, against 1.9% of nominal, and monotonic) only
for mismatch sample 1. With `--samples 0` no sample is drawn and no largest step is printed.
Since `signoff sim` takes no `--samples 1`, the sweep was run with `--samples 2` at 234, 260
and 286 ohm/sq, and sample 1 printed it:

    signoff sim benches/crossings.toml trim --corner rsh286 --samples 2 -j 1 --out build/signoff/crossings_trim_rsh286_samples2

| Sheet resistance | Largest step, codes 8 to 24 at 1 M | Monotonic | Code, samples 1 and 2 | Error at OUT, 100 k / 1 M, worst of 2 | Time | Status |
|---|---|---|---|---|---|---|
| 234 ohm/sq | 1.41% | yes | 23, 23 | +0.143 / +0.086% | 697 s | met |
| 260 ohm/sq | 1.57% | yes | 16, 16 | +0.126 / +0.071% | 644 s | met |
| 286 ohm/sq | 1.74% | yes | 10, 10 | -0.392 / -0.400% | 690 s | met |

The largest step scales with the sheet resistance (1.41 and 1.74% are 0.900 and 1.108 times
1.57%) and stays 0.16% under the 1.9% bound at 286 ohm/sq. The 1.57% at 260 ohm/sq is the
figure that the sign-off run prints at tt for the same sample. The summary line of these runs
shows step_max_pct and monotonic as none, since only sample 1 prints them. The figures are in
the command log of sample 1 (`spec/trim/rshNNN_temp_27_sample_1/command.log` under each run's
folder).

### Mode changes

Limits: at most 25 mV on IN and OUT within 1 mV in at most 500 us for each change, and the
select lines at most 0.2 V beyond either rail. The modechange bench was run at commit
a668210, with the bench added to `benches/crossings.toml`, on the schematic channel with the
hand-written foot and the redrawn decoder, at both ends of the select lines' load
(`--at lines=four` and `--at lines=full`), with 10 ns edges on every pin through 1 k. Each
run is `signoff sim benches/crossings.toml modechange --corner CORNER --at lines=LOAD
--samples 0 -j 1`, which `make crossings` does not make, since it needs the load.

| Corner | Load | IN, 1 M to 100 k / back / trim 16 to 15 / combined (mV) | Settling, same order (us) | Lines beyond the rails | Line edges | Time | Status |
|---|---|---|---|---|---|---|---|
| ss_fastpassive | four rows | 5.03 / 0.50 / 10.1 / 16.8 | 17.1 / 84.5 / 47.5 / 24.6 | 2.9 mV | 1.49 to 1.63 us | 32 s | met |
| ss_fastpassive | 32 rows | 3.95 / 0.75 / 10.1 / 16.8 | 21.0 / 84.8 / 47.5 / 24.7 | 0.7 mV | 5.36 to 6.16 us | 30 s | met |
| ss_hot | four rows | 5.01 / 0.58 / 10.7 / 16.8 | 22.3 / 136.7 / 63.5 / 26.4 | 2.3 mV | 1.91 to 2.01 us | 33 s | met |
| ss_hot | 32 rows | 4.39 / 0.80 / 10.7 / 16.8 | 26.1 / 137.5 / 63.5 / 27.4 | 0.7 mV | 6.01 to 6.94 us | 34 s | met |
| ff_hot_low | four rows | 5.94 / 0.54 / 15.0 / 23.4 | 17.1 / 83.1 / 47.4 / 24.7 | 2.8 mV | 1.11 to 1.17 us | 31 s | met |
| ff_hot_low | 32 rows | 4.63 / 0.67 / 15.0 / 23.3 | 19.7 / 84.0 / 47.4 / 24.7 | 0.7 mV | 3.91 to 4.58 us | 31 s | met |
| ff_cold_high | four rows | 10.5 / 0.47 / 22.7 / 36.6 | 20.5 / 132.9 / 62.3 / 26.3 | 2.7 mV | 0.76 to 0.83 us | 35 s | combined missed |
| ff_cold_high | 32 rows | 4.79 / 0.49 / 22.7 / 36.4 | 22.0 / 133.5 / 62.3 / 26.4 | 0.8 mV | 2.44 to 2.78 us | 36 s | combined missed |

The decoder holds its lines at every crossing. The slowest edge, 6.9 us at ss_hot on 32 rows,
leaves the lines settled well before the trim steps 16 us after the gain bits.

The combined change misses at ff_cold_high, where fast transistors at 3.6 V and 0 C meet the
highest sheet resistance. Its excursion comes from the trim steps made at 100 k, after the
gain change, where one trim bit's edge puts more on IN than at 1 M (22.7 mV for the trim
change alone at 1 M). Three runs at ff_cold_high on four rows, each a copy of the bench with
one change, tried to mend it:

| Attempt | Combined change on IN | Status |
|---|---|---|
| trim bits 8 us apart instead of 2 us | 36.6 mV | missed: one bit's own kick sets the peak |
| trim bits first, at 1 M, and the gain bits 16 us after the last of them | 22.7 mV | met |
| trim pins with 1 us edges, gain pins with 10 ns edges | 10.5 mV (the gain step's), trim change alone 3.6 mV | met |

The trim drivers sit in the drawn channel. The cheapest mend lies in what drives the trim
pins: the level shifters will give their TRIM outputs edges of about 1 us, or the controller
will apply the trim before the gain. Until one of them is built the miss stands in the open
items.

