* A device line that lost its model
.subckt blk VDD VSS
XM3
.ends blk
