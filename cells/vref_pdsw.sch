v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -880 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -860 0 0 {name=p3 lab=pd}
C {opin.sym} -900 -840 0 0 {name=p4 lab=pds}
C {ipin.sym} -900 -820 0 0 {name=p5 lab=pd_n}
C {iopin.sym} -900 -800 0 0 {name=p6 lab=vg2}
C {iopin.sym} -900 -780 0 0 {name=p7 lab=vref}
C {iopin.sym} -900 -760 0 0 {name=p8 lab=a}
C {iopin.sym} -900 -740 0 0 {name=p9 lab=b}
C {iopin.sym} -900 -720 0 0 {name=p10 lab=ntr}
C {iopin.sym} -900 -700 0 0 {name=p11 lab=ntrs}
C {iopin.sym} -900 -680 0 0 {name=p12 lab=nsd}
C {iopin.sym} -900 -660 0 0 {name=p13 lab=vbn}
C {iopin.sym} -900 -640 0 0 {name=p14 lab=vbp}
C {iopin.sym} -900 -620 0 0 {name=p15 lab=x}
C {iopin.sym} -900 -600 0 0 {name=p16 lab=nz}
T {MINIMUM POWER-DOWN} -700 -760 0 0 0.4 0.4 {}
T {PDS = PD or (PDS and HOLD). PDS rising kicks TM up through CTM
(16 u square); MTMN, a diode, bleeds it down, and PDS cannot fall
before TM drops below the trip of ITM, so a pd pulse gives PDS at
least the minimum power-down, longer than the slowest reset below.
The hold closes only once H2 rises, so the loop pd, Q_N, PDS, TM,
HOLD_N, H2 must be shorter than the pulse: IQP (2 u) charges CTM,
NQNA and ITMN are 0.3 u and the NH stack 1.2 u for that. With the
first sizes (0.6 u, 0.15 u, 0.6 u) the extracted block lost a 10 ns
pulse at ss_cold. MTMN is a diode rather than a
gate on VDD, because an NMOS gate on VDD tunnels about 8 nA/um2 at
ff_hot. MTMR brings TM back to VSS after the release, since the fall
of PDS kicks it below ground.} -700 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -500 0 0 {name=ITMP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102e-12 ad=0.102e-12
ps=1.28e-6 pd=1.28e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 -530 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -620 -500 0 0 {name=l2 lab=tm}
C {lab_pin.sym} -580 -470 0 0 {name=l3 lab=hold_n}
C {lab_pin.sym} -580 -500 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -370 0 0 {name=ITMN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102e-12 ad=0.102e-12
ps=1.28e-6 pd=1.28e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 -400 0 0 {name=l5 lab=hold_n}
C {lab_pin.sym} -620 -370 0 0 {name=l6 lab=tm}
C {lab_pin.sym} -580 -340 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -580 -370 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -500 0 0 {name=NHPA l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.408e-12 ad=0.408e-12
ps=3.08e-6 pd=3.08e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -530 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -320 -500 0 0 {name=l10 lab=q_n}
C {lab_pin.sym} -280 -470 0 0 {name=l11 lab=nhm}
C {lab_pin.sym} -280 -500 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -370 0 0 {name=NHPB l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.408e-12 ad=0.408e-12
ps=3.08e-6 pd=3.08e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -400 0 0 {name=l13 lab=nhm}
C {lab_pin.sym} -320 -370 0 0 {name=l14 lab=hold_n}
C {lab_pin.sym} -280 -340 0 0 {name=l15 lab=h2}
C {lab_pin.sym} -280 -370 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -240 0 0 {name=NHNA l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051e-12 ad=0.051e-12
ps=0.98e-6 pd=0.98e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -270 0 0 {name=l17 lab=h2}
C {lab_pin.sym} -320 -240 0 0 {name=l18 lab=q_n}
C {lab_pin.sym} -280 -210 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -280 -240 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -240 0 0 {name=NHNB l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051e-12 ad=0.051e-12
ps=0.98e-6 pd=0.98e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -120 -270 0 0 {name=l21 lab=h2}
C {lab_pin.sym} -160 -240 0 0 {name=l22 lab=hold_n}
C {lab_pin.sym} -120 -210 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -120 -240 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -500 0 0 {name=NQPA l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.204e-12 ad=0.204e-12
ps=1.88e-6 pd=1.88e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 -530 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 80 -500 0 0 {name=l26 lab=pd}
C {lab_pin.sym} 120 -470 0 0 {name=l27 lab=nqm}
C {lab_pin.sym} 120 -500 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -370 0 0 {name=NQPB l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.204e-12 ad=0.204e-12
ps=1.88e-6 pd=1.88e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 -400 0 0 {name=l29 lab=nqm}
C {lab_pin.sym} 80 -370 0 0 {name=l30 lab=h2}
C {lab_pin.sym} 120 -340 0 0 {name=l31 lab=q_n}
C {lab_pin.sym} 120 -370 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -240 0 0 {name=NQNA l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102e-12 ad=0.102e-12
ps=1.28e-6 pd=1.28e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 -270 0 0 {name=l33 lab=q_n}
C {lab_pin.sym} 80 -240 0 0 {name=l34 lab=pd}
C {lab_pin.sym} 120 -210 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 120 -240 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -240 0 0 {name=NQNB l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051e-12 ad=0.051e-12
ps=0.98e-6 pd=0.98e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 -270 0 0 {name=l37 lab=q_n}
C {lab_pin.sym} 240 -240 0 0 {name=l38 lab=h2}
C {lab_pin.sym} 280 -210 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 280 -240 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=IQP l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68e-12 ad=0.68e-12
ps=4.68e-6 pd=4.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -530 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 480 -500 0 0 {name=l42 lab=q_n}
C {lab_pin.sym} 520 -470 0 0 {name=l43 lab=pds}
C {lab_pin.sym} 520 -500 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -370 0 0 {name=IQN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102e-12 ad=0.102e-12
ps=1.28e-6 pd=1.28e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -400 0 0 {name=l45 lab=pds}
C {lab_pin.sym} 480 -370 0 0 {name=l46 lab=q_n}
C {lab_pin.sym} 520 -340 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 520 -370 0 1 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -600 -60 0 0 {name=CTM model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -600 -90 0 0 {name=l49 lab=pds}
C {lab_pin.sym} -600 -30 0 0 {name=l50 lab=tm}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 -60 0 0 {name=MTMN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051e-12 ad=0.051e-12
ps=0.98e-6 pd=0.98e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -430 -90 0 0 {name=l51 lab=tm}
C {lab_pin.sym} -470 -60 0 0 {name=l52 lab=tm}
C {lab_pin.sym} -430 -30 0 0 {name=l53 lab=vss}
C {lab_pin.sym} -430 -60 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -60 0 0 {name=MTMR l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051e-12 ad=0.051e-12
ps=0.98e-6 pd=0.98e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -230 -90 0 0 {name=l55 lab=tm}
C {lab_pin.sym} -270 -60 0 0 {name=l56 lab=pd_n}
C {lab_pin.sym} -230 -30 0 0 {name=l57 lab=vss}
C {lab_pin.sym} -230 -60 0 1 {name=l58 lab=vss}
T {RESETS} -700 60 0 0 0.4 0.4 {}
T {With PDS high every node that holds state goes to a rail, so each
wake starts from one state whatever the idle: VG2, NTR, VBP and X to
VDD, VREF, A, B, NSD, VBN and NZ to VSS, and the bias resistor loses
its foot. Every switch is 0.5 u long and as small as its node allows:
the gates on VDD tunnel in power-down.} -700 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 260 0 0 {name=MPU l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17e-12 ad=0.17e-12
ps=1.68e-6 pd=1.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 230 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} -620 260 0 0 {name=l60 lab=pd_n}
C {lab_pin.sym} -580 290 0 0 {name=l61 lab=vg2}
C {lab_pin.sym} -580 260 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 260 0 0 {name=MNU l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17e-12 ad=0.17e-12
ps=1.68e-6 pd=1.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 230 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} -420 260 0 0 {name=l64 lab=pd_n}
C {lab_pin.sym} -380 290 0 0 {name=l65 lab=ntr}
C {lab_pin.sym} -380 260 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 260 0 0 {name=MRP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102e-12 ad=0.102e-12
ps=1.28e-6 pd=1.28e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 230 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} -220 260 0 0 {name=l68 lab=pd_n}
C {lab_pin.sym} -180 290 0 0 {name=l69 lab=vbp}
C {lab_pin.sym} -180 260 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MRX l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102e-12 ad=0.102e-12
ps=1.28e-6 pd=1.28e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 230 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l72 lab=pd_n}
C {lab_pin.sym} 20 290 0 0 {name=l73 lab=x}
C {lab_pin.sym} 20 260 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 420 0 0 {name=MPD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17e-12 ad=0.17e-12
ps=1.68e-6 pd=1.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 390 0 0 {name=l75 lab=vref}
C {lab_pin.sym} -620 420 0 0 {name=l76 lab=pds}
C {lab_pin.sym} -580 450 0 0 {name=l77 lab=vss}
C {lab_pin.sym} -580 420 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 420 0 0 {name=MRA l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17e-12 ad=0.17e-12
ps=1.68e-6 pd=1.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 390 0 0 {name=l79 lab=a}
C {lab_pin.sym} -420 420 0 0 {name=l80 lab=pds}
C {lab_pin.sym} -380 450 0 0 {name=l81 lab=vss}
C {lab_pin.sym} -380 420 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 420 0 0 {name=MRB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17e-12 ad=0.17e-12
ps=1.68e-6 pd=1.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 390 0 0 {name=l83 lab=b}
C {lab_pin.sym} -220 420 0 0 {name=l84 lab=pds}
C {lab_pin.sym} -180 450 0 0 {name=l85 lab=vss}
C {lab_pin.sym} -180 420 0 1 {name=l86 lab=vss}
T {MRA, MRB: equal, so their leakage cancels in the core.
Both finish within the minimum power-down: the wake after a
10 ns pd pulse is the wake after a long power-down.} -440 490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MRS l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051e-12 ad=0.051e-12
ps=0.98e-6 pd=0.98e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 390 0 0 {name=l87 lab=nsd}
C {lab_pin.sym} -20 420 0 0 {name=l88 lab=pds}
C {lab_pin.sym} 20 450 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 420 0 0 {name=MRN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051e-12 ad=0.051e-12
ps=0.98e-6 pd=0.98e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 390 0 0 {name=l91 lab=vbn}
C {lab_pin.sym} 180 420 0 0 {name=l92 lab=pds}
C {lab_pin.sym} 220 450 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 220 420 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=MRZ l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051e-12 ad=0.051e-12
ps=0.98e-6 pd=0.98e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 390 0 0 {name=l95 lab=nz}
C {lab_pin.sym} 380 420 0 0 {name=l96 lab=pds}
C {lab_pin.sym} 420 450 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 420 420 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 420 0 0 {name=MSS l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102e-12 ad=0.102e-12
ps=1.28e-6 pd=1.28e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 390 0 0 {name=l99 lab=ntrs}
C {lab_pin.sym} 580 420 0 0 {name=l100 lab=pd_n}
C {lab_pin.sym} 620 450 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 620 420 0 1 {name=l102 lab=vss}
T {MSS 0.3 u / 2 u: RB holds its drain at VDD in
power-down, where a 4 u / 0.5 u switch leaked
about 100 nA at ff_hot.} 640 460 0 0 0.25 0.25 {}
