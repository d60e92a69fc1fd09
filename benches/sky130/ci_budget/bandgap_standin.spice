* bandgap trim stand-in for the CI time budget

* core resistors: R1 T to X, R2 T to TAP31, 31 trim segments, R3 TAP0 to the Qn emitters
.subckt standin_resistors T X TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 EN VSS
XR1_1 T r1_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_2 r1_1 r1_2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_3 r1_2 r1_3 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_4 r1_3 r1_4 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_5 r1_4 r1_5 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_6 r1_5 r1_6 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_7 r1_6 r1_7 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_8 r1_7 r1_8 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_9 r1_8 r1_9 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_10 r1_9 r1_10 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_11 r1_10 r1_11 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_12 r1_11 r1_12 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_13 r1_12 r1_13 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_14 r1_13 r1_14 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_15 r1_14 r1_15 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_16 r1_15 r1_16 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_17 r1_16 r1_17 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_18 r1_17 r1_18 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_19 r1_18 r1_19 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_20 r1_19 r1_20 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_21 r1_20 r1_21 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_22 r1_21 r1_22 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_23 r1_22 r1_23 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_24 r1_23 r1_24 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_25 r1_24 r1_25 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_26 r1_25 r1_26 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_27 r1_26 r1_27 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_28 r1_27 r1_28 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_29 r1_28 r1_29 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_30 r1_29 r1_30 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_31 r1_30 r1_31 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_32 r1_31 r1_32 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_33 r1_32 r1_33 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_34 r1_33 r1_34 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_35 r1_34 r1_35 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_36 r1_35 r1_36 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_37 r1_36 r1_37 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_38 r1_37 r1_38 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_39 r1_38 r1_39 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_40 r1_39 r1_40 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_41 r1_40 r1_41 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_42 r1_41 r1_42 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_43 r1_42 r1_43 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_44 r1_43 r1_44 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_45 r1_44 r1_45 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_46 r1_45 r1_46 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_47 r1_46 r1_47 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_48 r1_47 r1_48 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_49 r1_48 r1_49 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_50 r1_49 r1_50 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_51 r1_50 r1_51 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_52 r1_51 r1_52 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_53 r1_52 r1_53 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_54 r1_53 r1_54 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_55 r1_54 r1_55 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_56 r1_55 r1_56 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_57 r1_56 r1_57 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_58 r1_57 r1_58 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_59 r1_58 r1_59 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_60 r1_59 r1_60 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_61 r1_60 r1_61 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_62 r1_61 r1_62 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_63 r1_62 r1_63 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_64 r1_63 r1_64 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_65 r1_64 r1_65 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR1_66 r1_65 X VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38

XR2_1 T r2_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_2 r2_1 r2_2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_3 r2_2 r2_3 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_4 r2_3 r2_4 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_5 r2_4 r2_5 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_6 r2_5 r2_6 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_7 r2_6 r2_7 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_8 r2_7 r2_8 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_9 r2_8 r2_9 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_10 r2_9 r2_10 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_11 r2_10 r2_11 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_12 r2_11 r2_12 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_13 r2_12 r2_13 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_14 r2_13 r2_14 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_15 r2_14 r2_15 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_16 r2_15 r2_16 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_17 r2_16 r2_17 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_18 r2_17 r2_18 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_19 r2_18 r2_19 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_20 r2_19 r2_20 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_21 r2_20 r2_21 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_22 r2_21 r2_22 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_23 r2_22 r2_23 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_24 r2_23 r2_24 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_25 r2_24 r2_25 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_26 r2_25 r2_26 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_27 r2_26 r2_27 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_28 r2_27 r2_28 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_29 r2_28 r2_29 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_30 r2_29 r2_30 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_31 r2_30 r2_31 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_32 r2_31 r2_32 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_33 r2_32 r2_33 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_34 r2_33 r2_34 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_35 r2_34 r2_35 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_36 r2_35 r2_36 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_37 r2_36 r2_37 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_38 r2_37 r2_38 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_39 r2_38 r2_39 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_40 r2_39 r2_40 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_41 r2_40 r2_41 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_42 r2_41 r2_42 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_43 r2_42 r2_43 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_44 r2_43 r2_44 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_45 r2_44 r2_45 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_46 r2_45 r2_46 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_47 r2_46 r2_47 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_48 r2_47 r2_48 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_49 r2_48 r2_49 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_50 r2_49 r2_50 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_51 r2_50 r2_51 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_52 r2_51 r2_52 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_53 r2_52 r2_53 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_54 r2_53 r2_54 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_55 r2_54 r2_55 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_56 r2_55 r2_56 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_57 r2_56 r2_57 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_58 r2_57 r2_58 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_59 r2_58 r2_59 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_60 r2_59 r2_60 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_61 r2_60 r2_61 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_62 r2_61 r2_62 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_63 r2_62 r2_63 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_64 r2_63 r2_64 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR2_65 r2_64 TAP31 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38

