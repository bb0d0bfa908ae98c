# lerpot column datasheet

lerpot is a column of four resistive-feedback transimpedance amplifiers for fast-scan cyclic
voltammetry (FSCV) of dopamine at 400 V/s, with one class-AB column output shared by time
multiplexing. It is built on IHP SG13G2 from sg13_hv devices, rppd resistors and cap_cmim
capacitors. Each channel's gain is set to 100 k, 200 k, 500 k or 1 M and trimmed by its own
5-bit code. Trimmed at 27 C, the gain lies within 1.5% of nominal at the supply it was trimmed
at, at every process corner and mismatch sample. Trimmed once at 27 C and 3.3 V, it stays
within 3% of nominal from 0 to 70 C and from 3.0 to 3.6 V.

## Block diagram

```
                       VREF (VDD/2)
                          |
 RE ramp --[electrode]--+-|--- IN --(-)\
                        | +------- (+) op-amp >-- O --[force TG]-- tap (U1, U2, U5, U10)
                        |                      |                    |
                        +--------- Cf ---------+               [sense TG]
                        |                                           |
                        +-- U1 -- U2 -- ... -- U10                OUT_CH
                            ten trimmed 100 k units                 |
                                                          channel half of the mux
                                                                    |      (x4 channels)
              IREF --> bias --> VBN, VBP              shared half, class AB --> OUT (10 pF)
              GAIN1..0 --> decoder --> GSEL, GSELB
```

Each channel holds the op-amp, Cf, the trimmed string with its Kelvin taps, the trim drivers
and the non-inverting half of the multiplexer. The column holds the bias, the gain decoder and
the shared inverting half of the multiplexer with the class-AB output.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| VREF | input | working-electrode bias at VDD/2, drives gates only; noise at most 100 nV/rtHz from 10 Hz to 5 kHz and 15 nV/rtHz above |
| IREF | input | 10 uA reference current, sunk by the bias block |
| IN0 to IN3 | input | working electrodes |
| GAIN1, GAIN0 | input | 00 = 100 k, 01 = 200 k, 10 = 500 k, 11 = 1 M, shared by all channels |
| TRIMk_4 to TRIMk_0 | input | trim code of channel k, 0 to 31 |
| ROW0 to ROW3 | input | row selects, active high |
| OUT | output | column output, class AB |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 3.0 | 3.3 | 3.6 | V |
| Temperature | 0 | 27 | 70 | C |
| VREF | | VDD/2 | | V |
| VREF and RE noise density, 10 Hz to 5 kHz | | | 100 | nV/rtHz |
| VREF and RE noise density, 5 kHz to 20 MHz | | | 15 | nV/rtHz |
| IREF | | 10 | | uA |
| Load on OUT | | | 10 | pF |
| Channel output O and OUT_CH | VREF - 1.2 | | VREF + 1.2 | V |
| Input current at 1 M (100 k) | -1.2 (-12) | | 1.2 (12) | uA |
| RE at 3.0 V | 0.2 | | 1.9 | V |
| Row slot | | 1.5625 | | us |
| Row overlap (make before break) | 10 | | 30 | ns |
| GAIN and TRIM pin edge time | 10 | | | ns |
| Electrode double layer | | 0.75 | | nF |

Rows overlap so that the buffer never sees a gap with no row selected, which would open its
loop and let OUT run to a rail. A 32-row frame lasts 50 us, so each channel is read at 20 kS/s.

## Application circuit

VREF is taken from VDD by two 100 k resistors with 1 uF from VREF to VSS, all on the board,
and IREF is a 10 uA current sink. The divider draws 16.5 uA at 3.3 V and its pole lies at
3.2 Hz, so VREF settles within 1 mV of VDD/2 about 0.4 s after power-up. With 1 uV/rtHz of
white noise on VDD, VREF then carries 1.6 nV/rtHz at 1 kHz (noisevref runs outside CI at tt,
ss and ff, extracted channel), far inside its bound, and the noise row holds with it
(noise_vref_divider under Electrical characteristics). The power-up
testbench uses a faster divider (10 k, 10 k, 1 nF) to keep its run short.

