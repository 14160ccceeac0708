* NUKLO sub-harmonic mixer, top level

.subckt nuklo VDD VSS RFP RFN LOP LON IFP IFN IREF

* bias and transconductor
xbias VDD VSS IREF NTAIL NSINK PBLEED VCM VBB VBT nuklo_bias
xgm VSS RFP RFN SP SN NTAIL VCM nuklo_gm
xload VDD OUTP OUTN SP SN PBLEED nuklo_load

* LO quadrature
xppf LOP LON LOIP LOQP LOIN LOQN VSS nuklo_ppf

* Main core: LOI on top, LOQ below. Compensation core: swapped, so the
* 2LO ripple at SP and SN cancels while the 2LO commutation adds.
xmain SP SN OUTP OUTN LOIP LOIN LOQP LOQN VBB VBT VSS nuklo_core
xcomp SP SN OUTP OUTN LOQP LOQN LOIP LOIN VBB VBT VSS nuklo_core

* IF followers
xbuf VDD VSS OUTP OUTN IFP IFN NSINK nuklo_buf

.ends nuklo
