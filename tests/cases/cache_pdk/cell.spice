* cell netlist of the project's cache tests
.subckt inverter_test A Y VDD VSS
M1 Y A VSS VSS nmos_test w=1u l=0.13u
.ends
