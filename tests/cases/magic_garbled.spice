* Magic netlist with a wiring capacitor that lost its value
.subckt cssal_buf_1 A A_N Y Y_N VPC DISCHG EVAL CX VSS
Cw0 A A_N 1.0335e-16
Cw1 A Y_N
.ends cssal_buf_1
