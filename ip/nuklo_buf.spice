* NUKLO IF followers

.subckt nuklo_buf VDD VSS OUTP OUTN IFP IFN NSINK

* followers, 16 fingers of 2 um: low overdrive keeps IF DC up
* Each follower sits in its own p-well over deep n-well, with the body on its
* source. Body effect made the follower's second-order term, and follower
* mismatch turned it into IF IM2.
XMFP VDD OUTP IFP IFP sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 as=4.64 ad=4.64 ps=41.28 pd=41.28
XMFN VDD OUTN IFN IFN sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 as=4.64 ad=4.64 ps=41.28 pd=41.28

* sinks, six units of the tail reference for 0.3 mA each
XMSP IFP NSINK VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=24 as=10.44 ad=10.44 ps=92.88 pd=92.88
XMSN IFN NSINK VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=24 as=10.44 ad=10.44 ps=92.88 pd=92.88

* wire loads
CWOP OUTP VSS 5f
CWON OUTN VSS 5f
CWIP IFP VSS 10f
CWIN IFN VSS 10f
* Each isolated p-well adds about 30 fF of junction to its deep n-well on VDD.
CWPWP IFP VDD 30f
CWPWN IFN VDD 30f

.ends nuklo_buf
