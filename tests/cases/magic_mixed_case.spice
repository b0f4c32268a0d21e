* Magic netlist with internal nets in lower case and one pair written twice
.subckt cssal_buf_1 A A_N Y Y_N VPC DISCHG EVAL CX VSS
Cw0 ny Y_N 1.0e-17
Cw1 Y_N NY 2.5e-18
Cw2 A vss 0.12f
Cw3 VSS VSS 1e-15
.ends cssal_buf_1
