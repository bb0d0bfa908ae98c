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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=GAIN1}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=G1B}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MNI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l5 sig_type=std_logic lab=G1B}
C {devices/lab_pin.sym} 180 100 0 0 {name=l6 sig_type=std_logic lab=GAIN1}
C {devices/lab_pin.sym} 220 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPI0 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=GAIN0}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=G0B}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=MNI0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l13 sig_type=std_logic lab=G0B}
C {devices/lab_pin.sym} 380 100 0 0 {name=l14 sig_type=std_logic lab=GAIN0}
C {devices/lab_pin.sym} 420 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPREF l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=MNLONG l=40u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l21 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 780 100 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 130 0 1 {name=l23 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 820 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MNREF l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l25 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 780 200 0 0 {name=l26 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 820 230 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {Reference from the rails alone, so the lines are defined before IREF arrives. About 1.4 uA at tt, 0.8 to 1.9 uA over the corners} 900 -40 0 0 0.2 0.2 {}
T {MNLONG 0.45/40u sets the current. It sits between static nodes, so its channel charge never reaches a line} 900 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 500 0 0 {name=MPA0 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 500 0 0 {name=l30 sig_type=std_logic lab=G1B}
C {devices/lab_pin.sym} 220 530 0 1 {name=l31 sig_type=std_logic lab=NS0}
C {devices/lab_pin.sym} 220 500 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 500 0 0 {name=MPB0 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 470 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 500 0 0 {name=l34 sig_type=std_logic lab=G0B}
C {devices/lab_pin.sym} 360 530 0 1 {name=l35 sig_type=std_logic lab=NS0}
C {devices/lab_pin.sym} 360 500 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MNA0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l37 sig_type=std_logic lab=NS0}
C {devices/lab_pin.sym} 180 600 0 0 {name=l38 sig_type=std_logic lab=G1B}
C {devices/lab_pin.sym} 220 630 0 1 {name=l39 sig_type=std_logic lab=NM0}
C {devices/lab_pin.sym} 220 600 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 700 0 0 {name=MNB0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 1 {name=l41 sig_type=std_logic lab=NM0}
C {devices/lab_pin.sym} 180 700 0 0 {name=l42 sig_type=std_logic lab=G0B}
C {devices/lab_pin.sym} 220 730 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 700 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 500 0 0 {name=MPS0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 500 0 0 {name=l46 sig_type=std_logic lab=NS0}
C {devices/lab_pin.sym} 520 530 0 1 {name=l47 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 520 500 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 600 0 0 {name=MNS0 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 1 {name=l49 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 480 600 0 0 {name=l50 sig_type=std_logic lab=NS0}
C {devices/lab_pin.sym} 520 630 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 600 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 500 0 0 {name=MPC0 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 500 0 0 {name=l54 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 720 530 0 1 {name=l55 sig_type=std_logic lab=HP0}
C {devices/lab_pin.sym} 720 500 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 600 0 0 {name=MPW0 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l57 sig_type=std_logic lab=HP0}
C {devices/lab_pin.sym} 680 600 0 0 {name=l58 sig_type=std_logic lab=NS0}
C {devices/lab_pin.sym} 720 630 0 1 {name=l59 sig_type=std_logic lab=GSEL0}
C {devices/lab_pin.sym} 720 600 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 700 0 0 {name=MNW0 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 1 {name=l61 sig_type=std_logic lab=GSEL0}
C {devices/lab_pin.sym} 680 700 0 0 {name=l62 sig_type=std_logic lab=NS0}
C {devices/lab_pin.sym} 720 730 0 1 {name=l63 sig_type=std_logic lab=HN0}
C {devices/lab_pin.sym} 720 700 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 800 0 0 {name=MNC0 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 1 {name=l65 sig_type=std_logic lab=HN0}
C {devices/lab_pin.sym} 680 800 0 0 {name=l66 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 720 830 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 800 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 880 950 0 0 {name=CS0 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 920 0 0 {name=l69 sig_type=std_logic lab=GSEL0}
C {devices/lab_pin.sym} 880 980 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 500 0 0 {name=MPCB0 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 500 0 0 {name=l72 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l73 sig_type=std_logic lab=HPB0}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=MPWB0 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l75 sig_type=std_logic lab=HPB0}
C {devices/lab_pin.sym} 980 600 0 0 {name=l76 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l77 sig_type=std_logic lab=GSELB0}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 700 0 0 {name=MNWB0 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l79 sig_type=std_logic lab=GSELB0}
C {devices/lab_pin.sym} 980 700 0 0 {name=l80 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l81 sig_type=std_logic lab=HNB0}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 800 0 0 {name=MNCB0 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l83 sig_type=std_logic lab=HNB0}
C {devices/lab_pin.sym} 980 800 0 0 {name=l84 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1180 950 0 0 {name=CB0 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 920 0 0 {name=l87 sig_type=std_logic lab=GSELB0}
C {devices/lab_pin.sym} 1180 980 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 500 0 0 {name=MPA1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l90 sig_type=std_logic lab=G1B}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l91 sig_type=std_logic lab=NS1}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 500 0 0 {name=MPB1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 470 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l94 sig_type=std_logic lab=GAIN0}
C {devices/lab_pin.sym} 1660 530 0 1 {name=l95 sig_type=std_logic lab=NS1}
C {devices/lab_pin.sym} 1660 500 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=MNA1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l97 sig_type=std_logic lab=NS1}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l98 sig_type=std_logic lab=G1B}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l99 sig_type=std_logic lab=NM1}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 700 0 0 {name=MNB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l101 sig_type=std_logic lab=NM1}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l102 sig_type=std_logic lab=GAIN0}
C {devices/lab_pin.sym} 1520 730 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 700 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 500 0 0 {name=MPS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l106 sig_type=std_logic lab=NS1}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l107 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 600 0 0 {name=MNS1 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l109 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l110 sig_type=std_logic lab=NS1}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 500 0 0 {name=MPC1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l114 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l115 sig_type=std_logic lab=HP1}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=MPW1 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l117 sig_type=std_logic lab=HP1}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l118 sig_type=std_logic lab=NS1}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l119 sig_type=std_logic lab=GSEL1}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 700 0 0 {name=MNW1 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l121 sig_type=std_logic lab=GSEL1}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l122 sig_type=std_logic lab=NS1}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l123 sig_type=std_logic lab=HN1}
C {devices/lab_pin.sym} 2020 700 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 800 0 0 {name=MNC1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l125 sig_type=std_logic lab=HN1}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l126 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2180 950 0 0 {name=CS1 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2180 920 0 0 {name=l129 sig_type=std_logic lab=GSEL1}
C {devices/lab_pin.sym} 2180 980 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 500 0 0 {name=MPCB1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 470 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2280 500 0 0 {name=l132 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2320 530 0 1 {name=l133 sig_type=std_logic lab=HPB1}
C {devices/lab_pin.sym} 2320 500 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 600 0 0 {name=MPWB1 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 570 0 1 {name=l135 sig_type=std_logic lab=HPB1}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l136 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 2320 630 0 1 {name=l137 sig_type=std_logic lab=GSELB1}
C {devices/lab_pin.sym} 2320 600 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 700 0 0 {name=MNWB1 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 670 0 1 {name=l139 sig_type=std_logic lab=GSELB1}
C {devices/lab_pin.sym} 2280 700 0 0 {name=l140 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 2320 730 0 1 {name=l141 sig_type=std_logic lab=HNB1}
C {devices/lab_pin.sym} 2320 700 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 800 0 0 {name=MNCB1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 770 0 1 {name=l143 sig_type=std_logic lab=HNB1}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l144 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 2320 830 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 800 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2480 950 0 0 {name=CB1 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2480 920 0 0 {name=l147 sig_type=std_logic lab=GSELB1}
C {devices/lab_pin.sym} 2480 980 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 500 0 0 {name=MPA2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 470 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 500 0 0 {name=l150 sig_type=std_logic lab=GAIN1}
C {devices/lab_pin.sym} 2820 530 0 1 {name=l151 sig_type=std_logic lab=NS2}
C {devices/lab_pin.sym} 2820 500 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 500 0 0 {name=MPB2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 470 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2920 500 0 0 {name=l154 sig_type=std_logic lab=G0B}
C {devices/lab_pin.sym} 2960 530 0 1 {name=l155 sig_type=std_logic lab=NS2}
C {devices/lab_pin.sym} 2960 500 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 600 0 0 {name=MNA2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l157 sig_type=std_logic lab=NS2}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l158 sig_type=std_logic lab=GAIN1}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l159 sig_type=std_logic lab=NM2}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 700 0 0 {name=MNB2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 670 0 1 {name=l161 sig_type=std_logic lab=NM2}
C {devices/lab_pin.sym} 2780 700 0 0 {name=l162 sig_type=std_logic lab=G0B}
C {devices/lab_pin.sym} 2820 730 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 700 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 500 0 0 {name=MPS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 470 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3080 500 0 0 {name=l166 sig_type=std_logic lab=NS2}
C {devices/lab_pin.sym} 3120 530 0 1 {name=l167 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 3120 500 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 600 0 0 {name=MNS2 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 570 0 1 {name=l169 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 3080 600 0 0 {name=l170 sig_type=std_logic lab=NS2}
C {devices/lab_pin.sym} 3120 630 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3120 600 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 500 0 0 {name=MPC2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 470 0 1 {name=l173 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3280 500 0 0 {name=l174 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 3320 530 0 1 {name=l175 sig_type=std_logic lab=HP2}
C {devices/lab_pin.sym} 3320 500 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 600 0 0 {name=MPW2 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 570 0 1 {name=l177 sig_type=std_logic lab=HP2}
C {devices/lab_pin.sym} 3280 600 0 0 {name=l178 sig_type=std_logic lab=NS2}
C {devices/lab_pin.sym} 3320 630 0 1 {name=l179 sig_type=std_logic lab=GSEL2}
C {devices/lab_pin.sym} 3320 600 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 700 0 0 {name=MNW2 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 670 0 1 {name=l181 sig_type=std_logic lab=GSEL2}
C {devices/lab_pin.sym} 3280 700 0 0 {name=l182 sig_type=std_logic lab=NS2}
C {devices/lab_pin.sym} 3320 730 0 1 {name=l183 sig_type=std_logic lab=HN2}
C {devices/lab_pin.sym} 3320 700 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 800 0 0 {name=MNC2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 770 0 1 {name=l185 sig_type=std_logic lab=HN2}
C {devices/lab_pin.sym} 3280 800 0 0 {name=l186 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 3320 830 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3320 800 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3480 950 0 0 {name=CS2 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3480 920 0 0 {name=l189 sig_type=std_logic lab=GSEL2}
C {devices/lab_pin.sym} 3480 980 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 500 0 0 {name=MPCB2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 470 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3580 500 0 0 {name=l192 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 3620 530 0 1 {name=l193 sig_type=std_logic lab=HPB2}
C {devices/lab_pin.sym} 3620 500 0 1 {name=l194 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 600 0 0 {name=MPWB2 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 570 0 1 {name=l195 sig_type=std_logic lab=HPB2}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l196 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 3620 630 0 1 {name=l197 sig_type=std_logic lab=GSELB2}
C {devices/lab_pin.sym} 3620 600 0 1 {name=l198 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 700 0 0 {name=MNWB2 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 670 0 1 {name=l199 sig_type=std_logic lab=GSELB2}
C {devices/lab_pin.sym} 3580 700 0 0 {name=l200 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 3620 730 0 1 {name=l201 sig_type=std_logic lab=HNB2}
C {devices/lab_pin.sym} 3620 700 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 800 0 0 {name=MNCB2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 770 0 1 {name=l203 sig_type=std_logic lab=HNB2}
C {devices/lab_pin.sym} 3580 800 0 0 {name=l204 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 3620 830 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 800 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3780 950 0 0 {name=CB2 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3780 920 0 0 {name=l207 sig_type=std_logic lab=GSELB2}
C {devices/lab_pin.sym} 3780 980 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 500 0 0 {name=MPA3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4120 470 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4080 500 0 0 {name=l210 sig_type=std_logic lab=GAIN1}
C {devices/lab_pin.sym} 4120 530 0 1 {name=l211 sig_type=std_logic lab=NS3}
C {devices/lab_pin.sym} 4120 500 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4240 500 0 0 {name=MPB3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4260 470 0 1 {name=l213 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4220 500 0 0 {name=l214 sig_type=std_logic lab=GAIN0}
C {devices/lab_pin.sym} 4260 530 0 1 {name=l215 sig_type=std_logic lab=NS3}
C {devices/lab_pin.sym} 4260 500 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 600 0 0 {name=MNA3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4120 570 0 1 {name=l217 sig_type=std_logic lab=NS3}
C {devices/lab_pin.sym} 4080 600 0 0 {name=l218 sig_type=std_logic lab=GAIN1}
C {devices/lab_pin.sym} 4120 630 0 1 {name=l219 sig_type=std_logic lab=NM3}
C {devices/lab_pin.sym} 4120 600 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 700 0 0 {name=MNB3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4120 670 0 1 {name=l221 sig_type=std_logic lab=NM3}
C {devices/lab_pin.sym} 4080 700 0 0 {name=l222 sig_type=std_logic lab=GAIN0}
C {devices/lab_pin.sym} 4120 730 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4120 700 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 500 0 0 {name=MPS3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4420 470 0 1 {name=l225 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4380 500 0 0 {name=l226 sig_type=std_logic lab=NS3}
C {devices/lab_pin.sym} 4420 530 0 1 {name=l227 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 4420 500 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 600 0 0 {name=MNS3 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4420 570 0 1 {name=l229 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 4380 600 0 0 {name=l230 sig_type=std_logic lab=NS3}
C {devices/lab_pin.sym} 4420 630 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4420 600 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 500 0 0 {name=MPC3 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4620 470 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4580 500 0 0 {name=l234 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 4620 530 0 1 {name=l235 sig_type=std_logic lab=HP3}
C {devices/lab_pin.sym} 4620 500 0 1 {name=l236 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 600 0 0 {name=MPW3 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4620 570 0 1 {name=l237 sig_type=std_logic lab=HP3}
C {devices/lab_pin.sym} 4580 600 0 0 {name=l238 sig_type=std_logic lab=NS3}
C {devices/lab_pin.sym} 4620 630 0 1 {name=l239 sig_type=std_logic lab=GSEL3}
C {devices/lab_pin.sym} 4620 600 0 1 {name=l240 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 700 0 0 {name=MNW3 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4620 670 0 1 {name=l241 sig_type=std_logic lab=GSEL3}
C {devices/lab_pin.sym} 4580 700 0 0 {name=l242 sig_type=std_logic lab=NS3}
C {devices/lab_pin.sym} 4620 730 0 1 {name=l243 sig_type=std_logic lab=HN3}
C {devices/lab_pin.sym} 4620 700 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 800 0 0 {name=MNC3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4620 770 0 1 {name=l245 sig_type=std_logic lab=HN3}
C {devices/lab_pin.sym} 4580 800 0 0 {name=l246 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 4620 830 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4620 800 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4780 950 0 0 {name=CS3 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4780 920 0 0 {name=l249 sig_type=std_logic lab=GSEL3}
C {devices/lab_pin.sym} 4780 980 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 500 0 0 {name=MPCB3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4920 470 0 1 {name=l251 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4880 500 0 0 {name=l252 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 4920 530 0 1 {name=l253 sig_type=std_logic lab=HPB3}
C {devices/lab_pin.sym} 4920 500 0 1 {name=l254 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 600 0 0 {name=MPWB3 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4920 570 0 1 {name=l255 sig_type=std_logic lab=HPB3}
C {devices/lab_pin.sym} 4880 600 0 0 {name=l256 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 4920 630 0 1 {name=l257 sig_type=std_logic lab=GSELB3}
C {devices/lab_pin.sym} 4920 600 0 1 {name=l258 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 700 0 0 {name=MNWB3 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4920 670 0 1 {name=l259 sig_type=std_logic lab=GSELB3}
C {devices/lab_pin.sym} 4880 700 0 0 {name=l260 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 4920 730 0 1 {name=l261 sig_type=std_logic lab=HNB3}
C {devices/lab_pin.sym} 4920 700 0 1 {name=l262 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 800 0 0 {name=MNCB3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4920 770 0 1 {name=l263 sig_type=std_logic lab=HNB3}
C {devices/lab_pin.sym} 4880 800 0 0 {name=l264 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 4920 830 0 1 {name=l265 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4920 800 0 1 {name=l266 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5080 950 0 0 {name=CB3 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5080 920 0 0 {name=l267 sig_type=std_logic lab=GSELB3}
C {devices/lab_pin.sym} 5080 980 0 0 {name=l268 sig_type=std_logic lab=VSS}
T {Input inverters and NAND2s are ordinary fast gates. Only the output stages are slow} 200 -100 0 0 0.2 0.2 {}
T {NSk low selects tap k. The fast inverter to SELk gives GSELBk its own starved stage, so GSELk and GSELBk start together} 200 270 0 0 0.2 0.2 {}
T {Sources 2u long on the rail side, mirrored 1:1 for GSEL and 2:1 for GSELB, whose gate load is about twice GSEL's} 200 300 0 0 0.2 0.2 {}
T {Switches 0.45/0.45u on the output side. Their channel charge is a few fC against at least 0.6 pF on a line} 200 330 0 0 0.2 0.2 {}
T {MIM 0.5 pF on each GSEL and 1 pF on each GSELB narrow the edge times between four rows and 32 to about 0.8 to 7 us (10-90%).} 200 1080 0 0 0.2 0.2 {}
T {With edges of about 0.1 us at four rows, a change from 1 M to 100 k put 36 mV on IN at tt. The closing tap joins O to a tap node I x dR away, and Cf carries the jump.} 200 1110 0 0 0.2 0.2 {}
T {Taps 1 to 3 as tap 0} 1500 400 0 0 0.2 0.2 {}
