* two ideal sources that disagree on one node, so no operating point exists
V1 a 0 1
V2 a 0 2
R1 a 0 1k
