* 0.55 V trimmed subthreshold reference, IHP SG13G2

* MACRO WITH THE OUTPUT NODE OPENED
* vref_drive is the output stage and Miller network, vref the core and the pin.
* vref_top joins them; the loop bench probes between them.
.subckt vref_open vdd vss pd trim0 trim1 trim2 trim3 trim4 vref vref_drive
xctrl pd trim0 trim1 trim2 trim3 trim4 seg1 seg2 seg4 seg8a seg8b seg8c pd_n vdd vss vref_ctrl
xcore vref a b vss seg1 seg2 seg4 seg8a seg8b seg8c vref_core
xota vdd vss a b a vref_drive vg2 ntr ntrs vref_ota
xstartup vdd vss a vg2 pd pd_n ntr vref_startup
xpdsw vdd vss vg2 vref pd pd_n ntr ntrs vref_pdsw

* ROUTING BETWEEN BLOCKS
xcw_seg1 seg1 vss cparasitic C=10f
xcw_seg2 seg2 vss cparasitic C=10f
xcw_seg4 seg4 vss cparasitic C=10f
xcw_seg8a seg8a vss cparasitic C=10f
xcw_seg8b seg8b vss cparasitic C=10f
xcw_seg8c seg8c vss cparasitic C=10f
xcw_pd pd vss cparasitic C=10f
xcw_pdn pd_n vss cparasitic C=10f
xcw_vref vref vss cparasitic C=20f
xcw_drive vref_drive vss cparasitic C=10f
.ends vref_open

* MACRO
.subckt vref_top vdd vss pd trim0 trim1 trim2 trim3 trim4 vref
xmacro vdd vss pd trim0 trim1 trim2 trim3 trim4 vref vref vref_open
.ends vref_top
