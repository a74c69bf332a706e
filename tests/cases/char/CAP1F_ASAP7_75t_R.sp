* Test cell for the pin capacitance deck: 1 fF from A to VSS, output Y tied through 1 kohm
.subckt CAP1F_ASAP7_75t_R VSS VDD A Y
c1 A VSS 1f
r1 Y VSS 1k
.ends
