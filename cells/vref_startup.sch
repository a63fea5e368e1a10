v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CORE-CURRENT DETECTOR} -300 -360 0 0 0.4 0.4 {}
T {MC is an exact copy of M1, MD a 0.15 u / 30 u source of 0.19 uA at tt.
The kick releases when the core current passes 0.44 of nominal at tt,
0.29 at ss_cold and 0.31 at ff_hot.} -300 -320 0 0 0.25 0.25 {}
T {KICK} 200 -360 0 0 0.4 0.4 {}
T {MK 0.15 u / 40 u sinks about 0.5 uA from VG2 with DET high,
which slews VREF at about 1 V/us through CC.
L = 40 u keeps its leakage into VG2 low at 85 C.} 200 -320 0 0 0.25 0.25 {}
T {MH holds DET low in power-down} -300 120 0 0 0.25 0.25 {}
C {iopin.sym} -420 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -420 -420 0 0 {name=p2 lab=vss}
C {ipin.sym} -420 -400 0 0 {name=p3 lab=a}
C {iopin.sym} -420 -380 0 0 {name=p4 lab=vg2}
C {ipin.sym} -420 -360 0 0 {name=p5 lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -180 0 0 {name=MD l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=5.1e-14 ad=5.1e-14 ps=0.98e-6 pd=0.98e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 -210 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -220 -180 0 0 {name=l2 lab=pd}
C {lab_pin.sym} -180 -150 0 0 {name=l3 lab=det}
C {lab_pin.sym} -180 -180 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -20 0 0 {name=MC l=11u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.72e-12 ad=2.72e-12 ps=16.68e-6 pd=16.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 -50 0 0 {name=l5 lab=det}
C {lab_pin.sym} -220 -20 0 0 {name=l6 lab=a}
C {lab_pin.sym} -180 10 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -180 -20 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -20 0 0 {name=MH l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02e-13 ad=1.02e-13 ps=1.28e-6 pd=1.28e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 0 -50 0 0 {name=l9 lab=det}
C {lab_pin.sym} -40 -20 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 0 10 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 0 -20 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -100 0 0 {name=MK l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.1e-14 ad=5.1e-14 ps=0.98e-6 pd=0.98e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 -130 0 0 {name=l13 lab=vg2}
C {lab_pin.sym} 240 -100 0 0 {name=l14 lab=det}
C {lab_pin.sym} 280 -70 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 280 -100 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 60 0 0 {name=CWDET model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 30 0 0 {name=l17 lab=det}
C {lab_pin.sym} 400 90 0 0 {name=l18 lab=vss}
