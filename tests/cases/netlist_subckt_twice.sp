* the same subcircuit defined twice, in another case the second time
.subckt inv Y A VDD VSS
.ends
.subckt INV Y A VDD VSS
.ends
