lerpot power-up: the column from 0 V against its operating point, 100 k and 1 M
.include cir/lerpot_channel.spice
.include cir/lerpot_foot.spice
.include cir/lerpot_column.spice
.include benches/randles.spice
.include benches/start/column.spice

* KLU solves the drawn channel about twice as fast as the default solver, and the saved
* operating point above keeps it off the false states that it found from a zero start.
* The drawn channel leaves trim nodes on off switches alone, which made the first
* matrix singular. The off halves' drains hang on off switches too, and with a 1 Tohm
* shunt the supply ramp stopped on a timestep too small at ss. A 10 Gohm shunt on every
* node holds them and draws 165 pA at VREF, in the operating point and the ramp alike.
* Once the gain decoder's outputs were starved, the column buffer's start-up stopped on a
* time step too small at some corner and gain, at a different instant each time, whatever
* the largest step. A relative tolerance of 1e-5 in this deck carries it through.
.option klu rshunt=1e10 reltol=1e-5

* The gain comes from the rows as gainbits, 0 for 100 k and 1 for 1 M, one run each.
.param current={gainbits > 0.5 ? 0.8u : 5u}

* RUN LENGTH
* The 100 k outputs settle within about 40 us. At 1 M the string recharges the double
* layers with O at a rail for up to 0.7 ms. The 100 k ramp is stepped at 0.5 us at most:
* with 2 us the supply ramp stopped on a time step too small at tt once the off halves
* became m=7 instances.
vstop stop 0 {gainbits > 0.5 ? 1.2m : 150u}
vstep step 0 {gainbits > 0.5 ? 5u : 0.5u}

* SUPPLY
* 0 to VDD in 20 us. The pins that logic would drive are pulled from this supply.
vsupply supply 0 dc {vdd} pwl(0 0 20u {vdd})
rvdd supply vdd 1
rvss vss 0 1
cdecouple vdd vss 100n

* REFERENCE AND BIAS
* With 10 uA in it, the IREF pin sits at 1.95, 2.09 and 1.79 V at tt, ss and
* ff (bias block alone). The resistor follows the corner's supply so that
* 10 uA flows at each.
rvreftop supply vref 10k
rvrefbottom vref vss 10k
cvref vref vss 1n
riref supply iref {(1.5 * vdd - 3.602) / 10u}

* ELECTRODES
* RE follows VREF, as a ramp source referred to the column's reference would.
* An RE held at VDD/2 before the supply comes up charges the double layers too,
* and at 1 M the string recharges them with O at a rail (0.7 ms at tt, schematic).
eramp ramp 0 vref vss 1
rramp ramp re 10
xel0 in0 re randles
xel1 in1 re randles
xel2 in2 re randles
xel3 in3 re randles

* INPUT CURRENTS
* Faradaic currents across each double layer, present before the supply. They
* charge the double layers through the unpowered column, and at 1 M the loop
* then recharges them with O at a rail, for 0.7 ms at ss (extracted channel).
iin0 re xel0.mid {current}
iin1 xel1.mid re {current}
iin2 re xel2.mid {current}
iin3 xel3.mid re {current}

* GAIN, CODE 16, ROW 0
vgain gainsrc 0 dc {vdd * gainbits} pwl(0 0 20u {vdd * gainbits})
rgain1 gainsrc gain1 1k
rgain0 gainsrc gain0 1k
rrow0 supply row0 1k
rrow1 vss row1 1k
rrow2 vss row2 1k
rrow3 vss row3 1k
rt04 supply t04 1k
rt03 vss t03 1k
rt02 vss t02 1k
rt01 vss t01 1k
rt00 vss t00 1k
rt14 supply t14 1k
rt13 vss t13 1k
rt12 vss t12 1k
rt11 vss t11 1k
rt10 vss t10 1k
rt24 supply t24 1k
rt23 vss t23 1k
rt22 vss t22 1k
rt21 vss t21 1k
rt20 vss t20 1k
rt34 supply t34 1k
rt33 vss t33 1k
rt32 vss t32 1k
rt31 vss t31 1k
rt30 vss t30 1k

* COLUMN
xcol vdd vss vref iref in0 in1 in2 in3 gain1 gain0
+ t04 t03 t02 t01 t00 t14 t13 t12 t11 t10 t24 t23 t22 t21 t20 t34 t33 t32 t31 t30
+ row0 row1 row2 row3 out lerpot_column
cload out 0 10p

.control
save v(xcol.xch0.o) v(xcol.xch1.o) v(xcol.xch2.o) v(xcol.xch3.o) v(out) v(stop) v(step)
let settled0 = 0
let settled1 = 0
let settled2 = 0
let settled3 = 0
let settledout = 0

* DC SOLUTION
* The vectors made above live in the const plot, so they outlast the transient.
op
let const.settled0 = v(xcol.xch0.o)
let const.settled1 = v(xcol.xch1.o)
let const.settled2 = v(xcol.xch2.o)
let const.settled3 = v(xcol.xch3.o)
let const.settledout = v(out)
let stop_time = v(stop)
let step_time = v(step)
set stop = $&stop_time
set step = $&step_time

* POWER-UP
* The transient finds its own start with every source at 0 V. With uic, ngspice
* would start from the nodesets above instead of from 0 V.
tran 1u $stop 0 $step
meas tran o0 find v(xcol.xch0.o) at = $stop
meas tran o1 find v(xcol.xch1.o) at = $stop
meas tran o2 find v(xcol.xch2.o) at = $stop
meas tran o3 find v(xcol.xch3.o) at = $stop
meas tran final find v(out) at = $stop
let o_error_mv = 1000 * abs(o0 - settled0)
print o_error_mv
let o_error_mv = 1000 * abs(o1 - settled1)
print o_error_mv
let o_error_mv = 1000 * abs(o2 - settled2)
print o_error_mv
let o_error_mv = 1000 * abs(o3 - settled3)
print o_error_mv
let out_error_mv = 1000 * abs(final - settledout)
print out_error_mv
.endc
.end
