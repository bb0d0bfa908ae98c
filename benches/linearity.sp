lerpot linearity at 100 k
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

* SUPPLIES
vsupply supply 0 {vdd}
rvdd supply vdd 1
rvss vss 0 1
vreference reference 0 {vdd/2}
rvref reference vref 1k
cvref vref 0 100n
iref supply iref 10u

* ELECTRODES
* RE stands still at VREF here, so the ramp source is a plain DC source.
vramp ramp 0 {vdd/2}
rramp ramp re 10
xel0 in0 re randles
xel1 in1 re randles
xel2 in2 re randles
xel3 in3 re randles
iin 0 in0 dc 0

* GAIN 100 K, CODE 16, ROW 0
vhigh high 0 {vdd}
rgain1 vss gain1 1k
rgain0 vss gain0 1k
rrow0 high row0 1k
rrow1 vss row1 1k
rrow2 vss row2 1k
rrow3 vss row3 1k
rt04 high t04 1k
rt03 vss t03 1k
rt02 vss t02 1k
rt01 vss t01 1k
rt00 vss t00 1k
rt14 high t14 1k
rt13 vss t13 1k
rt12 vss t12 1k
rt11 vss t11 1k
rt10 vss t10 1k
rt24 high t24 1k
rt23 vss t23 1k
rt22 vss t22 1k
rt21 vss t21 1k
rt20 vss t20 1k
rt34 high t34 1k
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
save v(out)

* TWO SWEEPS FROM ZERO
* The whole column finds its operating point reliably only at zero input, so
* each half of the sweep starts there and the two halves are joined below.
dc iin 0 5u 0.25u
dc iin 0 -5u -0.25u
let yup = dc1.v(out)
let ydown = v(out)[1,20]
let xup = vector(21) * 0.25e-6
let xdown = -(vector(20) + 1) * 0.25e-6

* LEAST-SQUARES LINE
let xm = (21 * mean(xup) + 20 * mean(xdown)) / 41
let ym = (21 * mean(yup) + 20 * mean(ydown)) / 41
let sxy = 21 * mean((xup - xm) * (yup - ym)) + 20 * mean((xdown - xm) * (ydown - ym))
let sxx = 21 * mean((xup - xm) * (xup - xm)) + 20 * mean((xdown - xm) * (xdown - xm))
let slope = sxy / sxx
let rup = abs(yup - ym - slope * (xup - xm))
let rdown = abs(ydown - ym - slope * (xdown - xm))
let worst = vecmax(rup)
if vecmax(rdown) > worst
  let worst = vecmax(rdown)
end
let top = vecmax(yup)
if vecmax(ydown) > top
  let top = vecmax(ydown)
end
let bottom = vecmin(yup)
if vecmin(ydown) < bottom
  let bottom = vecmin(ydown)
end
let inl_pct = 100 * worst / (top - bottom)
let gain_kohm = abs(slope) / 1000
print inl_pct
print gain_kohm
.endc
.end
