.SUBCKT BUFx2_TEST A VDD VSS Y
MM0 N1 A VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM1 N1 A VDD VDD pmos_rvt w=81.0n l=20n nfin=3
MM2 Y N1 VSS VSS nmos_rvt w=162.0n l=20n nfin=6
MM3 Y N1 VDD VDD pmos_rvt w=162.0n l=20n nfin=6
.ENDS

.SUBCKT ODD_TEST A VDD VSS Y
MM0 Y A VSS VSS nmos_rvt w=81.0n l=20n nfin=3
.ENDS
