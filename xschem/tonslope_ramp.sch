v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tonslope ramp} 0 -360 0 0 0.6 0.6 {}
T {1 nA into CRAMP at trim 16, trim units of about 0.5 nA
NMOS 50:1 built from unit devices, output side as series stacks} 0 -300 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=iramp}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=vstart}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=vbnc}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=ramp_pre}
C {iopin.sym} -200 -20 0 0 {name=p7 lab=ramp_run}
C {iopin.sym} -200 10 0 0 {name=p8 lab=trim0}
C {iopin.sym} -200 40 0 0 {name=p9 lab=trim1}
C {iopin.sym} -200 70 0 0 {name=p10 lab=trim2}
C {iopin.sym} -200 100 0 0 {name=p11 lab=trim3}
C {iopin.sym} -200 130 0 0 {name=p12 lab=trim4}
C {iopin.sym} -200 160 0 0 {name=p13 lab=ramp}

T {trim mirror: units of 0.4u/20u, long L for matching.
Diode of 97 units, not 100, to make up the 50:1 mirror's 2.5 % shortfall at tt} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPD l=20u w=0.4u ng=1 m=97 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=iramp}
C {lab_pin.sym} 120 -70 0 1 {name=l3 lab=iramp}
C {lab_pin.sym} 120 -100 0 1 {name=l4 lab=vdd}
T {84 fixed units} 300 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MPF l=20u w=0.4u ng=1 m=84 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -100 0 0 {name=l6 lab=iramp}
C {lab_pin.sym} 320 -70 0 1 {name=l7 lab=sum}
C {lab_pin.sym} 320 -100 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MPT0 l=20u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 480 -100 0 0 {name=l10 lab=iramp}
C {lab_pin.sym} 520 -70 0 1 {name=l11 lab=t0}
C {lab_pin.sym} 520 -100 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MPT1 l=20u w=0.4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 680 -100 0 0 {name=l14 lab=iramp}
C {lab_pin.sym} 720 -70 0 1 {name=l15 lab=t1}
C {lab_pin.sym} 720 -100 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MPT2 l=20u w=0.4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 880 -100 0 0 {name=l18 lab=iramp}
C {lab_pin.sym} 920 -70 0 1 {name=l19 lab=t2}
C {lab_pin.sym} 920 -100 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MPT3 l=20u w=0.4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1080 -100 0 0 {name=l22 lab=iramp}
C {lab_pin.sym} 1120 -70 0 1 {name=l23 lab=t3}
C {lab_pin.sym} 1120 -100 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MPT4 l=20u w=0.4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1280 -100 0 0 {name=l26 lab=iramp}
C {lab_pin.sym} 1320 -70 0 1 {name=l27 lab=t4}
C {lab_pin.sym} 1320 -100 0 1 {name=l28 lab=vdd}
T {trim switches, driven straight from the trim buffers} 500 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MST0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l29 lab=t0}
C {lab_pin.sym} 480 100 0 0 {name=l30 lab=trim0}
C {lab_pin.sym} 520 130 0 1 {name=l31 lab=sum}
C {lab_pin.sym} 520 100 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MST1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l33 lab=t1}
C {lab_pin.sym} 680 100 0 0 {name=l34 lab=trim1}
C {lab_pin.sym} 720 130 0 1 {name=l35 lab=sum}
C {lab_pin.sym} 720 100 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MST2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l37 lab=t2}
C {lab_pin.sym} 880 100 0 0 {name=l38 lab=trim2}
C {lab_pin.sym} 920 130 0 1 {name=l39 lab=sum}
C {lab_pin.sym} 920 100 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MST3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l41 lab=t3}
C {lab_pin.sym} 1080 100 0 0 {name=l42 lab=trim3}
C {lab_pin.sym} 1120 130 0 1 {name=l43 lab=sum}
C {lab_pin.sym} 1120 100 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MST4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l45 lab=t4}
C {lab_pin.sym} 1280 100 0 0 {name=l46 lab=trim4}
C {lab_pin.sym} 1320 130 0 1 {name=l47 lab=sum}
C {lab_pin.sym} 1320 100 0 1 {name=l48 lab=vss}

