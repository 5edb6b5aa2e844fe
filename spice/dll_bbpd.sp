* StrongARM bang-bang phase detector with NOR SR latch
.subckt dll_bbpd clk inp inn early vdd vss

* input inverters
Nbp_n bp inp vss vss nmos_lvt l=20n nfin=4 ; input charge close to a DFFHQNx1 D pin, so tap 8 is loaded like the other taps
Nbp_p bp inp vdd vdd pmos_lvt l=20n nfin=4 ; with Nbp_n, delays the data by about the latch aperture
Nbn_n bn inn vss vss nmos_lvt l=20n nfin=4 ; matches Nbp_n
Nbn_p bn inn vdd vdd pmos_lvt l=20n nfin=4 ; matches Nbp_p

* tail and input pair
Ntail tail clk vss vss nmos_lvt l=20n nfin=12 ; with the input inverters, centers the offset between ss cold and ff hot at low supply
Nin_p xp bn tail vss nmos_lvt l=20n nfin=8 ; strong pair keeps the aperture tracking the inverter delay over corners
Nin_n xn bp tail vss nmos_lvt l=20n nfin=8 ; matches Nin_p

* regenerative latch
Nlat_a outa outb xp vss nmos_lvt l=20n nfin=4 ; outa falls when inp was high
Nlat_b outb outa xn vss nmos_lvt l=20n nfin=4 ; matches Nlat_a
Nlat_pa outa outb vdd vdd pmos_lvt l=20n nfin=3 ; restores the losing side
Nlat_pb outb outa vdd vdd pmos_lvt l=20n nfin=3 ; matches Nlat_pa

* reset while clk is low
Npre_a outa clk vdd vdd pmos_lvt l=20n nfin=2 ; precharges outa within a 4.8 GHz half period
Npre_b outb clk vdd vdd pmos_lvt l=20n nfin=2 ; matches Npre_a
Neq_x xp clk xn vdd pmos_lvt l=20n nfin=2 ; equalizes xp and xn so no decision carries into the next one

* output inverters
Nsa_n seta outa vss vss nmos_lvt l=20n nfin=2 ; loads outa the same whatever the latch holds
Nsa_p seta outa vdd vdd pmos_lvt l=20n nfin=2 ; drives one NOR input
Nsb_n setb outb vss vss nmos_lvt l=20n nfin=2 ; matches Nsa_n
Nsb_p setb outb vdd vdd pmos_lvt l=20n nfin=2 ; matches Nsa_p

* SR latch
xset vss vdd seta early earlyb NOR2xp67_ASAP7_75t_L
xreset vss vdd setb earlyb early NOR2xp67_ASAP7_75t_L

* wire load
Cw_bp bp vss {cwire}
Cw_bn bn vss {cwire}
Cw_tail tail vss {cwire}
Cw_xp xp vss {cwire}
Cw_xn xn vss {cwire}
Cw_outa outa vss {cwire}
Cw_outb outb vss {cwire}
Cw_seta seta vss {cwire}
Cw_setb setb vss {cwire}
Cw_earlyb earlyb vss {cwire}
.ends dll_bbpd
