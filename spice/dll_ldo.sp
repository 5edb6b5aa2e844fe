* Replica-biased regulator for the delay line supply
.subckt dll_ldo vdd vref vbn refp refn f0 f1 f2 f3 f4 f5 en vreg vss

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
Nen_p enb en vdd vdd pmos_lvt l=20n nfin=1 ; local inverter for en
Nen_n enb en vss vss nmos_lvt l=20n nfin=1 ; local inverter for en
Npull_main vreg enb vss vss nmos_lvt l=20n nfin=8 ; empties vreg while en is low, so a restart begins from a discharged line supply
Npull_rep vrep enb vss vss nmos_lvt l=20n nfin=4 ; and vrep with it

* bleeds in the pass ratio
Rbleed_rep vrep vss {120k*rfac} ; 5 uA, gives vrep a DC path from the first instant and lets the OTA hold it with the branch stopped
Rbleed_main vreg vss {36k*rfac} ; the same bleed times 10/3, so with line and branch both stopped vreg stays at vrep

* pass devices
Nrep vrep gate vdd vdd pmos_lvt l=20n nfin=480 ; 160 fins a stage, gate near 0.45 V at ss leaves room for twice the present current
Nmain vreg gate vdd vdd pmos_lvt l=20n nfin=1600 ; replica times 10/3: stages 0 to 9 of the line against the branch's three (the ratio measured 2.99 to 3.02 for nine stages)

* Replica branch: a copy of the line's stage 0 on refp/refn, the replica stage with its
* bank at the live code, and a live next stage. Every output carries a tap's load. The banks
* alternate sides as in the line (the replica stage stands for stage 1, so its bank is swapped).
xcopy refp refn copyp copyn vbn vrep vss dll_stage
xcopyfine copyp copyn f0 f1 f2 f3 f4 f5 vss dll_fine
xcopyspine copyp copyn copyspinep copyspinen vdd vss dll_spinebuf
xcopydp copyp vdd vss dll_tapload
xcopydn copyn vdd vss dll_tapload

xrep copyp copyn repp repn vbn vrep vss dll_stage
xrepfine repn repp f0 f1 f2 f3 f4 f5 vss dll_fine
xrepspine repp repn repspinep repspinen vdd vss dll_spinebuf
xrepdp repp vdd vss dll_tapload
xrepdn repn vdd vss dll_tapload

xnext repp repn nextp nextn vbn vrep vss dll_stage
xnextfine nextp nextn f0 f1 f2 f3 f4 f5 vss dll_fine
xnextspine nextp nextn nextspinep nextspinen vdd vss dll_spinebuf
xnextdp nextp vdd vss dll_tapload
xnextdn nextn vdd vss dll_tapload

* The last output needs a next-stage input without a stage that draws from vrep. An input pair
* with every other pin on vss gives the inverted channel of a switched stage, where a tail-off
* stage's floating source would bootstrap the gates.
xend nextp nextn vss vss vss vss vss dll_stage

* compensation and decoupling
Cgate gate vdd {300f*cfac} ; to vdd, so Vgs of the pass devices holds under ripple
Crep vrep_zero vss {1p*cfac} ; with Rzero, a zero near 300 MHz that holds 47 degrees of margin at ff
Rzero vrep vrep_zero {500*rfac} ; as above
Crep_hf vrep vss {600f*cfac} ; takes the branch's switching current that Rzero would pass to the OTA, 200 fF a stage
Cvreg vreg vss {4p*cfac} ; line supply decap

* wire loads
Cw_tail_en tail_en vss {cwire}
Cw_enb enb vss {cwire}
Cw_tail tail vss {cwire}
Cw_dfb dfb vss {cwire}
Cw_dref dref vss {cwire}
Cw_nmir nmir vss {cwire}
Cw_gate gate vss {cwire}
Cw_vrep vrep vss {cwire}
Cw_vrep_zero vrep_zero vss {cwire}
Cw_copyp copyp vss {cwire}
Cw_copyn copyn vss {cwire}
Cw_copyspinep copyspinep vss {cwire}
Cw_copyspinen copyspinen vss {cwire}
Cw_repp repp vss {cwire}
Cw_repn repn vss {cwire}
Cw_repspinep repspinep vss {cwire}
Cw_repspinen repspinen vss {cwire}
Cw_nextp nextp vss {cwire}
Cw_nextn nextn vss {cwire}
Cw_nextspinep nextspinep vss {cwire}
Cw_nextspinen nextspinen vss {cwire}
.ends dll_ldo
