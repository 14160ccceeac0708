* NUKLO sub-harmonic mixer, top level

.subckt nuklo VDD VSS RFP RFN LOP LON IFP IFN IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* bias
xbias VDD VSS IREF NTAIL NSINK PBLEED VCM VBB VBT nuklo_bias

* LO quadrature
xppf LOP LON LOIP LOQP LOIN LOQN VSS nuklo_ppf

* transconductor, both cores and loads (drawn)
xmix VDD VSS RFP RFN SP SN OUTP OUTN LOIP LOQP LOIN LOQN VBB VBT NTAIL VCM PBLEED nuklo_mixer

* IF followers
xbuf VDD VSS OUTP OUTN IFP IFN NSINK nuklo_buf

* IIP2 trim, sign and magnitude into SP or SN
* Placed last, so that the mismatch draws of the blocks above keep their seeds.
xtrim VDD VSS NTAIL VCM SP SN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 nuklo_trim

.ends nuklo
