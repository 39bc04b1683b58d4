* the cell's subcircuit is missing
.subckt OTHER Y A VDD VSS
R1 Y A 1k
.ends
