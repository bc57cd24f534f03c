* a continuation line with no line before it
+ Y A VDD VSS
.subckt inv Y A VDD VSS
.ends
