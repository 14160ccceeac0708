* hand-made extraction with a garbled capacitor value
.subckt nuklo_mixer VDD VSS RFP RFN SP SN OUTP OUTN LOIP LOQP LOIN LOQN VBB VBT NTAIL VCM PBLEED
X0 SP xgm_gp xgm_tailp VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=2.5 l=0.15
X1 SN xgm_gn xgm_tailn VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=2.5 l=0.15
X2 LOIP xmain_gtp sky130_fd_pr__cap_mim_m3_1 l=20 w=20
C0 LOIN LOQN 4.6e-15
C1 LOQN LOIN 0.4f
C2 LOIN LOQP 1.0e-15
C3 LOIP LOQP 2.0e-15
C4 LOIP LOQN 3.0e-15
C5 LOQP LOQN 0.6e-15
C6 LOIP LOIN 1.2e-15
C7 LOIP SP 1.0e-15
C8 LOQP SP 0.25e-15
C9 LOQP SN 1.0x-15
C10 LOIP SN 0.25e-15
C11 xmain_gtp OUTP 2.0e-15
C12 xcomp_gtp OUTN 0.5e-15
C13 xmain_gtp xmain_gbn
+ 0.7e-15
C14 SP VSS 100e-15
C15 SN VSS 99e-15
C16 OUTP VSS 30e-15
C17 OUTN VSS 30e-15
C18 xmain_midp VSS 25e-15
C19 xmain_midn VSS 24e-15
C20 xcomp_midp VSS 25e-15
C21 xcomp_midn VSS 25e-15
C22 xmain_gbp VSS 70e-15
C23 xmain_gbn VSS 70e-15
C24 xmain_gtp VSS 72e-15
C25 xmain_gtn VSS 72e-15
C26 xcomp_gbp VSS 70e-15
C27 xcomp_gbn VSS 70e-15
C28 xcomp_gtp VSS 72e-15
C29 xcomp_gtn VSS 72e-15
C30 xgm_gp VSS 185e-15
C31 xgm_gn VSS 184e-15
C32 xgm_tailp VSS 76e-15
C33 xgm_tailn VSS 76e-15
C34 xload_bsp VSS 50e-15
C35 xload_bsn VSS 51e-15
C36 RFP VSS 135e-15
C37 RFN VSS 135e-15
C38 LOIP VSS 90e-15
C39 LOQP VSS 90e-15
C40 LOIN VSS 90e-15
C41 LOQN VSS 90e-15
.ends nuklo_mixer