XRS_1 TAP1 TAP0 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_2 TAP2 TAP1 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_3 TAP3 TAP2 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_4 TAP4 TAP3 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_5 TAP5 TAP4 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_6 TAP6 TAP5 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_7 TAP7 TAP6 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_8 TAP8 TAP7 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_9 TAP9 TAP8 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_10 TAP10 TAP9 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_11 TAP11 TAP10 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_12 TAP12 TAP11 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_13 TAP13 TAP12 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_14 TAP14 TAP13 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_15 TAP15 TAP14 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_16 TAP16 TAP15 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_17 TAP17 TAP16 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_18 TAP18 TAP17 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_19 TAP19 TAP18 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_20 TAP20 TAP19 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_21 TAP21 TAP20 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_22 TAP22 TAP21 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_23 TAP23 TAP22 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_24 TAP24 TAP23 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_25 TAP25 TAP24 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_26 TAP26 TAP25 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_27 TAP27 TAP26 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_28 TAP28 TAP27 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_29 TAP29 TAP28 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_30 TAP30 TAP29 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51
XRS_31 TAP31 TAP30 VSS sky130_fd_pr__res_xhigh_po_2p85 l=0.51

XR3_1 TAP0 r3_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR3_2 r3_1 r3_2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR3_3 r3_2 r3_3 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR3_4 r3_3 r3_4 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR3_5 r3_4 r3_5 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR3_6 r3_5 r3_6 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR3_7 r3_6 r3_7 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR3_8 r3_7 r3_8 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR3_9 r3_8 r3_9 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XR3_10 r3_9 EN VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
.ends standin_resistors

* Q1 and 24 Qn units, one instance each
.subckt standin_bipolars E1 EN VSS
XQ1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN1 VSS VSS EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN2 VSS VSS EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN3 VSS VSS EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN4 VSS VSS EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN5 VSS VSS EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN6 VSS VSS EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN7 VSS VSS EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN8 VSS VSS EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN9 VSS VSS EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN10 VSS VSS EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN11 VSS VSS EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN12 VSS VSS EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN13 VSS VSS EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN14 VSS VSS EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN15 VSS VSS EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN16 VSS VSS EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN17 VSS VSS EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN18 VSS VSS EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN19 VSS VSS EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN20 VSS VSS EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN21 VSS VSS EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN22 VSS VSS EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN23 VSS VSS EN sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN24 VSS VSS EN sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends standin_bipolars

* beta-multiplier bias, about 1 uA a branch
.subckt standin_bias VDD PB NB VSS
XP1 NB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XP2 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XN1 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XN2 PB NB rs VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XRB_1 rs rb_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XRB_2 rb_1 rb_2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XRB_3 rb_2 rb_3 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XRB_4 rb_3 rb_4 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XRB_5 rb_4 rb_5 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XRB_6 rb_5 rb_6 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XRB_7 rb_6 rb_7 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XRB_8 rb_7 rb_8 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XRB_9 rb_8 rb_9 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XRB_10 rb_9 rb_10 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XRB_11 rb_10 rb_11 VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38
XRB_12 rb_11 VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.38

* start-up
XSU1 su_1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XSU2 su_2 VSS su_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XSU3 su_3 VSS su_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XSU4 start VSS su_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XSD start NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XSI PB start NB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends standin_bias

* two-stage op-amp, PMOS input pair
.subckt standin_opamp INP INN OUT COMP PB VDD VSS
XTAIL tail PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
XIN1 d1 INN tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2
XIN2 COMP INP tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2
XLD1 d1 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XLD2 COMP d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XCS OUT COMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XPU OUT PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4
XCC COMP OUT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends standin_opamp

