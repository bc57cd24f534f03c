* subcircuits for the cell netlist lookup tests, named after the cells of liberty_small.lib

* dff with its ports continued over two lines and a comment line between them
.subckt dff Q QN CK D
* the supplies follow
+ RN VDD VSS
XN0 Q D VSS VSS nmos_model w=1u l=0.13u
.ends

* dlatch calls its gate EN here and G in the Liberty, so the ports disagree
.SUBCKT dlatch Q D EN VDD VSS
XN0 Q D VSS VSS nmos_model w=1u l=0.13u
.ENDS

* inv has a parameter, which is no port
.subckt inv Y A VDD VSS params: wn=1u
XN0 Y A VSS VSS nmos_model w=wn l=0.13u $ inline comment
.ends

* dffn is not here
