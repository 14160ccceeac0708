* NUKLO sub-harmonic mixer, top level

.subckt nuklo VDD VSS RFP RFN LOP LON IFP IFN IREF

* bias
xbias VDD VSS IREF NTAIL NSINK PBLEED VCM VBB VBT nuklo_bias

* LO quadrature
xppf LOP LON LOIP LOQP LOIN LOQN VSS nuklo_ppf

* transconductor, both cores and loads (drawn)
xmix VDD VSS RFP RFN SP SN OUTP OUTN LOIP LOQP LOIN LOQN VBB VBT NTAIL VCM PBLEED nuklo_mixer

* IF followers
xbuf VDD VSS OUTP OUTN IFP IFN NSINK nuklo_buf

.ends nuklo
