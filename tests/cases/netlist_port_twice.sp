* a port listed twice
.subckt inv Y A
+ a VDD VSS
.ends
