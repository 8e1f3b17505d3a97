.subckt PM_INVx1_ASAP7_75t_R%A vss 5 3 1
c1 1 vss 0.0083f $X=0.0715 $Y=0.135
c2 3 vss 0.0882f $X=0.081 $Y=0.0245
r1 5 3 10.36 $w=1.39e-08 $l=4.95e-08 $layer=M1 $thickness=3.6e-08 $X=0.027
+ $Y=0.234 $X2=0.027 $Y2=0.1845
r2 3 1 3.13 $w=1.54e-08 $l=1.85e-08 $layer=M1
+ $thickness=3.6e-08 $X=0.027 $Y=0.135 $X2=0.0455 $Y2=0.135
.ends

.subckt PM_INVx1_ASAP7_75t_R%Y vss 7 4 2
c1 2 vss 0.0112f $X=0.135 $Y=0.2025
r1 7 4 8.52 $w=2.2e-08 $l=9.5e-09 $layer=M1 $X=0.135
+ $Y=0.234
x_PM_INVx1_ASAP7_75t_R%Yend vss 4 2 PM_INVx1_ASAP7_75t_R%Yend
.ends

.subckt PM_INVx1_ASAP7_75t_R%Yend vss 4 2
r1 4 2 2.48 $w=2.2e-08 $l=9.5e-09 $layer=LIG $X=0.135 $Y=0.2025
.ends

.subckt PM_INVx1_ASAP7_75t_R%unused vss 1
c1 1 vss 0.001f
.ends

*
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
*
* VSS VSS
* VDD VDD
*

M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08
+ nfin=3 $X=0.071 $Y=0.162
* .include "INVx1_ASAP7_75t_R.pex.sp.pxi"
x_PM_INVx1_ASAP7_75t_R%A vss A N_M0_g N_M1_g
+ pm_invx1_asap7_75t_r%a
x_PM_INVx1_ASAP7_75t_R%Y vss Y N_M0_d N_M1_d PM_INVx1_ASAP7_75t_R%Y
cc_1 N_M0_g N_M0_d 0.0168f $X=0.108 $Y=0.0675
.ends

* already rewritten for ngspice, as in signoff's netlist
.subckt NAND2xp5_ASAP7_75t_R VSS VDD A B Y
NM0 Y A net1 VSS nmos_rvt L=2e-08 nfin=3
NM1 net1 B VSS VSS nmos_rvt L=2e-08 nfin=3
NM2 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
NM3 Y B VDD VDD pmos_rvt L=2e-08 nfin=2
.ends

* named as a low-threshold cell but built from regular-threshold devices
.subckt BUFx2_ASAP7_75t_L VSS VDD A Y
M0 n1 A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 n1 A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
M2 Y n1 VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.125 $Y=0.027
M3 Y n1 VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.125 $Y=0.162
.ends

* calls a subcircuit that the file does not hold
.subckt INVx2_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
x_PM_INVx2_ASAP7_75t_R%A vss A PM_INVx2_ASAP7_75t_R%A
.ends

* each flavour's own devices
.subckt INVx1_ASAP7_75t_L VSS VDD A Y
M0 Y A VSS VSS nmos_lvt L=2e-08 W=8.1e-08 nfin=3
M1 Y A VDD VDD pmos_lvt L=2e-08 W=8.1e-08 nfin=3
.ends

.subckt INVx1_ASAP7_75t_SL VSS VDD A Y
M0 Y A VSS VSS nmos_slvt L=2e-08 W=8.1e-08 nfin=3
M1 Y A VDD VDD pmos_slvt L=2e-08 W=8.1e-08 nfin=3
.ends

* named as super-low-threshold cells but built from the low-threshold devices, and the other way round
.subckt INVx2_ASAP7_75t_SL VSS VDD A Y
M0 Y A VSS VSS nmos_lvt L=2e-08 W=8.1e-08 nfin=3
M1 Y A VDD VDD pmos_lvt L=2e-08 W=8.1e-08 nfin=3
.ends

.subckt INVx2_ASAP7_75t_L VSS VDD A Y
M0 Y A VSS VSS nmos_slvt L=2e-08 W=8.1e-08 nfin=3
M1 Y A VDD VDD pmos_slvt L=2e-08 W=8.1e-08 nfin=3
.ends

* regular-threshold name, super-low-threshold devices
.subckt INVx3_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_slvt L=2e-08 W=8.1e-08 nfin=3
M1 Y A VDD VDD pmos_slvt L=2e-08 W=8.1e-08 nfin=3
.ends
