* Analog part of the receive-clock DLL: clock input, bias, regulator, line, detectors, divider and spine
.include dll_detect.sp

.subckt dll_analog ckp ckn vref iref c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 ldo_en dac_en early q2 q3 q5 act lclk
+ l0p1p l0p1n l0p2p l0p2n l0p3p l0p3n l0p4p l0p4n l0p5p l0p5n l0p6p l0p6n l0p7p l0p7n l0p8p l0p8n l1p1p l1p1n l1p2p l1p2n l1p3p l1p3n l1p4p l1p4n l1p5p l1p5n l1p6p l1p6n l1p7p l1p7n l1p8p l1p8n l2p1p l2p1n l2p2p l2p2n l2p3p l2p3n l2p4p l2p4n l2p5p l2p5n l2p6p l2p6n l2p7p l2p7n l2p8p l2p8n l3p1p l3p1n l3p2p l3p2n l3p3p l3p3n l3p4p l3p4n l3p5p l3p5n l3p6p l3p6n l3p7p l3p7n l3p8p l3p8n
+ vdd vss

* clock input
xclkin ckp ckn refp refn refc vdd vss dll_clkin

* coarse code drivers
xcb0 vss vdd c0 cb0 INVx1_ASAP7_75t_L
xcd0 vss vdd cb0 cd0 INVx2_ASAP7_75t_L
xcb1 vss vdd c1 cb1 INVx1_ASAP7_75t_L
xcd1 vss vdd cb1 cd1 INVx2_ASAP7_75t_L
xcb2 vss vdd c2 cb2 INVx1_ASAP7_75t_L
xcd2 vss vdd cb2 cd2 INVx2_ASAP7_75t_L
xcb3 vss vdd c3 cb3 INVx1_ASAP7_75t_L
xcd3 vss vdd cb3 cd3 INVx2_ASAP7_75t_L
xcb4 vss vdd c4 cb4 INVx1_ASAP7_75t_L
xcd4 vss vdd cb4 cd4 INVx2_ASAP7_75t_L

* bias and regulator
xdac iref cd0 cd1 cd2 cd3 cd4 dac_en vbn vdd vss dll_dac
xldo vdd vref vbn refp refn fl0 fl1 fl2 fl3 fl4 fl5 ldo_en vreg vss dll_ldo

* fine code drivers of the regulator's replica bank
xflb0 vss vdd f0 flb0 INVx1_ASAP7_75t_L
xfld0 vss vdd flb0 fl0 INVx2_ASAP7_75t_L
xflb1 vss vdd f1 flb1 INVx1_ASAP7_75t_L
xfld1 vss vdd flb1 fl1 INVx2_ASAP7_75t_L
xflb2 vss vdd f2 flb2 INVx1_ASAP7_75t_L
xfld2 vss vdd flb2 fl2 INVx2_ASAP7_75t_L
xflb3 vss vdd f3 flb3 INVx1_ASAP7_75t_L
xfld3 vss vdd flb3 fl3 INVx2_ASAP7_75t_L
xflb4 vss vdd f4 flb4 INVx1_ASAP7_75t_L
xfld4 vss vdd flb4 fl4 INVx2_ASAP7_75t_L
xflb5 vss vdd f5 flb5 INVx1_ASAP7_75t_L
xfld5 vss vdd flb5 fl5 INVx2_ASAP7_75t_L

* line
xline refp refn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n vbn vreg f0 f1 f2 f3 f4 f5 vdd vss dll_line

* detectors and divider
* refc clocks only the divider, so lclk runs from reset whatever vreg and vbn do.
xdetect t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n early q2 q3 q5 act vdd vss dll_detect
xdiv refc lclk vdd vss dll_div8

* spine
xspine t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n l0p1p l0p1n l0p2p l0p2n l0p3p l0p3n l0p4p l0p4n l0p5p l0p5n l0p6p l0p6n l0p7p l0p7n l0p8p l0p8n l1p1p l1p1n l1p2p l1p2n l1p3p l1p3n l1p4p l1p4n l1p5p l1p5n l1p6p l1p6n l1p7p l1p7n l1p8p l1p8n l2p1p l2p1n l2p2p l2p2n l2p3p l2p3n l2p4p l2p4n l2p5p l2p5n l2p6p l2p6n l2p7p l2p7n l2p8p l2p8n l3p1p l3p1n l3p2p l3p2n l3p3p l3p3n l3p4p l3p4n l3p5p l3p5n l3p6p l3p6n l3p7p l3p7n l3p8p l3p8n vdd vss dll_spine

* wire loads
Cw_refp refp vss {cwire}
Cw_refn refn vss {cwire}
Cw_refc refc vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_vreg vreg vss {cwire}
Cw_cb0 cb0 vss {cwire}
Cw_cb1 cb1 vss {cwire}
Cw_cb2 cb2 vss {cwire}
Cw_cb3 cb3 vss {cwire}
Cw_cb4 cb4 vss {cwire}
Cw_cd0 cd0 vss {cwire}
Cw_cd1 cd1 vss {cwire}
Cw_cd2 cd2 vss {cwire}
Cw_cd3 cd3 vss {cwire}
Cw_cd4 cd4 vss {cwire}
Cw_t0p t0p vss {cwire}
Cw_t0n t0n vss {cwire}
Cw_t1p t1p vss {cwire}
Cw_t1n t1n vss {cwire}
Cw_t2p t2p vss {cwire}
Cw_t2n t2n vss {cwire}
Cw_t3p t3p vss {cwire}
Cw_t3n t3n vss {cwire}
Cw_t4p t4p vss {cwire}
Cw_t4n t4n vss {cwire}
Cw_t5p t5p vss {cwire}
Cw_t5n t5n vss {cwire}
Cw_t6p t6p vss {cwire}
Cw_t6n t6n vss {cwire}
Cw_t7p t7p vss {cwire}
Cw_t7n t7n vss {cwire}
Cw_t8p t8p vss {cwire}
Cw_t8n t8n vss {cwire}
Cw_flb0 flb0 vss {cwire}
Cw_fl0 fl0 vss {cwire}
Cw_flb1 flb1 vss {cwire}
Cw_fl1 fl1 vss {cwire}
Cw_flb2 flb2 vss {cwire}
Cw_fl2 fl2 vss {cwire}
Cw_flb3 flb3 vss {cwire}
Cw_fl3 fl3 vss {cwire}
Cw_flb4 flb4 vss {cwire}
Cw_fl4 fl4 vss {cwire}
Cw_flb5 flb5 vss {cwire}
Cw_fl5 fl5 vss {cwire}
.ends dll_analog
