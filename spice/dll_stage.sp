* SET-hardened DCVSL delay stage
.subckt dll_stage inp inn outp outn vbn vreg vss
Nin_p outn inp tail vss nmos_lvt l=20n nfin=64 ; wide enough that the tail limits the pull-down, and its gate load keeps one fine LSB under 1 ps of line delay
Nin_n outp inn tail vss nmos_lvt l=20n nfin=64 ; matches Nin_p
Nload_p outp outn vreg vreg pmos_lvt l=20n nfin=16 ; kept weak so the longest code reaches 325 ps at ff without running the tail near its stall
Nload_n outn outp vreg vreg pmos_lvt l=20n nfin=16 ; matches Nload_p
Nlatch_p outp outn tail vss nmos_lvt l=20n nfin=6 ; back-to-back inverter with the load for SET recovery, kept near a third of the load because it slows the edge
Nlatch_n outn outp tail vss nmos_lvt l=20n nfin=6 ; matches Nlatch_p
Ntail tail vbn vss vss nmos_lvt l=20n nfin=64 ; 16/3 of the DAC diode, so the DAC's base keeps the same margin over the weaker load's stall
Ctail tail vss {cwire}
.ends dll_stage
