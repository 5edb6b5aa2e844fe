* Forwarded-clock input buffer
.subckt dll_clkin ckp ckn refp refn refc vdd vss

* input inverters
Nfirst_p_n firstp ckp vss vss nmos_lvt l=20n nfin=5 ; under an INVx2 input on each pad receiver
Nfirst_p_p firstp ckp vdd vdd pmos_lvt l=20n nfin=5 ; equal fins give a near mid-rail threshold
Nfirst_n_n firstn ckn vss vss nmos_lvt l=20n nfin=5 ; matches the true side
Nfirst_n_p firstn ckn vdd vdd pmos_lvt l=20n nfin=5 ; matches the true side

* first alignment latch
Nlatch1_p_n firstp firstn vss vss nmos_lvt l=20n nfin=2 ; under half the input inverter, pulls the crossing together without stalling it
Nlatch1_p_p firstp firstn vdd vdd pmos_lvt l=20n nfin=2 ; as above
Nlatch1_n_n firstn firstp vss vss nmos_lvt l=20n nfin=2 ; as above
Nlatch1_n_p firstn firstp vdd vdd pmos_lvt l=20n nfin=2 ; as above

* second inverters
Nsecond_p_n secondp firstp vss vss nmos_lvt l=20n nfin=14 ; fanout near three into the tap 0 and refc drivers
Nsecond_p_p secondp firstp vdd vdd pmos_lvt l=20n nfin=14 ; as above
Nsecond_n_n secondn firstn vss vss nmos_lvt l=20n nfin=14 ; matches the true side
Nsecond_n_p secondn firstn vdd vdd pmos_lvt l=20n nfin=14 ; matches the true side

* second alignment latch
Nlatch2_p_n secondp secondn vss vss nmos_lvt l=20n nfin=4 ; under a third of the second inverter
Nlatch2_p_p secondp secondn vdd vdd pmos_lvt l=20n nfin=4 ; as above
Nlatch2_n_n secondn secondp vss vss nmos_lvt l=20n nfin=4 ; as above
Nlatch2_n_p secondn secondp vdd vdd pmos_lvt l=20n nfin=4 ; as above

* tap 0 drivers
Nrefp_n refp secondn vss vss nmos_lvt l=20n nfin=14 ; three fins over the PMOS even the rise and fall, so refp and refn cross at mid-rail
Nrefp_p refp secondn vdd vdd pmos_lvt l=20n nfin=11 ; fanout near three into the 64-fin input pair of stage 1
Nrefn_n refn secondp vss vss nmos_lvt l=20n nfin=14 ; matches refp
Nrefn_p refn secondp vdd vdd pmos_lvt l=20n nfin=11 ; matches refp

* tap 0 output latch
Nlatch3_p_n refp refn vss vss nmos_lvt l=20n nfin=4 ; under a third of the tap 0 driver
Nlatch3_p_p refp refn vdd vdd pmos_lvt l=20n nfin=4 ; as above
Nlatch3_n_n refn refp vss vss nmos_lvt l=20n nfin=4 ; as above
Nlatch3_n_p refn refp vdd vdd pmos_lvt l=20n nfin=4 ; as above

* detector clock driver and its mirror
Nrefc_n refc secondn vss vss nmos_lvt l=20n nfin=14 ; puts the refc edge within 0.5 ps of the refp/refn crossing at every corner with the detector, FLD, divider and regulator clocks on it
Nrefc_p refc secondn vdd vdd pmos_lvt l=20n nfin=14 ; as above
Nmirror_n mirror secondp vss vss nmos_lvt l=20n nfin=14 ; loads secondp as refc loads secondn so both halves stay matched
Nmirror_p mirror secondp vdd vdd pmos_lvt l=20n nfin=14 ; as above
Nmirror_load_n mirror_out mirror vss vss nmos_lvt l=20n nfin=8 ; gate load near the refc load, so the mirror edge has the refc slope
Nmirror_load_p mirror_out mirror vdd vdd pmos_lvt l=20n nfin=8 ; an inverter rather than tied MOS capacitors, which leave the fast-corner operating point singular

* wire loads
Cfirstp firstp vss {cwire}
Cfirstn firstn vss {cwire}
Csecondp secondp vss {cwire}
Csecondn secondn vss {cwire}
Cmirror mirror vss {cwire}
Cmirror_out mirror_out vss {cwire}
.ends dll_clkin
