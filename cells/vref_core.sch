v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CORE} -420 -720 0 0 0.4 0.4 {}
T {No scaling divider: with stacked devices the core's own
inflection-target voltage is 0.56 V at tt, inside 0.55 V +-3 %.} -420 -680 0 0 0.25 0.25 {}
T {R1 = R2 = 36 units of 6.24 k (225 k), R1/R3 = 6.4 at mid code} 40 -645 0 0 0.25 0.25 {}
T {M1: 15 segments of 60 u / 0.17 u in series, W/L 23.5 over 153 um2,
inversion coefficient 0.06 to 0.09 at code 31. A single long device
has a threshold near 0.18 V here, so node A would sit near 0.05 V at
ff, 85 C and M2 would lose saturation. The short segments keep the
higher threshold of a short gate with the W/L of a long one. With
0.2 u segments at this W/L node A fell to 0.135 V at ff, 85 C and M2
had 2.5 UT across it. Vth sigma of M1 against M2 is 0.35 mV.} -500 -310 0 0 0.25 0.25 {}
T {M2: four unit copies of M1, S2 = 4 S1} 340 -200 0 0 0.25 0.25 {}
T {CA with the mirror gates on node A puts the node-A pole near the node-B pole} -70 105 0 0 0.25 0.25 {}
T {TRIM} 700 -650 0 0 0.4 0.4 {}
T {R3F: 5 units of 6.24 k, then 31 LSB units of 250 ohm.
A set bit shorts its segment, so a higher code gives
a smaller R3 and a higher VREF. Code 16 gives 35.2 k.} 790 -495 0 0 0.25 0.25 {}
T {Switches 40 u / 0.13 u in eight fingers: about 20 ohm on at ss_cold.
An off switch is in parallel with its segment, and at ff, 85 C it is
still over 1 Mohm, 0.2 % of an 8-unit segment. The sg13_lv threshold
rises at short L, so minimum L gives the best on/off ratio.} 940 -330 0 0 0.25 0.25 {}
C {iopin.sym} -560 -820 0 0 {name=p1 lab=vref}
C {iopin.sym} -560 -800 0 0 {name=p2 lab=a}
C {iopin.sym} -560 -780 0 0 {name=p3 lab=b}
C {iopin.sym} -560 -760 0 0 {name=p4 lab=vss}
C {ipin.sym} -560 -740 0 0 {name=p5 lab=seg1}
C {ipin.sym} -560 -720 0 0 {name=p6 lab=seg2}
C {ipin.sym} -560 -700 0 0 {name=p7 lab=seg4}
C {ipin.sym} -560 -680 0 0 {name=p8 lab=seg8a}
C {ipin.sym} -560 -660 0 0 {name=p9 lab=seg8b}
C {ipin.sym} -560 -640 0 0 {name=p10 lab=seg8c}
C {sg13g2_pr/rppd.sym} 100 -560 0 0 {name=R1[36:1] w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -590 0 0 {name=l1 lab=vref,r1n[35:1]}
C {lab_pin.sym} 100 -530 0 0 {name=l2 lab=r1n[35:1],a}
C {sg13g2_pr/rppd.sym} 360 -560 0 0 {name=R2[36:1] w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -590 0 0 {name=l3 lab=vref,r2n[35:1]}
C {lab_pin.sym} 360 -530 0 0 {name=l4 lab=r2n[35:1],b}
C {sg13g2_pr/rppd.sym} 760 -560 0 0 {name=R3F[5:1] w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -590 0 0 {name=l5 lab=d,r3n[4:1]}
C {lab_pin.sym} 760 -530 0 0 {name=l6 lab=r3n[4:1],u[31]}
C {sg13g2_pr/rppd.sym} 760 -400 0 0 {name=RU[31:1] w=1e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -430 0 0 {name=l7 lab=u[31:1]}
C {lab_pin.sym} 760 -370 0 0 {name=l8 lab=u[30:1],vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -260 0 0 {name=M1[15:1] l=0.17u w=60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=20.4e-12 ad=20.4e-12
ps=120.7e-6 pd=120.7e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 100 -290 0 0 {name=l9 lab=a,m1n[14:1]}
C {lab_pin.sym} 60 -260 0 0 {name=l10 lab=a}
C {lab_pin.sym} 100 -230 0 0 {name=l11 lab=m1n[14:1],vss}
C {lab_pin.sym} 100 -260 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -260 0 0 {name=M2A[15:1] l=0.17u w=60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=20.4e-12 ad=20.4e-12
ps=120.7e-6 pd=120.7e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 360 -290 0 0 {name=l13 lab=b,m2an[14:1]}
C {lab_pin.sym} 320 -260 0 0 {name=l14 lab=b}
C {lab_pin.sym} 360 -230 0 0 {name=l15 lab=m2an[14:1],d}
C {lab_pin.sym} 360 -260 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -260 0 0 {name=M2B[15:1] l=0.17u w=60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=20.4e-12 ad=20.4e-12
ps=120.7e-6 pd=120.7e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 460 -290 0 0 {name=l17 lab=b,m2bn[14:1]}
C {lab_pin.sym} 420 -260 0 0 {name=l18 lab=b}
C {lab_pin.sym} 460 -230 0 0 {name=l19 lab=m2bn[14:1],d}
C {lab_pin.sym} 460 -260 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -260 0 0 {name=M2C[15:1] l=0.17u w=60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=20.4e-12 ad=20.4e-12
ps=120.7e-6 pd=120.7e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 560 -290 0 0 {name=l21 lab=b,m2cn[14:1]}
C {lab_pin.sym} 520 -260 0 0 {name=l22 lab=b}
C {lab_pin.sym} 560 -230 0 0 {name=l23 lab=m2cn[14:1],d}
C {lab_pin.sym} 560 -260 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -260 0 0 {name=M2D[15:1] l=0.17u w=60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=20.4e-12 ad=20.4e-12
ps=120.7e-6 pd=120.7e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 -290 0 0 {name=l25 lab=b,m2dn[14:1]}
C {lab_pin.sym} 620 -260 0 0 {name=l26 lab=b}
C {lab_pin.sym} 660 -230 0 0 {name=l27 lab=m2dn[14:1],d}
C {lab_pin.sym} 660 -260 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 120 0 0 {name=CA model=cap_cmim w=26.0e-6 l=26.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 90 0 0 {name=l29 lab=a}
C {lab_pin.sym} -200 150 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MS8C l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
as=8.5e-12 ad=6.8e-12
ps=13.4e-6 pd=2.7e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -230 0 0 {name=l31 lab=u[31]}
C {lab_pin.sym} 980 -200 0 0 {name=l32 lab=seg8c}
C {lab_pin.sym} 1020 -170 0 0 {name=l33 lab=u[23]}
C {lab_pin.sym} 1020 -200 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -200 0 0 {name=MS8B l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
as=8.5e-12 ad=6.8e-12
ps=13.4e-6 pd=2.7e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 -230 0 0 {name=l35 lab=u[23]}
C {lab_pin.sym} 1120 -200 0 0 {name=l36 lab=seg8b}
C {lab_pin.sym} 1160 -170 0 0 {name=l37 lab=u[15]}
C {lab_pin.sym} 1160 -200 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -200 0 0 {name=MS8A l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
as=8.5e-12 ad=6.8e-12
ps=13.4e-6 pd=2.7e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 -230 0 0 {name=l39 lab=u[15]}
C {lab_pin.sym} 1260 -200 0 0 {name=l40 lab=seg8a}
C {lab_pin.sym} 1300 -170 0 0 {name=l41 lab=u[7]}
C {lab_pin.sym} 1300 -200 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -60 0 0 {name=MS4 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
as=8.5e-12 ad=6.8e-12
ps=13.4e-6 pd=2.7e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -90 0 0 {name=l43 lab=u[7]}
C {lab_pin.sym} 980 -60 0 0 {name=l44 lab=seg4}
C {lab_pin.sym} 1020 -30 0 0 {name=l45 lab=u[3]}
C {lab_pin.sym} 1020 -60 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -60 0 0 {name=MS2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
as=8.5e-12 ad=6.8e-12
ps=13.4e-6 pd=2.7e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 -90 0 0 {name=l47 lab=u[3]}
C {lab_pin.sym} 1120 -60 0 0 {name=l48 lab=seg2}
C {lab_pin.sym} 1160 -30 0 0 {name=l49 lab=u[1]}
C {lab_pin.sym} 1160 -60 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -60 0 0 {name=MS1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
as=8.5e-12 ad=6.8e-12
ps=13.4e-6 pd=2.7e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 -90 0 0 {name=l51 lab=u[1]}
C {lab_pin.sym} 1260 -60 0 0 {name=l52 lab=seg1}
C {lab_pin.sym} 1300 -30 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1300 -60 0 1 {name=l54 lab=vss}
