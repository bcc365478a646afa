v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tonslope steering} 0 -400 0 0 0.6 0.6 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=pd}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=ical}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=vbp}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=int}
C {iopin.sym} -200 -20 0 0 {name=p7 lab=vclamp}
C {iopin.sym} -200 10 0 0 {name=p8 lab=pd_int}
C {iopin.sym} -200 40 0 0 {name=p9 lab=pd_clamp}
C {iopin.sym} -200 70 0 0 {name=p10 lab=cal_int}
C {iopin.sym} -200 100 0 0 {name=p11 lab=cal_dump}

T {common gate on ICAL. MCLA, a diode of MCAL's size fed about 5 nA by MCLB,
fixes its gate, so the pin sits 70 to 125 mV up at every corner, MCAL keeps
over 150 mV across it and the pin follows cal by 1/250. No loop} 0 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -180 0 0 {name=MCAL l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -210 0 1 {name=l1 lab=cal}
C {lab_pin.sym} 80 -180 0 0 {name=l2 lab=cal_gate}
C {lab_pin.sym} 120 -150 0 1 {name=l3 lab=ical}
C {lab_pin.sym} 120 -180 0 1 {name=l4 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 -50 0 0 {name=MCLA l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -80 0 1 {name=l103 lab=cal_gate}
C {lab_pin.sym} 80 -50 0 0 {name=l104 lab=cal_gate}
C {lab_pin.sym} 120 -20 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 120 -50 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 80 0 0 {name=MCLB l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 50 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 80 80 0 0 {name=l108 lab=vbp}
C {lab_pin.sym} 120 110 0 1 {name=l109 lab=cal_gate}
C {lab_pin.sym} 120 80 0 1 {name=l110 lab=vdd}

T {switches: smallest devices. pd reaches int as a T: a transmission gate to
pd_mid, then one NMOS onto int, with pd_mid shunted to vclamp while pd_int is low.
cal joins pd_mid through its own T (a transmission gate to cal_mid, then MCLIT),
so the one NMOS on int switches with pd_int in every conversion and the cal_int edge
never lands on int directly. In the hold
the only device on int is an off NMOS with both sides near the node's level} 400 -400 0 0 0.2 0.2 {}
T {pd to int} 400 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -150 0 0 {name=MPDIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l5 lab=pd}
C {lab_pin.sym} 480 -150 0 0 {name=l6 lab=pd_int}
C {lab_pin.sym} 520 -120 0 1 {name=l7 lab=pd_mid}
C {lab_pin.sym} 520 -150 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -30 0 0 {name=MPDIP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -60 0 1 {name=l9 lab=pd}
C {lab_pin.sym} 480 -30 0 0 {name=l10 lab=pd_int_b}
C {lab_pin.sym} 520 0 0 1 {name=l11 lab=pd_mid}
C {lab_pin.sym} 520 -30 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 90 0 0 {name=MPDIS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 60 0 1 {name=l73 lab=pd_mid}
C {lab_pin.sym} 480 90 0 0 {name=l74 lab=pd_int}
C {lab_pin.sym} 520 120 0 1 {name=l75 lab=int}
C {lab_pin.sym} 520 90 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 90 0 0 {name=MPDSH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 60 0 1 {name=l77 lab=pd_mid}
C {lab_pin.sym} 630 90 0 0 {name=l78 lab=pd_int_b}
C {lab_pin.sym} 670 120 0 1 {name=l79 lab=vclamp}
C {lab_pin.sym} 670 90 0 1 {name=l80 lab=vss}

T {54 fF on pd_mid takes part of the inner NMOS's and MCLIT's charge at the
pd_int fall, so that edge offsets the reset charge that the two resets do not cancel} 700 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 230 0 0 {name=CMID model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 200 0 1 {name=l93 lab=pd_mid}
C {lab_pin.sym} 800 260 0 1 {name=l94 lab=vss}

T {pd to clamp} 800 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=MPDCN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l13 lab=pd}
C {lab_pin.sym} 880 -150 0 0 {name=l14 lab=pd_clamp}
C {lab_pin.sym} 920 -120 0 1 {name=l15 lab=vclamp}
C {lab_pin.sym} 920 -150 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -30 0 0 {name=MPDCP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -60 0 1 {name=l17 lab=pd}
C {lab_pin.sym} 880 -30 0 0 {name=l18 lab=pd_clamp_b}
C {lab_pin.sym} 920 0 0 1 {name=l19 lab=vclamp}
C {lab_pin.sym} 920 -30 0 1 {name=l20 lab=vdd}

T {cal to int} 1200 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -150 0 0 {name=MCLIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 1 {name=l21 lab=cal}
C {lab_pin.sym} 1280 -150 0 0 {name=l22 lab=cal_int}
C {lab_pin.sym} 1320 -120 0 1 {name=l23 lab=cal_mid}
C {lab_pin.sym} 1320 -150 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -30 0 0 {name=MCLIP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -60 0 1 {name=l25 lab=cal}
C {lab_pin.sym} 1280 -30 0 0 {name=l26 lab=cal_int_b}
C {lab_pin.sym} 1320 0 0 1 {name=l27 lab=cal_mid}
C {lab_pin.sym} 1320 -30 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 90 0 0 {name=MCLSH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 60 0 1 {name=l85 lab=cal_sh}
C {lab_pin.sym} 1430 90 0 0 {name=l86 lab=cal_int_b}
C {lab_pin.sym} 1470 120 0 1 {name=l87 lab=vclamp}
C {lab_pin.sym} 1470 90 0 1 {name=l88 lab=vss}

T {MCLIT joins cal_mid to pd_mid in every integration, so the node is the same
with ICAL on it or dumped. The shunt lets go while either path is on, and its
pd_int_b half sits on cal_mid to keep cal_int_b off the node in conversion B.
An on NMOS tunnels about 1.4 pA from its gate into the node at ff and 70 C, so
MCLIN is the only NMOS that conversion A alone turns on, and none on cal_int
stands beside MCLIT} 1200 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 90 0 0 {name=MCLIT l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 60 0 1 {name=l95 lab=cal_mid}
C {lab_pin.sym} 1580 90 0 0 {name=l96 lab=pd_int}
C {lab_pin.sym} 1620 120 0 1 {name=l97 lab=pd_mid}
C {lab_pin.sym} 1620 90 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 90 0 0 {name=MCLSU l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 60 0 1 {name=l99 lab=cal_mid}
C {lab_pin.sym} 1730 90 0 0 {name=l100 lab=pd_int_b}
C {lab_pin.sym} 1770 120 0 1 {name=l101 lab=cal_sh}
C {lab_pin.sym} 1770 90 0 1 {name=l102 lab=vss}

T {cal to dump. An NMOS alone, because a PMOS half here leaks from its gate
and n-well into cal, which is on the node in conversion A} 1600 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -150 0 0 {name=MCLDN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -180 0 1 {name=l29 lab=cal}
C {lab_pin.sym} 1680 -150 0 0 {name=l30 lab=cal_dump}
C {lab_pin.sym} 1720 -120 0 1 {name=l31 lab=vclamp}
C {lab_pin.sym} 1720 -150 0 1 {name=l32 lab=vss}

T {own complements: minimum inverters, one for each control but cal_dump} 400 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=MI1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 480 300 0 0 {name=l38 lab=pd_int}
C {lab_pin.sym} 520 330 0 1 {name=l39 lab=pd_int_b}
C {lab_pin.sym} 520 300 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 420 0 0 {name=MI1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 390 0 1 {name=l41 lab=pd_int_b}
C {lab_pin.sym} 480 420 0 0 {name=l42 lab=pd_int}
C {lab_pin.sym} 520 450 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 520 420 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MI2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=l46 lab=pd_clamp}
C {lab_pin.sym} 920 330 0 1 {name=l47 lab=pd_clamp_b}
C {lab_pin.sym} 920 300 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 420 0 0 {name=MI2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 390 0 1 {name=l49 lab=pd_clamp_b}
C {lab_pin.sym} 880 420 0 0 {name=l50 lab=pd_clamp}
C {lab_pin.sym} 920 450 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 920 420 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=MI3P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1280 300 0 0 {name=l54 lab=cal_int}
C {lab_pin.sym} 1320 330 0 1 {name=l55 lab=cal_int_b}
C {lab_pin.sym} 1320 300 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 420 0 0 {name=MI3N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 390 0 1 {name=l57 lab=cal_int_b}
C {lab_pin.sym} 1280 420 0 0 {name=l58 lab=cal_int}
C {lab_pin.sym} 1320 450 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1320 420 0 1 {name=l60 lab=vss}

T {estimated wire loads} 2000 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 -150 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 -180 0 1 {name=l69 lab=cal}
C {lab_pin.sym} 2100 -120 0 1 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 -150 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2200 -180 0 1 {name=l71 lab=pd}
C {lab_pin.sym} 2200 -120 0 1 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 -150 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2300 -180 0 1 {name=l89 lab=pd_mid}
C {lab_pin.sym} 2300 -120 0 1 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 -150 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 -180 0 1 {name=l91 lab=cal_mid}
C {lab_pin.sym} 2400 -120 0 1 {name=l92 lab=vss}
