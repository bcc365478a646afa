v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tonslope node} 0 -360 0 0 0.6 0.6 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vss}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=int}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=vrst}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=rst}

T {1 pF, with the photodiode's 1 pF gives 2 pF
and 50 mV full scale} 200 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CINT model=cap_cmim w=25.75e-6 l=25.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l1 lab=int}
C {lab_pin.sym} 300 30 0 1 {name=l2 lab=vss}

T {small switch, no dummy: a dummy on int would need its gate at vdd
through the hold to cancel, and the off switch's own gate tunnelling
takes the reset's whole share of the leakage at fast_hot} 500 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MRST l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l3 lab=vrst}
C {lab_pin.sym} 580 0 0 0 {name=l4 lab=rst}
C {lab_pin.sym} 620 30 0 1 {name=l5 lab=int}
C {lab_pin.sym} 620 0 0 1 {name=l6 lab=vss}

T {estimated wire load} 1100 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CW1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l11 lab=int}
C {lab_pin.sym} 1200 30 0 1 {name=l12 lab=vss}
