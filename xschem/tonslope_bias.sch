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
C {iopin.sym} -200 130 0 0 {name=p12 lab=ramp_run}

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

T {vstart: 450 nA in nine 50 nA units, each into a diode 5 % longer than vrst's.
The diodes' density step (about 4.7 mV) rises with temperature and the
resistor's drop (about 3.7 mV) falls at the fast corner. The 8.5 mV (43 LSB)
start step puts the reset read's count, crossing plus the drawn comparator's
delay of 19 to 26 steps, where the window's 3 sigma edges keep 5 steps or
more at every corner over 20 samples. 4.5 times vrst's current, so that the ramp is back above
the node early in the node reset and vstart recovers from the comparator's edge
before the precharge ends.
Eight units, sources and diodes together, run only while ramp_run is low (155 of
667 steps). One unit, with eight times the resistance, holds vstart at the same
level through the reads.
Sources 8u/4u: 16u/8u units kicked vbp by 7.8 mV at each switching and left vstart
85 uV off at the end of the node reset. 8u/4u units kick 5 mV and are within 15 uV
of vbp's final level 12 us later, but their smaller area widens vstart - vrst from
0.95 to 1.07 mV sigma at tt, and they give 1.3 mV more step at fast_hot and 0.5 mV less at slow_cold.
MSW is placed between the sources and their cascode, so that the cascode turns off
instead of going into strong inversion with both ends at vdd, which kicked vbpc by up to 220 mV.
The foot switch is stacked, because one 4u/0.13u device let the off diodes pull
vstart 3.6 mV below its precharge level at fast_hot} 500 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MSH l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=lst1 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=lst2 lab=vbp}
C {lab_pin.sym} 620 630 0 1 {name=lst3 lab=h1}
C {lab_pin.sym} 620 600 0 1 {name=lst4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 720 0 0 {name=MSHC l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 690 0 1 {name=lst5 lab=h1}
C {lab_pin.sym} 580 720 0 0 {name=lst6 lab=vbpc}
C {lab_pin.sym} 620 750 0 1 {name=lst7 lab=vstart}
C {lab_pin.sym} 620 720 0 1 {name=lst8 lab=vdd}
C {sg13g2_pr/rppd.sym} 700 820 0 0 {name=RHOLD w=0.5e-6 l=139.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 790 0 1 {name=lst9 lab=vstart}
C {lab_pin.sym} 700 850 0 1 {name=lst10 lab=h2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 960 0 0 {name=MSDH l=84u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 1 {name=lst11 lab=h2}
C {lab_pin.sym} 580 960 0 0 {name=lst12 lab=h2}
C {lab_pin.sym} 620 990 0 1 {name=lst13 lab=vss}
C {lab_pin.sym} 620 960 0 1 {name=lst14 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=MSS1 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=lst15 lab=vdd}
C {lab_pin.sym} 2380 600 0 0 {name=lst16 lab=vbp}
C {lab_pin.sym} 2420 630 0 1 {name=lst17 lab=s1}
C {lab_pin.sym} 2420 600 0 1 {name=lst18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 600 0 0 {name=MSS2 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 1 {name=lst19 lab=vdd}
C {lab_pin.sym} 2580 600 0 0 {name=lst20 lab=vbp}
C {lab_pin.sym} 2620 630 0 1 {name=lst21 lab=s1}
C {lab_pin.sym} 2620 600 0 1 {name=lst22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MSS3 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=lst23 lab=vdd}
C {lab_pin.sym} 2780 600 0 0 {name=lst24 lab=vbp}
C {lab_pin.sym} 2820 630 0 1 {name=lst25 lab=s1}
C {lab_pin.sym} 2820 600 0 1 {name=lst26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 600 0 0 {name=MSS4 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=lst27 lab=vdd}
C {lab_pin.sym} 2980 600 0 0 {name=lst28 lab=vbp}
C {lab_pin.sym} 3020 630 0 1 {name=lst29 lab=s1}
C {lab_pin.sym} 3020 600 0 1 {name=lst30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 600 0 0 {name=MSS5 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 570 0 1 {name=lst31 lab=vdd}
C {lab_pin.sym} 3180 600 0 0 {name=lst32 lab=vbp}
C {lab_pin.sym} 3220 630 0 1 {name=lst33 lab=s1}
C {lab_pin.sym} 3220 600 0 1 {name=lst34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 600 0 0 {name=MSS6 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 570 0 1 {name=lst35 lab=vdd}
C {lab_pin.sym} 3380 600 0 0 {name=lst36 lab=vbp}
C {lab_pin.sym} 3420 630 0 1 {name=lst37 lab=s1}
C {lab_pin.sym} 3420 600 0 1 {name=lst38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 600 0 0 {name=MSS7 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 570 0 1 {name=lst39 lab=vdd}
C {lab_pin.sym} 3580 600 0 0 {name=lst40 lab=vbp}
C {lab_pin.sym} 3620 630 0 1 {name=lst41 lab=s1}
C {lab_pin.sym} 3620 600 0 1 {name=lst42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 600 0 0 {name=MSS8 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 570 0 1 {name=lst43 lab=vdd}
C {lab_pin.sym} 3780 600 0 0 {name=lst44 lab=vbp}
C {lab_pin.sym} 3820 630 0 1 {name=lst45 lab=s1}
C {lab_pin.sym} 3820 600 0 1 {name=lst46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 720 0 0 {name=MSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 690 0 1 {name=lst47 lab=s1}
C {lab_pin.sym} 2380 720 0 0 {name=lst48 lab=ramp_run}
C {lab_pin.sym} 2420 750 0 1 {name=lst49 lab=s3}
C {lab_pin.sym} 2420 720 0 1 {name=lst50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 840 0 0 {name=MSSC l=2u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 810 0 1 {name=lst51 lab=s3}
C {lab_pin.sym} 2380 840 0 0 {name=lst52 lab=vbpc}
C {lab_pin.sym} 2420 870 0 1 {name=lst53 lab=vstart}
C {lab_pin.sym} 2420 840 0 1 {name=lst54 lab=vdd}
C {sg13g2_pr/rppd.sym} 2700 940 0 0 {name=RSTART w=0.5e-6 l=17.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 910 0 1 {name=lst55 lab=vstart}
C {lab_pin.sym} 2700 970 0 1 {name=lst56 lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1080 0 0 {name=MSD1 l=84u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1050 0 1 {name=lst57 lab=s2}
C {lab_pin.sym} 2380 1080 0 0 {name=lst58 lab=s2}
C {lab_pin.sym} 2420 1110 0 1 {name=lst59 lab=s4}
C {lab_pin.sym} 2420 1080 0 1 {name=lst60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1080 0 0 {name=MSD2 l=84u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1050 0 1 {name=lst61 lab=s2}
C {lab_pin.sym} 2580 1080 0 0 {name=lst62 lab=s2}
C {lab_pin.sym} 2620 1110 0 1 {name=lst63 lab=s4}
C {lab_pin.sym} 2620 1080 0 1 {name=lst64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1080 0 0 {name=MSD3 l=84u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1050 0 1 {name=lst65 lab=s2}
C {lab_pin.sym} 2780 1080 0 0 {name=lst66 lab=s2}
C {lab_pin.sym} 2820 1110 0 1 {name=lst67 lab=s4}
C {lab_pin.sym} 2820 1080 0 1 {name=lst68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1080 0 0 {name=MSD4 l=84u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1050 0 1 {name=lst69 lab=s2}
C {lab_pin.sym} 2980 1080 0 0 {name=lst70 lab=s2}
C {lab_pin.sym} 3020 1110 0 1 {name=lst71 lab=s4}
C {lab_pin.sym} 3020 1080 0 1 {name=lst72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1080 0 0 {name=MSD5 l=84u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1050 0 1 {name=lst73 lab=s2}
C {lab_pin.sym} 3180 1080 0 0 {name=lst74 lab=s2}
C {lab_pin.sym} 3220 1110 0 1 {name=lst75 lab=s4}
C {lab_pin.sym} 3220 1080 0 1 {name=lst76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1080 0 0 {name=MSD6 l=84u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 1050 0 1 {name=lst77 lab=s2}
C {lab_pin.sym} 3380 1080 0 0 {name=lst78 lab=s2}
C {lab_pin.sym} 3420 1110 0 1 {name=lst79 lab=s4}
C {lab_pin.sym} 3420 1080 0 1 {name=lst80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1080 0 0 {name=MSD7 l=84u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1050 0 1 {name=lst81 lab=s2}
C {lab_pin.sym} 3580 1080 0 0 {name=lst82 lab=s2}
C {lab_pin.sym} 3620 1110 0 1 {name=lst83 lab=s4}
C {lab_pin.sym} 3620 1080 0 1 {name=lst84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 1080 0 0 {name=MSD8 l=84u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 1050 0 1 {name=lst85 lab=s2}
C {lab_pin.sym} 3780 1080 0 0 {name=lst86 lab=s2}
C {lab_pin.sym} 3820 1110 0 1 {name=lst87 lab=s4}
C {lab_pin.sym} 3820 1080 0 1 {name=lst88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MSF1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=lst89 lab=s4}
C {lab_pin.sym} 2380 1200 0 0 {name=lst90 lab=run_b}
C {lab_pin.sym} 2420 1230 0 1 {name=lst91 lab=s5}
C {lab_pin.sym} 2420 1200 0 1 {name=lst92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1320 0 0 {name=MSF2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1290 0 1 {name=lst93 lab=s5}
C {lab_pin.sym} 2380 1320 0 0 {name=lst94 lab=run_b}
C {lab_pin.sym} 2420 1350 0 1 {name=lst95 lab=vss}
C {lab_pin.sym} 2420 1320 0 1 {name=lst96 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2800 1320 0 0 {name=xrunb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2760 1320 0 0 {name=lst97 lab=ramp_run}
C {lab_pin.sym} 2840 1320 0 1 {name=lst98 lab=run_b}

T {vclamp: 50 nA into one diode of the same kind} 1000 500 0 0 0.2 0.2 {}
T {vrst and vclamp sources 16u/8u, unit W/L at 16 times the area (vstart's are 8u/4u):
each percent of current mismatch between vrst and vstart moves vstart - vrst by about 1 mV.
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