Noise on VREF reaches the input through the double layer and Cf, and noise on RE through the
double layer. At their bounds of 100 nV/rtHz in band, VREF adds about 99 pA rms and RE about
96 pA rms to the channel's 31 pA at 1 M, about 142 pA in all against the 150 pA limit (noise
bench at tt, extracted channel and foot, in the run named under Electrical characteristics). Above
the band each sample carries the pins' noise up to the loop's crossover, so both pins must
also stay within 15 nV/rtHz from 5 kHz to 20 MHz.

## Normal operation

The FSCV ramp drives the reference electrode RE through an off-chip source. The op-amp holds IN
at VREF, so the electrode potential is VREF - V(RE), and the cell's current flows into IN and
through the selected part of the string. O falls by the string's resistance times the current,
and the sense TG of the selected tap passes the tap voltage to OUT_CH. When its row is
selected, the channel's half of the multiplexer closes the column buffer's loop, and OUT follows
OUT_CH.

The trim procedure runs once, at 27 C and 3.3 V, at 1 M. It injects +0.2 uA and -0.2 uA at
code 16, computes the code from the output difference, then measures that code and both its
neighbours and keeps the best. One code serves all four gains.

| Gain | Units in the string | Transimpedance at code c |
|---|---|---|
| 100 k | 1 | 100 k x (0.75 + c/64) |
| 200 k | 2 | 200 k x (0.75 + c/64) |
| 500 k | 5 | 500 k x (0.75 + c/64) |
| 1 M | 10 | 1 M x (0.75 + c/64) |

The trim spans -25% to +23.4% of nominal in steps of 1.5625%, and code 16 is nominal at tt.

## Gain and trim changes

Gain and trim change only in the hold between scans (91.5 ms of a 100 ms frame), never during
a scan. A change moves charge through the electrode, so IN leaves VREF for a few microseconds
and OUT takes some time to settle. A change is made in this order:

1. GAIN1 and GAIN0 change together, or at most 1 us apart.
2. 16 us later, the changed trim bits of every channel change one at a time, from TRIMk_4 down
   to TRIMk_0, 2 us apart, because bits that switch together add their charge on IN.

The change figures under Electrical characteristics are for 10 ns edges on GAIN and TRIM;
faster edges put more charge on IN, and 2 ns edges fail the combined change's 25 mV row at ff.

The gain decoder drives each select line through its own current-starved inverter, so that
the loop follows a gain change, and GSELk and GSELBk start together. A line's edge time grows
with the number of channels on it. The 16 us gap covers the slowest lines, those of 32
channels at ss.

The excursion of IN, the time for OUT to settle within 1 mV after each change, and the select
lines' edge times on four drawn rows and on 32 channels are given for every corner under
Electrical characteristics.

## Changes from the published front end

The channel carries the segmented resistive-feedback TIA, the half-shared multiplexer and the
class-AB output of *A 128-ch Area-Efficient Neurochemical-Sensing Front-End for FSCV Recordings
of Dopamine* (Sections II-A to II-C) from 0.35 um to SG13G2. Two things change.

- **The ramp is on RE.** The published chip applies the FSCV ramp to the amplifiers' shared
  non-inverting input, sweeping it from 1.15 V to 2.85 V, with the Ag|AgCl reference held at
  1.55 V (Section IV-B and IV-C). Here the working electrode stays at VREF and the ramp drives
  RE instead. The op-amp's inputs, the string and every TG then sit at a fixed common mode, so
  the op-amp needs no input range beyond VREF, the switch resistances in the string do not
  move with the scan, and the trim holds over the whole scan. RE must swing 0.2 V to 1.9 V at
  3.0 V, and because RE is shared, the channels' currents return through the ramp source's
  output resistance, which sets the adjacent-channel isolation.
- **Every channel has a trim.** The published array calibrates each amplifier's gain after
  measurement, with a spread of 1.16 +- 0.04 M at its highest gain (Section III-A). The rppd
  sheet resistance of this PDK spreads further than the 1.5% limit allows, so the string is
  ten identical units, each a 75 k base and five binary trim elements. Trim bit j inserts
  element j in every unit at once, so the trim acts in proportion to the selected gain. Each
  element has a series TG and a bypass TG of equal size driven in antiphase, so every unit
  carries exactly five switch resistances at every code and each step is the element alone.
  The taps are Kelvin: a force TG carries the current and a sense TG reads the tap, so the
  force TG's resistance never enters the transimpedance.

