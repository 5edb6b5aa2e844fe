* Detector buffers: tap 0 to the BBPD's clock and tap 8 to its data, through identical buffers
* with identical loads, so the detector's threshold is tap 8 against tap 0 and not against refc.
.subckt dll_refbuf t0p t0n t8p t8n bbclk dp dn vdd vss

* Differential to full swing. A single-ended inverter on a tap switches where the tap crosses its
* own threshold, about 20 ps apart on the rising and the falling side of a DCVSL edge, so the
* clock and the data would be taken from different sides. Each buffer's input is a pull-down pair
* on p and n with cross-coupled PMOS loads, which switches at the pair's crossing.
Nc0a x0a t0p vss vss nmos_lvt l=20n nfin=6 ; near a D pin's inverter (3 N and 3 P fins); dll_tapbuf copies this input for every other tap buffer
Nc0b x0b t0n vss vss nmos_lvt l=20n nfin=6 ; as Nc0a, so t0n is loaded as t0p
Npc0a x0a x0b vdd vdd pmos_lvt l=20n nfin=3 ; half the pull-down, so a 0.6 V tap overpowers it
Npc0b x0b x0a vdd vdd pmos_lvt l=20n nfin=3 ; as Npc0a
Nc8a x8a t8p vss vss nmos_lvt l=20n nfin=6 ; as Nc0a
Nc8b x8b t8n vss vss nmos_lvt l=20n nfin=6 ; as Nc0b
Npc8a x8a x8b vdd vdd pmos_lvt l=20n nfin=3 ; as Npc0a
Npc8b x8b x8a vdd vdd pmos_lvt l=20n nfin=3 ; as Npc0b
Cin0p t0p vss {0.18f*cfac} ; the tap's wire to the buffer, as in dll_tapbuf
Cin0n t0n vss {0.18f*cfac} ; as above
Cin8p t8p vss {0.18f*cfac} ; as above
Cin8n t8n vss {0.18f*cfac} ; as above

* output inverters, full swing on vdd
Nbbclk_n bbclk x0a vss vss nmos_lvt l=20n nfin=6 ; fanout near three into the BBPD clock (12 N and 6 P gate fins)
Nbbclk_p bbclk x0a vdd vdd pmos_lvt l=20n nfin=6 ; as above
Nbbclkb_n bbclkb x0b vss vss nmos_lvt l=20n nfin=6 ; as Nbbclk_n, on the unused side of tap 0
Nbbclkb_p bbclkb x0b vdd vdd pmos_lvt l=20n nfin=6 ; as Nbbclk_p
Ndp_n dp x8a vss vss nmos_lvt l=20n nfin=6 ; as Nbbclk_n
Ndp_p dp x8a vdd vdd pmos_lvt l=20n nfin=6 ; as Nbbclk_p
Ndn_n dn x8b vss vss nmos_lvt l=20n nfin=6 ; as Nbbclk_n
Ndn_p dn x8b vdd vdd pmos_lvt l=20n nfin=6 ; as Nbbclk_p

* Load dummies. bbclk drives the BBPD's tail (12 N fins) and its precharge and equalising
* devices (6 P fins); dp and dn drive one BBPD input inverter each (4 N and 4 P fins). Each output
* is brought to 12 N and 6 P fins of gate with an inverter of the difference.
Nlbclkb_n lbclkb bbclkb vss vss nmos_lvt l=20n nfin=12 ; bbclkb carries the whole of the BBPD clock's load
Nlbclkb_p lbclkb bbclkb vdd vdd pmos_lvt l=20n nfin=6 ; as above
Nldp_n ldp dp vss vss nmos_lvt l=20n nfin=8 ; with the BBPD input inverter, 12 N fins as on bbclk
Nldp_p ldp dp vdd vdd pmos_lvt l=20n nfin=2 ; with the BBPD input inverter, 6 P fins as on bbclk
Nldn_n ldn dn vss vss nmos_lvt l=20n nfin=8 ; as Nldp_n
Nldn_p ldn dn vdd vdd pmos_lvt l=20n nfin=2 ; as Nldp_p

* wire loads
Cw_x0a x0a vss {cwire}
Cw_x0b x0b vss {cwire}
Cw_x8a x8a vss {cwire}
Cw_x8b x8b vss {cwire}
Cw_bbclkb bbclkb vss {cwire}
Cw_lbclkb lbclkb vss {cwire}
Cw_ldp ldp vss {cwire}
Cw_ldn ldn vss {cwire}
.ends dll_refbuf
