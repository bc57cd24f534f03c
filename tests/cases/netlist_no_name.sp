* a .subckt line without a name
.subckt
.ends