## Electrical characteristics

The rows are the specification's, with the project's own after them. Column benches simulate
the drawn channel and the drawn foot (bias, gain decoder and column buffer) as extracted
(capacitance only) inside the column, whose off mux halves and 32-row lines stay schematic
estimates. The buffer's own bench is schematic, and the foot's own row reads the extracted
foot. The model row compares the model, fed by block
runs of the schematic leaves, with a transistor run of the extracted channel. Trim rows take 20
mismatch samples a corner at 27 C. The corners are tt (3.3 V, 27 C), ss (3.0 V, 0 C, slow
passives) and ff (3.6 V, 70 C, fast passives).

<!-- GENERATED by make datasheet: do not edit below -->

Figures from the clean-clone CI run of a652752. Typical is the median at tt; worst is the value nearest its limit, or the largest where the row has none.

| Parameter | Limit | Typical | Worst | At | Unit | Source |
|---|---|---|---|---|---|---|
| Transimpedance error after trim, 100 kOhm, 27 C | -1.5 to 1.5 | 0.06577 | -0.3407 | ff temp=27 sample 16 | % | extracted channel and foot |
| Transimpedance error after trim, 1 MOhm, 27 C | -1.5 to 1.5 | 0.06847 | -0.288 | ff temp=27 sample 13 | % | extracted channel and foot |
| Trim code chosen, short of either end of 0 to 31 | 1 to 30 | 16 | 23 | ff temp=27 sample 1 |  | extracted channel and foot |
| Output offset before trim (reported only) (stretch) | reported | -0.3854 | 5.131 | ss temp=27 sample 9 | mV | extracted channel and foot |
| Input-referred noise, 10 Hz to 5 kHz, 1 MOhm, electrode model | max 150 | 31.47 | 34.67 | ff | pA rms | extracted channel and foot |
| Closed-loop bandwidth, 100 kOhm, electrode model | min 5 | 75.03 | 64.21 | ss | kHz | extracted channel and foot |
| Closed-loop bandwidth, 200 kOhm, electrode model | min 5 | 41.87 | 35.1 | ss | kHz | extracted channel and foot |
| Closed-loop bandwidth, 500 kOhm, electrode model | min 5 | 17.61 | 14.38 | ss | kHz | extracted channel and foot |
| Closed-loop bandwidth, 1 MOhm, electrode model | min 5 | 8.921 | 7.253 | ss | kHz | extracted channel and foot |
| Transimpedance loop phase margin, 100 kOhm | min 50 | 116.9 | 115.5 | ff | deg | extracted channel and foot |
| Transimpedance loop phase margin, 200 kOhm | min 50 | 116.9 | 115.6 | ff | deg | extracted channel and foot |
| Transimpedance loop phase margin, 500 kOhm | min 50 | 117.7 | 116.7 | ff | deg | extracted channel and foot |
| Transimpedance loop phase margin, 1 MOhm | min 50 | 118.2 | 116.9 | ff | deg | extracted channel and foot |
| Column buffer phase margin into 10 pF, over its input range | min 45 | 67.69 | 58.01 | ff | deg | schematic |
| Nonlinearity over +-5 uA at 100 kOhm, share of the output span | max 0.5 | 0.002157 | 0.008754 | ss | % FS | extracted channel and foot |
| Column output error 1.2 us into a 1.5625 us row slot after a 2 V step, 10 pF | max 1 | 0.03792 | 0.07735 | tt | mV | extracted channel and foot |
| Column supply current | max 400 | 325 | 325 | tt | uA | extracted channel and foot |
| Trimmed, multiplexed column: each channel's current error, typical | max 2 | 0.05827 | 0.09983 | tt | % FS | extracted channel and foot |
| Trimmed, multiplexed column: each channel's current error, every corner | max 3 | 0.05827 | 0.6316 | ss | % FS | extracted channel and foot |
| Model against transistors, transimpedance | -1 to 1 | -0.003189 | -0.02483 | ff | % | model against extracted |
| Adjacent-channel isolation, 0.8 uA p-p at 625 Hz, 1 MOhm (-80 dBc) (stretch) | min 80 | 75.29 | 75.17 | ss | dB | extracted channel and foot |
| Trimmed gain drift from 27 C, 100 kOhm (stretch) | -1 to 1 | -0.5177 (temp=0), 0.9456 (temp=70) | 0.9921 | ss temp=70 | % | extracted channel and foot |
| Trimmed gain drift from 27 C, 1 MOhm (stretch) | -1 to 1 | -0.5178 (temp=0), 0.9478 (temp=70) | 0.9933 | ss temp=70 | % | extracted channel and foot |
| Controller bench around its reference model, failed checks | max 0 | not measured | | |  | |
| Controller reset test in Icarus, outputs unknown after reset | max 0 | not measured | | |  | |
| Controller worst setup slack, slow corner, 5% derate | min 0 | not measured | | | ns | |
| Controller worst hold slack, slow corner, 5% derate | min 0 | not measured | | | ns | |
| Controller worst setup slack, fast corner, 5% derate | min 0 | not measured | | | ns | |
| Controller worst hold slack, fast corner, 5% derate | min 0 | not measured | | | ns | |
| Controller timing derate applied, early and late | min 5 | not measured | | | % | |
| Controller routed layout, DRC and routing violations | max 0 | not measured | | |  | |
| Channel output O after power-up from 0 V, distance from the operating point, 100 kOhm and 1 MOhm | max 1 | 0.0008903 (gainbits=0), 0.00113 (gainbits=1) | 0.001431 | tt gainbits=1 | mV | extracted channel and foot |
| Column output OUT after power-up from 0 V, distance from the operating point, 100 kOhm and 1 MOhm | max 1 | 5.976e-05 (gainbits=0), 0.0008254 (gainbits=1) | 0.0009121 | ff gainbits=1 | mV | extracted channel and foot |
| Input-referred current per volt of VDD ripple at 10 kHz, 1 MOhm, VREF from the application divider (reported only) (stretch) | reported | 92.08 | 92.76 | ss | nA/V | extracted channel and foot |
| Transimpedance error after one trim at 27 C and 3.3 V, read at 3.0 V and 3.6 V, 100 kOhm | -3 to 3 | -0.4722 (temp=0), 0.9949 (temp=70) | 1.251 | tt temp=70 | % | extracted channel and foot |
| Transimpedance error after one trim at 27 C and 3.3 V, read at 3.0 V and 3.6 V, 1 MOhm | -3 to 3 | -0.4597 (temp=0), 1.009 (temp=70) | 1.266 | tt temp=70 | % | extracted channel and foot |
| Transimpedance loop phase margin, 100 kOhm, electrode with 320 ohm of series resistance | min 50 | 75.28 | 68.5 | ff | deg | extracted channel and foot |
| Transimpedance loop phase margin, 100 kOhm, electrode with 10 ohm of series resistance | min 50 | 61.57 | 55.43 | ff | deg | extracted channel and foot |
| Input-referred noise, 10 Hz to 5 kHz, 1 MOhm, VREF from the application divider on a supply with 1 uV/rtHz | max 150 | 31.33 | 34.49 | ff | pA rms | extracted channel and foot |
| Excursion of IN, gain 1 MOhm to 100 kOhm with 0.5 uA in the electrode | max 25 | 5.237 (lines=four), 4.513 (lines=full) | 7.184 | ff lines=four | mV | extracted channel and foot |
| OUT within 1 mV after the gain change from 1 MOhm to 100 kOhm | max 500 | 19.07 (lines=four), 21.44 (lines=full) | 25.43 | ss lines=full | us | extracted channel and foot |
| Excursion of IN, gain 100 kOhm to 1 MOhm with 0.5 uA in the electrode | max 25 | 0.5021 (lines=four), 0.6129 (lines=full) | 0.7278 | ss lines=full | mV | extracted channel and foot |
| OUT within 1 mV after the gain change from 100 kOhm to 1 MOhm | max 500 | 108.6 (lines=four), 109.4 (lines=full) | 137.3 | ss lines=full | us | extracted channel and foot |
| Excursion of IN, trim code 16 to 15 one bit at a time at 1 MOhm, 0.5 uA | max 25 | 10.96 (lines=four), 10.94 (lines=full) | 14.94 | ff lines=full | mV | extracted channel and foot |
| OUT within 1 mV after the trim change from code 16 to 15 at 1 MOhm | max 500 | 53.47 (lines=four), 53.47 (lines=full) | 60.74 | ss lines=four | us | extracted channel and foot |
| Excursion of IN, 1 MOhm at code 16 to 100 kOhm at code 15, 0.5 uA | max 25 | 17.04 (lines=four), 17.05 (lines=full) | 24.69 | ff lines=four | mV | extracted channel and foot |
| OUT within 1 mV after the combined change | max 500 | 25.26 (lines=four), 25.34 (lines=full) | 27.09 | ss lines=full | us | extracted channel and foot |
| Select lines' largest excursion beyond either rail over every mode change | max 0.2 | 0.005021 (lines=four), 0.001695 (lines=full) | 0.006724 | ff lines=four | V | extracted channel and foot |
| Antenna rule violations of each drawn cell, the PDK's KLayout antenna deck | max 0 | 0 | 0 | tt |  | drawn channel and foot |

