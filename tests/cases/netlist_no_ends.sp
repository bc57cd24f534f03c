* the first subcircuit runs into the second without its .ends
.subckt open Y A VDD VSS
XN0 Y A VSS VSS nmos_model w=1u l=0.13u
.subckt closed Y A VDD VSS
XN0 Y A VSS VSS nmos_model w=1u l=0.13u
.ends
