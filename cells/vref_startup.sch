v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by cells/vref_startup_sch.py from the sizes at its top: edit the script, not this file.} -420 -600 0 0 0.25 0.25 {}
T {CORE-CURRENT DETECTOR} -300 -460 0 0 0.4 0.4 {}
T {MC: three 20 u / 0.17 u segments with the gate on node A. In DC it carries
0.85 to 1.15 times the M1 current over the corners, with a fifth of the
segments and a third of the width of an M1 copy, so DET sees far less
stack charge and the A node far less gate load.} -300 -420 0 0 0.25 0.25 {}
T {MW: 0.15 u / 90 u, about 60 nA at tt with DET at mid supply. Like M1,
it draws more at ff_hot and less at ss_cold, so the DC trip stays near
5 % of the working core current at all three corners.} -300 -340 0 0 0.25 0.25 {}
T {CK: 4 u square, lifts DET at the pd release. A 16 u plate loads
DET with about 0.5 pF and makes it fall microseconds late.} -300 -270 0 0 0.25 0.25 {}
T {MH holds DET low in power-down, so MC has no voltage across it
there and its 0.17 u gates do not leak.} -300 120 0 0 0.25 0.25 {}
T {BUFFER} -300 220 0 0 0.4 0.4 {}
T {Two inverters of 0.5 u gates. Their inputs sit at a rail at the working
point and in power-down, so they draw no static current.} -300 260 0 0 0.25 0.25 {}
T {MIN is 0.15 u / 2 u so that the first inverter trips above half the
supply. With a lower trip the kick could fire while DET stayed under the
half-supply mark, and the release was never seen at ff_hot.} -300 500 0 0 0.25 0.25 {}
T {KICK} 200 -460 0 0 0.4 0.4 {}
T {MK: two 0.15 u / 48 u in series, gate on KICK at the full supply.
Nearly flat over the corners. With the extracted core and OTA, 60 u
took 10.6 to 10.9 us to wake at ss_cold and 50 u 9.9 us; 45 u overshot
by 4.5 to 5 % at tt, 40 u by 12 %, 30 u by 14 % at ss_cold.} 200 -420 0 0 0.25 0.25 {}
T {MKB pulls NTR from KB rather than KICK, so the OTA stays biased for a
few microseconds after the release while node A catches up with VREF.
KB is charged by MFP during the kick and drained by MFN, about 0.1 uA,
into CF (10 u square). MFR clears KB in power-down. With MKB on KICK
the wake overshot by 7 to 10 % at tt. CF of 5, 7, 16 and 25 u
square overshot more at ff_hot than 10 u (10 to 53 % against 7.6 %).} 200 -340 0 0 0.25 0.25 {}
T {MFN takes its gate from PD_N, not VDD: its 27 um2 of inverted gate
tunnels about 170 nA at ff_hot, which would swamp the power-down budget.} 200 -220 0 0 0.25 0.25 {}
C {iopin.sym} -420 -540 0 0 {name=p1 lab=vdd}
C {iopin.sym} -420 -520 0 0 {name=p2 lab=vss}
C {ipin.sym} -420 -500 0 0 {name=p3 lab=a}
C {iopin.sym} -420 -480 0 0 {name=p4 lab=vg2}
C {ipin.sym} -420 -460 0 0 {name=p5 lab=pd}
C {ipin.sym} -420 -440 0 0 {name=p6 lab=pd_n}
C {iopin.sym} -420 -420 0 0 {name=p7 lab=ntr}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MW l=90u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051e-12 ad=0.051e-12
ps=0.98e-6 pd=0.98e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -210 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -180 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 -150 0 0 {name=l3 lab=det}
C {lab_pin.sym} 20 -180 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -20 0 0 {name=MC[3:1] l=0.17u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=6.8e-12 ad=6.8e-12
ps=40.68e-6 pd=40.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 -50 0 0 {name=l5 lab=det,mcn[2:1]}
C {lab_pin.sym} -220 -20 0 0 {name=l6 lab=a}
C {lab_pin.sym} -180 10 0 0 {name=l7 lab=mcn[2:1],vss}
C {lab_pin.sym} -180 -20 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -20 0 0 {name=MH l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102e-12 ad=0.102e-12
ps=1.28e-6 pd=1.28e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 0 -50 0 0 {name=l9 lab=det}
C {lab_pin.sym} -40 -20 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 0 10 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 0 -20 0 1 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 -20 0 0 {name=CK model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -50 0 0 {name=l13 lab=pd_n}
C {lab_pin.sym} 100 10 0 0 {name=l14 lab=det}
C {sg13g2_pr/cap_cpara.sym} 400 60 0 0 {name=CWDET model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 30 0 0 {name=l15 lab=det}
C {lab_pin.sym} 400 90 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 320 0 0 {name=MIP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102e-12 ad=0.102e-12
ps=1.28e-6 pd=1.28e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 290 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -220 320 0 0 {name=l18 lab=det}
C {lab_pin.sym} -180 350 0 0 {name=l19 lab=detb}
C {lab_pin.sym} -180 320 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 420 0 0 {name=MIN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051e-12 ad=0.051e-12
ps=0.98e-6 pd=0.98e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 390 0 0 {name=l21 lab=detb}
C {lab_pin.sym} -220 420 0 0 {name=l22 lab=det}
C {lab_pin.sym} -180 450 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -180 420 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MJP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102e-12 ad=0.102e-12
ps=1.28e-6 pd=1.28e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=detb}
C {lab_pin.sym} 20 350 0 0 {name=l27 lab=kick}
C {lab_pin.sym} 20 320 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MJN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051e-12 ad=0.051e-12
ps=0.98e-6 pd=0.98e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 390 0 0 {name=l29 lab=kick}
C {lab_pin.sym} -20 420 0 0 {name=l30 lab=detb}
C {lab_pin.sym} 20 450 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -100 0 0 {name=MK[2:1] l=48u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051e-12 ad=0.051e-12
ps=0.98e-6 pd=0.98e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 -130 0 0 {name=l33 lab=vg2,mkn[1:1]}
C {lab_pin.sym} 240 -100 0 0 {name=l34 lab=kick}
C {lab_pin.sym} 280 -70 0 0 {name=l35 lab=mkn[1:1],vss}
C {lab_pin.sym} 280 -100 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -260 0 0 {name=MFP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102e-12 ad=0.102e-12
ps=1.28e-6 pd=1.28e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 -290 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 440 -260 0 0 {name=l38 lab=detb}
C {lab_pin.sym} 480 -230 0 0 {name=l39 lab=kb}
C {lab_pin.sym} 480 -260 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -100 0 0 {name=MFN[3:1] l=60u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051e-12 ad=0.051e-12
ps=0.98e-6 pd=0.98e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 -130 0 0 {name=l41 lab=kb,mfnn[2:1]}
C {lab_pin.sym} 440 -100 0 0 {name=l42 lab=pd_n}
C {lab_pin.sym} 480 -70 0 0 {name=l43 lab=mfnn[2:1],vss}
C {lab_pin.sym} 480 -100 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -100 0 0 {name=MFR l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102e-12 ad=0.102e-12
ps=1.28e-6 pd=1.28e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 -130 0 0 {name=l45 lab=kb}
C {lab_pin.sym} 620 -100 0 0 {name=l46 lab=pd}
C {lab_pin.sym} 660 -70 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 660 -100 0 1 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 -100 0 0 {name=CF model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -130 0 0 {name=l49 lab=kb}
C {lab_pin.sym} 800 -70 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=MKB l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102e-12 ad=0.102e-12
ps=1.28e-6 pd=1.28e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 70 0 0 {name=l51 lab=ntr}
C {lab_pin.sym} 440 100 0 0 {name=l52 lab=kb}
C {lab_pin.sym} 480 130 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 480 100 0 1 {name=l54 lab=vss}