The drawn foot's own row, from its configuration in the same run:

| Parameter | Limit | Typical | Worst | At | Unit | Source |
|---|---|---|---|---|---|---|
| Column buffer phase margin into 10 pF over its input range, extracted foot | min 45 | 67.72 | 58.06 | ff | deg | extracted foot |

The model's own figures, beside those of the model bench's run of the extracted channel with the schematic buffer, both read at OUT (model from the block runs):

| Figure | Corner | Model | Transistors | Unit |
|---|---|---|---|---|
| Closed-loop bandwidth, 100 kOhm | tt | 75.48 | 75.06 | kHz |
| Closed-loop bandwidth, 100 kOhm | ss | 64.57 | 64.22 | kHz |
| Closed-loop bandwidth, 100 kOhm | ff | 88.45 | 87.96 | kHz |
| Closed-loop bandwidth, 1 MOhm | tt | 9.073 | 8.919 | kHz |
| Closed-loop bandwidth, 1 MOhm | ss | 7.358 | 7.252 | kHz |
| Closed-loop bandwidth, 1 MOhm | ff | 11.41 | 11.18 | kHz |
| Input-referred noise, 10 Hz to 5 kHz, 1 MOhm | tt | 31.11 | 31.41 | pA rms |
| Input-referred noise, 10 Hz to 5 kHz, 1 MOhm | ss | 29.04 | 29.37 | pA rms |
| Input-referred noise, 10 Hz to 5 kHz, 1 MOhm | ff | 34.3 | 34.6 | pA rms |