* core start-up, pulls the second-stage gate low while VREF is low
.subckt standin_kick VREF COMP VDD VSS
XKU1 ku_1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XKU2 ku_2 VSS ku_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XKU3 ku_3 VSS ku_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XKU4 kick VSS ku_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XKD kick VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
XKI COMP kick VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends standin_kick

* trim tap selector, five levels of NMOS pass switches, B0 deciding between neighbouring taps
.subckt standin_trim_tree TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 OUT B0 B1 B2 B3 B4 BN0 BN1 BN2 BN3 BN4 VSS
XS1_0 TAP0 BN0 s1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_1 TAP1 B0 s1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_2 TAP2 BN0 s1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_3 TAP3 B0 s1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_4 TAP4 BN0 s1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_5 TAP5 B0 s1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_6 TAP6 BN0 s1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_7 TAP7 B0 s1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_8 TAP8 BN0 s1_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_9 TAP9 B0 s1_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_10 TAP10 BN0 s1_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_11 TAP11 B0 s1_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_12 TAP12 BN0 s1_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_13 TAP13 B0 s1_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_14 TAP14 BN0 s1_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_15 TAP15 B0 s1_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_16 TAP16 BN0 s1_8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_17 TAP17 B0 s1_8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_18 TAP18 BN0 s1_9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_19 TAP19 B0 s1_9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_20 TAP20 BN0 s1_10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_21 TAP21 B0 s1_10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_22 TAP22 BN0 s1_11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_23 TAP23 B0 s1_11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_24 TAP24 BN0 s1_12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_25 TAP25 B0 s1_12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_26 TAP26 BN0 s1_13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_27 TAP27 B0 s1_13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_28 TAP28 BN0 s1_14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_29 TAP29 B0 s1_14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_30 TAP30 BN0 s1_15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS1_31 TAP31 B0 s1_15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5

XS2_0 s1_0 BN1 s2_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS2_1 s1_1 B1 s2_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS2_2 s1_2 BN1 s2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS2_3 s1_3 B1 s2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS2_4 s1_4 BN1 s2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS2_5 s1_5 B1 s2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS2_6 s1_6 BN1 s2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS2_7 s1_7 B1 s2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS2_8 s1_8 BN1 s2_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS2_9 s1_9 B1 s2_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS2_10 s1_10 BN1 s2_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS2_11 s1_11 B1 s2_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS2_12 s1_12 BN1 s2_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS2_13 s1_13 B1 s2_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS2_14 s1_14 BN1 s2_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS2_15 s1_15 B1 s2_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5

XS3_0 s2_0 BN2 s3_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS3_1 s2_1 B2 s3_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS3_2 s2_2 BN2 s3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS3_3 s2_3 B2 s3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS3_4 s2_4 BN2 s3_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS3_5 s2_5 B2 s3_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS3_6 s2_6 BN2 s3_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS3_7 s2_7 B2 s3_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5

XS4_0 s3_0 BN3 s4_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS4_1 s3_1 B3 s4_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS4_2 s3_2 BN3 s4_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS4_3 s3_3 B3 s4_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5

XS5_0 s4_0 BN4 OUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XS5_1 s4_1 B4 OUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5




.ends standin_trim_tree

* bench
.param code=16
VDD vdd 0 {vdd}
XBIAS vdd pb nb 0 standin_bias
XAMP x tapsel t comp pb vdd 0 standin_opamp
XKICK t comp vdd 0 standin_kick
XRES t x tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 en 0 standin_resistors
XPNP x en 0 standin_bipolars
XTREE tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tapsel b0 b1 b2 b3 b4 bn0 bn1 bn2 bn3 bn4 0 standin_trim_tree

* switch gates from the trim code
VB0 b0 0 {vdd*(floor(code/1)-2*floor(code/2))}
VBN0 bn0 0 {vdd*(1-(floor(code/1)-2*floor(code/2)))}
VB1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VBN1 bn1 0 {vdd*(1-(floor(code/2)-2*floor(code/4)))}
VB2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VBN2 bn2 0 {vdd*(1-(floor(code/4)-2*floor(code/8)))}
VB3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VBN3 bn3 0 {vdd*(1-(floor(code/8)-2*floor(code/16)))}
VB4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VBN4 bn4 0 {vdd*(1-(floor(code/16)-2*floor(code/32)))}
