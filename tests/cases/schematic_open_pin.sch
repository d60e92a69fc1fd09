v {xschem version=3.4.7 file_version=1.2
* Test input: the base of Q1 carries no label, which xschem reports as an undriven node.
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=E1}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 30 3 0 {name=l_Q1_collector sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -30 1 0 {name=l_Q1_emitter sig_type=std_logic lab=E1}
