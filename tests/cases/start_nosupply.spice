* column at corner ss, 0 C, without input current
.nodeset v(xcol.vbn)=0.8687
.nodeset v(xcol.xch0.o)=1.5001
