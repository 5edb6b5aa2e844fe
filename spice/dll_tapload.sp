* Detector-input dummy for a tap
.subckt dll_tapload t vdd vss
Nin_n out t vss vss nmos_lvt l=20n nfin=3 ; the D-pin pair of a DFFHQNx1, so the Miller charge of the crossing matches
Nin_p out t vdd vdd pmos_lvt l=20n nfin=3 ; as above
Cout out vss {0.1f*cfac} ; the flip-flop's first internal node
Cin t vss {0.18f*cfac} ; brings the charge at 0.3 V to the flip-flop's 0.136 fC and the full 0.6 V swing to 0.326 fC, the mean of its two clock phases
.ends dll_tapload
