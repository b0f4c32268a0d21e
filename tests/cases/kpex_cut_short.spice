* klayout-pex netlist of cssal_buf_1 cut off before its end
.SUBCKT cssal_buf_1 Y Y_N DISCHG EVAL VPC CX A_N A VSS
Cext_1 \$11 \$13 0.0713046f
Cext_2 \$11 A 0.00531583f