### Trimmed once at 27 C and 3.3 V

The drift testbench trims the nominal die of each corner at 27 C and 3.3 V, then reads the same die at the run's temperature at the corner's own supply, at 3.0 V and at 3.6 V. The coefficients are taken from 27 C to the run's temperature and from 3.0 V to 3.6 V.

| Run | Code | Error at own supply, 1 M (%) | Drift from 27 C, 1 M (%) | Temperature coefficient, 1 M (ppm/K) | Supply coefficient, 1 M (%/V) | Error at 3.0 V and 3.6 V, 1 M (%) | Error at 3.0 V and 3.6 V, 100 k (%) |
|---|---|---|---|---|---|---|---|
| tt, 0 C | 16 | -0.5068 | -0.5178 | 191.8 | -0.7387 | -0.6813 to -0.2381 | -0.6934 to -0.251 |
| tt, 70 C | 16 | 0.959 | 0.9478 | 220.4 | -0.8536 | 0.7534 to 1.266 | 0.7385 to 1.251 |
| ss, 0 C | 10 | -0.3571 | -0.5503 | 203.8 | -1.034 | -0.9775 to -0.3571 | -0.9914 to -0.3684 |
| ss, 70 C | 10 | 1.189 | 0.9933 | 231 | -1.167 | 0.4893 to 1.189 | 0.4729 to 1.178 |
| ff, 0 C | 23 | -0.7995 | -0.4923 | 182.3 | -0.5438 | -0.7995 to -0.4732 | -0.8114 to -0.4853 |
| ff, 70 C | 23 | 0.6001 | 0.9117 | 212 | -0.6346 | 0.6001 to 0.9809 | 0.5791 to 0.9645 |

