* NUKLO IF followers

.subckt nuklo_buf VDD VSS OUTP OUTN IFP IFN NSINK

* followers, 16 fingers of 2 um: low overdrive keeps IF DC up
XMFP VDD OUTP IFP VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 as=4.64 ad=4.64 ps=41.28 pd=41.28
XMFN VDD OUTN IFN VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 as=4.64 ad=4.64 ps=41.28 pd=41.28

* sinks, six units of the bias mirror for 0.3 mA each
XMSP IFP NSINK VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=12 as=5.22 ad=5.22 ps=46.44 pd=46.44
XMSN IFN NSINK VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=12 as=5.22 ad=5.22 ps=46.44 pd=46.44

* wire loads
CWOP OUTP VSS 5f
CWON OUTN VSS 5f
CWIP IFP VSS 10f
CWIN IFN VSS 10f

.ends nuklo_buf
