* NUKLO LO polyphase filter

.subckt nuklo_ppf LOP LON LOIP LOQP LOIN LOQN VSS

* first section, pole 0.97 GHz
* 560 ohm is over 20 times the 25 ohm source half, so about 90% of the open-circuit LO reaches the input.
* w=2.85 keeps the head near 20% of the total and its mismatch under 1%.
XR1_0 LOP MID0 VSS sky130_fd_pr__res_high_po w=2.85 l=3.65
XR1_1 LOP MID1 VSS sky130_fd_pr__res_high_po w=2.85 l=3.65
XR1_2 LON MID2 VSS sky130_fd_pr__res_high_po w=2.85 l=3.65
XR1_3 LON MID3 VSS sky130_fd_pr__res_high_po w=2.85 l=3.65
* 293 fF against 560 ohm sets the pole. Bottom plates face the inputs, which the source drives.
XC1_0 MID0 LON sky130_fd_pr__cap_mim_m3_1 w=11.92 l=11.92
XC1_1 MID1 LOP sky130_fd_pr__cap_mim_m3_1 w=11.92 l=11.92
XC1_2 MID2 LOP sky130_fd_pr__cap_mim_m3_1 w=11.92 l=11.92
XC1_3 MID3 LON sky130_fd_pr__cap_mim_m3_1 w=11.92 l=11.92

* second section, pole 1.49 GHz
* 750 ohm gives the most swing at the switch gates. Lower values load the first section, and higher
* ones lose more to the core's coupling and gate capacitance.
XR2_0 MID0 LOQP VSS sky130_fd_pr__res_high_po w=2.85 l=5.32
XR2_1 MID1 LOIP VSS sky130_fd_pr__res_high_po w=2.85 l=5.32
XR2_2 MID2 LOQN VSS sky130_fd_pr__res_high_po w=2.85 l=5.32
XR2_3 MID3 LOIN VSS sky130_fd_pr__res_high_po w=2.85 l=5.32
* 142 fF against 750 ohm sets the pole
XC2_0 LOQP MID3 sky130_fd_pr__cap_mim_m3_1 w=8.24 l=8.24
XC2_1 LOIP MID0 sky130_fd_pr__cap_mim_m3_1 w=8.24 l=8.24
XC2_2 LOQN MID1 sky130_fd_pr__cap_mim_m3_1 w=8.24 l=8.24
XC2_3 LOIN MID2 sky130_fd_pr__cap_mim_m3_1 w=8.24 l=8.24

* wire loads
* The kit's MIM model has no bottom-plate capacitance, so about 4.4 fF per first-section and
* 2.1 fF per second-section bottom plate is included here with the wiring.
CWLOP LOP VSS 12f
CWLON LON VSS 12f
CWMID0 MID0 VSS 6f
CWMID1 MID1 VSS 6f
CWMID2 MID2 VSS 6f
CWMID3 MID3 VSS 6f
CWLOIP LOIP VSS 15f
CWLOQP LOQP VSS 15f
CWLOIN LOIN VSS 15f
CWLOQN LOQN VSS 15f

.ends nuklo_ppf
