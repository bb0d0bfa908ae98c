lerpot psrr: channel 0 output ripple referred to the input per volt of supply ripple, 100 k and 1 M
.include cir/lerpot_channel.spice
.include cir/lerpot_foot.spice
.include cir/lerpot_column.spice
.include benches/randles.spice
.include benches/start/column.spice

* The drawn channel leaves trim nodes on off switches alone, which made the first
* matrix singular. A 1 Tohm shunt on every node draws 1.65 pA at VREF.
* Source stepping alone failed once the foot was drawn and fell back to a transient
* operating point in a wrong state, so ngspice's default order is kept.
.option rshunt=1e12

.param gainbits=1 ripple=0

* SUPPLY AND BIAS
vsupply vdd 0 dc {vdd} ac {ripple}
iref 0 iref_src 10u
riref iref_src iref_pin 1k

* REFERENCE
* VREF comes from the application divider, so its ripple is the one a board would
* give. OUT is referred to VREF, so that ripple reaches OUT directly, and through the
* double layer too while RE stays on a steady source. The logic pins stay steady.
rvreftop vdd vref_pin 100k
rvrefbottom vref_pin 0 100k
cvref vref_pin 0 1u
vre re 0 dc {vdd/2}

* ELECTRODES
xel0 in0 re randles
xel1 in1 re randles
xel2 in2 re randles
xel3 in3 re randles
iin 0 in0 dc 0 ac {1 - ripple}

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

* A ripple of amplitude V on VDD reads as an input current of amplitude V times the
* figure, at the same frequency (10 mV and 20 nA/V give 0.2 nA).
.control
* Each run starts from a reset, which halves its operating point's iterations, and
* with no plot left, so a failed run prints nothing.
foreach gain 1m 100k
  if $gain = 100k
    alterparam gainbits = 0
  end

  * TRANSIMPEDANCE
  alterparam ripple = 0
  reset
  destroy all
  ac dec 1 100 10k
  let transimpedance = mag(v(out))

  * SUPPLY RIPPLE
  alterparam ripple = 1
  reset
  ac dec 1 100 10k
  let current = mag(ac2.out) / ac1.transimpedance * 1e9
  let psrr_{$gain}_100hz_na_per_v = current[0]
  let psrr_{$gain}_1khz_na_per_v = current[1]
  let psrr_{$gain}_10khz_na_per_v = current[2]
  print psrr_{$gain}_100hz_na_per_v
  print psrr_{$gain}_1khz_na_per_v
  print psrr_{$gain}_10khz_na_per_v
end
.endc
.end
