.subckt trim_switch A B EN VSS
* VDD missing
RSW A B 10k
.ends
