* NUKLO transconductor

.subckt nuklo_gm VSS RFP RFN SP SN NTAIL VCM

* input coupling and gate bias
xcinp RFP GP sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xcinn RFN GN sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xrgp GP VCM VSS sky130_fd_pr__res_high_po w=0.69 l=20
xrgn GN VCM VSS sky130_fd_pr__res_high_po w=0.69 l=20

* input pair, 1.5 mA each at 10 uA/um
xminp SP GP TAILP VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=60 ad=21.75 as=22.475 pd=167.4 ps=172.98
xminn SN GN TAILN VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=60 ad=21.75 as=22.475 pd=167.4 ps=172.98

* degeneration between the sources
* Each half of the tail feeds its own source, so this resistor carries
* signal current only and costs no headroom.
xrdeg1 TAILP TAILN VSS sky130_fd_pr__res_high_po w=5.73 l=2.9
xrdeg2 TAILP TAILN VSS sky130_fd_pr__res_high_po w=5.73 l=2.9

* tail halves, 30 units of the bias reference each
xmtailp TAILP NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=180 l=0.5 nf=60 ad=26.1 as=26.97 pd=197.4 ps=203.98
xmtailn TAILN NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=180 l=0.5 nf=60 ad=26.1 as=26.97 pd=197.4 ps=203.98

* wire loads
cwsp SP VSS 15f
cwsn SN VSS 15f
cwgp GP VSS 10f
cwgn GN VSS 10f
cwtailp TAILP VSS 5f
cwtailn TAILN VSS 5f

.ends nuklo_gm
