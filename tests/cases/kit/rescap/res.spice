* Statements copied from the kit's sky130_fd_pr__model__res.model.spice
.subckt sky130_fd_pr__res_high_po_1p41 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_high_po l=l w=1.41 mult=mult
.ends sky130_fd_pr__res_high_po_1p41
