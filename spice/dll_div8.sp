* TSPC divide-by-8 of the reference, three toggling stages in a ripple
.subckt dll_div8 clk lclk vdd vss

* stage 1, toggles on clk
Np1a s1a q1 vdd vdd pmos_lvt l=20n nfin=1 ; one fin throughout stage 1 keeps the refc load small and still divides at 20 GHz at ss
Np1b n1 clk s1a vdd pmos_lvt l=20n nfin=1 ; one fin, as Np1a
Nn1 n1 q1 vss vss nmos_lvt l=20n nfin=1 ; one fin, as Np1a
Np2 m1 clk vdd vdd pmos_lvt l=20n nfin=1 ; one fin, as Np1a
Nn2a m1 n1 s1b vss nmos_lvt l=20n nfin=1 ; one fin, as Np1a
Nn2b s1b clk vss vss nmos_lvt l=20n nfin=1 ; one fin, as Np1a
Np3 q1 m1 vdd vdd pmos_lvt l=20n nfin=1 ; one fin, as Np1a
Nn3a q1 clk s1c vss nmos_lvt l=20n nfin=1 ; one fin, as Np1a
Nn3b s1c m1 vss vss nmos_lvt l=20n nfin=1 ; one fin, as Np1a

* stage 2, toggles on q1
Np4a s2a q2 vdd vdd pmos_lvt l=20n nfin=1 ; minimum size, the stage runs at half the input rate
Np4b n2 q1 s2a vdd pmos_lvt l=20n nfin=1 ; minimum size, as Np4a
Nn4 n2 q2 vss vss nmos_lvt l=20n nfin=1 ; minimum size, as Np4a
Np5 m2 q1 vdd vdd pmos_lvt l=20n nfin=1 ; minimum size, as Np4a
Nn5a m2 n2 s2b vss nmos_lvt l=20n nfin=1 ; minimum size, as Np4a
Nn5b s2b q1 vss vss nmos_lvt l=20n nfin=1 ; minimum size, as Np4a
Np6 q2 m2 vdd vdd pmos_lvt l=20n nfin=1 ; minimum size, as Np4a
Nn6a q2 q1 s2c vss nmos_lvt l=20n nfin=1 ; minimum size, as Np4a
Nn6b s2c m2 vss vss nmos_lvt l=20n nfin=1 ; minimum size, as Np4a

* stage 3, toggles on q2
Np7a s3a q3 vdd vdd pmos_lvt l=20n nfin=1 ; minimum size, as Np4a
Np7b n3 q2 s3a vdd pmos_lvt l=20n nfin=1 ; minimum size, as Np4a
Nn7 n3 q3 vss vss nmos_lvt l=20n nfin=1 ; minimum size, as Np4a
Np8 m3 q2 vdd vdd pmos_lvt l=20n nfin=1 ; minimum size, as Np4a
Nn8a m3 n3 s3b vss nmos_lvt l=20n nfin=1 ; minimum size, as Np4a
Nn8b s3b q2 vss vss nmos_lvt l=20n nfin=1 ; minimum size, as Np4a
Np9 q3 m3 vdd vdd pmos_lvt l=20n nfin=1 ; minimum size, as Np4a
Nn9a q3 q2 s3c vss nmos_lvt l=20n nfin=1 ; minimum size, as Np4a
Nn9b s3c m3 vss vss nmos_lvt l=20n nfin=1 ; minimum size, as Np4a

* output buffer
Nb1_n qb q3 vss vss nmos_lvt l=20n nfin=1 ; keeps the dynamic node q3 lightly loaded
Nb1_p qb q3 vdd vdd pmos_lvt l=20n nfin=1 ; matches Nb1_n
Nb2_n lclk qb vss vss nmos_lvt l=20n nfin=3 ; drives the controller clock tree
Nb2_p lclk qb vdd vdd pmos_lvt l=20n nfin=3 ; matches Nb2_n for even duty

* wire load
Cw_s1a s1a vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_s1b s1b vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_s1c s1c vss {cwire}
Cw_s2a s2a vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_s2b s2b vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_s2c s2c vss {cwire}
Cw_s3a s3a vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_s3b s3b vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_s3c s3c vss {cwire}
Cw_qb qb vss {cwire}
.ends dll_div8
