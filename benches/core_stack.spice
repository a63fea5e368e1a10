* One M1 stack of cells/vref_core.sch with its junction areas, bulk on vss.
* Its segments must match the M1 stack there, fifteen of 60 um by 0.17 um.
.subckt core_stack drain gate source
xseg1 n1 gate source 0 sg13_lv_nmos w=60u l=0.17u ng=1 m=1 as=20.4e-12 ad=20.4e-12 ps=120.7e-6 pd=120.7e-6
xseg2 n2 gate n1 0 sg13_lv_nmos w=60u l=0.17u ng=1 m=1 as=20.4e-12 ad=20.4e-12 ps=120.7e-6 pd=120.7e-6
xseg3 n3 gate n2 0 sg13_lv_nmos w=60u l=0.17u ng=1 m=1 as=20.4e-12 ad=20.4e-12 ps=120.7e-6 pd=120.7e-6
xseg4 n4 gate n3 0 sg13_lv_nmos w=60u l=0.17u ng=1 m=1 as=20.4e-12 ad=20.4e-12 ps=120.7e-6 pd=120.7e-6
xseg5 n5 gate n4 0 sg13_lv_nmos w=60u l=0.17u ng=1 m=1 as=20.4e-12 ad=20.4e-12 ps=120.7e-6 pd=120.7e-6
xseg6 n6 gate n5 0 sg13_lv_nmos w=60u l=0.17u ng=1 m=1 as=20.4e-12 ad=20.4e-12 ps=120.7e-6 pd=120.7e-6
xseg7 n7 gate n6 0 sg13_lv_nmos w=60u l=0.17u ng=1 m=1 as=20.4e-12 ad=20.4e-12 ps=120.7e-6 pd=120.7e-6
xseg8 n8 gate n7 0 sg13_lv_nmos w=60u l=0.17u ng=1 m=1 as=20.4e-12 ad=20.4e-12 ps=120.7e-6 pd=120.7e-6
xseg9 n9 gate n8 0 sg13_lv_nmos w=60u l=0.17u ng=1 m=1 as=20.4e-12 ad=20.4e-12 ps=120.7e-6 pd=120.7e-6
xseg10 n10 gate n9 0 sg13_lv_nmos w=60u l=0.17u ng=1 m=1 as=20.4e-12 ad=20.4e-12 ps=120.7e-6 pd=120.7e-6
xseg11 n11 gate n10 0 sg13_lv_nmos w=60u l=0.17u ng=1 m=1 as=20.4e-12 ad=20.4e-12 ps=120.7e-6 pd=120.7e-6
xseg12 n12 gate n11 0 sg13_lv_nmos w=60u l=0.17u ng=1 m=1 as=20.4e-12 ad=20.4e-12 ps=120.7e-6 pd=120.7e-6
xseg13 n13 gate n12 0 sg13_lv_nmos w=60u l=0.17u ng=1 m=1 as=20.4e-12 ad=20.4e-12 ps=120.7e-6 pd=120.7e-6
xseg14 n14 gate n13 0 sg13_lv_nmos w=60u l=0.17u ng=1 m=1 as=20.4e-12 ad=20.4e-12 ps=120.7e-6 pd=120.7e-6
xseg15 drain gate n14 0 sg13_lv_nmos w=60u l=0.17u ng=1 m=1 as=20.4e-12 ad=20.4e-12 ps=120.7e-6 pd=120.7e-6
.ends core_stack
