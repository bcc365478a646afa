v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tonslope comparator} 0 -360 0 0 0.6 0.6 {}
T {PMOS pair in its own n-well, NMOS mirror load, NMOS common-source gain stage,
starved inverter and output inverter. out is high while ramp is above int} 0 -300 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=ramp}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=int}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=vbp}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=vbpc}
C {iopin.sym} -200 -20 0 0 {name=p7 lab=out}

T {14 nA tail, one PMOS unit drawn four times longer, cascoded.
A low tail keeps the pair in weak inversion with little
inversion charge under the int gate. It is 2.5 times the
first cut's, because stage1's drawn wiring (24 fF) made
the comparator flip late in the node reset} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MTAIL l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 120 -70 0 1 {name=l3 lab=tail_mid}
C {lab_pin.sym} 120 -100 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 20 0 0 {name=MTAILC l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -10 0 1 {name=l5 lab=tail_mid}
C {lab_pin.sym} 80 20 0 0 {name=l6 lab=vbpc}
C {lab_pin.sym} 120 50 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 120 20 0 1 {name=l8 lab=vdd}

T {input pair of 0.7u/3.5u units, bulk on tail. MINT is one unit:
narrow, because the gate tunnels to source and drain through the
overlap edges in proportion to W, and short, because the channel
part grows with L. The mirror diode sits on the int side, so MINT
stays saturated in the hold with its drain below its gate, and
the two edge currents largely cancel} 0 120 0 0 0.2 0.2 {}
T {ramp side: four of the same units, two in parallel by two in
series, so the same W/L and current density in four times the
area. Its offset share falls by half and nothing on int changes.
A single 1.4u/7u device trips 1.7 to 4.9 mV away, from the
kit's width and length dependence of the threshold} -700 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 260 0 0 {name=MRAMPA1 l=3.5u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 230 0 1 {name=l97 lab=tail}
C {lab_pin.sym} -520 260 0 0 {name=l98 lab=ramp}
C {lab_pin.sym} -480 290 0 1 {name=l99 lab=ramp_mid}
C {lab_pin.sym} -480 260 0 1 {name=l100 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 260 0 0 {name=MRAMPA2 l=3.5u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 230 0 1 {name=l101 lab=tail}
C {lab_pin.sym} -320 260 0 0 {name=l102 lab=ramp}
C {lab_pin.sym} -280 290 0 1 {name=l103 lab=ramp_mid}
C {lab_pin.sym} -280 260 0 1 {name=l104 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 380 0 0 {name=MRAMPB1 l=3.5u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 350 0 1 {name=l105 lab=ramp_mid}
C {lab_pin.sym} -520 380 0 0 {name=l106 lab=ramp}
C {lab_pin.sym} -480 410 0 1 {name=l107 lab=stage1}
C {lab_pin.sym} -480 380 0 1 {name=l108 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 380 0 0 {name=MRAMPB2 l=3.5u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 350 0 1 {name=l109 lab=ramp_mid}
C {lab_pin.sym} -320 380 0 0 {name=l110 lab=ramp}
C {lab_pin.sym} -280 410 0 1 {name=l111 lab=stage1}
C {lab_pin.sym} -280 380 0 1 {name=l112 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=MINT l=3.5u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 280 260 0 0 {name=l14 lab=int}
C {lab_pin.sym} 320 290 0 1 {name=l15 lab=mirror}
C {lab_pin.sym} 320 260 0 1 {name=l16 lab=tail}

T {mirror load 0.5u/40u, long for matching against
the pair, diode on the int side. The stage1 side is
cascoded from its own replica stack at 7 nA, because
the diode's VGS is only 94 mV at fast_hot and a plain
copy there gives stage1 22 dB of gain} 0 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 480 0 0 {name=MLOAD l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=l17 lab=load_drain}
C {lab_pin.sym} 80 480 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} 120 510 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 120 480 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 380 0 0 {name=MLOADC l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 350 0 1 {name=l65 lab=stage1}
C {lab_pin.sym} 80 380 0 0 {name=l66 lab=cascode}
C {lab_pin.sym} 120 410 0 1 {name=l67 lab=load_drain}
C {lab_pin.sym} 120 380 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 480 0 0 {name=MLOADD l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l21 lab=mirror}
C {lab_pin.sym} 280 480 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 320 510 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 480 0 1 {name=l24 lab=vss}

T {cascode gate: a 7 nA copy into the load
and cascode shapes stacked} 500 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 420 0 0 {name=MCB l=16u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 390 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 580 420 0 0 {name=l70 lab=vbp}
C {lab_pin.sym} 620 450 0 1 {name=l71 lab=cascode_mid}
C {lab_pin.sym} 620 420 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=MCBC l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 1 {name=l73 lab=cascode_mid}
C {lab_pin.sym} 580 520 0 0 {name=l74 lab=vbpc}
C {lab_pin.sym} 620 550 0 1 {name=l75 lab=cascode}
C {lab_pin.sym} 620 520 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 620 0 0 {name=MCD2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 590 0 1 {name=l77 lab=cascode}
C {lab_pin.sym} 580 620 0 0 {name=l78 lab=cascode}
C {lab_pin.sym} 620 650 0 1 {name=l79 lab=replica}
C {lab_pin.sym} 620 620 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 720 0 0 {name=MCD1 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 690 0 1 {name=l81 lab=replica}
C {lab_pin.sym} 580 720 0 0 {name=l82 lab=replica}
C {lab_pin.sym} 620 750 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 620 720 0 1 {name=l84 lab=vss}

T {second stage, 27 nA cascoded load. MCS is narrow
and long so it stays off at stage1's low level
(the cascode's source) and trips well above it.
stage1 is low while ramp is above int. The load is
small, because its gate capacitance kicks vbp and
vbpc, and so vstart and vrst, when stage2 swings} 600 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MCSL l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 680 -100 0 0 {name=l26 lab=vbl}
C {lab_pin.sym} 720 -70 0 1 {name=l27 lab=load_mid}
C {lab_pin.sym} 720 -100 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 20 0 0 {name=MCSLC l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -10 0 1 {name=l29 lab=load_mid}
C {lab_pin.sym} 680 20 0 0 {name=l30 lab=vbpc}
C {lab_pin.sym} 720 50 0 1 {name=l31 lab=stage2}
C {lab_pin.sym} 720 20 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 140 0 0 {name=MCS l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 110 0 1 {name=l33 lab=stage2}
C {lab_pin.sym} 680 140 0 0 {name=l34 lab=stage1}
C {lab_pin.sym} 720 170 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 720 140 0 1 {name=l36 lab=vss}

T {stage1 clamp, on only once stage2 has fallen. It holds stage1
above the trip while ramp is below int, so the comparator recovers
from a long wrong state in microseconds instead of slewing down
from the tail. Bulk at vdd, so its body effect keeps it off at the
trip at fast_hot, where a clamp in the pair's n-well cut stage1's gain} 600 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 340 0 0 {name=MCLAMP l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 310 0 1 {name=l85 lab=stage1}
C {lab_pin.sym} 680 340 0 0 {name=l86 lab=stage2}
C {lab_pin.sym} 720 370 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 720 340 0 1 {name=l88 lab=vdd}

T {starved inverter, pull-up limited to one
50 nA unit, long NMOS lifts its trip off the rail.
A plain inverter then restores the polarity of out} 1000 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MSTARVE l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1080 -100 0 0 {name=l38 lab=vbl}
C {lab_pin.sym} 1120 -70 0 1 {name=l39 lab=starve}
C {lab_pin.sym} 1120 -100 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 20 0 0 {name=MINVP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -10 0 1 {name=l41 lab=starve}
C {lab_pin.sym} 1080 20 0 0 {name=l42 lab=stage2}
C {lab_pin.sym} 1120 50 0 1 {name=l43 lab=stage3}
C {lab_pin.sym} 1120 20 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 140 0 0 {name=MINVN l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 110 0 1 {name=l45 lab=stage3}
C {lab_pin.sym} 1080 140 0 0 {name=l46 lab=stage2}
C {lab_pin.sym} 1120 170 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1120 140 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 20 0 0 {name=MOUTP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -10 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1280 20 0 0 {name=l58 lab=stage3}
C {lab_pin.sym} 1320 50 0 1 {name=l59 lab=out}
C {lab_pin.sym} 1320 20 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 140 0 0 {name=MOUTN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 110 0 1 {name=l61 lab=out}
C {lab_pin.sym} 1280 140 0 0 {name=l62 lab=stage3}
C {lab_pin.sym} 1320 170 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1320 140 0 1 {name=l64 lab=vss}

T {local bias for stage2's load and the starving source: a copy of
the replica's 7 nA into its own PMOS diode. stage2 and the starved
inverter swing under these gates, and on vbp the kick reached vstart
and vrst while the ramp was precharged in the node reset} 1000 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 460 0 0 {name=MBL l=16u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 430 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1080 460 0 0 {name=l90 lab=vbl}
C {lab_pin.sym} 1120 490 0 1 {name=l91 lab=vbl}
C {lab_pin.sym} 1120 460 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 580 0 0 {name=MBN l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 550 0 1 {name=l93 lab=vbl}
C {lab_pin.sym} 1080 580 0 0 {name=l94 lab=replica}
C {lab_pin.sym} 1120 610 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1120 580 0 1 {name=l96 lab=vss}

T {estimated wire loads} 1500 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 -100 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 -130 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 1500 -70 0 1 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 -100 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 -130 0 1 {name=l51 lab=mirror}
C {lab_pin.sym} 1600 -70 0 1 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 -100 0 0 {name=CW3 model=cparasitic C=24f spiceprefix=X}
C {lab_pin.sym} 1700 -130 0 1 {name=l53 lab=stage1}
C {lab_pin.sym} 1700 -70 0 1 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 -100 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 -130 0 1 {name=l55 lab=stage2}
C {lab_pin.sym} 1800 -70 0 1 {name=l56 lab=vss}
