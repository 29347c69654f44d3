.subckt trim_switch A B EN VDD VSS
* INVERTER
XMIP enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMIN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* TRANSMISSION GATE
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XMP A enb B VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
.ends
