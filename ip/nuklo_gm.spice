* nuklo_gm placeholder
.subckt nuklo_gm VSS RFP RFN SP SN NTAIL VCM
.ends nuklo_gm
