* Line activity: buffered tap 8 divided by 64
.subckt dll_act clk act vdd vss

* activity divider, five TSPC toggles then a static flip-flop
Na1p1 a1s1 c1 vdd vdd pmos_lvt l=20n nfin=1 ; toggle 1 runs at the tap rate, 4.8 GHz
Na1p2 a1n clk a1s1 vdd pmos_lvt l=20n nfin=1 ; in series with Na1p1
Na1n1 a1n c1 vss vss nmos_lvt l=20n nfin=1 ; pulls a1n low while c1 is high
Na1p3 a1m clk vdd vdd pmos_lvt l=20n nfin=1 ; precharge
Na1n2 a1m a1n a1s2 vss nmos_lvt l=20n nfin=1 ; evaluate
Na1n3 a1s2 clk vss vss nmos_lvt l=20n nfin=1 ; clocked foot
Na1p4 c1 a1m vdd vdd pmos_lvt l=20n nfin=1 ; output pull-up
Na1n4 c1 clk a1s3 vss nmos_lvt l=20n nfin=1 ; clocked output pull-down
Na1n5 a1s3 a1m vss vss nmos_lvt l=20n nfin=1 ; in series with Na1n4
Na2p1 a2s1 c2 vdd vdd pmos_lvt l=20n nfin=1 ; toggle 2, as toggle 1
Na2p2 a2n c1 a2s1 vdd pmos_lvt l=20n nfin=1 ; as toggle 1
Na2n1 a2n c2 vss vss nmos_lvt l=20n nfin=1 ; as toggle 1
Na2p3 a2m c1 vdd vdd pmos_lvt l=20n nfin=1 ; as toggle 1
Na2n2 a2m a2n a2s2 vss nmos_lvt l=20n nfin=1 ; as toggle 1
Na2n3 a2s2 c1 vss vss nmos_lvt l=20n nfin=1 ; as toggle 1
Na2p4 c2 a2m vdd vdd pmos_lvt l=20n nfin=1 ; as toggle 1
Na2n4 c2 c1 a2s3 vss nmos_lvt l=20n nfin=1 ; as toggle 1
Na2n5 a2s3 a2m vss vss nmos_lvt l=20n nfin=1 ; as toggle 1
Na3p1 a3s1 c3 vdd vdd pmos_lvt l=20n nfin=1 ; toggle 3, as toggle 1
Na3p2 a3n c2 a3s1 vdd pmos_lvt l=20n nfin=1 ; as toggle 1
Na3n1 a3n c3 vss vss nmos_lvt l=20n nfin=1 ; as toggle 1
Na3p3 a3m c2 vdd vdd pmos_lvt l=20n nfin=1 ; as toggle 1
Na3n2 a3m a3n a3s2 vss nmos_lvt l=20n nfin=1 ; as toggle 1
Na3n3 a3s2 c2 vss vss nmos_lvt l=20n nfin=1 ; as toggle 1
Na3p4 c3 a3m vdd vdd pmos_lvt l=20n nfin=1 ; as toggle 1
Na3n4 c3 c2 a3s3 vss nmos_lvt l=20n nfin=1 ; as toggle 1
Na3n5 a3s3 a3m vss vss nmos_lvt l=20n nfin=1 ; as toggle 1
Na4p1 a4s1 c4 vdd vdd pmos_lvt l=20n nfin=1 ; toggle 4, as toggle 1
Na4p2 a4n c3 a4s1 vdd pmos_lvt l=20n nfin=1 ; as toggle 1
Na4n1 a4n c4 vss vss nmos_lvt l=20n nfin=1 ; as toggle 1
Na4p3 a4m c3 vdd vdd pmos_lvt l=20n nfin=1 ; as toggle 1
Na4n2 a4m a4n a4s2 vss nmos_lvt l=20n nfin=1 ; as toggle 1
Na4n3 a4s2 c3 vss vss nmos_lvt l=20n nfin=1 ; as toggle 1
Na4p4 c4 a4m vdd vdd pmos_lvt l=20n nfin=1 ; as toggle 1
Na4n4 c4 c3 a4s3 vss nmos_lvt l=20n nfin=1 ; as toggle 1
Na4n5 a4s3 a4m vss vss nmos_lvt l=20n nfin=1 ; as toggle 1
Na5p1 a5s1 c5 vdd vdd pmos_lvt l=20n nfin=1 ; toggle 5, as toggle 1
Na5p2 a5n c4 a5s1 vdd pmos_lvt l=20n nfin=1 ; as toggle 1
Na5n1 a5n c5 vss vss nmos_lvt l=20n nfin=1 ; as toggle 1
Na5p3 a5m c4 vdd vdd pmos_lvt l=20n nfin=1 ; as toggle 1
Na5n2 a5m a5n a5s2 vss nmos_lvt l=20n nfin=1 ; as toggle 1
Na5n3 a5s2 c4 vss vss nmos_lvt l=20n nfin=1 ; as toggle 1
Na5p4 c5 a5m vdd vdd pmos_lvt l=20n nfin=1 ; as toggle 1
Na5n4 c5 c4 a5s3 vss nmos_lvt l=20n nfin=1 ; as toggle 1
Na5n5 a5s3 a5m vss vss nmos_lvt l=20n nfin=1 ; as toggle 1

* The last toggle is a static flip-flop, so act freezes cleanly when the line stops.
xa6 vss vdd c5 a6n a6n DFFHQNx1_ASAP7_75t_L
Nact_n act a6n vss vss nmos_lvt l=20n nfin=2 ; drives one retiming flip-flop
Nact_p act a6n vdd vdd pmos_lvt l=20n nfin=2 ; matches Nact_n

* wire load
Cw_clk clk vss {cwire}
Cw_a1s1 a1s1 vss {cwire}
Cw_a1n a1n vss {cwire}
Cw_a1m a1m vss {cwire}
Cw_a1s2 a1s2 vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_a1s3 a1s3 vss {cwire}
Cw_a2s1 a2s1 vss {cwire}
Cw_a2n a2n vss {cwire}
Cw_a2m a2m vss {cwire}
Cw_a2s2 a2s2 vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_a2s3 a2s3 vss {cwire}
Cw_a3s1 a3s1 vss {cwire}
Cw_a3n a3n vss {cwire}
Cw_a3m a3m vss {cwire}
Cw_a3s2 a3s2 vss {cwire}
Cw_c3 c3 vss {cwire}
Cw_a3s3 a3s3 vss {cwire}
Cw_a4s1 a4s1 vss {cwire}
Cw_a4n a4n vss {cwire}
Cw_a4m a4m vss {cwire}
Cw_a4s2 a4s2 vss {cwire}
Cw_c4 c4 vss {cwire}
Cw_a4s3 a4s3 vss {cwire}
Cw_a5s1 a5s1 vss {cwire}
Cw_a5n a5n vss {cwire}
Cw_a5m a5m vss {cwire}
Cw_a5s2 a5s2 vss {cwire}
Cw_c5 c5 vss {cwire}
Cw_a5s3 a5s3 vss {cwire}
Cw_a6n a6n vss {cwire}
.ends dll_act
