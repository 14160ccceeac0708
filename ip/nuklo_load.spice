* NUKLO loads and bleed

.subckt nuklo_load VDD OUTP OUTN SP SN PBLEED

* load resistors, 0.55 V drop at 0.4 mA
xrlp VDD OUTP VDD sky130_fd_pr__res_high_po w=2.85 l=10.8
xrln VDD OUTN VDD sky130_fd_pr__res_high_po w=2.85 l=10.8

* bleed degeneration, eleven units of the bias reference per side
xrbp1 VDD BSP VDD sky130_fd_pr__res_high_po w=1.41 l=7.47
xrbp2 VDD BSP VDD sky130_fd_pr__res_high_po w=1.41 l=7.47
xrbp3 VDD BSP VDD sky130_fd_pr__res_high_po w=1.41 l=7.47
xrbp4 VDD BSP VDD sky130_fd_pr__res_high_po w=1.41 l=7.47
xrbp5 VDD BSP VDD sky130_fd_pr__res_high_po w=1.41 l=7.47
xrbp6 VDD BSP VDD sky130_fd_pr__res_high_po w=1.41 l=7.47
xrbp7 VDD BSP VDD sky130_fd_pr__res_high_po w=1.41 l=7.47
xrbp8 VDD BSP VDD sky130_fd_pr__res_high_po w=1.41 l=7.47
xrbp9 VDD BSP VDD sky130_fd_pr__res_high_po w=1.41 l=7.47
xrbp10 VDD BSP VDD sky130_fd_pr__res_high_po w=1.41 l=7.47
xrbp11 VDD BSP VDD sky130_fd_pr__res_high_po w=1.41 l=7.47
xrbn1 VDD BSN VDD sky130_fd_pr__res_high_po w=1.41 l=7.47
xrbn2 VDD BSN VDD sky130_fd_pr__res_high_po w=1.41 l=7.47
xrbn3 VDD BSN VDD sky130_fd_pr__res_high_po w=1.41 l=7.47
xrbn4 VDD BSN VDD sky130_fd_pr__res_high_po w=1.41 l=7.47
xrbn5 VDD BSN VDD sky130_fd_pr__res_high_po w=1.41 l=7.47
xrbn6 VDD BSN VDD sky130_fd_pr__res_high_po w=1.41 l=7.47
xrbn7 VDD BSN VDD sky130_fd_pr__res_high_po w=1.41 l=7.47
xrbn8 VDD BSN VDD sky130_fd_pr__res_high_po w=1.41 l=7.47
xrbn9 VDD BSN VDD sky130_fd_pr__res_high_po w=1.41 l=7.47
xrbn10 VDD BSN VDD sky130_fd_pr__res_high_po w=1.41 l=7.47
xrbn11 VDD BSN VDD sky130_fd_pr__res_high_po w=1.41 l=7.47

* bleed sources, 0.95 mA per side, 1.1 mA with the trim pedestal
* L is 0.25 um. At 0.15 um the bleed ran 15% high at ff_hot, where its
* Vsd is 0.5 V above that of the reference, and a longer L leaves the
* bleed reference sink no headroom at ss_cold.
xmbp SP PBLEED BSP VDD sky130_fd_pr__pfet_01v8 w=440 l=0.25 nf=88 ad=63.8 as=65.25 pd=465.52 ps=475.92
xmbn SN PBLEED BSN VDD sky130_fd_pr__pfet_01v8 w=440 l=0.25 nf=88 ad=63.8 as=65.25 pd=465.52 ps=475.92

.ends nuklo_load
