* lerpot_column_single
* The column (lerpot_column) with channel 0 alone live, for the benches that read one
* channel. Channels 1 to 3 are idle there (row low, no input current), so each is
* replaced by its off column half on the same lines, input at VREF, and by capacitors
* for its gate loads on the shared lines. These come from a .ac run of one idle
* extracted channel at tt, 1 M and code 16 (susceptance at 10 kHz, per channel): 36 fF
* on GSEL3, 21 fF on GSEL2 to GSEL0, 66 fF on GSELB3, 35 fF on GSELB2 to GSELB0, 80 fF
* on VBN, 0.88 pF on VBP, 0.31 pF on VREF (magnitude only, since the closed loop makes it
* inductive) and 22 fF more on each column line than a schematic off half.

.subckt lerpot_column_single VDD VSS VREF IREF IN0 GAIN1 GAIN0
+ TRIM0_4 TRIM0_3 TRIM0_2 TRIM0_1 TRIM0_0 ROW0 OUT
+ gsel3=108f gsel=63f gselb3=198f gselb=105f selwire=0.54p

* FOOT
xfoot IREF GAIN1 GAIN0 GSEL3 GSEL2 GSEL1 GSEL0 GSELB3 GSELB2 GSELB1 GSELB0
+ SN0 DN0 SP0 DP0 VBN VBP OUT VDD VSS lerpot_foot

* LIVE CHANNEL
xch0 IN0 VREF ROW0 GSEL3 GSEL2 GSEL1 GSEL0 GSELB3 GSELB2 GSELB1 GSELB0
+ TRIM0_4 TRIM0_3 TRIM0_2 TRIM0_1 TRIM0_0 SN4 DN4 SP4 DP4 VBN VBP VDD VSS lerpot_channel

* IDLE CHANNELS
xidle VREF VSS SN4 DN4 SP4 DP4 VBN VBP VDD VSS lerpot_muxhalf m=3
cidlesn SN4 VSS 66f
cidledn DN4 VSS 66f
cidlesp SP4 VSS 66f
cidledp DP4 VSS 66f
cidlegsel3 GSEL3 VSS {gsel3}
cidlegsel2 GSEL2 VSS {gsel}
cidlegsel1 GSEL1 VSS {gsel}
cidlegsel0 GSEL0 VSS {gsel}
cidlegselb3 GSELB3 VSS {gselb3}
cidlegselb2 GSELB2 VSS {gselb}
cidlegselb1 GSELB1 VSS {gselb}
cidlegselb0 GSELB0 VSS {gselb}
cidlevbn VBN VSS 240f
cidlevbp VBP VSS 2.64p
cidlevref VREF VSS 0.93p

* OFF ROWS
* Each section's seven off halves are one instance of m=7. They are off, so only their
* capacitance and leakage reach the lines, and the copies share one mismatch draw.
xoff0 VREF VSS SN0 DN0 SP0 DP0 VBN VBP VDD VSS lerpot_muxhalf m=7
xoff1 VREF VSS SN1 DN1 SP1 DP1 VBN VBP VDD VSS lerpot_muxhalf m=7
xoff2 VREF VSS SN2 DN2 SP2 DP2 VBN VBP VDD VSS lerpot_muxhalf m=7
xoff3 VREF VSS SN3 DN3 SP3 DP3 VBN VBP VDD VSS lerpot_muxhalf m=7

* COLUMN LINES
rsn0 SN0 SN1 70.5
csn1 SN1 VSS 136f
rsn1 SN1 SN2 70.5
csn2 SN2 VSS 136f
rsn2 SN2 SN3 70.5
csn3 SN3 VSS 136f
rsn3 SN3 SN4 70.5
csn4 SN4 VSS 136f
rdn0 DN0 DN1 70.5
cdn1 DN1 VSS 136f
rdn1 DN1 DN2 70.5
cdn2 DN2 VSS 136f
rdn2 DN2 DN3 70.5
cdn3 DN3 VSS 136f
rdn3 DN3 DN4 70.5
cdn4 DN4 VSS 136f
rsp0 SP0 SP1 70.5
csp1 SP1 VSS 136f
rsp1 SP1 SP2 70.5
csp2 SP2 VSS 136f
rsp2 SP2 SP3 70.5
csp3 SP3 VSS 136f
rsp3 SP3 SP4 70.5
csp4 SP4 VSS 136f
rdp0 DP0 DP1 70.5
cdp1 DP1 VSS 136f
rdp1 DP1 DP2 70.5
cdp2 DP2 VSS 136f
rdp2 DP2 DP3 70.5
cdp3 DP3 VSS 136f
rdp3 DP3 DP4 70.5
cdp4 DP4 VSS 136f

* SHARED LINES
* The select lines' idle gates and wire are parameters, so that a bench can load them as
* four drawn rows or as 32. The defaults are the estimate above.
cwgsel3 GSEL3 VSS {selwire}
cwgsel2 GSEL2 VSS {selwire}
cwgsel1 GSEL1 VSS {selwire}
cwgsel0 GSEL0 VSS {selwire}
cwgselb3 GSELB3 VSS {selwire}
cwgselb2 GSELB2 VSS {selwire}
cwgselb1 GSELB1 VSS {selwire}
cwgselb0 GSELB0 VSS {selwire}
cwvbn VBN VSS 0.54p
cwvbp VBP VSS 0.54p
cwvref VREF VSS 0.54p
.ends lerpot_column_single
