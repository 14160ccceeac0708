* NUKLO sub-harmonic mixer, top level

.subckt nuklo VDD VSS RFP RFN LOP LON IFP IFN IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* bias, switch levels set for the drivers' square LO
xbias VDD VSS IREF NTAIL NSINK PBLEED VCM VBB VBT nuklo_bias lbb=22 lbt=37.5

* LO quadrature
xppf LOP LON PPIP PPQP PPIN PPQN VSS nuklo_ppf

* transconductor, both cores and loads (drawn)
xmix VDD VSS RFP RFN SP SN OUTP OUTN LOIP LOQP LOIN LOQN VBB VBT NTAIL VCM PBLEED nuklo_mixer

* IF followers
xbuf VDD VSS OUTP OUTN IFP IFN NSINK nuklo_buf

* IIP2 trim, sign and magnitude into SP or SN
xtrim VDD VSS NTAIL VCM SP SN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 nuklo_trim

* LO drivers, each phase against its opposite
* Placed after the trim, so that the cells above keep their order in the netlist.
xdrvip VDD VSS PPIP PPIN LOIP NTAIL VCM nuklo_lodrv
xdrvqp VDD VSS PPQP PPQN LOQP NTAIL VCM nuklo_lodrv
xdrvin VDD VSS PPIN PPIP LOIN NTAIL VCM nuklo_lodrv
xdrvqn VDD VSS PPQN PPQP LOQN NTAIL VCM nuklo_lodrv

.ends nuklo
