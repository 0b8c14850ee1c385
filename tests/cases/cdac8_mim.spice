* cdac8 of sky130 MIM units, written by tests/cases/cdac8_mim.py
.subckt cdac8 top bd b0 b1 b2 b3 b4 b5 b6 b7 vss
XCbd_0 top bd sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb0_0 top b0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb1_0 top b1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb1_1 top b1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb2_0 top b2 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb2_1 top b2 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb2_2 top b2 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb2_3 top b2 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb3_0 top b3 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb3_1 top b3 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb3_2 top b3 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb3_3 top b3 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb3_4 top b3 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb3_5 top b3 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb3_6 top b3 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb3_7 top b3 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb4_0 top b4 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb4_1 top b4 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb4_2 top b4 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb4_3 top b4 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb4_4 top b4 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb4_5 top b4 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb4_6 top b4 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb4_7 top b4 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb4_8 top b4 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb4_9 top b4 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb4_10 top b4 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb4_11 top b4 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb4_12 top b4 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb4_13 top b4 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb4_14 top b4 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb4_15 top b4 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_0 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_1 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_2 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_3 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_4 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_5 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_6 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_7 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_8 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_9 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_10 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_11 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_12 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_13 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_14 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_15 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_16 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_17 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_18 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_19 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_20 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_21 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_22 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_23 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_24 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_25 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_26 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_27 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_28 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_29 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_30 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb5_31 top b5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_0 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_1 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_2 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_3 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_4 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_5 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_6 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_7 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_8 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_9 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_10 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_11 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_12 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_13 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_14 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_15 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_16 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_17 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_18 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_19 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_20 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_21 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_22 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_23 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_24 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_25 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_26 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_27 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_28 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_29 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_30 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_31 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_32 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_33 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_34 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_35 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_36 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_37 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_38 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_39 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_40 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_41 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_42 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_43 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_44 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_45 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_46 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_47 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_48 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_49 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_50 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_51 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_52 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_53 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_54 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_55 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_56 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_57 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_58 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_59 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_60 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_61 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_62 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb6_63 top b6 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_0 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_1 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_2 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_3 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_4 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_5 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_6 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_7 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_8 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_9 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_10 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_11 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_12 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_13 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_14 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_15 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_16 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_17 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_18 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_19 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_20 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_21 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_22 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_23 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_24 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_25 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_26 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_27 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_28 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_29 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_30 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_31 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_32 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_33 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_34 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_35 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_36 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_37 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_38 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_39 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_40 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_41 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_42 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_43 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_44 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_45 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_46 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_47 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_48 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_49 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_50 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_51 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_52 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_53 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_54 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_55 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_56 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_57 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_58 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_59 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_60 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_61 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_62 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_63 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_64 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_65 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_66 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_67 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_68 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_69 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_70 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_71 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_72 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_73 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_74 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_75 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_76 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_77 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_78 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_79 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_80 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_81 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_82 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_83 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_84 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_85 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_86 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_87 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_88 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_89 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_90 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_91 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_92 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_93 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_94 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_95 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_96 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_97 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_98 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_99 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_100 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_101 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_102 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_103 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_104 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_105 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_106 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_107 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_108 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_109 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_110 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_111 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_112 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_113 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_114 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_115 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_116 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_117 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_118 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_119 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_120 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_121 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_122 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_123 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_124 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_125 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_126 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCb7_127 top b7 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends cdac8