T {wide-swing input: bottom units at 10 nA,
cascode units at 25 nA, both copied in series below} 0 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 360 0 0 {name=MNIC l=1.2u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 330 0 1 {name=l49 lab=sum}
C {lab_pin.sym} 80 360 0 0 {name=l50 lab=vbnc}
C {lab_pin.sym} 120 390 0 1 {name=l51 lab=nin}
C {lab_pin.sym} 120 360 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 480 0 0 {name=MNIB l=20u w=1u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=l53 lab=nin}
C {lab_pin.sym} 80 480 0 0 {name=l54 lab=sum}
C {lab_pin.sym} 120 510 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 120 480 0 1 {name=l56 lab=vss}

T {output: 25 cascode units over 10 bottom units in series for 1 nA.
Small cascode units keep gate leakage, which varies with the ramp, low at fast_hot} 400 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 360 0 0 {name=MNOC1 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l57 lab=out}
C {lab_pin.sym} 380 360 0 0 {name=l58 lab=vbnc}
C {lab_pin.sym} 420 390 0 1 {name=l59 lab=c1}
C {lab_pin.sym} 420 360 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=MNOC2 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l61 lab=c1}
C {lab_pin.sym} 380 480 0 0 {name=l62 lab=vbnc}
C {lab_pin.sym} 420 510 0 1 {name=l63 lab=c2}
C {lab_pin.sym} 420 480 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNOC3 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l65 lab=c2}
C {lab_pin.sym} 380 600 0 0 {name=l66 lab=vbnc}
C {lab_pin.sym} 420 630 0 1 {name=l67 lab=c3}
C {lab_pin.sym} 420 600 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 720 0 0 {name=MNOC4 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 690 0 1 {name=l69 lab=c3}
C {lab_pin.sym} 380 720 0 0 {name=l70 lab=vbnc}
C {lab_pin.sym} 420 750 0 1 {name=l71 lab=c4}
C {lab_pin.sym} 420 720 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 840 0 0 {name=MNOC5 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 810 0 1 {name=l73 lab=c4}
C {lab_pin.sym} 380 840 0 0 {name=l74 lab=vbnc}
C {lab_pin.sym} 420 870 0 1 {name=l75 lab=c5}
C {lab_pin.sym} 420 840 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 360 0 0 {name=MNOC6 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l77 lab=c5}
C {lab_pin.sym} 580 360 0 0 {name=l78 lab=vbnc}
C {lab_pin.sym} 620 390 0 1 {name=l79 lab=c6}
C {lab_pin.sym} 620 360 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 480 0 0 {name=MNOC7 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 450 0 1 {name=l81 lab=c6}
C {lab_pin.sym} 580 480 0 0 {name=l82 lab=vbnc}
C {lab_pin.sym} 620 510 0 1 {name=l83 lab=c7}
C {lab_pin.sym} 620 480 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNOC8 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l85 lab=c7}
C {lab_pin.sym} 580 600 0 0 {name=l86 lab=vbnc}
C {lab_pin.sym} 620 630 0 1 {name=l87 lab=c8}
C {lab_pin.sym} 620 600 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 720 0 0 {name=MNOC9 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 690 0 1 {name=l89 lab=c8}
C {lab_pin.sym} 580 720 0 0 {name=l90 lab=vbnc}
C {lab_pin.sym} 620 750 0 1 {name=l91 lab=c9}
C {lab_pin.sym} 620 720 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 840 0 0 {name=MNOC10 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 810 0 1 {name=l93 lab=c9}
C {lab_pin.sym} 580 840 0 0 {name=l94 lab=vbnc}
C {lab_pin.sym} 620 870 0 1 {name=l95 lab=c10}
C {lab_pin.sym} 620 840 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=MNOC11 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l97 lab=c10}
C {lab_pin.sym} 780 360 0 0 {name=l98 lab=vbnc}
C {lab_pin.sym} 820 390 0 1 {name=l99 lab=c11}
C {lab_pin.sym} 820 360 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=MNOC12 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l101 lab=c11}
C {lab_pin.sym} 780 480 0 0 {name=l102 lab=vbnc}
C {lab_pin.sym} 820 510 0 1 {name=l103 lab=c12}
C {lab_pin.sym} 820 480 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNOC13 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l105 lab=c12}
C {lab_pin.sym} 780 600 0 0 {name=l106 lab=vbnc}
C {lab_pin.sym} 820 630 0 1 {name=l107 lab=c13}
C {lab_pin.sym} 820 600 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 720 0 0 {name=MNOC14 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 690 0 1 {name=l109 lab=c13}
C {lab_pin.sym} 780 720 0 0 {name=l110 lab=vbnc}
C {lab_pin.sym} 820 750 0 1 {name=l111 lab=c14}
C {lab_pin.sym} 820 720 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 840 0 0 {name=MNOC15 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 810 0 1 {name=l113 lab=c14}
C {lab_pin.sym} 780 840 0 0 {name=l114 lab=vbnc}
C {lab_pin.sym} 820 870 0 1 {name=l115 lab=c15}
C {lab_pin.sym} 820 840 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 360 0 0 {name=MNOC16 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=l117 lab=c15}
C {lab_pin.sym} 980 360 0 0 {name=l118 lab=vbnc}
C {lab_pin.sym} 1020 390 0 1 {name=l119 lab=c16}
C {lab_pin.sym} 1020 360 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 480 0 0 {name=MNOC17 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 450 0 1 {name=l121 lab=c16}
C {lab_pin.sym} 980 480 0 0 {name=l122 lab=vbnc}
C {lab_pin.sym} 1020 510 0 1 {name=l123 lab=c17}
C {lab_pin.sym} 1020 480 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MNOC18 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l125 lab=c17}
C {lab_pin.sym} 980 600 0 0 {name=l126 lab=vbnc}
C {lab_pin.sym} 1020 630 0 1 {name=l127 lab=c18}
C {lab_pin.sym} 1020 600 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 720 0 0 {name=MNOC19 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 690 0 1 {name=l129 lab=c18}
C {lab_pin.sym} 980 720 0 0 {name=l130 lab=vbnc}
C {lab_pin.sym} 1020 750 0 1 {name=l131 lab=c19}
C {lab_pin.sym} 1020 720 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 840 0 0 {name=MNOC20 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 810 0 1 {name=l133 lab=c19}
C {lab_pin.sym} 980 840 0 0 {name=l134 lab=vbnc}
C {lab_pin.sym} 1020 870 0 1 {name=l135 lab=c20}
C {lab_pin.sym} 1020 840 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=MNOC21 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l137 lab=c20}
C {lab_pin.sym} 1180 360 0 0 {name=l138 lab=vbnc}
C {lab_pin.sym} 1220 390 0 1 {name=l139 lab=c21}
C {lab_pin.sym} 1220 360 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=MNOC22 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l141 lab=c21}
C {lab_pin.sym} 1180 480 0 0 {name=l142 lab=vbnc}
C {lab_pin.sym} 1220 510 0 1 {name=l143 lab=c22}
C {lab_pin.sym} 1220 480 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNOC23 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l145 lab=c22}
C {lab_pin.sym} 1180 600 0 0 {name=l146 lab=vbnc}
C {lab_pin.sym} 1220 630 0 1 {name=l147 lab=c23}
C {lab_pin.sym} 1220 600 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=MNOC24 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l149 lab=c23}
C {lab_pin.sym} 1180 720 0 0 {name=l150 lab=vbnc}
C {lab_pin.sym} 1220 750 0 1 {name=l151 lab=c24}
C {lab_pin.sym} 1220 720 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 840 0 0 {name=MNOC25 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 810 0 1 {name=l153 lab=c24}
C {lab_pin.sym} 1180 840 0 0 {name=l154 lab=vbnc}
C {lab_pin.sym} 1220 870 0 1 {name=l155 lab=nout}
C {lab_pin.sym} 1220 840 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 360 0 0 {name=MNOB1 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=l157 lab=nout}
C {lab_pin.sym} 1480 360 0 0 {name=l158 lab=sum}
C {lab_pin.sym} 1520 390 0 1 {name=l159 lab=b1}
C {lab_pin.sym} 1520 360 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 480 0 0 {name=MNOB2 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 450 0 1 {name=l161 lab=b1}
C {lab_pin.sym} 1480 480 0 0 {name=l162 lab=sum}
C {lab_pin.sym} 1520 510 0 1 {name=l163 lab=b2}
C {lab_pin.sym} 1520 480 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MNOB3 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l165 lab=b2}
C {lab_pin.sym} 1480 600 0 0 {name=l166 lab=sum}
C {lab_pin.sym} 1520 630 0 1 {name=l167 lab=b3}
C {lab_pin.sym} 1520 600 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 720 0 0 {name=MNOB4 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 690 0 1 {name=l169 lab=b3}
C {lab_pin.sym} 1480 720 0 0 {name=l170 lab=sum}
C {lab_pin.sym} 1520 750 0 1 {name=l171 lab=b4}
C {lab_pin.sym} 1520 720 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 840 0 0 {name=MNOB5 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 810 0 1 {name=l173 lab=b4}
C {lab_pin.sym} 1480 840 0 0 {name=l174 lab=sum}
C {lab_pin.sym} 1520 870 0 1 {name=l175 lab=b5}
C {lab_pin.sym} 1520 840 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 360 0 0 {name=MNOB6 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 330 0 1 {name=l177 lab=b5}
C {lab_pin.sym} 1680 360 0 0 {name=l178 lab=sum}
C {lab_pin.sym} 1720 390 0 1 {name=l179 lab=b6}
C {lab_pin.sym} 1720 360 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 480 0 0 {name=MNOB7 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 450 0 1 {name=l181 lab=b6}
C {lab_pin.sym} 1680 480 0 0 {name=l182 lab=sum}
C {lab_pin.sym} 1720 510 0 1 {name=l183 lab=b7}
C {lab_pin.sym} 1720 480 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=MNOB8 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l185 lab=b7}
C {lab_pin.sym} 1680 600 0 0 {name=l186 lab=sum}
C {lab_pin.sym} 1720 630 0 1 {name=l187 lab=b8}
C {lab_pin.sym} 1720 600 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 720 0 0 {name=MNOB9 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 690 0 1 {name=l189 lab=b8}
C {lab_pin.sym} 1680 720 0 0 {name=l190 lab=sum}
C {lab_pin.sym} 1720 750 0 1 {name=l191 lab=b9}
C {lab_pin.sym} 1720 720 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 840 0 0 {name=MNOB10 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 810 0 1 {name=l193 lab=b9}
C {lab_pin.sym} 1680 840 0 0 {name=l194 lab=sum}
C {lab_pin.sym} 1720 870 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 1720 840 0 1 {name=l196 lab=vss}

T {steering: out goes to the ramp or to vdd, never both.
MSD is 2u long to cut its leakage into the ramp at fast_hot} 0 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1100 0 0 {name=MSR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1070 0 1 {name=l197 lab=ramp}
C {lab_pin.sym} 80 1100 0 0 {name=l198 lab=run_on}
C {lab_pin.sym} 120 1130 0 1 {name=l199 lab=out}
C {lab_pin.sym} 120 1100 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=MSD l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 280 1100 0 0 {name=l202 lab=dump_on}
C {lab_pin.sym} 320 1130 0 1 {name=l203 lab=out}
C {lab_pin.sym} 320 1100 0 1 {name=l204 lab=vss}
T {non-overlapping gates} 500 1000 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 1100 0 0 {name=xrunb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 1100 0 0 {name=l205 lab=ramp_run}
C {lab_pin.sym} 640 1100 0 1 {name=l206 lab=run_b}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 1100 0 0 {name=xdump VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 1080 0 0 {name=l207 lab=ramp_run}
C {lab_pin.sym} 840 1120 0 0 {name=l208 lab=run_on}
C {lab_pin.sym} 960 1100 0 1 {name=l209 lab=dump_on}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 1100 0 0 {name=xrun VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1140 1080 0 0 {name=l210 lab=run_b}
C {lab_pin.sym} 1140 1120 0 0 {name=l211 lab=dump_on}
C {lab_pin.sym} 1260 1100 0 1 {name=l212 lab=run_on}

T {precharge from vstart, minimum size to keep injection small} 0 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1360 0 0 {name=MSP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1330 0 1 {name=l213 lab=vstart}
C {lab_pin.sym} 80 1360 0 0 {name=l214 lab=ramp_pre}
C {lab_pin.sym} 120 1390 0 1 {name=l215 lab=ramp}
C {lab_pin.sym} 120 1360 0 1 {name=l216 lab=vss}
T {CRAMP: 4 x 1.275 pF at 1.5 fF/um2 (plus 0.04 fF/um edge).
Slope goes as 1/C. Retune with l, about 175 fF per um} 400 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1360 0 0 {name=CRAMP model=cap_cmim w=29.1e-6 l=29.1e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 500 1330 0 1 {name=l217 lab=ramp}
C {lab_pin.sym} 500 1390 0 1 {name=l218 lab=vss}
T {estimated wire loads} 800 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1360 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 1330 0 1 {name=l219 lab=ramp}
C {lab_pin.sym} 900 1390 0 1 {name=l220 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1360 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 1330 0 1 {name=l221 lab=sum}
C {lab_pin.sym} 1000 1390 0 1 {name=l222 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 1360 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 1330 0 1 {name=l223 lab=iramp}
C {lab_pin.sym} 1100 1390 0 1 {name=l224 lab=vdd}
