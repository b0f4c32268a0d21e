* klayout-pex netlist of cssal_buf_1 with one capacitor value garbled
.SUBCKT cssal_buf_1 Y Y_N DISCHG EVAL VPC CX A_N A VSS
Cext_1 \$11 \$13 0.0713046f
Cext_2 \$11 A 0.00x583f
Cext_3 Y Y_N 0.213578f
.ENDS cssal_buf_1
