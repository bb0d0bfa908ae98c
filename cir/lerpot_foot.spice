* lerpot_foot
* The shared blocks under the column's channels: bias, gain decoder and column buffer.

.subckt lerpot_foot IREF GAIN1 GAIN0 GSEL3 GSEL2 GSEL1 GSEL0 GSELB3 GSELB2 GSELB1 GSELB0
+ SN DN SP DP VBN VBP OUT VDD VSS
xbias IREF VBN VBP VBNC VBPC VDD VSS lerpot_bias
xdec GAIN1 GAIN0 GSEL3 GSEL2 GSEL1 GSEL0 GSELB3 GSELB2 GSELB1 GSELB0 VDD VSS lerpot_gaindec
xbuf SN DN SP DP OUT VBN VBP VBNC VBPC VDD VSS lerpot_colbuf
.ends lerpot_foot
