* cells for the port lookup of the kit netlist reader
.subckt cell_a Q D CLK VDD VSS
xn1 Q D VSS VSS nmos_any w=1u l=0.13u
.ends

.SUBCKT Cell_B Q
+ D GATE
+ VDD VSS params: w=1u
xn1 Q D VSS VSS nmos_any w={w} l=0.13u
.ENDS

.subckt cell_twice A VDD VSS
.ends
.subckt cell_twice A VDD VSS
.ends

.subckt cell_empty
.ends
