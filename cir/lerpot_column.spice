* lerpot_column
* WIRE LOADS
* A 32-row column at 100 um pitch is 3.2 mm long. Column lines are 1 um metal2:
* 88 mohm/sq and about 0.17 fF/um from the kit's extraction rules, so 282 ohm and
* 0.54 pF a line, drawn as four RC sections. The four live channels sit at the far
* end and the 28 off halves are spread along the line, seven at each section.

.subckt lerpot_column VDD VSS VREF IREF IN0 IN1 IN2 IN3 GAIN1 GAIN0
+ TRIM0_4 TRIM0_3 TRIM0_2 TRIM0_1 TRIM0_0
+ TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0
+ TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0
+ TRIM3_4 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0
+ ROW0 ROW1 ROW2 ROW3 OUT

* FOOT
xfoot IREF GAIN1 GAIN0 GSEL3 GSEL2 GSEL1 GSEL0 GSELB3 GSELB2 GSELB1 GSELB0
+ SN0 DN0 SP0 DP0 VBN VBP OUT VDD VSS lerpot_foot

* CHANNELS
xch0 IN0 VREF ROW0 GSEL3 GSEL2 GSEL1 GSEL0 GSELB3 GSELB2 GSELB1 GSELB0
+ TRIM0_4 TRIM0_3 TRIM0_2 TRIM0_1 TRIM0_0 SN4 DN4 SP4 DP4 VBN VBP VDD VSS lerpot_channel
xch1 IN1 VREF ROW1 GSEL3 GSEL2 GSEL1 GSEL0 GSELB3 GSELB2 GSELB1 GSELB0
+ TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 SN4 DN4 SP4 DP4 VBN VBP VDD VSS lerpot_channel
xch2 IN2 VREF ROW2 GSEL3 GSEL2 GSEL1 GSEL0 GSELB3 GSELB2 GSELB1 GSELB0
+ TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 SN4 DN4 SP4 DP4 VBN VBP VDD VSS lerpot_channel
xch3 IN3 VREF ROW3 GSEL3 GSEL2 GSEL1 GSEL0 GSELB3 GSELB2 GSELB1 GSELB0
+ TRIM3_4 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0 SN4 DN4 SP4 DP4 VBN VBP VDD VSS lerpot_channel

* OFF ROWS
* Their inputs rest at VREF and their row selects are held low. Each section's seven
* halves are one instance with m=7, which shares one mismatch draw among them. They only
* load the lines, and it saves a quarter of the column's run time.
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
* GSEL, VBN, VBP and VREF run the column's length too. The gates of 28 more
* channels on them are not modelled, which suits these static lines.
cwgsel3 GSEL3 VSS 0.54p
cwgsel2 GSEL2 VSS 0.54p
cwgsel1 GSEL1 VSS 0.54p
cwgsel0 GSEL0 VSS 0.54p
cwgselb3 GSELB3 VSS 0.54p
cwgselb2 GSELB2 VSS 0.54p
cwgselb1 GSELB1 VSS 0.54p
cwgselb0 GSELB0 VSS 0.54p
cwvbn VBN VSS 0.54p
cwvbp VBP VSS 0.54p
cwvref VREF VSS 0.54p
.ends lerpot_column
