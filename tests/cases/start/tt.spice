* column at corner tt, 27 C, without input current
.nodeset v(in0)=1.6498
.nodeset v(xcol.vbn)=0.8195
.nodeset v(xcol.xch0.o)=1.6501
.nodeset v(xcol.xch0.xamp_tail)=2.2998
* supply 3.3
