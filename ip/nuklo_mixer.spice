* NUKLO drawn mixer cell

.subckt nuklo_mixer VDD VSS RFP RFN SP SN OUTP OUTN LOIP LOQP LOIN LOQN VBB VBT NTAIL VCM PBLEED

* transconductor and loads
xgm VSS RFP RFN SP SN NTAIL VCM nuklo_gm
xload VDD OUTP OUTN SP SN PBLEED nuklo_load

* Main core: LOI on top, LOQ below. Compensation core: swapped, so the
* 2LO ripple at SP and SN cancels while the 2LO commutation adds.
xmain SP SN OUTP OUTN LOIP LOIN LOQP LOQN VBB VBT VSS nuklo_core
xcomp SP SN OUTP OUTN LOQP LOQN LOIP LOIN VBB VBT VSS nuklo_core

.ends nuklo_mixer
