lerpot adjacent-channel crosstalk at 1 M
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
* 1 ohm in each rail. VREF comes through 1 k with 100 nF of board decoupling,
* which is still 2.5 k at 625 Hz, so the source resistance dominates.
vsupply supply 0 {vdd}
rvdd supply vdd 1
rvss vss 0 1
vreference reference 0 {vdd/2}
rvref reference vref 1k
cvref vref 0 100n
iref supply iref 10u

* ELECTRODES
* No cited document gives the ramp source's output resistance, so 50 ohm is
* assumed, the output resistance of a laboratory signal generator and the
* highest of the usual bench sources. The reference electrode's own resistance
* would add to it and is not modelled.
vramp ramp 0 {vdd/2}
rramp ramp re 50
xel0 in0 re randles
xel1 in1 re randles
xel2 in2 re randles
xel3 in3 re randles

* AGGRESSOR
* 0.8 uA p-p at 625 Hz as a Faradaic current across the double layer of
* channel 1, so it returns through the shared RE and the ramp source.
iaggressor re xel1.mid dc 0 ac 0.4u

* NEIGHBOUR COUPLING
* Metal2 at 1 um width and 1 um spacing couples 41 aF/um (the kit's extraction
* rules, as in the channel's wire loads). Each of IN, O and OUTCH is taken to
* run beside each of the neighbour's three over its whole length (100 um for IN
* and O, 53 um for OUTCH), which overstates what cells abutting at 100 um pitch
* can place side by side.
* O and OUTCH are reached by their flattened names. The extracted channel keeps
* the schematic's names for its own nets, so these still land after extraction.
* If one of them floats instead, the check after the analysis prints no isolation.
.param clong=4.1f cshort=2.2f
cii01 in0 in1 {clong}
cio01 in0 xcol.xch1.o {clong}
cic01 in0 xcol.xch1.outch {cshort}
coi01 xcol.xch0.o in1 {clong}
coo01 xcol.xch0.o xcol.xch1.o {clong}
coc01 xcol.xch0.o xcol.xch1.outch {cshort}
cci01 xcol.xch0.outch in1 {cshort}
cco01 xcol.xch0.outch xcol.xch1.o {cshort}
ccc01 xcol.xch0.outch xcol.xch1.outch {cshort}
cii12 in1 in2 {clong}
cio12 in1 xcol.xch2.o {clong}
cic12 in1 xcol.xch2.outch {cshort}
coi12 xcol.xch1.o in2 {clong}
coo12 xcol.xch1.o xcol.xch2.o {clong}
coc12 xcol.xch1.o xcol.xch2.outch {cshort}
cci12 xcol.xch1.outch in2 {cshort}
cco12 xcol.xch1.outch xcol.xch2.o {cshort}
ccc12 xcol.xch1.outch xcol.xch2.outch {cshort}
cii23 in2 in3 {clong}
cio23 in2 xcol.xch3.o {clong}
cic23 in2 xcol.xch3.outch {cshort}
coi23 xcol.xch2.o in3 {clong}
coo23 xcol.xch2.o xcol.xch3.o {clong}
coc23 xcol.xch2.o xcol.xch3.outch {cshort}
cci23 xcol.xch2.outch in3 {cshort}
cco23 xcol.xch2.outch xcol.xch3.o {cshort}
ccc23 xcol.xch2.outch xcol.xch3.outch {cshort}

* GAIN 1 M, CODE 16, ROW 1
vhigh high 0 {vdd}
rgain1 high gain1 1k
rgain0 high gain0 1k
rrow0 vss row0 1k
rrow1 high row1 1k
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
save v(xcol.xch0.o) v(xcol.xch1.o) v(xcol.xch2.o) v(xcol.xch3.o)
+ v(xcol.xch0.outch) v(xcol.xch1.outch) v(xcol.xch2.outch) v(xcol.xch3.outch)
ac lin 1 625 625

* COUPLED NETS PRESENT
* O and OUTCH of one channel carry the same signal within a fraction of a
* percent at 625 Hz, and the aggressor's is about 0.4 V. A name that misses its
* net leaves a node on coupling capacitors alone, which settles at another
* level, and then no isolation is printed.
let missed = 0
foreach channel 0 1 2 3
  let mismatch = abs(v(xcol.xch{$channel}.o) / v(xcol.xch{$channel}.outch) - 1)
  if mismatch > 0.02
    echo "channel $channel: O and OUTCH differ, so a coupled net is missing"
    let missed = missed + 1
  end
end
let aggressor = abs(v(xcol.xch1.outch))
if aggressor < 0.2
  echo "the aggressor's output is under half of 0.4 V"
  let missed = missed + 1
end

* ISOLATION
if missed = 0
  let isolation_db = 20 * log10(aggressor / abs(v(xcol.xch0.outch)))
  print isolation_db
  let isolation_db = 20 * log10(aggressor / abs(v(xcol.xch2.outch)))
  print isolation_db
  let aggressor_mv = 1000 * aggressor
  print aggressor_mv
end
.endc
.end
