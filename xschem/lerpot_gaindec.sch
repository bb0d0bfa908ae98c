v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=GAIN1}
C {devices/ipin.sym} -400 30 0 0 {name=p2 lab=GAIN0}
C {devices/opin.sym} -400 60 0 0 {name=p3 lab=GSEL3}
C {devices/opin.sym} -400 90 0 0 {name=p4 lab=GSEL2}
C {devices/opin.sym} -400 120 0 0 {name=p5 lab=GSEL1}
C {devices/opin.sym} -400 150 0 0 {name=p6 lab=GSEL0}
C {devices/opin.sym} -400 180 0 0 {name=p7 lab=GSELB3}
C {devices/opin.sym} -400 210 0 0 {name=p8 lab=GSELB2}
C {devices/opin.sym} -400 240 0 0 {name=p9 lab=GSELB1}
C {devices/opin.sym} -400 270 0 0 {name=p10 lab=GSELB0}
C {devices/iopin.sym} -400 300 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -400 330 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MPI1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l13 sig_type=std_logic lab=G1B}
C {devices/lab_pin.sym} 180 0 0 0 {name=l14 sig_type=std_logic lab=GAIN1}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MNI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l17 sig_type=std_logic lab=G1B}
C {devices/lab_pin.sym} 180 100 0 0 {name=l18 sig_type=std_logic lab=GAIN1}
C {devices/lab_pin.sym} 220 130 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPI0 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l21 sig_type=std_logic lab=G0B}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 sig_type=std_logic lab=GAIN0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=MNI0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l25 sig_type=std_logic lab=G0B}
C {devices/lab_pin.sym} 380 100 0 0 {name=l26 sig_type=std_logic lab=GAIN0}
C {devices/lab_pin.sym} 420 130 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 100 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {input inverters 1u/3u} 200 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MPA0 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 1 {name=l29 sig_type=std_logic lab=NS0}
C {devices/lab_pin.sym} 180 400 0 0 {name=l30 sig_type=std_logic lab=G1B}
C {devices/lab_pin.sym} 220 370 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 400 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 400 0 0 {name=MPB0 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 430 0 1 {name=l33 sig_type=std_logic lab=NS0}
C {devices/lab_pin.sym} 320 400 0 0 {name=l34 sig_type=std_logic lab=G0B}
C {devices/lab_pin.sym} 360 370 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 400 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 500 0 0 {name=MNA0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 1 {name=l37 sig_type=std_logic lab=NS0}
C {devices/lab_pin.sym} 180 500 0 0 {name=l38 sig_type=std_logic lab=G1B}
C {devices/lab_pin.sym} 220 530 0 1 {name=l39 sig_type=std_logic lab=NM0}
C {devices/lab_pin.sym} 220 500 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MNB0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l41 sig_type=std_logic lab=NM0}
C {devices/lab_pin.sym} 180 600 0 0 {name=l42 sig_type=std_logic lab=G0B}
C {devices/lab_pin.sym} 220 630 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 600 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 400 0 0 {name=MPSEL0 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 430 0 1 {name=l45 sig_type=std_logic lab=PSEL0}
C {devices/lab_pin.sym} 480 400 0 0 {name=l46 sig_type=std_logic lab=NS0}
C {devices/lab_pin.sym} 520 370 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 400 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 500 0 0 {name=MNSEL0 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 1 {name=l49 sig_type=std_logic lab=NSEL0}
C {devices/lab_pin.sym} 480 500 0 0 {name=l50 sig_type=std_logic lab=NS0}
C {devices/lab_pin.sym} 520 530 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 500 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 400 0 0 {name=MPBAR0 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 430 0 1 {name=l53 sig_type=std_logic lab=PBAR0}
C {devices/lab_pin.sym} 680 400 0 0 {name=l54 sig_type=std_logic lab=GSEL0}
C {devices/lab_pin.sym} 720 370 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 400 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 500 0 0 {name=MNBAR0 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 1 {name=l57 sig_type=std_logic lab=NBAR0}
C {devices/lab_pin.sym} 680 500 0 0 {name=l58 sig_type=std_logic lab=GSEL0}
C {devices/lab_pin.sym} 720 530 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 500 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 0 {name=MPA1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 430 0 1 {name=l61 sig_type=std_logic lab=NS1}
C {devices/lab_pin.sym} 880 400 0 0 {name=l62 sig_type=std_logic lab=G1B}
C {devices/lab_pin.sym} 920 370 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 400 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 400 0 0 {name=MPB1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l65 sig_type=std_logic lab=NS1}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l66 sig_type=std_logic lab=GAIN0}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 500 0 0 {name=MNA1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l69 sig_type=std_logic lab=NS1}
C {devices/lab_pin.sym} 880 500 0 0 {name=l70 sig_type=std_logic lab=G1B}
C {devices/lab_pin.sym} 920 530 0 1 {name=l71 sig_type=std_logic lab=NM1}
C {devices/lab_pin.sym} 920 500 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=MNB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l73 sig_type=std_logic lab=NM1}
C {devices/lab_pin.sym} 880 600 0 0 {name=l74 sig_type=std_logic lab=GAIN0}
C {devices/lab_pin.sym} 920 630 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 600 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MPSEL1 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l77 sig_type=std_logic lab=PSEL1}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l78 sig_type=std_logic lab=NS1}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=MNSEL1 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l81 sig_type=std_logic lab=NSEL1}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l82 sig_type=std_logic lab=NS1}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 400 0 0 {name=MPBAR1 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l85 sig_type=std_logic lab=PBAR1}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l86 sig_type=std_logic lab=GSEL1}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 500 0 0 {name=MNBAR1 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l89 sig_type=std_logic lab=NBAR1}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l90 sig_type=std_logic lab=GSEL1}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 400 0 0 {name=MPA2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l93 sig_type=std_logic lab=NS2}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l94 sig_type=std_logic lab=GAIN1}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 400 0 0 {name=MPB2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1760 430 0 1 {name=l97 sig_type=std_logic lab=NS2}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l98 sig_type=std_logic lab=G0B}
C {devices/lab_pin.sym} 1760 370 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1760 400 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 500 0 0 {name=MNA2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l101 sig_type=std_logic lab=NS2}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l102 sig_type=std_logic lab=GAIN1}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l103 sig_type=std_logic lab=NM2}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MNB2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l105 sig_type=std_logic lab=NM2}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l106 sig_type=std_logic lab=G0B}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 400 0 0 {name=MPSEL2 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 430 0 1 {name=l109 sig_type=std_logic lab=PSEL2}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l110 sig_type=std_logic lab=NS2}
C {devices/lab_pin.sym} 1920 370 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 400 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 500 0 0 {name=MNSEL2 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 470 0 1 {name=l113 sig_type=std_logic lab=NSEL2}
C {devices/lab_pin.sym} 1880 500 0 0 {name=l114 sig_type=std_logic lab=NS2}
C {devices/lab_pin.sym} 1920 530 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 500 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 400 0 0 {name=MPBAR2 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l117 sig_type=std_logic lab=PBAR2}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l118 sig_type=std_logic lab=GSEL2}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 500 0 0 {name=MNBAR2 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l121 sig_type=std_logic lab=NBAR2}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l122 sig_type=std_logic lab=GSEL2}
C {devices/lab_pin.sym} 2120 530 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 500 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 400 0 0 {name=MPA3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 430 0 1 {name=l125 sig_type=std_logic lab=NS3}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l126 sig_type=std_logic lab=GAIN1}
C {devices/lab_pin.sym} 2320 370 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 400 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 400 0 0 {name=MPB3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 430 0 1 {name=l129 sig_type=std_logic lab=NS3}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l130 sig_type=std_logic lab=GAIN0}
C {devices/lab_pin.sym} 2460 370 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2460 400 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 500 0 0 {name=MNA3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 470 0 1 {name=l133 sig_type=std_logic lab=NS3}
C {devices/lab_pin.sym} 2280 500 0 0 {name=l134 sig_type=std_logic lab=GAIN1}
C {devices/lab_pin.sym} 2320 530 0 1 {name=l135 sig_type=std_logic lab=NM3}
C {devices/lab_pin.sym} 2320 500 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 600 0 0 {name=MNB3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 570 0 1 {name=l137 sig_type=std_logic lab=NM3}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l138 sig_type=std_logic lab=GAIN0}
C {devices/lab_pin.sym} 2320 630 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 600 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 400 0 0 {name=MPSEL3 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 430 0 1 {name=l141 sig_type=std_logic lab=PSEL3}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l142 sig_type=std_logic lab=NS3}
C {devices/lab_pin.sym} 2620 370 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 400 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 500 0 0 {name=MNSEL3 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 470 0 1 {name=l145 sig_type=std_logic lab=NSEL3}
C {devices/lab_pin.sym} 2580 500 0 0 {name=l146 sig_type=std_logic lab=NS3}
C {devices/lab_pin.sym} 2620 530 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 500 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 400 0 0 {name=MPBAR3 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 430 0 1 {name=l149 sig_type=std_logic lab=PBAR3}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l150 sig_type=std_logic lab=GSEL3}
C {devices/lab_pin.sym} 2820 370 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 400 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 500 0 0 {name=MNBAR3 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 470 0 1 {name=l153 sig_type=std_logic lab=NBAR3}
C {devices/lab_pin.sym} 2780 500 0 0 {name=l154 sig_type=std_logic lab=GSEL3}
C {devices/lab_pin.sym} 2820 530 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 500 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {NAND2 per code, then two output inverters for 32 channels of tap gates} 200 300 0 0 0.2 0.2 {}
T {Long devices with their gates at the rails starve the output inverters to about 1.4 uA, so every line swings in about 2 us.
A force tap that closed in nanoseconds joined O to a tap node I x dR away, and Cf carried the jump onto IN.
The long devices sit on the output side of the switches. With them on the rail side, the node between stayed
unheld during power-up, was driven to 5.5 V at a 0.8 V supply in the model, and stopped the power-up transient.} 200 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 750 0 0 {name=MLPSEL0 l=30u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 780 0 1 {name=l200 sig_type=std_logic lab=GSEL0}
C {devices/lab_pin.sym} 480 750 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 720 0 1 {name=l202 sig_type=std_logic lab=PSEL0}
C {devices/lab_pin.sym} 520 750 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 900 0 0 {name=MLNSEL0 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 870 0 1 {name=l204 sig_type=std_logic lab=GSEL0}
C {devices/lab_pin.sym} 480 900 0 0 {name=l205 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 930 0 1 {name=l206 sig_type=std_logic lab=NSEL0}
C {devices/lab_pin.sym} 520 900 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 750 0 0 {name=MLPBAR0 l=30u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 780 0 1 {name=l208 sig_type=std_logic lab=GSELB0}
C {devices/lab_pin.sym} 680 750 0 0 {name=l209 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 720 0 1 {name=l210 sig_type=std_logic lab=PBAR0}
C {devices/lab_pin.sym} 720 750 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 900 0 0 {name=MLNBAR0 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 870 0 1 {name=l212 sig_type=std_logic lab=GSELB0}
C {devices/lab_pin.sym} 680 900 0 0 {name=l213 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 930 0 1 {name=l214 sig_type=std_logic lab=NBAR0}
C {devices/lab_pin.sym} 720 900 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 750 0 0 {name=MLPSEL1 l=30u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l216 sig_type=std_logic lab=GSEL1}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l217 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l218 sig_type=std_logic lab=PSEL1}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l219 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=MLNSEL1 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l220 sig_type=std_logic lab=GSEL1}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l221 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l222 sig_type=std_logic lab=NSEL1}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 750 0 0 {name=MLPBAR1 l=30u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 780 0 1 {name=l224 sig_type=std_logic lab=GSELB1}
C {devices/lab_pin.sym} 1380 750 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l226 sig_type=std_logic lab=PBAR1}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 900 0 0 {name=MLNBAR1 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 870 0 1 {name=l228 sig_type=std_logic lab=GSELB1}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l229 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l230 sig_type=std_logic lab=NBAR1}
C {devices/lab_pin.sym} 1420 900 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 750 0 0 {name=MLPSEL2 l=30u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 780 0 1 {name=l232 sig_type=std_logic lab=GSEL2}
C {devices/lab_pin.sym} 1880 750 0 0 {name=l233 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 720 0 1 {name=l234 sig_type=std_logic lab=PSEL2}
C {devices/lab_pin.sym} 1920 750 0 1 {name=l235 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 900 0 0 {name=MLNSEL2 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 870 0 1 {name=l236 sig_type=std_logic lab=GSEL2}
C {devices/lab_pin.sym} 1880 900 0 0 {name=l237 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 930 0 1 {name=l238 sig_type=std_logic lab=NSEL2}
C {devices/lab_pin.sym} 1920 900 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 750 0 0 {name=MLPBAR2 l=30u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 780 0 1 {name=l240 sig_type=std_logic lab=GSELB2}
C {devices/lab_pin.sym} 2080 750 0 0 {name=l241 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 720 0 1 {name=l242 sig_type=std_logic lab=PBAR2}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l243 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 900 0 0 {name=MLNBAR2 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l244 sig_type=std_logic lab=GSELB2}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l245 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l246 sig_type=std_logic lab=NBAR2}
C {devices/lab_pin.sym} 2120 900 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 750 0 0 {name=MLPSEL3 l=30u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 780 0 1 {name=l248 sig_type=std_logic lab=GSEL3}
C {devices/lab_pin.sym} 2580 750 0 0 {name=l249 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 720 0 1 {name=l250 sig_type=std_logic lab=PSEL3}
C {devices/lab_pin.sym} 2620 750 0 1 {name=l251 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 900 0 0 {name=MLNSEL3 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 870 0 1 {name=l252 sig_type=std_logic lab=GSEL3}
C {devices/lab_pin.sym} 2580 900 0 0 {name=l253 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 930 0 1 {name=l254 sig_type=std_logic lab=NSEL3}
C {devices/lab_pin.sym} 2620 900 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 750 0 0 {name=MLPBAR3 l=30u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 780 0 1 {name=l256 sig_type=std_logic lab=GSELB3}
C {devices/lab_pin.sym} 2780 750 0 0 {name=l257 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 720 0 1 {name=l258 sig_type=std_logic lab=PBAR3}
C {devices/lab_pin.sym} 2820 750 0 1 {name=l259 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 900 0 0 {name=MLNBAR3 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 870 0 1 {name=l260 sig_type=std_logic lab=GSELB3}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l261 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 930 0 1 {name=l262 sig_type=std_logic lab=NBAR3}
C {devices/lab_pin.sym} 2820 900 0 1 {name=l263 sig_type=std_logic lab=VSS}
