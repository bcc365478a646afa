v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tonslope bias} 0 -360 0 0 0.6 0.6 {}
T {NMOS unit 1u/4u at 50 nA, PMOS unit 4u/2u at 50 nA
every current source is a unit pair (bottom and cascode) scaled by m.
The NMOS bottom devices on vbn are 4u/16u, 16 times the unit's area,
so iramp matches its reference within about 2 % sigma} 0 -300 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=iref}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=vbp}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=vbpc}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=vbn}
C {iopin.sym} -200 -20 0 0 {name=p7 lab=vbnc}
C {iopin.sym} -200 10 0 0 {name=p8 lab=vrst}
C {iopin.sym} -200 40 0 0 {name=p9 lab=vclamp}
C {iopin.sym} -200 70 0 0 {name=p10 lab=vstart}
C {iopin.sym} -200 100 0 0 {name=p11 lab=iramp}

T {reference stack: the diode pair sets vbn and vbnc,
so every cascoded copy sees the input's own VDS} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MREFC l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=vbnc}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=vbn}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=MREF l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 90 0 1 {name=l5 lab=vbn}
C {lab_pin.sym} 80 120 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 120 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 120 0 1 {name=l8 lab=vss}
T {gate feed, keeps iref and vbnc apart} 160 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 260 0 0 {name=RGATE w=0.5e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 230 0 1 {name=l9 lab=iref}
C {lab_pin.sym} 100 290 0 1 {name=l10 lab=vbnc}

T {vbpc: 25 nA into a weak PMOS diode,
0.13 V of VSD left for each PMOS bottom device} 400 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -60 0 0 {name=MPCD l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -90 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 480 -60 0 0 {name=l12 lab=vbpc}
C {lab_pin.sym} 520 -30 0 1 {name=l13 lab=vbpc}
C {lab_pin.sym} 520 -60 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=MPCC l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l15 lab=vbpc}
C {lab_pin.sym} 480 60 0 0 {name=l16 lab=vbnc}
C {lab_pin.sym} 520 90 0 1 {name=l17 lab=pc1}
C {lab_pin.sym} 520 60 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 180 0 0 {name=MPCB l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 150 0 1 {name=l19 lab=pc1}
C {lab_pin.sym} 480 180 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 520 210 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 520 180 0 1 {name=l22 lab=vss}

T {vbp: 50 nA into a cascoded PMOS diode} 800 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -120 0 0 {name=MPB l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -150 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 880 -120 0 0 {name=l24 lab=vbp}
C {lab_pin.sym} 920 -90 0 1 {name=l25 lab=p2}
C {lab_pin.sym} 920 -120 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPBC l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l27 lab=p2}
C {lab_pin.sym} 880 0 0 0 {name=l28 lab=vbpc}
C {lab_pin.sym} 920 30 0 1 {name=l29 lab=vbp}
C {lab_pin.sym} 920 0 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=MPNC l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 1 {name=l31 lab=vbp}
C {lab_pin.sym} 880 120 0 0 {name=l32 lab=vbnc}
C {lab_pin.sym} 920 150 0 1 {name=l33 lab=p1}
C {lab_pin.sym} 920 120 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 240 0 0 {name=MPN l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 210 0 1 {name=l35 lab=p1}
C {lab_pin.sym} 880 240 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 920 270 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 920 240 0 1 {name=l38 lab=vss}

T {iramp: 50 nA sink to the ramp's trim mirror} 1200 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MIRC l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l39 lab=iramp}
C {lab_pin.sym} 1280 0 0 0 {name=l40 lab=vbnc}
C {lab_pin.sym} 1320 30 0 1 {name=l41 lab=i1}
C {lab_pin.sym} 1320 0 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 120 0 0 {name=MIR l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 90 0 1 {name=l43 lab=i1}
C {lab_pin.sym} 1280 120 0 0 {name=l44 lab=vbn}
C {lab_pin.sym} 1320 150 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1320 120 0 1 {name=l46 lab=vss}

T {vrst: 100 nA into two 0.6u/80u diodes, 0.37 V at tt.
No decoupling capacitor, so the node reset recovers at the diode's own rate} 0 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 0 0 {name=MRS1 l=8u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 80 600 0 0 {name=l48 lab=vbp}
C {lab_pin.sym} 120 630 0 1 {name=l49 lab=r1}
C {lab_pin.sym} 120 600 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MRS2 l=8u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=lmrs_1_1 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=lmrs_1_2 lab=vbp}
C {lab_pin.sym} 2420 30 0 1 {name=lmrs_1_3 lab=r1}
C {lab_pin.sym} 2420 0 0 1 {name=lmrs_1_4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 720 0 0 {name=MRSC l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 690 0 1 {name=l51 lab=r1}
C {lab_pin.sym} 80 720 0 0 {name=l52 lab=vbpc}
C {lab_pin.sym} 120 750 0 1 {name=l53 lab=vrst}
C {lab_pin.sym} 120 720 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 840 0 0 {name=MRD1 l=80u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 810 0 1 {name=l55 lab=vrst}
C {lab_pin.sym} 80 840 0 0 {name=l56 lab=vrst}
C {lab_pin.sym} 120 870 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 120 840 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 840 0 0 {name=MRD2 l=80u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 810 0 1 {name=l59 lab=vrst}
C {lab_pin.sym} 280 840 0 0 {name=l60 lab=vrst}
C {lab_pin.sym} 320 870 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 320 840 0 1 {name=l62 lab=vss}

T {vstart: 450 nA into nine diodes 5 % longer than vrst's, and 8.2 kOhm of rppd.
The diodes' density step (about 4.7 mV) rises with temperature and the
resistor's drop (about 3.7 mV) falls at the fast corner. The 8.3 mV (43 LSB)
start step puts the reset read's count, crossing plus the drawn comparator's
delay of 24 to 32 steps, where the window's 3 sigma edges keep 10 steps or
more at every corner. 4.5 times vrst's
current, so that the ramp is back above the node early in the node reset and
vstart recovers from the comparator's edge before the precharge ends} 500 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MSS1 l=8u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l64 lab=vbp}
C {lab_pin.sym} 620 630 0 1 {name=l65 lab=s1}
C {lab_pin.sym} 620 600 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=MSS2 l=8u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=lmss_1_1 lab=vdd}
C {lab_pin.sym} 2380 600 0 0 {name=lmss_1_2 lab=vbp}
C {lab_pin.sym} 2420 630 0 1 {name=lmss_1_3 lab=s1}
C {lab_pin.sym} 2420 600 0 1 {name=lmss_1_4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 600 0 0 {name=MSS3 l=8u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 1 {name=lmss_2_1 lab=vdd}
C {lab_pin.sym} 2580 600 0 0 {name=lmss_2_2 lab=vbp}
C {lab_pin.sym} 2620 630 0 1 {name=lmss_2_3 lab=s1}
C {lab_pin.sym} 2620 600 0 1 {name=lmss_2_4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MSS4 l=8u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=lmss_3_1 lab=vdd}
C {lab_pin.sym} 2780 600 0 0 {name=lmss_3_2 lab=vbp}
C {lab_pin.sym} 2820 630 0 1 {name=lmss_3_3 lab=s1}
C {lab_pin.sym} 2820 600 0 1 {name=lmss_3_4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 600 0 0 {name=MSS5 l=8u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=lmss_4_1 lab=vdd}
C {lab_pin.sym} 2980 600 0 0 {name=lmss_4_2 lab=vbp}
C {lab_pin.sym} 3020 630 0 1 {name=lmss_4_3 lab=s1}
C {lab_pin.sym} 3020 600 0 1 {name=lmss_4_4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 600 0 0 {name=MSS6 l=8u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 570 0 1 {name=lmss_5_1 lab=vdd}
C {lab_pin.sym} 3180 600 0 0 {name=lmss_5_2 lab=vbp}
C {lab_pin.sym} 3220 630 0 1 {name=lmss_5_3 lab=s1}
C {lab_pin.sym} 3220 600 0 1 {name=lmss_5_4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 720 0 0 {name=MSSC l=2u w=4u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 690 0 1 {name=l67 lab=s1}
C {lab_pin.sym} 580 720 0 0 {name=l68 lab=vbpc}
C {lab_pin.sym} 620 750 0 1 {name=l69 lab=vstart}
C {lab_pin.sym} 620 720 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/rppd.sym} 700 820 0 0 {name=RSTART w=0.5e-6 l=15.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 790 0 1 {name=l71 lab=vstart}
C {lab_pin.sym} 700 850 0 1 {name=l72 lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 960 0 0 {name=MSD1 l=84u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 1 {name=l73 lab=s2}
C {lab_pin.sym} 580 960 0 0 {name=l74 lab=s2}
C {lab_pin.sym} 620 990 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 620 960 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MSD2 l=84u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=lmsd1_1_1 lab=s2}
C {lab_pin.sym} 2380 1200 0 0 {name=lmsd1_1_2 lab=s2}
C {lab_pin.sym} 2420 1230 0 1 {name=lmsd1_1_3 lab=vss}
C {lab_pin.sym} 2420 1200 0 1 {name=lmsd1_1_4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1200 0 0 {name=MSD3 l=84u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 1 {name=lmsd1_2_1 lab=s2}
C {lab_pin.sym} 2580 1200 0 0 {name=lmsd1_2_2 lab=s2}
C {lab_pin.sym} 2620 1230 0 1 {name=lmsd1_2_3 lab=vss}
C {lab_pin.sym} 2620 1200 0 1 {name=lmsd1_2_4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 960 0 0 {name=MSD4 l=84u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l77 lab=s2}
C {lab_pin.sym} 780 960 0 0 {name=l78 lab=s2}
C {lab_pin.sym} 820 990 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 820 960 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=MSD5 l=84u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 1 {name=lmsd2_1_1 lab=s2}
C {lab_pin.sym} 2380 1800 0 0 {name=lmsd2_1_2 lab=s2}
C {lab_pin.sym} 2420 1830 0 1 {name=lmsd2_1_3 lab=vss}
C {lab_pin.sym} 2420 1800 0 1 {name=lmsd2_1_4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1800 0 0 {name=MSD6 l=84u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1770 0 1 {name=lmsd2_2_1 lab=s2}
C {lab_pin.sym} 2580 1800 0 0 {name=lmsd2_2_2 lab=s2}
C {lab_pin.sym} 2620 1830 0 1 {name=lmsd2_2_3 lab=vss}
C {lab_pin.sym} 2620 1800 0 1 {name=lmsd2_2_4 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 3400 600 0 0 {name=MSS7 l=8u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 570 0 1 {name=lmss_6_1 lab=vdd}
C {lab_pin.sym} 3380 600 0 0 {name=lmss_6_2 lab=vbp}
C {lab_pin.sym} 3420 630 0 1 {name=lmss_6_3 lab=s1}
C {lab_pin.sym} 3420 600 0 1 {name=lmss_6_4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 600 0 0 {name=MSS8 l=8u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 570 0 1 {name=lmss_7_1 lab=vdd}
C {lab_pin.sym} 3580 600 0 0 {name=lmss_7_2 lab=vbp}
C {lab_pin.sym} 3620 630 0 1 {name=lmss_7_3 lab=s1}
C {lab_pin.sym} 3620 600 0 1 {name=lmss_7_4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 600 0 0 {name=MSS9 l=8u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 570 0 1 {name=lmss_8_1 lab=vdd}
C {lab_pin.sym} 3780 600 0 0 {name=lmss_8_2 lab=vbp}
C {lab_pin.sym} 3820 630 0 1 {name=lmss_8_3 lab=s1}
C {lab_pin.sym} 3820 600 0 1 {name=lmss_8_4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1800 0 0 {name=MSD7 l=84u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 1 {name=lmsd3_7_1 lab=s2}
C {lab_pin.sym} 2780 1800 0 0 {name=lmsd3_7_2 lab=s2}
C {lab_pin.sym} 2820 1830 0 1 {name=lmsd3_7_3 lab=vss}
C {lab_pin.sym} 2820 1800 0 1 {name=lmsd3_7_4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1800 0 0 {name=MSD8 l=84u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1770 0 1 {name=lmsd3_8_1 lab=s2}
C {lab_pin.sym} 2980 1800 0 0 {name=lmsd3_8_2 lab=s2}
C {lab_pin.sym} 3020 1830 0 1 {name=lmsd3_8_3 lab=vss}
C {lab_pin.sym} 3020 1800 0 1 {name=lmsd3_8_4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1800 0 0 {name=MSD9 l=84u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1770 0 1 {name=lmsd3_9_1 lab=s2}
C {lab_pin.sym} 3180 1800 0 0 {name=lmsd3_9_2 lab=s2}
C {lab_pin.sym} 3220 1830 0 1 {name=lmsd3_9_3 lab=vss}
C {lab_pin.sym} 3220 1800 0 1 {name=lmsd3_9_4 lab=vss}

T {vclamp: 50 nA into one diode of the same kind} 1000 500 0 0 0.2 0.2 {}
T {level sources 16u/8u, unit W/L at 16 times the area: each percent of
current mismatch between them moves vstart - vrst by about 1 mV.
Every source and diode is its own instance, since m copies share one
mismatch draw. Diodes at 4 times the area for their threshold mismatch} 0 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 600 0 0 {name=MCS l=8u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1080 600 0 0 {name=l82 lab=vbp}
C {lab_pin.sym} 1120 630 0 1 {name=l83 lab=c1}
C {lab_pin.sym} 1120 600 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 720 0 0 {name=MCSC l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 690 0 1 {name=l85 lab=c1}
C {lab_pin.sym} 1080 720 0 0 {name=l86 lab=vbpc}
C {lab_pin.sym} 1120 750 0 1 {name=l87 lab=vclamp}
C {lab_pin.sym} 1120 720 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 840 0 0 {name=MCD l=80u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 810 0 1 {name=l89 lab=vclamp}
C {lab_pin.sym} 1080 840 0 0 {name=l90 lab=vclamp}
C {lab_pin.sym} 1120 870 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1120 840 0 1 {name=l92 lab=vss}

T {estimated wire loads} 1400 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 600 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 570 0 1 {name=l93 lab=vrst}
C {lab_pin.sym} 1500 630 0 1 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 600 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 570 0 1 {name=l95 lab=vstart}
C {lab_pin.sym} 1600 630 0 1 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 600 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1700 570 0 1 {name=l97 lab=vclamp}
C {lab_pin.sym} 1700 630 0 1 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 600 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 570 0 1 {name=l99 lab=vbp}
C {lab_pin.sym} 1800 630 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1900 600 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1900 570 0 1 {name=l101 lab=vbnc}
C {lab_pin.sym} 1900 630 0 1 {name=l102 lab=vss}
