v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tonslope ramp} 0 -360 0 0 0.6 0.6 {}
T {About 1 nA into CRAMP at trim 16, trim units of about 0.5 nA.
vbnc is kept as a port and is no longer used inside} 0 -300 0 0 0.3 0.3 {}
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
Diode of 101 units centres the untrimmed gain between slow_cold and fast_hot on the drawn core} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPD l=20u w=0.4u ng=1 m=101 model=sg13_lv_pmos spiceprefix=X}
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
T {trim switches, driven straight from the trim buffers.
Minimum area: an on switch's gate tunnelling adds to its bit at fast_hot} 500 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MST0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l29 lab=t0}
C {lab_pin.sym} 480 100 0 0 {name=l30 lab=trim0}
C {lab_pin.sym} 520 130 0 1 {name=l31 lab=sum}
C {lab_pin.sym} 520 100 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MST1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l33 lab=t1}
C {lab_pin.sym} 680 100 0 0 {name=l34 lab=trim1}
C {lab_pin.sym} 720 130 0 1 {name=l35 lab=sum}
C {lab_pin.sym} 720 100 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MST2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l37 lab=t2}
C {lab_pin.sym} 880 100 0 0 {name=l38 lab=trim2}
C {lab_pin.sym} 920 130 0 1 {name=l39 lab=sum}
C {lab_pin.sym} 920 100 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MST3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l41 lab=t3}
C {lab_pin.sym} 1080 100 0 0 {name=l42 lab=trim3}
C {lab_pin.sym} 1120 130 0 1 {name=l43 lab=sum}
C {lab_pin.sym} 1120 100 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MST4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l45 lab=t4}
C {lab_pin.sym} 1280 100 0 0 {name=l46 lab=trim4}
C {lab_pin.sym} 1320 130 0 1 {name=l47 lab=sum}
C {lab_pin.sym} 1320 100 0 1 {name=l48 lab=vss}

T {50:1 NMOS mirror from identical units: input 50 in parallel (m=50), output one.
Unit: cascode 0.15u/60u over a stack of five 0.6u/20u, about 170 nA a square.
The long cascode keeps the stacks' drains within 6 mV at fast_hot.
Series stacks and single long devices do not ratio alike over corners,
so both sides use the same stack} 0 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 360 0 0 {name=MNIC l=60u w=0.15u ng=1 m=50 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 330 0 1 {name=lm1 lab=sum}
C {lab_pin.sym} 80 360 0 0 {name=lm2 lab=sum}
C {lab_pin.sym} 120 390 0 1 {name=lm3 lab=nin}
C {lab_pin.sym} 120 360 0 1 {name=lm4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 480 0 0 {name=MNIB1 l=20u w=0.6u ng=1 m=50 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=lm5 lab=nin}
C {lab_pin.sym} 80 480 0 0 {name=lm6 lab=nin}
C {lab_pin.sym} 120 510 0 1 {name=lm7 lab=i1}
C {lab_pin.sym} 120 480 0 1 {name=lm8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 600 0 0 {name=MNIB2 l=20u w=0.6u ng=1 m=50 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=lm9 lab=i1}
C {lab_pin.sym} 80 600 0 0 {name=lm10 lab=nin}
C {lab_pin.sym} 120 630 0 1 {name=lm11 lab=i2}
C {lab_pin.sym} 120 600 0 1 {name=lm12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 720 0 0 {name=MNIB3 l=20u w=0.6u ng=1 m=50 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 690 0 1 {name=lm13 lab=i2}
C {lab_pin.sym} 80 720 0 0 {name=lm14 lab=nin}
C {lab_pin.sym} 120 750 0 1 {name=lm15 lab=i3}
C {lab_pin.sym} 120 720 0 1 {name=lm16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 840 0 0 {name=MNIB4 l=20u w=0.6u ng=1 m=50 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 810 0 1 {name=lm17 lab=i3}
C {lab_pin.sym} 80 840 0 0 {name=lm18 lab=nin}
C {lab_pin.sym} 120 870 0 1 {name=lm19 lab=i4}
C {lab_pin.sym} 120 840 0 1 {name=lm20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 960 0 0 {name=MNIB5 l=20u w=0.6u ng=1 m=50 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 930 0 1 {name=lm21 lab=i4}
C {lab_pin.sym} 80 960 0 0 {name=lm22 lab=nin}
C {lab_pin.sym} 120 990 0 1 {name=lm23 lab=vss}
C {lab_pin.sym} 120 960 0 1 {name=lm24 lab=vss}
T {cascode gate at the input cascode diode, so the output stack sits at the input stack's drain voltage} 400 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 360 0 0 {name=MNOC l=60u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=lm25 lab=out}
C {lab_pin.sym} 380 360 0 0 {name=lm26 lab=sum}
C {lab_pin.sym} 420 390 0 1 {name=lm27 lab=nout}
C {lab_pin.sym} 420 360 0 1 {name=lm28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=MNOB1 l=20u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=lm29 lab=nout}
C {lab_pin.sym} 380 480 0 0 {name=lm30 lab=nin}
C {lab_pin.sym} 420 510 0 1 {name=lm31 lab=o1}
C {lab_pin.sym} 420 480 0 1 {name=lm32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNOB2 l=20u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=lm33 lab=o1}
C {lab_pin.sym} 380 600 0 0 {name=lm34 lab=nin}
C {lab_pin.sym} 420 630 0 1 {name=lm35 lab=o2}
C {lab_pin.sym} 420 600 0 1 {name=lm36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 720 0 0 {name=MNOB3 l=20u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 690 0 1 {name=lm37 lab=o2}
C {lab_pin.sym} 380 720 0 0 {name=lm38 lab=nin}
C {lab_pin.sym} 420 750 0 1 {name=lm39 lab=o3}
C {lab_pin.sym} 420 720 0 1 {name=lm40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 840 0 0 {name=MNOB4 l=20u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 810 0 1 {name=lm41 lab=o3}
C {lab_pin.sym} 380 840 0 0 {name=lm42 lab=nin}
C {lab_pin.sym} 420 870 0 1 {name=lm43 lab=o4}
C {lab_pin.sym} 420 840 0 1 {name=lm44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 960 0 0 {name=MNOB5 l=20u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=lm45 lab=o4}
C {lab_pin.sym} 380 960 0 0 {name=lm46 lab=nin}
C {lab_pin.sym} 420 990 0 1 {name=lm47 lab=vss}
C {lab_pin.sym} 420 960 0 1 {name=lm48 lab=vss}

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
