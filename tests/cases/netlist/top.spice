* top
.subckt tcell VDD VSS RFP LOP IFP
xblk VDD VSS RFP sn outp outn LOP pb blk
xd1 VDD VSS LOP lo1 drv
xd2 VDD VSS lo1 lo2 drv
.ends tcell
