* nuklo_ppf placeholder
.subckt nuklo_ppf LOP LON LOIP LOQP LOIN LOQN VSS
.ends nuklo_ppf
