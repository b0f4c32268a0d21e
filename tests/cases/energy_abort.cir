* power clock shorted by a second ideal source, so no operating point exists
VVPC VPC 0 PWL(0 0 1n 1.2 2n 1.2)
VSHORT VPC 0 0.6
R1 VPC 0 1k
