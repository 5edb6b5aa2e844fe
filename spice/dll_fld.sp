* False-lock detector: tap 0 clocks three kit flip-flops that sample taps 2, 3 and 5
.subckt dll_fld t0p t0n t2p t2n t3p t3n t5p t5n q2 q3 q5 vdd vss

* tap buffers
* Every window edge is a data tap falling while tap 0 rises, so each sampler takes the data
* buffer output that rises when its tap falls. Clock and data then both arrive on a rising
* buffer output, and QN carries the tap's own sense.
xb0 t0p t0n clk clkb vdd vss dll_tapbuf
xb2 t2p t2n d2b d2 vdd vss dll_tapbuf
xb3 t3p t3n d3b d3 vdd vss dll_tapbuf
xb5 t5p t5n d5b d5 vdd vss dll_tapbuf

* samplers
xs2 vss vdd clk d2 q2 DFFHQNx1_ASAP7_75t_L
xs3 vss vdd clk d3 q3 DFFHQNx1_ASAP7_75t_L
xs5 vss vdd clk d5 q5 DFFHQNx1_ASAP7_75t_L

* Load dummies. clk drives three clock pins and each data net one D pin, so clk gets a D pin's
* input and each data net three clock pins' input, and all four buffers carry one load.
Ndclk_n dclk clk vss vss nmos_lvt l=20n nfin=3 ; the D pin's gate of a DFFHQNx1 (3 N and 3 P fins)
Ndclk_p dclk clk vdd vdd pmos_lvt l=20n nfin=3 ; as above
Cdclk clk vss {0.24f*cfac} ; the D pin's wire and coupling in the kit netlist
Nk2_n k2 d2 vss vss nmos_lvt l=20n nfin=6 ; three clock-pin inverters of a DFFHQNx1 (2 N and 2 P fins each)
Nk2_p k2 d2 vdd vdd pmos_lvt l=20n nfin=6 ; as above
Ck2 d2 vss {0.26f*cfac} ; three clock pins' wire to ground in the kit netlist
Ck2m d2 k2 {0.25f*cfac} ; three clock pins' coupling to their inverted clock
Ck2o k2 vss {3f*cfac} ; three inverted-clock nets, so the coupling sees a like edge
Nk3_n k3 d3 vss vss nmos_lvt l=20n nfin=6 ; as Nk2_n
Nk3_p k3 d3 vdd vdd pmos_lvt l=20n nfin=6 ; as Nk2_p
Ck3 d3 vss {0.26f*cfac} ; as Ck2
Ck3m d3 k3 {0.25f*cfac} ; as Ck2m
Ck3o k3 vss {3f*cfac} ; as Ck2o
Nk5_n k5 d5 vss vss nmos_lvt l=20n nfin=6 ; as Nk2_n
Nk5_p k5 d5 vdd vdd pmos_lvt l=20n nfin=6 ; as Nk2_p
Ck5 d5 vss {0.26f*cfac} ; as Ck2
Ck5m d5 k5 {0.25f*cfac} ; as Ck2m
Ck5o k5 vss {3f*cfac} ; as Ck2o

* wire load
Cw_clk clk vss {cwire}
Cw_clkb clkb vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_d5 d5 vss {cwire}
Cw_d2b d2b vss {cwire}
Cw_d3b d3b vss {cwire}
Cw_d5b d5b vss {cwire}
Cw_dclk dclk vss {cwire}
.ends dll_fld
