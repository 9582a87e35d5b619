.subckt BUFx2_TEST VSS VDD A Y
* extracted fingers and parasitics are not read for a schematic copy
.ends

.subckt ODD_TEST VSS VDD A Z
.ends
