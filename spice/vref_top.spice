* 0.55 V trimmed subthreshold reference, IHP SG13G2

* MACRO WITH THE LOOP OPENED
* vref_drive is the output stage and Miller network, vref the core and the pin,
* vg2 the first stage's output and mo_gate the gate of the output device.
* vref_top joins each pair; the loop bench probes between them.
.subckt vref_open vdd vss pd trim0 trim1 trim2 trim3 trim4 vref vref_drive vg2 mo_gate
xctrl pds trim0 trim1 trim2 trim3 trim4 seg1 seg2 seg4 seg8a seg8b seg8c pd_n vdd vss vref_ctrl
xcore vref a b vss seg1 seg2 seg4 seg8a seg8b seg8c vref_core
xota vdd vss a b vref_drive vg2 ntr nsd vbn vbp x nz mo_gate vref_ota
xstartup vdd vss a b vg2 ntr ntrs pds pd_n vref_startup
xpdsw vdd vss pd pds pd_n vg2 vref a b ntr ntrs nsd vbn vbp x nz vref_pdsw

* ROUTING BETWEEN BLOCKS
* Route lengths from the floorplan in the README at 0.1 fF/um. vref is the
* core's side of the output net, vref_drive the OTA's.
xcw_seg1 seg1 vss cparasitic C=13f
xcw_seg2 seg2 vss cparasitic C=13f
xcw_seg4 seg4 vss cparasitic C=13f
xcw_seg8a seg8a vss cparasitic C=13f
xcw_seg8b seg8b vss cparasitic C=13f
xcw_seg8c seg8c vss cparasitic C=13f
xcw_pd pd vss cparasitic C=5f
xcw_pds pds vss cparasitic C=11f
xcw_pdn pd_n vss cparasitic C=11f
xcw_vref vref vss cparasitic C=20f
xcw_drive vref_drive vss cparasitic C=4f
xcw_a a vss cparasitic C=15f
xcw_b b vss cparasitic C=15f
xcw_vg2 vg2 vss cparasitic C=6f
xcw_ntr ntr vss cparasitic C=8f
xcw_ntrs ntrs vss cparasitic C=1f
xcw_nsd nsd vss cparasitic C=8f
xcw_vbn vbn vss cparasitic C=9f
xcw_vbp vbp vss cparasitic C=8f
xcw_x x vss cparasitic C=8f
xcw_nz nz vss cparasitic C=6f
.ends vref_open

* MACRO
.subckt vref_top vdd vss pd trim0 trim1 trim2 trim3 trim4 vref
xmacro vdd vss pd trim0 trim1 trim2 trim3 trim4 vref vref vg2 vg2 vref_open
.ends vref_top
