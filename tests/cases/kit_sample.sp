* a made-up kit cell in the kit's post-layout form, for the kitcells tests
.subckt PM_SAMPLE%A vss 7 3 1
c1 1 vss 1f $X=0.1 $Y=0.1
c2 3 vss 2f $X=0.1 $Y=0.2
r1 1 3 10.5 $w=1e-08 $l=1e-08 $layer=M1
r2 3 7 4.25 $w=1e-08
+ $l=1e-08 $layer=Gate_1
.ends

.subckt PM_SAMPLE%Y vss 4 2 1
c1 1 vss 0.5f
c2 2 vss 0.25f
r1 4 2 1.5
r2 2 1 2.5
.ends

.subckt SAMPLE VSS VDD A Y
*
M0 N_M0_d N_M0_g VSS VSS nmos_lvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_lvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071
+ $Y=0.162
x_PM_SAMPLE%A vss A N_M0_g N_M1_g PM_SAMPLE%A
x_PM_SAMPLE%Y vss Y N_M0_d N_M1_d PM_SAMPLE%Y
cc_1 N_M0_d N_M0_g 0.125f $X=0.1 $Y=0.1
cc_2 N_M1_d N_M1_g 0.375f
.ends
