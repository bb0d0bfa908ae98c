* column at corner ss, 0 C, without input current
.nodeset v(in0)=1.4998
.nodeset v(xcol.vbn)=0.8687
.nodeset v(xcol.xch0.o)=1.5001
* supply 3
