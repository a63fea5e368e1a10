import os, sys
P=dict(mc_w="40u", md="0.3u 4u", mw="0.15u 60u", mw_n=3, mk="0.15u 20u", mk_n=2, ck="16e-6", mh="0.3u 0.5u", mkb="0.15u 20u")
for a in sys.argv[1:]:
    k,v=a.split("=",1); P[k]=v
mos_fmt='format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'
L=[]; A=L.append
A("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}")
A("""T {CORE-CURRENT DETECTOR} -300 -460 0 0 0.4 0.4 {}
T {MC is a copy of M1 at a quarter of its width, MD a mirror of the OTA bias.
The bias comes from MTR, whose degeneration lowers it against the core
current as the core comes up, so MC wins at about a fifth of the working
core current and holds DET near VSS with 1.7 times the MD current.} -300 -420 0 0 0.25 0.25 {}
T {MW: weak pull-up, three 0.15 u / 60 u in series, for the zero-current state} -300 -320 0 0 0.25 0.25 {}
T {KICK} 200 -460 0 0 0.4 0.4 {}
T {MK 0.15 u / 40 u sinks about 0.5 uA from VG2 with DET high.
L = 40 u keeps its leakage into VG2 low at 85 C.} 200 -420 0 0 0.25 0.25 {}
T {MH holds DET low in power-down} -300 120 0 0 0.25 0.25 {}""")
pins=[("iopin","vdd"),("iopin","vss"),("ipin","a"),("iopin","vg2"),("ipin","pd"),("ipin","pd_n"),("iopin","ntr")]
for i,(k,n) in enumerate(pins): A(f"C {{{k}.sym}} -420 {-540+20*i} 0 0 {{name=p{i+1} lab={n}}}")
lab=[0]
def lp(x,y,net,flip=0):
    lab[0]+=1; A(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{lab[0]} lab={net}}}")
def um(s): return float(s.rstrip("u"))
def mos(kind,x,y,name,d,g,s,b,wl,ng=1):
    w,l=wl.split(); W=um(w)
    asd=f"as={W*0.34:.4g}e-12 ad={W*0.34:.4g}e-12"; psd=f"ps={2*(W+0.34):.4g}e-6 pd={2*(W+0.34):.4g}e-6"
    A(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 model=sg13_lv_{kind} spiceprefix=X\n{asd}\n{psd}\n{mos_fmt}}}")
    top,bot=(s,d) if kind=="pmos" else (d,s)
    lp(x+20,y-30,top); lp(x-20,y,g); lp(x+20,y+30,bot); lp(x+20,y,b,1)
n=int(P["mw_n"])
mos("pmos",-200,-180,"MD","det","ntr","vdd","vdd",P["md"])
mos("pmos",0,-180,f"MW[{n}:1]",f"det,mwn[{n-1}:1]","pd",f"mwn[{n-1}:1],vdd","vdd",P["mw"])
mos("nmos",-200,-20,"MC[15:1]","det,mcn[14:1]","a","mcn[14:1],vss","vss",P["mc_w"]+" 0.2u")
mos("nmos",-20,-20,"MH","det","pd","vss","vss",P["mh"])
k=int(P["mk_n"])
if k > 1:
    mos("nmos",260,-100,f"MK[{k}:1]",f"vg2,mkn[{k-1}:1]","det",f"mkn[{k-1}:1],vss","vss",P["mk"])
else:
    mos("nmos",260,-100,"MK","vg2","det","vss","vss",P["mk"])
mos("nmos",460,-100,"MKB","ntr","det","vss","vss",P["mkb"])
A(f"C {{sg13g2_pr/cap_cmim.sym}} 600 -100 0 0 {{name=CK model=cap_cmim w={P['ck']} l={P['ck']} m=1 spiceprefix=X}}")
lp(600,-130,"pd_n"); lp(600,-70,"det")
A("C {sg13g2_pr/cap_cpara.sym} 400 60 0 0 {name=CWDET model=cparasitic C=5f spiceprefix=X}")
lp(400,30,"det"); lp(400,90,"vss")
open(P.get("out",os.path.join(os.path.dirname(os.path.abspath(__file__)),"vref_startup.sch")),"w").write("\n".join(L)+"\n")
