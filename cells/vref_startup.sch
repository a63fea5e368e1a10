v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -880 0 0 {name=p2 lab=vss}
C {iopin.sym} -900 -860 0 0 {name=p3 lab=a}
C {iopin.sym} -900 -840 0 0 {name=p4 lab=b}
C {iopin.sym} -900 -820 0 0 {name=p5 lab=vg2}
C {iopin.sym} -900 -800 0 0 {name=p6 lab=ntr}
C {iopin.sym} -900 -780 0 0 {name=p7 lab=ntrs}
C {ipin.sym} -900 -760 0 0 {name=p8 lab=pds}
C {ipin.sym} -900 -740 0 0 {name=p9 lab=pd_n}
T {OTA BIAS} -700 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} -600 -600 0 0 {name=RB[45:1] w=0.5e-6 l=50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -630 0 0 {name=l1 lab=ntr,rbn[44:1]}
C {lab_pin.sym} -600 -570 0 0 {name=l2 lab=rbn[44:1],ntrs}
T {RB: 45 units of 50 u / 0.5 u rppd, about 1.2 Mohm,
from NTR to MSS in vref_pdsw. With the PMOS diode of
the OTA it sets about 0.65 uA at tt, 0.45 uA at ss_cold
and 0.85 uA at ff_hot. A resistor from the supply has
no zero-current state, so the bias needs no start-up.} -900 -520 0 0 0.25 0.25 {}
T {WAKE TIMER} -100 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MTB l=5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17e-12 ad=0.17e-12
ps=1.68e-6 pd=1.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -630 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l4 lab=ntr}
C {lab_pin.sym} 20 -570 0 0 {name=l5 lab=tb}
C {lab_pin.sym} 20 -600 0 1 {name=l6 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 0 0 {name=MTR0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102e-12 ad=0.102e-12
ps=1.28e-6 pd=1.28e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -510 0 0 {name=l7 lab=tb}
C {lab_pin.sym} -20 -480 0 0 {name=l8 lab=pds}
C {lab_pin.sym} 20 -450 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 20 -480 0 1 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 160 -480 0 0 {name=CTB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -510 0 0 {name=l11 lab=tb}
C {lab_pin.sym} 160 -450 0 0 {name=l12 lab=vss}
T {MTB charges CTB (20 u square) from a copy of the bias
after the release; MTR0 empties it in power-down.
TB ramps in 1 to 2 us, and each step of the wake
below ends at its own level of TB.} 260 -640 0 0 0.25 0.25 {}
T {BIAS BOOST AND VG2 HOLD} -300 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=ITLP l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051e-12 ad=0.051e-12
ps=0.98e-6 pd=0.98e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 -330 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -220 -300 0 0 {name=l14 lab=tb}
C {lab_pin.sym} -180 -270 0 0 {name=l15 lab=tlb}
C {lab_pin.sym} -180 -300 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -170 0 0 {name=ITLN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102e-12 ad=0.102e-12
ps=1.28e-6 pd=1.28e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 -200 0 0 {name=l17 lab=tlb}
C {lab_pin.sym} -220 -170 0 0 {name=l18 lab=tb}
C {lab_pin.sym} -180 -140 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -180 -170 0 1 {name=l20 lab=vss}
T {ITL trips low, near 0.3 V, so the first
step ends early: PMOS 0.15 u / 4 u} -160 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=ITL2P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102e-12 ad=0.102e-12
ps=1.28e-6 pd=1.28e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 -330 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 80 -300 0 0 {name=l22 lab=tlb}
C {lab_pin.sym} 120 -270 0 0 {name=l23 lab=tlh}
C {lab_pin.sym} 120 -300 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -170 0 0 {name=ITL2N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051e-12 ad=0.051e-12
ps=0.98e-6 pd=0.98e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 -200 0 0 {name=l25 lab=tlh}
C {lab_pin.sym} 80 -170 0 0 {name=l26 lab=tlb}
C {lab_pin.sym} 120 -140 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 120 -170 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=NBS1PA l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.204e-12 ad=0.204e-12
ps=1.88e-6 pd=1.88e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -330 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l30 lab=pds}
C {lab_pin.sym} 420 -270 0 0 {name=l31 lab=nbs1m}
C {lab_pin.sym} 420 -300 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -170 0 0 {name=NBS1PB l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.204e-12 ad=0.204e-12
ps=1.88e-6 pd=1.88e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -200 0 0 {name=l33 lab=nbs1m}
C {lab_pin.sym} 380 -170 0 0 {name=l34 lab=tlh}
C {lab_pin.sym} 420 -140 0 0 {name=l35 lab=bst1}
C {lab_pin.sym} 420 -170 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -40 0 0 {name=NBS1NA l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051e-12 ad=0.051e-12
ps=0.98e-6 pd=0.98e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -70 0 0 {name=l37 lab=bst1}
C {lab_pin.sym} 380 -40 0 0 {name=l38 lab=pds}
C {lab_pin.sym} 420 -10 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 420 -40 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -40 0 0 {name=NBS1NB l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051e-12 ad=0.051e-12
ps=0.98e-6 pd=0.98e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 -70 0 0 {name=l41 lab=bst1}
C {lab_pin.sym} 540 -40 0 0 {name=l42 lab=tlh}
C {lab_pin.sym} 580 -10 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 580 -40 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=IBS1P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102e-12 ad=0.102e-12
ps=1.28e-6 pd=1.28e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -330 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l46 lab=bst1}
C {lab_pin.sym} 820 -270 0 0 {name=l47 lab=bst1_n}
C {lab_pin.sym} 820 -300 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -170 0 0 {name=IBS1N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051e-12 ad=0.051e-12
ps=0.98e-6 pd=0.98e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -200 0 0 {name=l49 lab=bst1_n}
C {lab_pin.sym} 780 -170 0 0 {name=l50 lab=bst1}
C {lab_pin.sym} 820 -140 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 820 -170 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 60 0 0 {name=MBK l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102e-12 ad=0.102e-12
ps=1.28e-6 pd=1.28e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 30 0 0 {name=l53 lab=ntr}
C {lab_pin.sym} -220 60 0 0 {name=l54 lab=bst1}
C {lab_pin.sym} -180 90 0 0 {name=l55 lab=vss}
C {lab_pin.sym} -180 60 0 1 {name=l56 lab=vss}
T {MBK roughly triples the bias while BST1 is high,
so NSD (about 6 pF of sink gates) and the other
bias nodes charge from VSS within about 0.5 us.} -160 110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 60 0 0 {name=MHV l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36e-12 ad=1.36e-12
ps=8.68e-6 pd=8.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 30 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 380 60 0 0 {name=l58 lab=bst1_n}
C {lab_pin.sym} 420 90 0 0 {name=l59 lab=vg2}
C {lab_pin.sym} 420 60 0 1 {name=l60 lab=vdd}
T {MHV holds VG2 at VDD until the bias is up. Without it
the OTA, waking with A above B, slammed VG2 down and
VREF overshot by 40 to 100 %. 1 u could not hold VG2.} 440 110 0 0 0.25 0.25 {}
T {CORE DRIVE} -300 260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 340 0 0 {name=MIA l=4u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.38e-12 ad=0.38e-12
ps=3.52e-6 pd=3.52e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 310 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} -220 340 0 0 {name=l62 lab=ntr}
C {lab_pin.sym} -180 370 0 0 {name=l63 lab=ia}
C {lab_pin.sym} -180 340 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 470 0 0 {name=MSA l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34e-12 ad=0.34e-12
ps=2.68e-6 pd=2.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 440 0 0 {name=l65 lab=ia}
C {lab_pin.sym} -220 470 0 0 {name=l66 lab=tb}
C {lab_pin.sym} -180 500 0 0 {name=l67 lab=a}
C {lab_pin.sym} -180 470 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 340 0 0 {name=MIB l=4u w=3u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.57e-12 ad=0.57e-12
ps=5.28e-6 pd=5.28e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 310 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 180 340 0 0 {name=l70 lab=ntr}
C {lab_pin.sym} 220 370 0 0 {name=l71 lab=ib}
C {lab_pin.sym} 220 340 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 470 0 0 {name=MSB l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34e-12 ad=0.34e-12
ps=2.68e-6 pd=2.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 440 0 0 {name=l73 lab=ib}
C {lab_pin.sym} 180 470 0 0 {name=l74 lab=tb}
C {lab_pin.sym} 220 500 0 0 {name=l75 lab=b}
C {lab_pin.sym} 220 470 0 1 {name=l76 lab=vdd}
T {MIA and MIB copy the bias into nodes A and B, so M1
and M2 reach their working VGS while VG2 is held.
B gets 1.5 times A's current: with equal currents
the wider M2 leaves B below A, and the OTA then
slams VG2 at the hand-over (28 to 41 % at tt).
They are drawn as one array of 0.5 u fingers (4 and
6, B A B A B pairs), so ng carries the fingers: the
kit's PMOS gives a narrow finger about 17 % more
current than one 2 u device.
MSA and MSB take their gate from TB itself, so the
drive fades out as TB rises instead of stopping at
once; a hard stop left a 12 % step for the loop.
The wake holds with the drive at half and at one
and a half times these widths.} -160 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 340 0 0 {name=MLK l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051e-12 ad=0.051e-12
ps=0.98e-6 pd=0.98e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 310 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 580 340 0 0 {name=l78 lab=ntr}
C {lab_pin.sym} 620 370 0 0 {name=l79 lab=a}
C {lab_pin.sym} 620 340 0 1 {name=l80 lab=vdd}
T {MLK leaks a few nA of the bias into node A at all times,
so the zero-current state is no DC solution of the macro:
without it an operating point at ff MOS, bcs passives,
-20 C, 1.08 V settled at VREF = 0 V. It raises VREF by
0.4 to 1.1 mV, which the trim table takes as process.} 640 380 0 0 0.25 0.25 {}