### Gain and trim changes

The largest excursion of IN and the time for OUT to settle within 1 mV, with 0.5 uA in the electrode, each change made from a settled state.

| Run | 1 M to 100 k: IN (mV) | settling (us) | 100 k to 1 M: IN (mV) | settling (us) | Trim 16 to 15: IN (mV) | settling (us) | Combined: IN (mV) | settling (us) |
|---|---|---|---|---|---|---|---|---|
| tt, four rows | 5.237 | 19.07 | 0.5021 | 108.6 | 10.96 | 53.47 | 17.04 | 25.26 |
| tt, 32 rows | 4.513 | 21.44 | 0.6129 | 109.4 | 10.94 | 53.47 | 17.05 | 25.34 |
| ss, four rows | 4.498 | 21.8 | 0.5585 | 136.8 | 6.414 | 60.74 | 10.51 | 26.27 |
| ss, 32 rows | 3.968 | 25.43 | 0.7278 | 137.3 | 6.674 | 60.74 | 10.54 | 27.09 |
| ff, four rows | 7.184 | 16.9 | 0.5397 | 83.89 | 14.94 | 45.86 | 24.69 | 24.54 |
| ff, 32 rows | 5.204 | 18.68 | 0.6127 | 84.65 | 14.94 | 45.86 | 24.68 | 24.5 |

The select lines' edges (10 to 90%) and their largest excursion beyond either rail over the same changes, on four drawn rows and on 32 channels' gates with the 3.2 mm line.

| Run | Fastest edge (us) | Slowest edge (us) | Beyond either rail (V) |
|---|---|---|---|
| tt, four rows | 1.217 | 1.303 | 0.005021 |
| tt, 32 rows | 3.72 | 4.386 | 0.001695 |
| ss, four rows | 1.987 | 2.099 | 0.003824 |
| ss, 32 rows | 5.76 | 6.715 | 0.001346 |
| ff, four rows | 0.8448 | 0.9328 | 0.006724 |
| ff, 32 rows | 2.733 | 3.306 | 0.002143 |

### Noise of one sample and of the pins

Estimates from .noise at OUT, referred to the input by the transimpedance: one sample takes 10 Hz to 20 MHz, the band 10 Hz to 5 kHz.

| Run | One sample, 1 M (nA) | One sample, 100 k (nA) | VREF at 100 nV/rtHz, in band, 1 M (pA) | RE at 100 nV/rtHz, in band, 1 M (pA) | VREF at 15 nV/rtHz, one sample, 1 M (nA) | RE at 15 nV/rtHz, one sample, 1 M (nA) | VREF at 15 nV/rtHz, one sample, 100 k (nA) | RE at 15 nV/rtHz, one sample, 100 k (nA) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.2052 | 1.605 | 99.29 | 95.76 | 0.1549 | 0.1508 | 1.095 | 1.052 |
| ss | 0.1646 | 1.33 | 99.46 | 95.76 | 0.1302 | 0.1262 | 0.9607 | 0.9174 |
| ff | 0.2677 | 2.018 | 99.13 | 95.76 | 0.1849 | 0.1811 | 1.244 | 1.207 |

### Supply rejection

Input-referred current for each volt of ripple on VDD (nA/V), with VREF from the application divider and RE steady.

| Run | 1 M, 100 Hz | 1 M, 1 kHz | 1 M, 10 kHz | 100 k, 100 Hz | 100 k, 1 kHz | 100 k, 10 kHz |
|---|---|---|---|---|---|---|
| tt | 19.96 | 13.36 | 92.08 | 160.9 | 18.65 | 12.35 |
| ss | 18.66 | 13.3 | 92.76 | 146.6 | 17.37 | 12.32 |
| ff | 21.39 | 13.26 | 90.96 | 177.4 | 20.28 | 12.37 |

