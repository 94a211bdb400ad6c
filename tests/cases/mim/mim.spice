* a lone MIM capacitor for the corner comparison
.subckt mim_cell top bottom
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends mim_cell
