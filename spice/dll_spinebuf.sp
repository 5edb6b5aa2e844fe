* Spine buffer for one phase
.subckt dll_spinebuf inp inn outp outn vdd vss

* input inverters
Nin_p_n midn inp vss vss nmos_lvt l=20n nfin=2 ; three fins in all keep the load on a current-starved tap near 2.5 ps
Nin_p_p midn inp vdd vdd pmos_lvt l=20n nfin=1 ; a low threshold suits the 0.30 V crossing of a vreg tap
Nin_n_n midp inn vss vss nmos_lvt l=20n nfin=2 ; matches the true side
Nin_n_p midp inn vdd vdd pmos_lvt l=20n nfin=1 ; matches the true side

* input alignment latch
Nlatch_in_p_n midp midn vss vss nmos_lvt l=20n nfin=1 ; the least size, which still pulls a late side in
Nlatch_in_p_p midp midn vdd vdd pmos_lvt l=20n nfin=1 ; as above
Nlatch_in_n_n midn midp vss vss nmos_lvt l=20n nfin=1 ; as above
Nlatch_in_n_p midn midp vdd vdd pmos_lvt l=20n nfin=1 ; as above

* middle inverters
Nmid_p_n drvp midn vss vss nmos_lvt l=20n nfin=6 ; low threshold again, which undoes the duty shift of the input stage
Nmid_p_p drvp midn vdd vdd pmos_lvt l=20n nfin=4 ; as above
Nmid_n_n drvn midp vss vss nmos_lvt l=20n nfin=6 ; matches the true side
Nmid_n_p drvn midp vdd vdd pmos_lvt l=20n nfin=4 ; matches the true side

* output drivers
Nout_p_n outp drvn vss vss nmos_lvt l=20n nfin=16 ; drives the 24 fF trunk and four lane inputs with a 20-80% edge near 25 ps
Nout_p_p outp drvn vdd vdd pmos_lvt l=20n nfin=16 ; equal fins give even edges on full-swing inputs
Nout_n_n outn drvp vss vss nmos_lvt l=20n nfin=16 ; matches the true side
Nout_n_p outn drvp vdd vdd pmos_lvt l=20n nfin=16 ; matches the true side

* output alignment latch
Nlatch_out_p_n outp outn vss vss nmos_lvt l=20n nfin=4 ; a quarter of the driver
Nlatch_out_p_p outp outn vdd vdd pmos_lvt l=20n nfin=4 ; as above
Nlatch_out_n_n outn outp vss vss nmos_lvt l=20n nfin=4 ; as above
Nlatch_out_n_p outn outp vdd vdd pmos_lvt l=20n nfin=4 ; as above

Cmidp midp vss {cwire}
Cmidn midn vss {cwire}
Cdrvp drvp vss {cwire}
Cdrvn drvn vss {cwire}
.ends dll_spinebuf
