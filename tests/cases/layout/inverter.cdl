* Schematic of the layout flow's test cell (written by hand, not by the generator):
* a plain CMOS inverter, nmos W=1u, pmos W=1.4u, L=0.13u, bulk on the supplies.
.SUBCKT inverter a y vdd vss
MN0 y a vss vss sg13_lv_nmos W=1u L=0.13u ng=1 m=1
MP0 y a vdd vdd sg13_lv_pmos W=1.4u L=0.13u ng=1 m=1
.ENDS
