* column at corner ff, 70 C, without input current
.nodeset v(in0)=1.7998
.nodeset v(xcol.vbn)=0.7680
.nodeset v(xcol.xch0.o)=1.8000
.nodeset v(xcol.xch0.xamp_tail)=2.3990
* supply 3.6
