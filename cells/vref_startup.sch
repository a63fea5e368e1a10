v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CORE-CURRENT DETECTOR} -300 -460 0 0 0.4 0.4 {}
T {MC is a copy of M1 at a quarter of its width, MD a mirror of the OTA bias.
The bias comes from MTR, whose degeneration lowers it against the core
current as the core comes up, so MC wins at about a fifth of the working
core current and holds DET near VSS with 1.7 times the MD current.} -300 -420 0 0 0.25 0.25 {}
T {MW: weak pull-up, three 0.15 u / 60 u in series, for the zero-current state} -300 -320 0 0 0.25 0.25 {}
T {KICK} 200 -460 0 0 0.4 0.4 {}
T {MK 0.15 u / 40 u sinks about 0.5 uA from VG2 with DET high.
L = 40 u keeps its leakage into VG2 low at 85 C.} 200 -420 0 0 0.25 0.25 {}
T {MH holds DET low in power-down} -300 120 0 0 0.25 0.25 {}
C {iopin.sym} -420 -540 0 0 {name=p1 lab=vdd}
C {iopin.sym} -420 -520 0 0 {name=p2 lab=vss}
C {ipin.sym} -420 -500 0 0 {name=p3 lab=a}
C {iopin.sym} -420 -480 0 0 {name=p4 lab=vg2}
C {ipin.sym} -420 -460 0 0 {name=p5 lab=pd}
C {ipin.sym} -420 -440 0 0 {name=p6 lab=pd_n}
C {iopin.sym} -420 -420 0 0 {name=p7 lab=ntr}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -180 0 0 {name=MD l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102e-12 ad=0.102e-12
ps=1.28e-6 pd=1.28e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 -210 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -220 -180 0 0 {name=l2 lab=ntr}
C {lab_pin.sym} -180 -150 0 0 {name=l3 lab=det}
C {lab_pin.sym} -180 -180 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MW[3:1] l=60u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051e-12 ad=0.051e-12
ps=0.98e-6 pd=0.98e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -210 0 0 {name=l5 lab=mwn[2:1],vdd}
C {lab_pin.sym} -20 -180 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 20 -150 0 0 {name=l7 lab=det,mwn[2:1]}
C {lab_pin.sym} 20 -180 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -20 0 0 {name=MC[15:1] l=0.2u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=13.6e-12 ad=13.6e-12
ps=80.68e-6 pd=80.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 -50 0 0 {name=l9 lab=det,mcn[14:1]}
C {lab_pin.sym} -220 -20 0 0 {name=l10 lab=a}
C {lab_pin.sym} -180 10 0 0 {name=l11 lab=mcn[14:1],vss}
C {lab_pin.sym} -180 -20 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -20 0 0 {name=MH l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102e-12 ad=0.102e-12
ps=1.28e-6 pd=1.28e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 0 -50 0 0 {name=l13 lab=det}
C {lab_pin.sym} -40 -20 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 0 10 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 0 -20 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -100 0 0 {name=MK[2:1] l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051e-12 ad=0.051e-12
ps=0.98e-6 pd=0.98e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 -130 0 0 {name=l17 lab=vg2,mkn[1:1]}
C {lab_pin.sym} 240 -100 0 0 {name=l18 lab=det}
C {lab_pin.sym} 280 -70 0 0 {name=l19 lab=mkn[1:1],vss}
C {lab_pin.sym} 280 -100 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -100 0 0 {name=MKB l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051e-12 ad=0.051e-12
ps=0.98e-6 pd=0.98e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 -130 0 0 {name=l21 lab=ntr}
C {lab_pin.sym} 440 -100 0 0 {name=l22 lab=det}
C {lab_pin.sym} 480 -70 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 480 -100 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=CK model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l25 lab=pd_n}
C {lab_pin.sym} 600 -70 0 0 {name=l26 lab=det}
C {sg13g2_pr/cap_cpara.sym} 400 60 0 0 {name=CWDET model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 30 0 0 {name=l27 lab=det}
C {lab_pin.sym} 400 90 0 0 {name=l28 lab=vss}
