* Top cell with labelled coupling to the RF nets

.subckt coupled VDD VSS RFP RFN LOP LON
+ c_lop_rfp=0.3f c_lon_rfp=0.3f c_ck_rfn=100a

* a load of no concern
xload VDD VSS RFP RFN load

cclrp LOP RFP {c_lop_rfp}
cclnp RFP LON {c_lon_rfp}
ccktn CK RFN {c_ck_rfn}
* to ground and between the RF nets, which couple no other net
cgnd RFP VSS 10f
crf RFP RFN 1f

.ends coupled
