* kit inverters with the kit's device names, for the line's device walk
.subckt INVx1_ASAP7_75t_L VSS VDD A Y
NM0 Y A VSS VSS nmos_lvt l=2e-08 nfin=3
NM1 Y A VDD VDD pmos_lvt l=2e-08 nfin=3
.ends INVx1_ASAP7_75t_L
.subckt INVx2_ASAP7_75t_L VSS VDD A Y
NM0 Y A VSS VSS nmos_lvt l=2e-08 nfin=3
NM1 Y A VSS VSS nmos_lvt l=2e-08 nfin=3
NM2 Y A VDD VDD pmos_lvt l=2e-08 nfin=3
NM3 Y A VDD VDD pmos_lvt l=2e-08 nfin=3
.ends INVx2_ASAP7_75t_L
