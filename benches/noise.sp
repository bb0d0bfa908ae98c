lerpot noise: channel 0 input-referred current noise at 1 MOhm, 10 Hz to 5 kHz, and per sample
.include cir/lerpot_channel.spice
.include cir/lerpot_foot.spice
.include cir/lerpot_column.spice
.include benches/randles.spice
.include benches/start/column.spice

* The drawn channel leaves trim nodes on off switches alone, which made the first
* matrix singular. A 1 Tohm shunt on every node draws 1.65 pA at VREF. KLU stays out,
* since it breaks .noise. Source stepping alone failed once the foot was drawn and fell
* back to a transient operating point, so ngspice's default order is kept: Newton's
* method from the saved operating point above, then gmin stepping.
.option rshunt=1e12

.param gainbits=1

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref 0 iref_src 10u
riref iref_src iref_pin 1k

* REFERENCE
* The noise of rref and rre at OUT gives the transfer of a voltage in series with
* VREF and with RE. The 1 ohm on RE adds 0.13 nV/rtHz, nothing beside the channel.
vref vref_src 0 {vdd/2}
rref vref_src vref_pin 1k
vre re_src 0 {vdd/2}
rre re_src re 1

* ELECTRODES
xel0 in0 re randles
xel1 in1 re randles
xel2 in2 re randles
xel3 in3 re randles
iin 0 in0 dc 0 ac 1

* GAIN, TRIM CODE 16, ROW 0
vhigh high 0 {vdd}
vgain gain_src 0 dc {vdd * gainbits}
rgain1 gain_src gain1 1k
rgain0 gain_src gain0 1k
rt04 high trim0_4 1k
rt03 0 trim0_3 1k
rt02 0 trim0_2 1k
rt01 0 trim0_1 1k
rt00 0 trim0_0 1k
rt14 high trim1_4 1k
rt13 0 trim1_3 1k
rt12 0 trim1_2 1k
rt11 0 trim1_1 1k
rt10 0 trim1_0 1k
rt24 high trim2_4 1k
rt23 0 trim2_3 1k
rt22 0 trim2_2 1k
rt21 0 trim2_1 1k
rt20 0 trim2_0 1k
rt34 high trim3_4 1k
rt33 0 trim3_3 1k
rt32 0 trim3_2 1k
rt31 0 trim3_1 1k
rt30 0 trim3_0 1k
rrow0 high row0 1k
rrow1 0 row1 1k
rrow2 0 row2 1k
rrow3 0 row3 1k

* COLUMN
xcol vdd 0 vref_pin iref_pin in0 in1 in2 in3 gain1 gain0
+ trim0_4 trim0_3 trim0_2 trim0_1 trim0_0
+ trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0
+ trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ row0 row1 row2 row3 out lerpot_column
cout out 0 10p

* The noise is read at OUT, so the mux and the column buffer count too.
.control
* PER SAMPLE
* ngspice has no periodic noise analysis, so the noise of one sample is estimated as
* the output noise from 10 Hz to 20 MHz over the transimpedance at 10 Hz. Each
* channel is sampled once a frame, which folds its noise up to the loop's crossover
* (near 2.5 MHz) into every sample.
* A reset before each run halves its operating point's iterations, and with no plot
* left a failed run prints nothing.
foreach gain 1m 100k
  if $gain = 100k
    alterparam gainbits = 0
  end
  reset
  destroy all
  noise v(out) iin dec 50 10 20meg 1
  setplot noise1
  let transimpedance = onoise_spectrum[0] / inoise_spectrum[0]
  let sample_{$gain}_na = noise2.onoise_total / transimpedance * 1e9
  print sample_{$gain}_na

  * PIN NOISE
  * 100 nV/rtHz on VREF or RE in band, referred to the input at each frequency as
  * irn_pa is, and 15 nV/rtHz from 5 kHz to 20 MHz in a sample. The sweep has no point
  * at 5 kHz, so the stretch from the last point below it (4.79 kHz) is taken at that
  * point's density, added to the band and taken off the sample.
  let kelvin = @rref[temp] + 273.15
  let f = frequency
  let last = length(f) - 1
  let split = floor(mean(f le 5k) * length(f) - 0.5)
  let stretch = 5k - f[split]
  let vref_squared = onoise_rref^2 / (4 * boltz * kelvin * 1k)
  let re_squared = onoise_rre^2 / (4 * boltz * kelvin * 1)
  let vref_sample = integ(vref_squared)
  let re_sample = integ(re_squared)
  let vref_sample_{$gain}_na = 15n * sqrt(vref_sample[last] - vref_sample[split] - vref_squared[split] * stretch) / transimpedance * 1e9
  let re_sample_{$gain}_na = 15n * sqrt(re_sample[last] - re_sample[split] - re_squared[split] * stretch) / transimpedance * 1e9
  print vref_sample_{$gain}_na
  print re_sample_{$gain}_na
  if $gain = 1m
    * IN BAND
    * The 1 M sweep serves the in-band noise too, finished to 5 kHz as above.
    let band = integ(inoise_spectrum^2)
    let irn_pa = sqrt(band[split] + inoise_spectrum[split]^2 * stretch) * 1e12
    print irn_pa
    let gain_squared = (onoise_spectrum / inoise_spectrum)^2
    let vref_input = vref_squared / gain_squared
    let re_input = re_squared / gain_squared
    let vref_band = integ(vref_input)
    let re_band = integ(re_input)
    let vref_band_pa = 100n * sqrt(vref_band[split] + vref_input[split] * stretch) * 1e12
    let re_band_pa = 100n * sqrt(re_band[split] + re_input[split] * stretch) * 1e12
    print vref_band_pa
    print re_band_pa
  end
end
.endc
.end
