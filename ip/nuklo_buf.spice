* nuklo_buf placeholder
.subckt nuklo_buf VDD VSS OUTP OUTN IFP IFN NSINK
.ends nuklo_buf
