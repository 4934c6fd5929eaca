.subckt leafb VDD VSS X
.ends leafb
