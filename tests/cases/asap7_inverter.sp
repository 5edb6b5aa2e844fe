ASAP7 LVT inverter sample
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 27
vdd vdd 0 0.7
vin in 0 pulse(0 0.7 20p 10p 10p 40p 100p)
Nn out in 0 0 nmos_lvt l=20n nfin=2
Np out in vdd vdd pmos_lvt l=20n nfin=2
c1 out 0 1f
.tran 1p 200p
.meas tran tpd trig v(in) val=0.35 rise=1 targ v(out) val=0.35 fall=1
.end
