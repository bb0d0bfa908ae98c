lerpot noisevref: channel 0 input-referred noise at 1 MOhm with VREF from the application divider
.include cir/lerpot_channel.spice
.include cir/lerpot_foot.spice
.include cir/lerpot_column.spice
.include benches/randles.spice
.include benches/start/column.spice

* The drawn channel leaves trim nodes on off switches alone, which made the first
* matrix singular. A 1 Tohm shunt on every node draws 1.65 pA at VREF. KLU stays out,
* since it breaks .noise.
* Source stepping alone failed once the foot was drawn and fell back to a transient
* operating point in a wrong state, so ngspice's default order is kept.
.option rshunt=1e12

.param supplynoise=1u rhiss=1k

* SUPPLY
* A board regulator is taken to leave 1 uV/rtHz of white noise on VDD. ngspice's
* .noise sees device noise only, so the thermal noise of rhiss is scaled to that
* density at the corner's temperature, with ngspice's own Boltzmann constant.
rhiss hiss 0 {rhiss}
vsupply supply_dc 0 dc {vdd} ac 1
bhiss vdd supply_dc v = v(hiss) * {supplynoise} / sqrt(4 * 1.38064852e-23 * (temper + 273.15) * {rhiss})
iref 0 iref_src 10u
riref iref_src iref_pin 1k

* REFERENCE
* The application circuit: two 100 k resistors across the supply and 1 uF from VREF
* to VSS, all on the board. The pole at 3.2 Hz passes 0.16% of the supply's noise at
* 1 kHz. RE stays on a steady source until the ramp generator drives it.
rvreftop vdd vref_pin 100k
rvrefbottom vref_pin 0 100k
cvref vref_pin 0 1u
vre re 0 {vdd/2}

* ELECTRODES
xel0 in0 re randles
xel1 in1 re randles
xel2 in2 re randles
xel3 in3 re randles
iin 0 in0 dc 0 ac 1

* GAIN 1 MOHM, TRIM CODE 16, ROW 0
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
* IN BAND, 1 MOHM
* The generator's density on VDD (1000 nV/rtHz) and VREF's at 1 kHz (1.59 nV/rtHz) were
* read with noise runs of their own outside CI at tt, ss and ff. Each costs a whole
* operating point of the column, so CI leaves them out.
* The grid's last point lies at 4.79 kHz, so the band is finished to 5 kHz at that
* point's density.
noise v(out) iin dec 50 10 5k
setplot noise1
let band_end = length(frequency) - 1
let irn_pa = sqrt(noise2.inoise_total^2 + inoise_spectrum[band_end]^2 * (5k - frequency[band_end])) * 1e12
print irn_pa
.endc
.end
