lerpot mux: column output settling after each row change, 2 V steps into 10 pF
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

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 10u
vreference reference 0 {vdd/2}
rvref reference vref 1k

* ELECTRODES
* Steady currents of +1, -1, +1 and -1 uA at 1 M put neighbouring outputs
* near VREF - 1 V and VREF + 1 V, and are scaled below to make it exactly so.
vramp ramp 0 {vdd/2}
rramp ramp re 10
xel0 in0 re randles
xel1 in1 re randles
xel2 in2 re randles
xel3 in3 re randles
iin0 0 in0 1u
iin1 in1 0 1u
iin2 0 in2 1u
iin3 in3 0 1u

* GAIN 1 M AND TRIM CODE 16
vhigh high 0 {vdd}
rgain1 high gain1 1k
rgain0 high gain0 1k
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

* ROWS
* Two frames of 1.5625 us slots with 10 ns edges. Each new row reaches half
* supply 20 ns before the old one does on its way down (make before break).
* The DC values serve the operating points that give each row's settled output.
vrow0 row0_src 0 dc {vdd} pwl(0 {vdd} 1.5575u {vdd} 1.5675u 0 6.2250u 0 6.2350u {vdd} 7.8075u {vdd} 7.8175u 0)
rrow0 row0_src row0 1k
vrow1 row1_src 0 dc 0 pwl(1.5375u 0 1.5475u {vdd} 3.1200u {vdd} 3.1300u 0 7.7875u 0 7.7975u {vdd} 9.3700u {vdd} 9.3800u 0)
rrow1 row1_src row1 1k
vrow2 row2_src 0 dc 0 pwl(3.1000u 0 3.1100u {vdd} 4.6825u {vdd} 4.6925u 0 9.3500u 0 9.3600u {vdd} 10.9325u {vdd} 10.9425u 0)
rrow2 row2_src row2 1k
vrow3 row3_src 0 dc 0 pwl(4.6625u 0 4.6725u {vdd} 6.2450u {vdd} 6.2550u 0 10.9125u 0 10.9225u {vdd})
rrow3 row3_src row3 1k

* COLUMN
xcol vdd 0 vref iref in0 in1 in2 in3 gain1 gain0
+ trim0_4 trim0_3 trim0_2 trim0_1 trim0_0
+ trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0
+ trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ row0 row1 row2 row3 out lerpot_column
cout out 0 10p

.control
save out vdd xcol.xch0.outch xcol.xch1.outch
let settled0 = 0
let settled1 = 0
let settled2 = 0
let settled3 = 0
let scale = 1

* STEP OF 2 V
* The transimpedance at code 16 follows the corner's sheet resistance, so the
* input currents are scaled to put neighbouring outputs 2 V apart.
op
let const.scale = 2 / (v(xcol.xch1.outch) - v(xcol.xch0.outch))
let amps = 1e-6 * scale
alter iin0 dc = $&amps
alter iin1 dc = $&amps
alter iin2 dc = $&amps
alter iin3 dc = $&amps

* SETTLED OUTPUTS
* One operating point with each row alone on. The vectors made above live in
* the const plot, so they outlast each analysis.
op
let step_v = v(xcol.xch1.outch) - v(xcol.xch0.outch)
print step_v
let const.settled0 = v(out)
let supply = v(vdd)
set high = $&supply
alter vrow0 dc = 0
alter vrow1 dc = $high
op
let const.settled1 = v(out)
alter vrow1 dc = 0
alter vrow2 dc = $high
op
let const.settled2 = v(out)
alter vrow2 dc = 0
alter vrow3 dc = $high
op
let const.settled3 = v(out)

* ROW CYCLE
* Each row change is judged 1.2 us into its slot.
tran 5n 12.15u
meas tran out_1 find v(out) at = 2.7625u
let settle_mv = 1000 * abs(out_1 - settled1)
print settle_mv
meas tran out_2 find v(out) at = 4.3250u
let settle_mv = 1000 * abs(out_2 - settled2)
print settle_mv
meas tran out_3 find v(out) at = 5.8875u
let settle_mv = 1000 * abs(out_3 - settled3)
print settle_mv
meas tran out_4 find v(out) at = 7.4500u
let settle_mv = 1000 * abs(out_4 - settled0)
print settle_mv
meas tran out_5 find v(out) at = 9.0125u
let settle_mv = 1000 * abs(out_5 - settled1)
print settle_mv
meas tran out_6 find v(out) at = 10.5750u
let settle_mv = 1000 * abs(out_6 - settled2)
print settle_mv
meas tran out_7 find v(out) at = 12.1375u
let settle_mv = 1000 * abs(out_7 - settled3)
print settle_mv
.endc
.end
