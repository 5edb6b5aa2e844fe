* Replica-biased regulator for the delay line supply
.subckt dll_ldo vdd vref vbn clk f0 f1 f2 f3 f4 f5 en vreg vss

* OTA tail, off with en
Nen tail_en en vss vss nmos_lvt l=20n nfin=8 ; wide, so the switch takes little of the tail headroom
Ntail tail vref tail_en vss nmos_lvt l=20n nfin=4 ; biased from vref, about 60 uA whatever the coarse code

* input pair
Nin_fb dfb vrep tail vss nmos_lvt l=20n nfin=8 ; replica side, its mirror sources into the pass gate
Nin_ref dref vref tail vss nmos_lvt l=20n nfin=8 ; matches Nin_fb

* PMOS loads with cross-coupled gain boost
Ndio_fb dfb dfb vdd vdd pmos_lvt l=20n nfin=10 ; wide, so the diode node leaves the input pair out of triode at 0.665 V
Ndio_ref dref dref vdd vdd pmos_lvt l=20n nfin=10 ; matches Ndio_fb
Ncc_fb dfb dref vdd vdd pmos_lvt l=20n nfin=6 ; 0.6 of the diode cancels part of its conductance, gain 20 at ss
Ncc_ref dref dfb vdd vdd pmos_lvt l=20n nfin=6 ; matches Ncc_fb, kept well under the diode so the load never latches

* output mirrors
Nup gate dfb vdd vdd pmos_lvt l=20n nfin=20 ; twice the diode, vdd-referenced so the gate rides on supply ripple
Nmir nmir dref vdd vdd pmos_lvt l=20n nfin=20 ; feeds the NMOS mirror
Ndio_n nmir nmir vss vss nmos_lvt l=20n nfin=8 ; NMOS mirror diode
Ndown gate nmir vss vss nmos_lvt l=20n nfin=8 ; can take the gate within 40 mV of vss for the 65 mV dropout at ss

* disable
Noff gate en vdd vdd pmos_lvt l=20n nfin=4 ; holds the pass gates at vdd while en is low

* pass devices
Nrep vrep gate vdd vdd pmos_lvt l=20n nfin=160 ; gate near 0.45 V at ss leaves room for twice the present line current
Nmain vreg gate vdd vdd pmos_lvt l=20n nfin=1280 ; eight replicas for the eight line stages

* replica clock
xclk1 vss vdd clk clkb INVx1_ASAP7_75t_L
xclk2 vss vdd clkb rinp INVx2_ASAP7_75t_L
xclk3 vss vdd clk rinn INVx2_ASAP7_75t_L

* replica stage, loaded like a line stage
xrep rinp rinn routp routn vbn vrep vss dll_stage
xrepfine routp routn f0 f1 f2 f3 f4 f5 vss dll_fine
xnext routp routn nextp nextn vss vrep vss dll_stage ; tail held off, so it loads the outputs like the next stage without drawing replica current
xspine routp routn spinep spinen vdd vss dll_spinebuf
xsamplep vss vdd vss routp sampleqp DFFHQNx1_ASAP7_75t_L
xsamplen vss vdd vss routn sampleqn DFFHQNx1_ASAP7_75t_L

* compensation and decoupling
Cgate gate vdd {300f*cfac} ; to vdd, so Vgs of the pass devices holds under ripple
Crep vrep_zero vss {1p*cfac} ; with Rzero, a zero near 300 MHz that holds 47 degrees of margin at ff
Rzero vrep vrep_zero {500*rfac} ; as above
Crep_hf vrep vss {200f*cfac} ; takes the replica switching current that Rzero would pass to the OTA
Cvreg vreg vss {4p*cfac} ; line supply decap

* wire loads
Cw_tail_en tail_en vss {cwire}
Cw_tail tail vss {cwire}
Cw_dfb dfb vss {cwire}
Cw_dref dref vss {cwire}
Cw_nmir nmir vss {cwire}
Cw_gate gate vss {cwire}
Cw_vrep vrep vss {cwire}
Cw_vrep_zero vrep_zero vss {cwire}
Cw_clkb clkb vss {cwire}
Cw_rinp rinp vss {cwire}
Cw_rinn rinn vss {cwire}
Cw_routp routp vss {cwire}
Cw_routn routn vss {cwire}
Cw_nextp nextp vss {cwire}
Cw_nextn nextn vss {cwire}
Cw_spinep spinep vss {cwire}
Cw_spinen spinen vss {cwire}
Cw_sampleqp sampleqp vss {cwire}
Cw_sampleqn sampleqn vss {cwire}
.ends dll_ldo
