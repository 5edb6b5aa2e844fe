* Tap buffer: a tap's differential crossing to full-swing edges on vdd
.subckt dll_tapbuf tp tn outp outn vdd vss

* input pair with cross-coupled loads, as in dll_refbuf
Nina xa tp vss vss nmos_lvt l=20n nfin=6 ; dll_refbuf's input device, so every buffer input on a tap is alike
Ninb xb tn vss vss nmos_lvt l=20n nfin=6 ; as Nina, so tn is loaded as tp
Nloada xa xb vdd vdd pmos_lvt l=20n nfin=3 ; half the pull-down, so a 0.6 V tap overpowers it
Nloadb xb xa vdd vdd pmos_lvt l=20n nfin=3 ; as Nloada
Cinp tp vss {0.18f*cfac} ; the tap's wire to the buffer, as in dll_refbuf
Cinn tn vss {0.18f*cfac} ; as above

* output inverters, full swing on vdd
Noutp_n outp xa vss vss nmos_lvt l=20n nfin=6 ; as dll_refbuf's outputs; outp rises when tp rises
Noutp_p outp xa vdd vdd pmos_lvt l=20n nfin=6 ; as above
Noutn_n outn xb vss vss nmos_lvt l=20n nfin=6 ; as Noutp_n; outn rises when tp falls
Noutn_p outn xb vdd vdd pmos_lvt l=20n nfin=6 ; as Noutp_p

* wire load
Cw_xa xa vss {cwire}
Cw_xb xb vss {cwire}
.ends dll_tapbuf
