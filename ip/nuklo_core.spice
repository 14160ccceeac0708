* nuklo_core placeholder
.subckt nuklo_core SP SN OUTP OUTN TOPP TOPN BOTP BOTN VBB VBT VSS
.ends nuklo_core