<!-- GENERATED by make datasheet: do not edit above -->

Nothing band-limits OUT before the column samples it, so each sample carries the channel's
noise up to the loop's crossover near 2.5 MHz. The one-sample figures above are estimates
from .noise, since ngspice has no periodic noise analysis. The published front end gives
0.22 nA rms at its 1.16 M gain and 1.99 nA rms at 127 k, measured at 640 kS/s (*A 128-ch
Area-Efficient Neurochemical-Sensing Front-End for FSCV Recordings of Dopamine*, Section
III-B), against 0.16 to 0.27 nA at 1 M and 1.3 to 2.0 nA at 100 k here.

A ripple on VDD reads as an input current equal to its amplitude times the supply rejection
figure, at the same frequency. At 100 Hz and 1 kHz most of it is VREF's ripple left by the
application divider, which OUT carries because it is referred to VREF. At 10 kHz and 1 M it is
the column's own coupling from VDD, so 10 mV of ripple at 10 kHz reads as about 0.9 nA.

## Curves

The curves are drawn by `make plots` (`lerpot/plots.py`) from the model with the tt
parameters of the sign-off run named above, and from that run's trim and function benches on
the extracted channel. Each curve says where it comes from.

![Transimpedance against frequency](transimpedance.png)

![Trim code sweep at 1 M](trim_sweep.png)

![Input-referred noise density at 1 M](noise.png)

![Column output over a row cycle](row_cycle.png)

## Voltammogram

`make voltammogram` drives the model with 100 ms of FSCV: the electrode potential runs from
-0.4 V to 1.3 V and back at 400 V/s (8.5 ms) and is held at -0.4 V for the rest of the period.
The electrode current is the double layer's charging current (0.3 uA on the ramps), a small
surface term, and the dopamine redox current with its oxidation peak near +0.6 V and its
reduction peak near -0.2 V. The peak oxidation current is 51.9 nA per uM, the carbon-fiber
sensitivity of *A 128-ch Area-Efficient Neurochemical-Sensing Front-End for FSCV Recordings of
Dopamine* (Section IV-C), whose recordings of 10 uM show the peaks near 0.4 V and -0.1 V against
their own reference. The peak widths, the reduction peak's share and the surface term are
assumed and say so in the code. The model carries the current to OUT_CH with its gain, trim
code, offset, bandwidth and seeded noise, the column samples it once per 50 us frame, and the
scan without dopamine is subtracted.

![Background-subtracted voltammogram, 1 uM](voltammogram.png)

With the tt parameters of the clean-clone CI run of a652752, the model trims to code 16 and
reads an oxidation peak of 51.5 nA at +0.60 V and a reduction peak of -30.7 nA at -0.20 V for
1 uM, with 0.26 nA rms left in the hold period of the subtracted trace.

Nothing band-limits OUT before the column samples it, so each sample carries the op-amp's
voltage noise lifted by the electrode's noise gain up to the loop's bandwidth. The noise of a
background-subtracted trace is therefore well above the in-band figure of the noise row, which
covers 10 Hz to 5 kHz.

## Layout

The channel cell is 594.5 um by 100 um (59,450 um2, from the extracted layout in the channel
configuration's part of the clean-clone CI run of dd61c29) and abuts its neighbours at a
100 um row pitch. The units' bases form a common-centroid array with a dummy at each end, the op-amp's
input pair is interdigitated ABBA with dummies, and Cf lies in MIM over the string. DRC and LVS
are clean in that run.

![Channel layout](channel_layout.png)

The foot holds the bias, the gain decoder and the column buffer. It is 594.5 um by 100 um
(59,450 um2, from the extracted layout in the foot configuration's part of the clean-clone CI
run of a652752), the channel's width, and every shared line of the channel but VREF continues
to its top edge, so the channels abut over it. IREF, GAIN1, GAIN0 and OUT are at its bottom
edge. The buffer's shared half is drawn as the channel's mux half, the bias mirrors and the
summing stage's sources, mirrors and cascodes are common-centroid with dummies, and the Miller
capacitors lie in MIM over the output stage. DRC, LVS and the PDK's antenna rules are clean in
that run.

![Foot layout](foot_layout.png)
