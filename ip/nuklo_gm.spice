* NUKLO transconductor

.subckt nuklo_gm VSS RFP RFN SP SN NTAIL VCM

* input coupling and gate bias
* About 2.5 kohm of gate bias sets 7 ns against the coupling, so the gate
* levels settle within a two-tone record's lead-in.
* two 27 um plates per side, because one MIM may be at most 30 um square
xcinp1 RFP GP sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcinp2 RFP GP sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcinn1 RFN GN sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcinn2 RFN GN sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xrgp GP VCM VSS sky130_fd_pr__res_high_po w=0.69 l=5
xrgn GN VCM VSS sky130_fd_pr__res_high_po w=0.69 l=5

* input pair, 1.5 mA each at 10 uA/um
xminp SP GP TAILP VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=60 ad=21.75 as=22.475 pd=167.4 ps=172.98
xminn SN GN TAILN VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=60 ad=21.75 as=22.475 pd=167.4 ps=172.98

* degeneration between the sources
* Each half of the tail feeds its own source, so this resistor carries
* signal current only and costs no headroom.
xrdeg1 TAILP TAILN VSS sky130_fd_pr__res_high_po w=5.73 l=2.1
xrdeg2 TAILP TAILN VSS sky130_fd_pr__res_high_po w=5.73 l=2.1

* tail halves, 30 units of the bias reference each
* The wide tail stays out of triode at 0.18 V. Near triode its output
* conductance turned the IM2 at the tail nodes into common-mode current,
* which mismatch in the loads, switches and followers converts to IF IM2.
xmtailp TAILP NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=360 l=0.5 nf=120 ad=52.2 as=53.07 pd=394.8 ps=401.38
xmtailn TAILN NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=360 l=0.5 nf=120 ad=52.2 as=53.07 pd=394.8 ps=401.38

.ends nuklo_gm
