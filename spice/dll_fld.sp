* False-lock detector: tap samplers
.subckt dll_fld clk t2 t3 t5 q2 q3 q5 vdd vss

* tap samplers
xs2 vss vdd clk t2 qn2 DFFHQNx1_ASAP7_75t_L
xs3 vss vdd clk t3 qn3 DFFHQNx1_ASAP7_75t_L
xs5 vss vdd clk t5 qn5 DFFHQNx1_ASAP7_75t_L
Nq2_n q2 qn2 vss vss nmos_lvt l=20n nfin=2 ; restores the tap polarity, drives one retiming flip-flop
Nq2_p q2 qn2 vdd vdd pmos_lvt l=20n nfin=2 ; matches Nq2_n
Nq3_n q3 qn3 vss vss nmos_lvt l=20n nfin=2 ; as Nq2_n
Nq3_p q3 qn3 vdd vdd pmos_lvt l=20n nfin=2 ; as Nq2_p
Nq5_n q5 qn5 vss vss nmos_lvt l=20n nfin=2 ; as Nq2_n
Nq5_p q5 qn5 vdd vdd pmos_lvt l=20n nfin=2 ; as Nq2_p

* wire load
Cw_qn2 qn2 vss {cwire}
Cw_qn3 qn3 vss {cwire}
Cw_qn5 qn5 vss {cwire}
.ends dll_fld
