v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -820 -520 0 0 0.4 0.4 {}
T {NTR takes its current from RB in vref_startup, a resistor from the
supply with no zero-current state, so the OTA is biased from the pd
release on and no longer loads node A. NSD, VBN, VBP, X and NZ are
pins only for the reset switches of vref_pdsw.} -820 -320 0 0 0.25 0.25 {}
T {MBN 0.6 u / 32.5 u: a wide-swing diode at a higher current density
than the cascodes, so the folding nodes track the sinks' saturation voltage} -260 195 0 0 0.25 0.25 {}
T {FIRST STAGE} -80 -560 0 0 0.4 0.4 {}
T {MPA, MPB: four 25 u / 2 u fingers a side, as drawn. The kit gives a
100 u finger a threshold 0.17 V higher. Bulk on VDD for headroom at
ff, 85 C.} -80 -520 0 0 0.25 0.25 {}
T {MSA, MSB 4 u / 30 u in strong inversion, so their mismatch reaches
the inputs scaled down by their gm against the pair's} -60 -30 0 0 0.25 0.25 {}
T {MO 4 u / 1 u keeps VG2 low enough for the PMOS cascodes. Its gate is
the pin mo_gate, tied to VG2 in vref_top, so that the loop bench can open
the loop there.} 1000 -520 0 0 0.25 0.25 {}
T {MCA, MCB 2 u / 2 u over MFA, MFB 2 u / 9 u: split-length cascodes with
about the W/L of a single 15 u device, so the folding nodes keep their
headroom, while the 2 u upper halves pass the Miller current from MA on
to VG2 far above the Miller loop's crossover.} 360 120 0 0 0.25 0.25 {}
T {CH, the size of CC, holds MB as CC holds MA, so a supply step moves
both upper halves alike and the mirror cancels it.} 760 120 0 0 0.25 0.25 {}
T {CC 26.5 u square from VREF into MA, below the output cascode, so the
Miller current does not flow into VG2 and VG2 can follow a supply step.
RZ, 16 units of 0.5 u by 25 u (about 210 k), adds the zero that holds
the outer loop's phase margin.} 1000 -50 0 0 0.25 0.25 {}
T {CVG 8 u square ties VG2 to VDD, so MO keeps its gate drive through
a supply step. CD 20 u square through RD, 30 units of 0.5 u by 25 u
(about 390 k), makes VG2 resistive above about 0.7 MHz, which damps the
Miller loop, while CVG alone carries the supply step.} 1260 30 0 0 0.25 0.25 {}
C {iopin.sym} -820 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -820 -680 0 0 {name=p2 lab=vss}
C {ipin.sym} -820 -660 0 0 {name=p3 lab=inp}
C {ipin.sym} -820 -640 0 0 {name=p4 lab=inn}
C {iopin.sym} -820 -620 0 0 {name=p5 lab=vref}
C {iopin.sym} -820 -600 0 0 {name=p6 lab=vg2}
C {iopin.sym} -820 -580 0 0 {name=p7 lab=ntr}
C {iopin.sym} -820 -560 0 0 {name=p8 lab=nsd}
C {iopin.sym} -820 -540 0 0 {name=p9 lab=vbn}
C {iopin.sym} -820 -520 0 0 {name=p10 lab=vbp}
C {iopin.sym} -820 -500 0 0 {name=p11 lab=x}
C {iopin.sym} -820 -480 0 0 {name=p12 lab=nz}
C {iopin.sym} -820 -460 0 0 {name=p13 lab=mo_gate}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -420 0 0 {name=MTD l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36e-12 ad=1.36e-12
ps=8.68e-6 pd=8.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 -450 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -620 -420 0 0 {name=l8 lab=ntr}
C {lab_pin.sym} -580 -390 0 0 {name=l9 lab=ntr}
C {lab_pin.sym} -580 -420 0 1 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -420 0 0 {name=MT[2:1] l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36e-12 ad=1.36e-12
ps=8.68e-6 pd=8.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 -450 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -420 -420 0 0 {name=l12 lab=ntr}
C {lab_pin.sym} -380 -390 0 0 {name=l13 lab=tail}
C {lab_pin.sym} -380 -420 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -40 0 0 {name=MSI[2:1] l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36e-12 ad=1.36e-12
ps=8.68e-6 pd=8.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 -70 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} -420 -40 0 0 {name=l16 lab=ntr}
C {lab_pin.sym} -380 -10 0 0 {name=l17 lab=nsd}
C {lab_pin.sym} -380 -40 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 140 0 0 {name=MSD l=30u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36e-12 ad=1.36e-12
ps=8.68e-6 pd=8.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 110 0 0 {name=l19 lab=nsd}
C {lab_pin.sym} -420 140 0 0 {name=l20 lab=nsd}
C {lab_pin.sym} -380 170 0 0 {name=l21 lab=vss}
C {lab_pin.sym} -380 140 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -40 0 0 {name=MBI l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36e-12 ad=1.36e-12
ps=8.68e-6 pd=8.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 -70 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -220 -40 0 0 {name=l24 lab=ntr}
C {lab_pin.sym} -180 -10 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} -180 -40 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 140 0 0 {name=MBN l=32.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.204e-12 ad=0.204e-12
ps=1.88e-6 pd=1.88e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 110 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} -220 140 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} -180 170 0 0 {name=l29 lab=vss}
C {lab_pin.sym} -180 140 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -400 0 0 {name=MPA[4:1] l=2u w=25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=8.5e-12 ad=8.5e-12
ps=50.68e-6 pd=50.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 -430 0 0 {name=l31 lab=tail}
C {lab_pin.sym} -60 -400 0 0 {name=l32 lab=inp}
C {lab_pin.sym} -20 -370 0 0 {name=l33 lab=fa}
C {lab_pin.sym} -20 -400 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -400 0 0 {name=MPB[4:1] l=2u w=25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=8.5e-12 ad=8.5e-12
ps=50.68e-6 pd=50.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 -430 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 140 -400 0 0 {name=l36 lab=inn}
C {lab_pin.sym} 180 -370 0 0 {name=l37 lab=fb}
C {lab_pin.sym} 180 -400 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 60 0 0 {name=MSA l=30u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36e-12 ad=1.36e-12
ps=8.68e-6 pd=8.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 30 0 0 {name=l39 lab=fa}
C {lab_pin.sym} -60 60 0 0 {name=l40 lab=nsd}
C {lab_pin.sym} -20 90 0 0 {name=l41 lab=vss}
C {lab_pin.sym} -20 60 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 60 0 0 {name=MSB l=30u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36e-12 ad=1.36e-12
ps=8.68e-6 pd=8.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 30 0 0 {name=l43 lab=fb}
C {lab_pin.sym} 140 60 0 0 {name=l44 lab=nsd}
C {lab_pin.sym} 180 90 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 180 60 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -80 0 0 {name=MCA l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.38e-12 ad=0.68e-12
ps=0.38e-6 pd=4.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -110 0 0 {name=l47 lab=vg2}
C {lab_pin.sym} 380 -80 0 0 {name=l48 lab=vbn}
C {lab_pin.sym} 420 -50 0 0 {name=l49 lab=ma}
C {lab_pin.sym} 420 -80 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -80 0 0 {name=MCB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.38e-12 ad=0.68e-12
ps=0.38e-6 pd=4.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -110 0 0 {name=l51 lab=x}
C {lab_pin.sym} 580 -80 0 0 {name=l52 lab=vbn}
C {lab_pin.sym} 620 -50 0 0 {name=l53 lab=mb}
C {lab_pin.sym} 620 -80 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=MFA l=9u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68e-12 ad=0.38e-12
ps=4.68e-6 pd=0.38e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 10 0 0 {name=l89 lab=ma}
C {lab_pin.sym} 380 40 0 0 {name=l90 lab=vbn}
C {lab_pin.sym} 420 70 0 0 {name=l91 lab=fa}
C {lab_pin.sym} 420 40 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 40 0 0 {name=MFB l=9u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68e-12 ad=0.38e-12
ps=4.68e-6 pd=0.38e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 10 0 0 {name=l93 lab=mb}
C {lab_pin.sym} 580 40 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 620 70 0 0 {name=l95 lab=fb}
C {lab_pin.sym} 620 40 0 1 {name=l96 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 40 0 0 {name=CH model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 10 0 0 {name=l101 lab=mb}
C {lab_pin.sym} 860 70 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -420 0 0 {name=MMA[2:1] l=12u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02e-12 ad=1.02e-12
ps=6.68e-6 pd=6.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -450 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 380 -420 0 0 {name=l56 lab=x}
C {lab_pin.sym} 420 -390 0 0 {name=l57 lab=ya}
C {lab_pin.sym} 420 -420 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -420 0 0 {name=MMB[2:1] l=12u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02e-12 ad=1.02e-12
ps=6.68e-6 pd=6.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -450 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 580 -420 0 0 {name=l60 lab=x}
C {lab_pin.sym} 620 -390 0 0 {name=l61 lab=yb}
C {lab_pin.sym} 620 -420 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -260 0 0 {name=MKA[2:1] l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36e-12 ad=1.36e-12
ps=8.68e-6 pd=8.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -290 0 0 {name=l63 lab=ya}
C {lab_pin.sym} 380 -260 0 0 {name=l64 lab=vbp}
C {lab_pin.sym} 420 -230 0 0 {name=l65 lab=vg2}
C {lab_pin.sym} 420 -260 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -260 0 0 {name=MKB[2:1] l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36e-12 ad=1.36e-12
ps=8.68e-6 pd=8.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -290 0 0 {name=l67 lab=yb}
C {lab_pin.sym} 580 -260 0 0 {name=l68 lab=vbp}
C {lab_pin.sym} 620 -230 0 0 {name=l69 lab=x}
C {lab_pin.sym} 620 -260 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -420 0 0 {name=MBP2 l=20u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68e-12 ad=0.68e-12
ps=4.68e-6 pd=4.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -450 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 780 -420 0 0 {name=l72 lab=vbp}
C {lab_pin.sym} 820 -390 0 0 {name=l73 lab=vbp}
C {lab_pin.sym} 820 -420 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -280 0 0 {name=MBP1 l=30u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34e-12 ad=0.34e-12
ps=2.68e-6 pd=2.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -310 0 0 {name=l75 lab=vbp}
C {lab_pin.sym} 780 -280 0 0 {name=l76 lab=nsd}
C {lab_pin.sym} 820 -250 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 820 -280 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -420 0 0 {name=MO l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36e-12 ad=1.36e-12
ps=8.68e-6 pd=8.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1080 -450 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1040 -420 0 0 {name=l80 lab=mo_gate}
C {lab_pin.sym} 1080 -390 0 0 {name=l81 lab=vref}
C {lab_pin.sym} 1080 -420 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1060 -240 0 0 {name=CC model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 -270 0 0 {name=l83 lab=ma}
C {lab_pin.sym} 1060 -210 0 0 {name=l84 lab=nz}
C {sg13g2_pr/rppd.sym} 1060 -120 0 0 {name=RZ[16:1] w=0.5e-6 l=25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 -150 0 0 {name=l85 lab=nz,rzn[15:1]}
C {lab_pin.sym} 1060 -90 0 0 {name=l86 lab=rzn[15:1],vref}
C {sg13g2_pr/cap_cmim.sym} 1260 -240 0 0 {name=CVG model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -270 0 0 {name=l87 lab=vg2}
C {lab_pin.sym} 1260 -210 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1460 -240 0 0 {name=CD model=cap_cmim w=20.0e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1460 -270 0 0 {name=l99 lab=nd}
C {lab_pin.sym} 1460 -210 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/rppd.sym} 1460 -120 0 0 {name=RD[30:1] w=0.5e-6 l=25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 -150 0 0 {name=l97 lab=vg2,rdn[29:1]}
C {lab_pin.sym} 1460 -90 0 0 {name=l98 lab=rdn[29:1],nd}
