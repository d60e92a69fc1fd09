v {xschem version=3.4.7 file_version=1.2
}
this is no schematic {
C {sky130_fd_pr/pnp_05v5.sym 0 0
