* nuklo_bias placeholder
.subckt nuklo_bias VDD VSS IREF NTAIL NSINK PBLEED VCM VBB VBT
.ends nuklo_bias
