v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {POWER-DOWN SWITCHES} -300 -380 0 0 0.4 0.4 {}
T {With PD high: VG2 and NTR go to VDD, which turns off the output stage
and every bias mirror, VREF is held at VSS and the bias reference
loses its source. What stays off leaks only, L = 0.5 u everywhere.} -300 -340 0 0 0.25 0.25 {}
T {MSS 4 u / 0.5 u: about 1 mV in series with
the bias reference at ss_cold} -300 120 0 0 0.25 0.25 {}
C {iopin.sym} -420 -460 0 0 {name=p1 lab=vdd}
C {iopin.sym} -420 -440 0 0 {name=p2 lab=vss}
C {iopin.sym} -420 -420 0 0 {name=p3 lab=vg2}
C {iopin.sym} -420 -400 0 0 {name=p4 lab=vref}
C {ipin.sym} -420 -380 0 0 {name=p5 lab=pd}
C {ipin.sym} -420 -360 0 0 {name=p6 lab=pd_n}
C {iopin.sym} -420 -340 0 0 {name=p7 lab=ntr}
C {iopin.sym} -420 -320 0 0 {name=p8 lab=ntrs}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -180 0 0 {name=MPU l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=3.4e-13 ad=3.4e-13 ps=2.68e-6 pd=2.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 -210 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -220 -180 0 0 {name=l2 lab=pd_n}
C {lab_pin.sym} -180 -150 0 0 {name=l3 lab=vg2}
C {lab_pin.sym} -180 -180 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MNU l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=3.4e-13 ad=3.4e-13 ps=2.68e-6 pd=2.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -210 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -20 -180 0 0 {name=l6 lab=pd_n}
C {lab_pin.sym} 20 -150 0 0 {name=l7 lab=ntr}
C {lab_pin.sym} 20 -180 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MPD l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=6.8e-13 ad=6.8e-13 ps=4.68e-6 pd=4.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 -30 0 0 {name=l9 lab=vref}
C {lab_pin.sym} -220 0 0 0 {name=l10 lab=pd}
C {lab_pin.sym} -180 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -180 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSS l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=ntrs}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=pd_n}
C {lab_pin.sym} 20 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=vss}
