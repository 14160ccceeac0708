* nuklo_load placeholder
.subckt nuklo_load VDD OUTP OUTN SP SN PBLEED
.ends nuklo_load
