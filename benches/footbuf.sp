lerpot footbuf: column buffer loop gain of the drawn foot with one live channel half
.include build/netlist/lerpot_muxhalf.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 10u

* REFERENCE
vreference reference 0 {vdd/2}
rvref reference vref 1k

* LIVE INPUT
* 20 k stands for the channel's sense path. The AC source in series breaks no loop.
vin insrc 0 dc {vdd/2} ac 0
vinject insrc inject dc 0 ac 1
rin inject inp 20k
vrow rowsrc 0 {vdd}
rrow rowsrc row 1k
xlive inp row sn4 dn4 sp4 dp4 vbn vbp vdd 0 lerpot_muxhalf

* FOOT
* Gain 1 M, with the select lines on the channel gates' estimated load.
rgain1 rowsrc gain1 1k
rgain0 rowsrc gain0 1k
xfoot iref gain1 gain0 gsel3 gsel2 gsel1 gsel0 gselb3 gselb2 gselb1 gselb0
+ sn0 dn0 sp0 dp0 vbn vbp out vdd 0 lerpot_foot
cgsel3 gsel3 0 0.2p
cgsel2 gsel2 0 0.2p
cgsel1 gsel1 0 0.2p
cgsel0 gsel0 0 0.2p
cgselb3 gselb3 0 0.2p
cgselb2 gselb2 0 0.2p
cgselb1 gselb1 0 0.2p
cgselb0 gselb0 0 0.2p
cout out 0 10p

* OFF ROWS
* Seven on each line section as in the column, inputs at VREF and rows low.
xoff0 vref 0 sn0 dn0 sp0 dp0 vbn vbp vdd 0 lerpot_muxhalf
xoff1 vref 0 sn0 dn0 sp0 dp0 vbn vbp vdd 0 lerpot_muxhalf
xoff2 vref 0 sn0 dn0 sp0 dp0 vbn vbp vdd 0 lerpot_muxhalf
xoff3 vref 0 sn0 dn0 sp0 dp0 vbn vbp vdd 0 lerpot_muxhalf
xoff4 vref 0 sn0 dn0 sp0 dp0 vbn vbp vdd 0 lerpot_muxhalf
xoff5 vref 0 sn0 dn0 sp0 dp0 vbn vbp vdd 0 lerpot_muxhalf
xoff6 vref 0 sn0 dn0 sp0 dp0 vbn vbp vdd 0 lerpot_muxhalf
xoff7 vref 0 sn1 dn1 sp1 dp1 vbn vbp vdd 0 lerpot_muxhalf
xoff8 vref 0 sn1 dn1 sp1 dp1 vbn vbp vdd 0 lerpot_muxhalf
xoff9 vref 0 sn1 dn1 sp1 dp1 vbn vbp vdd 0 lerpot_muxhalf
xoff10 vref 0 sn1 dn1 sp1 dp1 vbn vbp vdd 0 lerpot_muxhalf
xoff11 vref 0 sn1 dn1 sp1 dp1 vbn vbp vdd 0 lerpot_muxhalf
xoff12 vref 0 sn1 dn1 sp1 dp1 vbn vbp vdd 0 lerpot_muxhalf
xoff13 vref 0 sn1 dn1 sp1 dp1 vbn vbp vdd 0 lerpot_muxhalf
xoff14 vref 0 sn2 dn2 sp2 dp2 vbn vbp vdd 0 lerpot_muxhalf
xoff15 vref 0 sn2 dn2 sp2 dp2 vbn vbp vdd 0 lerpot_muxhalf
xoff16 vref 0 sn2 dn2 sp2 dp2 vbn vbp vdd 0 lerpot_muxhalf
xoff17 vref 0 sn2 dn2 sp2 dp2 vbn vbp vdd 0 lerpot_muxhalf
xoff18 vref 0 sn2 dn2 sp2 dp2 vbn vbp vdd 0 lerpot_muxhalf
xoff19 vref 0 sn2 dn2 sp2 dp2 vbn vbp vdd 0 lerpot_muxhalf
xoff20 vref 0 sn2 dn2 sp2 dp2 vbn vbp vdd 0 lerpot_muxhalf
xoff21 vref 0 sn3 dn3 sp3 dp3 vbn vbp vdd 0 lerpot_muxhalf
xoff22 vref 0 sn3 dn3 sp3 dp3 vbn vbp vdd 0 lerpot_muxhalf
xoff23 vref 0 sn3 dn3 sp3 dp3 vbn vbp vdd 0 lerpot_muxhalf
xoff24 vref 0 sn3 dn3 sp3 dp3 vbn vbp vdd 0 lerpot_muxhalf
xoff25 vref 0 sn3 dn3 sp3 dp3 vbn vbp vdd 0 lerpot_muxhalf
xoff26 vref 0 sn3 dn3 sp3 dp3 vbn vbp vdd 0 lerpot_muxhalf
xoff27 vref 0 sn3 dn3 sp3 dp3 vbn vbp vdd 0 lerpot_muxhalf

* COLUMN LINES
rsn0 sn0 sn1 70.5
csn1 sn1 0 136f
rsn1 sn1 sn2 70.5
csn2 sn2 0 136f
rsn2 sn2 sn3 70.5
csn3 sn3 0 136f
rsn3 sn3 sn4 70.5
csn4 sn4 0 136f
rdn0 dn0 dn1 70.5
cdn1 dn1 0 136f
rdn1 dn1 dn2 70.5
cdn2 dn2 0 136f
rdn2 dn2 dn3 70.5
cdn3 dn3 0 136f
rdn3 dn3 dn4 70.5
cdn4 dn4 0 136f
rsp0 sp0 sp1 70.5
csp1 sp1 0 136f
rsp1 sp1 sp2 70.5
csp2 sp2 0 136f
rsp2 sp2 sp3 70.5
csp3 sp3 0 136f
rsp3 sp3 sp4 70.5
csp4 sp4 0 136f
rdp0 dp0 dp1 70.5
cdp1 dp1 0 136f
rdp1 dp1 dp2 70.5
cdp2 dp2 0 136f
rdp2 dp2 dp3 70.5
cdp3 dp3 0 136f
rdp3 dp3 dp4 70.5
cdp4 dp4 0 136f

.control
save out inp vdd vdd#branch
let offset_below = 0
let offset_above = 0
op
let half_supply = v(vdd) / 2
set mid = $&half_supply

* LOOP GAIN
* T = OUT / (INP - OUT) is the open-loop gain of the follower.
foreach level -1.0 0 1.0
  alter vin dc = $mid + $level
  ac dec 40 1k 500meg
  let loop_gain = v(out) / (v(inp) - v(out))
  let loop_db = db(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  meas ac crossover_hz when loop_db = 0 fall = 1
  meas ac phase_deg find loop_phase at = crossover_hz
  let pm_deg = 180 + phase_deg
  let gbw_mhz = crossover_hz / 1e6
  print pm_deg
  print gbw_mhz
end

* OFFSET AND CURRENT
* The current holds the live half, the off halves and the 10 uA reference with the foot.
alter vin dc = $mid - 0.2
op
let const.offset_below = 1000 * (v(out) - v(inp))
alter vin dc = $mid + 0.2
op
let const.offset_above = 1000 * (v(out) - v(inp))
alter vin dc = $mid
op
let offset_mid_mv = 1000 * (v(out) - v(inp))
let offset_change_mv = offset_above - offset_below
let idd_foot_ua = -1e6 * i(vdd)
print offset_mid_mv offset_change_mv idd_foot_ua
.endc
.end
