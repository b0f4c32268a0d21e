* cssal_buf_1, A rising to Y rising: 30 ps input slew (20% to 80%), 8 fF on each rail, tt
.lib {models} mos_tt
.include {netlist}
.temp 25
Xdut A A_N Y Y_N VPC DISCHG EVAL CX VSS cssal_buf_1
VVPC VPC 0 1.2
VDISCHG DISCHG 0 0
VEVAL EVAL 0 1.2
VCX CX 0 1.2
VVSS VSS 0 0
* 50 ps from 0 to 1.2 V is 30 ps from 20% to 80%
VA A 0 PWL(0 0 100p 0 150p 1.2)
VA_N A_N 0 PWL(0 1.2 100p 1.2 150p 0)
CY Y 0 8f
CY_N Y_N 0 8f
.control
tran 0.5p 3n 0 0.5p
meas tran delay trig v(A) val=0.6 rise=1 targ v(Y) val=0.6 rise=1
meas tran low when v(Y)=0.24 rise=1
meas tran high when v(Y)=0.96 rise=1
let slew = high - low
print slew
quit
.endc
.end
