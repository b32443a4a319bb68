* cdta: current differencing transconductance amplifier

.subckt cdta VDD VSS p n z vref xp xn ib_cdu ib_ota
xcdu VDD VSS p n z vref ib_cdu cdu
xota VDD VSS z vref xp xn ib_ota ota
.ends cdta
