lerpot loop: channel 0 loop gain and transimpedance bandwidth at the four gains
.include cir/lerpot_channel.spice
.include cir/lerpot_foot.spice
.include cir/lerpot_column.spice
.include benches/randles.spice
.include benches/start/column.spice

* KLU solves the drawn channel about twice as fast as the default solver, and the saved
* operating point above keeps it off the false states that it found from a zero start.
* The drawn channel leaves trim nodes on off switches alone, which made the first
* matrix singular. A 1 Tohm shunt on every node draws 1.65 pA at VREF.
.option klu rshunt=1e12

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref 0 iref_src 10u
riref iref_src iref_pin 1k

* REFERENCE
* The test signal rides on VREF, which reaches only gates. The electrodes
* return to a separate source so that the signal enters each loop at the
* op-amp input alone.
vref vref_src 0 dc {vdd/2} ac 1
rref vref_src vref_pin 1k
vre re 0 dc {vdd/2}

* ELECTRODES
xel0 in0 re randles
xel1 in1 re randles
xel2 in2 re randles
xel3 in3 re randles
iin 0 in0 dc 0 ac 0

* GAIN
vgain1 gain1_src 0 dc 0
rgain1 gain1_src gain1 1k
vgain0 gain0_src 0 dc 0
rgain0 gain0_src gain0 1k

* TRIM CODE 16 AND ROW 0
vhigh high 0 {vdd}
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

.control
save v(vref_pin) v(in0) v(out) v(vdd)
op
let supply = v(vdd)
set high = $&supply

foreach gain 100k 200k 500k 1m
  if $gain = 100k
    alter vgain1 dc = 0
    alter vgain0 dc = 0
  end
  if $gain = 200k
    alter vgain1 dc = 0
    alter vgain0 dc = $high
  end
  if $gain = 500k
    alter vgain1 dc = $high
    alter vgain0 dc = 0
  end
  if $gain = 1m
    alter vgain1 dc = $high
    alter vgain0 dc = $high
  end

  * LOOP GAIN
  * The op-amp output follows only its differential input, so T is the ratio
  * of IN0 to the input difference.
  alter @vref[acmag] = 1
  alter @iin[acmag] = 0
  ac dec 40 100 100meg
  let loop_gain = v(in0) / (v(vref_pin) - v(in0))
  let loop_db = db(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  meas ac fc_{$gain}_hz when loop_db = 0 fall = 1
  meas ac phase_{$gain}_deg find loop_phase at = fc_{$gain}_hz
  let pm_{$gain}_deg = 180 + phase_{$gain}_deg
  print pm_{$gain}_deg

  * TRANSIMPEDANCE
  alter @vref[acmag] = 0
  alter @iin[acmag] = 1
  ac dec 40 10 1meg
  let z_db = db(v(out))
  meas ac z10_{$gain}_db find z_db at = 10
  let z_limit = z10_{$gain}_db - 3
  meas ac f3db_{$gain}_hz when z_db = z_limit fall = 1
  let bw_{$gain}_khz = f3db_{$gain}_hz / 1000

  print bw_{$gain}_khz
end

* LOW SERIES RESISTANCE AT 100 K
* A tenth of Rs, and a dummy cell with almost none, take away the phase lead that
* the electrode gives near the crossover. The crossover then lies near 160 kHz, so the
* sweep starts at 10 kHz, where the loop gain is still above 20 dB.
alter vgain1 dc = 0
alter vgain0 dc = 0
alter @vref[acmag] = 1
alter @iin[acmag] = 0
foreach rs 320 10
  alter r.xel0.rsol = $rs
  ac dec 40 10k 100meg
  let loop_gain = v(in0) / (v(vref_pin) - v(in0))
  let loop_db = db(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  meas ac fc_rs{$rs}_hz when loop_db = 0 fall = 1
  meas ac phase_rs{$rs}_deg find loop_phase at = fc_rs{$rs}_hz
  let pm_100k_rs{$rs}_deg = 180 + phase_rs{$rs}_deg
  let fc_100k_rs{$rs}_khz = fc_rs{$rs}_hz / 1000
  print pm_100k_rs{$rs}_deg fc_100k_rs{$rs}_khz
end
.endc
.end
