* NUKLO sub-harmonic mixer, divide-by-two LO

.subckt nuklo_divlo VDD VSS RFP RFN LOP LON IFP IFN IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ c_lop_rfp=0.3f c_lop_rfn=0.3f c_lon_rfp=0.3f c_lon_rfn=0.3f
+ c_ckp_rfp=0.1f c_ckp_rfn=0.1f c_ckn_rfp=0.1f c_ckn_rfn=0.1f

* bias, switch levels lowered for the square LO
xbias VDD VSS IREF NTAIL NSINK PBLEED VCM VBB VBT nuklo_bias lbb=21.5 lbt=37.5

* LO divide-by-two and drivers
xdiv VDD VSS LOP LON CKP CKN IP QP IN QN NTAIL VCM nuklo_divider
xdrvip VDD VSS IP IN LOIP NTAIL VCM nuklo_lodrv
xdrvqp VDD VSS QP QN LOQP NTAIL VCM nuklo_lodrv
xdrvin VDD VSS IN IP LOIN NTAIL VCM nuklo_lodrv
xdrvqn VDD VSS QN QP LOQN NTAIL VCM nuklo_lodrv

* transconductor, both cores and loads (drawn)
xmix VDD VSS RFP RFN SP SN OUTP OUTN LOIP LOQP LOIN LOQN VBB VBT NTAIL VCM PBLEED nuklo_mixer

* IF followers
xbuf VDD VSS OUTP OUTN IFP IFN NSINK nuklo_buf

* IIP2 trim
xtrim VDD VSS NTAIL VCM SP SN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 nuklo_trim

* estimated coupling of the 2.44 GHz nets to the RF nets
* The LO pair and the divider's clock pair run across the block's axis, so
* each RF net sees both nets of a pair at the same distance.
cclrp LOP RFP {c_lop_rfp}
cclrn LOP RFN {c_lop_rfn}
cclnp LON RFP {c_lon_rfp}
cclnn LON RFN {c_lon_rfn}
cckpp CKP RFP {c_ckp_rfp}
cckpn CKP RFN {c_ckp_rfn}
ccknp CKN RFP {c_ckn_rfp}
ccknn CKN RFN {c_ckn_rfn}

.ends nuklo_divlo
