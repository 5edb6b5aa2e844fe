* coarse current DAC for the stage tails
.subckt dll_dac iref c0 c1 c2 c3 c4 en vbn vdd vss

* supply filter
Rf vdd vddf {150*rfac} ; 26 mV drop at full code keeps the branches in saturation at ss
Cf vddf vss {53p*cfac} ; corner near 20 MHz with Rf
Cw_vddf vddf vss {cwire}

* enable
* The local inverters and the pull-up run from vddf, so an off PMOS sees its gate and source
* ripple together. From vdd, their leakage at 125 C moved vbn by 0.015 of the ripple at code 0.
Nen_bp enb en vddf vddf pmos_lvt l=20n nfin=1 ; local inverter for en
Nen_bn enb en vss vss nmos_lvt l=20n nfin=1 ; local inverter for en
Nen_hp enh enb vddf vddf pmos_lvt l=20n nfin=1 ; en again at the vddf level, for Noff_g
Nen_hn enh enb vss vss nmos_lvt l=20n nfin=1 ; as Nen_hp
Cw_enb enb vss {cwire}
Cw_enh enh vss {cwire}
Noff_g iref enh vddf vddf pmos_lvt l=20n nfin=2 ; pulls the mirror gates up when disabled
Noff_v vbn enb vss vss nmos_lvt l=20n nfin=4 ; holds vbn at vss when disabled

* reference, 2 uA a fin
Nref_a pm iref vddf vddf pmos_lvt l=20n nfin=10 ; self-cascode pair with Nref_b, 20 uA from iref
Nref_b iref iref pm vddf pmos_lvt l=20n nfin=10 ; drain side of the reference diode
Cw_pm pm vss {cwire}
Cw_iref iref vss {cwire}

* binary branches
Ninv0p cb0 c0 vddf vddf pmos_lvt l=20n nfin=1 ; local inverter
Ninv0n cb0 c0 vss vss nmos_lvt l=20n nfin=1 ; local inverter
Nb0a m0 iref vddf vddf pmos_lvt l=20n nfin=2 ; 4 uA, self-cascode with Nb0b
Nb0b s0 iref m0 vddf pmos_lvt l=20n nfin=2 ; drain side
Nb0s vbn cb0 s0 vddf pmos_lvt l=20n nfin=2 ; switch
Cw_cb0 cb0 vss {cwire}
Cw_m0 m0 vss {cwire}
Cw_s0 s0 vss {cwire}
Ninv1p cb1 c1 vddf vddf pmos_lvt l=20n nfin=1 ; local inverter
Ninv1n cb1 c1 vss vss nmos_lvt l=20n nfin=1 ; local inverter
Nb1a m1 iref vddf vddf pmos_lvt l=20n nfin=4 ; 8 uA, self-cascode with Nb1b
Nb1b s1 iref m1 vddf pmos_lvt l=20n nfin=4 ; drain side
Nb1s vbn cb1 s1 vddf pmos_lvt l=20n nfin=4 ; switch
Cw_cb1 cb1 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_s1 s1 vss {cwire}
Ninv2p cb2 c2 vddf vddf pmos_lvt l=20n nfin=1 ; local inverter
Ninv2n cb2 c2 vss vss nmos_lvt l=20n nfin=1 ; local inverter
Nb2a m2 iref vddf vddf pmos_lvt l=20n nfin=8 ; 16 uA, self-cascode with Nb2b
Nb2b s2 iref m2 vddf pmos_lvt l=20n nfin=8 ; drain side
Nb2s vbn cb2 s2 vddf pmos_lvt l=20n nfin=8 ; switch
Cw_cb2 cb2 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_s2 s2 vss {cwire}
Ninv3p cb3 c3 vddf vddf pmos_lvt l=20n nfin=1 ; local inverter
Ninv3n cb3 c3 vss vss nmos_lvt l=20n nfin=1 ; local inverter
Nb3a m3 iref vddf vddf pmos_lvt l=20n nfin=16 ; 32 uA, self-cascode with Nb3b
Nb3b s3 iref m3 vddf pmos_lvt l=20n nfin=16 ; drain side
Nb3s vbn cb3 s3 vddf pmos_lvt l=20n nfin=16 ; switch
Cw_cb3 cb3 vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_s3 s3 vss {cwire}
Ninv4p cb4 c4 vddf vddf pmos_lvt l=20n nfin=1 ; local inverter
Ninv4n cb4 c4 vss vss nmos_lvt l=20n nfin=1 ; local inverter
Nb4a m4 iref vddf vddf pmos_lvt l=20n nfin=32 ; 64 uA, self-cascode with Nb4b
Nb4b s4 iref m4 vddf pmos_lvt l=20n nfin=32 ; drain side
Nb4s vbn cb4 s4 vddf pmos_lvt l=20n nfin=32 ; switch
Cw_cb4 cb4 vss {cwire}
Cw_m4 m4 vss {cwire}
Cw_s4 s4 vss {cwire}

* tracking base
* Its gates sit at 0 V, so its source gets a filter of its own: through vddf alone the base put
* 0.038 of the supply's 100 MHz ripple on vbn at code 2.
Rtrk vddf vddt {500*rfac} ; 24 mV drop at tt, small enough that Ntrk_a restores the unfiltered base's current at every corner
Ctrk vddt vss {40p*cfac} ; corner near 8 MHz with Rtrk, the base's share of vbn's ripple near 0.003 of vdd at code 0 at tt
Cw_vddt vddt vss {cwire}
Ntrk_a t1 enb vddt vddt pmos_lvt l=20n nfin=11 ; with Rtrk and Ntrk_b, within 2% of the unfiltered base's current at tt, ss and ff (48 uA at tt), because the least tail current that overpowers the loads moves 2.2x from ss to ff
Ntrk_b vbn enb t1 vddt pmos_lvt l=20n nfin=2 ; drain side, sets the base near 1.2x the stall current
Cw_t1 t1 vss {cwire}

* summing diode
Ndio vbn vbn vss vss nmos_lvt l=20n nfin=12 ; 3/16 of a tail, wide and well fed so the tails' kicks move vbn little
.ends dll_dac
