v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SCALING DIVIDER} -420 -520 0 0 0.4 0.4 {}
T {RT 72 k, RB 100 k: VREF = 1.72 V(T) plus the core current in RT.
The core's own inflection-target voltage is 0.29 V at tt, far below
0.55 V, so the loop regulates VREF and the core hangs from the tap T.} -420 -480 0 0 0.25 0.25 {}
T {CORE} 120 -520 0 0 0.4 0.4 {}
T {R1 = R2 = 230 k, set with RT for the 30 C inflection at mid code} 120 -480 0 0 0.25 0.25 {}
T {M1 88 um2, 0.42 mV Vth sigma.
L = 11 u keeps VGS1 near 0.2 V at 0.4 uA,
so M2 keeps 3 UT of VDS at 85 C} 40 -130 0 0 0.25 0.25 {}
T {M2: four unit copies of M1, S2 = 4 S1} 300 -130 0 0 0.25 0.25 {}
T {CA 1 pF with the mirror gates on node A:
puts the node-A pole near the node-B pole} -340 120 0 0 0.25 0.25 {}
T {TRIM} 700 -520 0 0 0.4 0.4 {}
T {R3F 106 k fixed, then 31 units of 841 ohm.
A set bit shorts its segment, so a higher code gives
a smaller R3 and a higher VREF. Code 16 gives 118.5 k.} 700 -480 0 0 0.25 0.25 {}
T {Switches 20 u / 0.13 u in four fingers: about 40 ohm on at ss_cold,
over 2 Mohm off at ff_hot. An off switch is in parallel with its
segment, and wider or longer devices leaked enough at ff_hot to
break the code curve. The sg13_lv threshold rises at short L,
so minimum L gives the best on/off ratio. No switch sees more
than 13 mV, in power-down too, so L = 0.5 u is not needed.} 1080 -330 0 0 0.25 0.25 {}
T {WIRE LOADS} -420 300 0 0 0.4 0.4 {}
C {iopin.sym} -560 -620 0 0 {name=p1 lab=vref}
C {iopin.sym} -560 -600 0 0 {name=p2 lab=a}
C {iopin.sym} -560 -580 0 0 {name=p3 lab=b}
C {iopin.sym} -560 -560 0 0 {name=p4 lab=vss}
C {ipin.sym} -560 -540 0 0 {name=p5 lab=seg1}
C {ipin.sym} -560 -520 0 0 {name=p6 lab=seg2}
C {ipin.sym} -560 -500 0 0 {name=p7 lab=seg4}
C {ipin.sym} -560 -480 0 0 {name=p8 lab=seg8a}
C {ipin.sym} -560 -460 0 0 {name=p9 lab=seg8b}
C {ipin.sym} -560 -440 0 0 {name=p10 lab=seg8c}
C {sg13g2_pr/rppd.sym} -300 -360 0 0 {name=RT w=1e-6 l=277e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -390 0 0 {name=l1 lab=vref}
C {lab_pin.sym} -300 -330 0 0 {name=l2 lab=t}
C {sg13g2_pr/rppd.sym} -300 -220 0 0 {name=RB w=1e-6 l=384e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -250 0 0 {name=l3 lab=t}
C {lab_pin.sym} -300 -190 0 0 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 100 -360 0 0 {name=R1 w=1e-6 l=884e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -390 0 0 {name=l5 lab=t}
C {lab_pin.sym} 100 -330 0 0 {name=l6 lab=a}
C {sg13g2_pr/rppd.sym} 360 -360 0 0 {name=R2 w=1e-6 l=884e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -390 0 0 {name=l7 lab=t}
C {lab_pin.sym} 360 -330 0 0 {name=l8 lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -200 0 0 {name=M1 l=11u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.72e-12 ad=2.72e-12 ps=16.68e-6 pd=16.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 100 -230 0 0 {name=l9 lab=a}
C {lab_pin.sym} 60 -200 0 0 {name=l10 lab=a}
C {lab_pin.sym} 100 -170 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 100 -200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -200 0 0 {name=M2A l=11u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.72e-12 ad=2.72e-12 ps=16.68e-6 pd=16.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 360 -230 0 0 {name=l13 lab=b}
C {lab_pin.sym} 320 -200 0 0 {name=l14 lab=b}
C {lab_pin.sym} 360 -170 0 0 {name=l15 lab=d}
C {lab_pin.sym} 360 -200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -200 0 0 {name=M2B l=11u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.72e-12 ad=2.72e-12 ps=16.68e-6 pd=16.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 460 -230 0 0 {name=l17 lab=b}
C {lab_pin.sym} 420 -200 0 0 {name=l18 lab=b}
C {lab_pin.sym} 460 -170 0 0 {name=l19 lab=d}
C {lab_pin.sym} 460 -200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -200 0 0 {name=M2C l=11u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.72e-12 ad=2.72e-12 ps=16.68e-6 pd=16.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 560 -230 0 0 {name=l21 lab=b}
C {lab_pin.sym} 520 -200 0 0 {name=l22 lab=b}
C {lab_pin.sym} 560 -170 0 0 {name=l23 lab=d}
C {lab_pin.sym} 560 -200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -200 0 0 {name=M2D l=11u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.72e-12 ad=2.72e-12 ps=16.68e-6 pd=16.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 -230 0 0 {name=l25 lab=b}
C {lab_pin.sym} 620 -200 0 0 {name=l26 lab=b}
C {lab_pin.sym} 660 -170 0 0 {name=l27 lab=d}
C {lab_pin.sym} 660 -200 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 80 0 0 {name=CA model=cap_cmim w=26.0e-6 l=26.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 50 0 0 {name=l29 lab=a}
C {lab_pin.sym} -200 110 0 0 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 760 -360 0 0 {name=R3F w=1e-6 l=412e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -390 0 0 {name=l31 lab=d}
C {lab_pin.sym} 760 -330 0 0 {name=l32 lab=u[31]}
C {sg13g2_pr/rppd.sym} 760 -200 0 0 {name=RU[30:1] w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -230 0 0 {name=l33 lab=u[31:2]}
C {lab_pin.sym} 760 -170 0 0 {name=l34 lab=u[30:1]}
C {sg13g2_pr/rppd.sym} 760 -60 0 0 {name=RU0 w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -90 0 0 {name=l35 lab=u[1]}
C {lab_pin.sym} 760 -30 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MS8C l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.1e-12 ad=3.4e-12 ps=11.4e-6 pd=1.4e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -230 0 0 {name=l37 lab=u[31]}
C {lab_pin.sym} 980 -200 0 0 {name=l38 lab=seg8c}
C {lab_pin.sym} 1020 -170 0 0 {name=l39 lab=u[23]}
C {lab_pin.sym} 1020 -200 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -200 0 0 {name=MS8B l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.1e-12 ad=3.4e-12 ps=11.4e-6 pd=1.4e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 -230 0 0 {name=l41 lab=u[23]}
C {lab_pin.sym} 1120 -200 0 0 {name=l42 lab=seg8b}
C {lab_pin.sym} 1160 -170 0 0 {name=l43 lab=u[15]}
C {lab_pin.sym} 1160 -200 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -200 0 0 {name=MS8A l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.1e-12 ad=3.4e-12 ps=11.4e-6 pd=1.4e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 -230 0 0 {name=l45 lab=u[15]}
C {lab_pin.sym} 1260 -200 0 0 {name=l46 lab=seg8a}
C {lab_pin.sym} 1300 -170 0 0 {name=l47 lab=u[7]}
C {lab_pin.sym} 1300 -200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -60 0 0 {name=MS4 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.1e-12 ad=3.4e-12 ps=11.4e-6 pd=1.4e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -90 0 0 {name=l49 lab=u[7]}
C {lab_pin.sym} 980 -60 0 0 {name=l50 lab=seg4}
C {lab_pin.sym} 1020 -30 0 0 {name=l51 lab=u[3]}
C {lab_pin.sym} 1020 -60 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -60 0 0 {name=MS2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.1e-12 ad=3.4e-12 ps=11.4e-6 pd=1.4e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 -90 0 0 {name=l53 lab=u[3]}
C {lab_pin.sym} 1120 -60 0 0 {name=l54 lab=seg2}
C {lab_pin.sym} 1160 -30 0 0 {name=l55 lab=u[1]}
C {lab_pin.sym} 1160 -60 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -60 0 0 {name=MS1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.1e-12 ad=3.4e-12 ps=11.4e-6 pd=1.4e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 -90 0 0 {name=l57 lab=u[1]}
C {lab_pin.sym} 1260 -60 0 0 {name=l58 lab=seg1}
C {lab_pin.sym} 1300 -30 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1300 -60 0 1 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -400 400 0 0 {name=CWV model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -400 370 0 0 {name=l61 lab=vref}
C {lab_pin.sym} -400 430 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -300 400 0 0 {name=CWT model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} -300 370 0 0 {name=l63 lab=t}
C {lab_pin.sym} -300 430 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -200 400 0 0 {name=CWA model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -200 370 0 0 {name=l65 lab=a}
C {lab_pin.sym} -200 430 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 400 0 0 {name=CWB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -100 370 0 0 {name=l67 lab=b}
C {lab_pin.sym} -100 430 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=CWD model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l69 lab=d}
C {lab_pin.sym} 0 430 0 0 {name=l70 lab=vss}
