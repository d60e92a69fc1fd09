v {xschem version=3.4.7 file_version=1.2
* Test input: a symbol that no library holds.
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=A}
C {sky130_fd_pr/nokit.sym} 0 0 0 0 {name=Q1 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l_Q1_base sig_type=std_logic lab=A}
