* bandgap
* Written by minshunt from designs/bandgap/sizing.json. Do not edit: 'make update' rewrites it.

.subckt bandgap VREC VREF READY VSS
* core
XQ1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_1 VSS VSS C sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2 VSS VSS C sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 VSS VSS C sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 VSS VSS C sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 VSS VSS C sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 VSS VSS C sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 VSS VSS C sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_8 VSS VSS C sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_9 VSS VSS C sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_10 VSS VSS C sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_11 VSS VSS C sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_12 VSS VSS C sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_13 VSS VSS C sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_14 VSS VSS C sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_15 VSS VSS C sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_16 VSS VSS C sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_17 VSS VSS C sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_18 VSS VSS C sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_19 VSS VSS C sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_20 VSS VSS C sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_21 VSS VSS C sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_22 VSS VSS C sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_23 VSS VSS C sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_24 VSS VSS C sky130_fd_pr__pnp_05v5_W3p40L3p40
XR2A_1 VREF R2A_1 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_2 R2A_1 R2A_2 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_3 R2A_2 R2A_3 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_4 R2A_3 R2A_4 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_5 R2A_4 R2A_5 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_6 R2A_5 R2A_6 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_7 R2A_6 R2A_7 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_8 R2A_7 R2A_8 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_9 R2A_8 R2A_9 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_10 R2A_9 R2A_10 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_11 R2A_10 R2A_11 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_12 R2A_11 R2A_12 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_13 R2A_12 R2A_13 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_14 R2A_13 R2A_14 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_15 R2A_14 R2A_15 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_16 R2A_15 R2A_16 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_17 R2A_16 R2A_17 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_18 R2A_17 R2A_18 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_19 R2A_18 R2A_19 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_20 R2A_19 R2A_20 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_21 R2A_20 R2A_21 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_22 R2A_21 R2A_22 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_23 R2A_22 R2A_23 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_24 R2A_23 R2A_24 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_25 R2A_24 R2A_25 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_26 R2A_25 R2A_26 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_27 R2A_26 R2A_27 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_28 R2A_27 R2A_28 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_29 R2A_28 R2A_29 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_30 R2A_29 R2A_30 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_31 R2A_30 R2A_31 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_32 R2A_31 R2A_32 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_33 R2A_32 R2A_33 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_34 R2A_33 R2A_34 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_35 R2A_34 R2A_35 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_36 R2A_35 R2A_36 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_37 R2A_36 R2A_37 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_38 R2A_37 R2A_38 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_39 R2A_38 R2A_39 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_40 R2A_39 R2A_40 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_41 R2A_40 R2A_41 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_42 R2A_41 R2A_42 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_43 R2A_42 R2A_43 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_44 R2A_43 R2A_44 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_45 R2A_44 R2A_45 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_46 R2A_45 R2A_46 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_47 R2A_46 R2A_47 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_48 R2A_47 R2A_48 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_49 R2A_48 R2A_49 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_50 R2A_49 R2A_50 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_51 R2A_50 R2A_51 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_52 R2A_51 R2A_52 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_53 R2A_52 R2A_53 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_54 R2A_53 R2A_54 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_55 R2A_54 R2A_55 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_56 R2A_55 R2A_56 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_57 R2A_56 R2A_57 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2A_58 R2A_57 A VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_1 VREF R2B_1 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_2 R2B_1 R2B_2 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_3 R2B_2 R2B_3 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_4 R2B_3 R2B_4 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_5 R2B_4 R2B_5 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_6 R2B_5 R2B_6 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_7 R2B_6 R2B_7 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_8 R2B_7 R2B_8 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_9 R2B_8 R2B_9 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_10 R2B_9 R2B_10 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_11 R2B_10 R2B_11 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_12 R2B_11 R2B_12 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_13 R2B_12 R2B_13 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_14 R2B_13 R2B_14 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_15 R2B_14 R2B_15 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_16 R2B_15 R2B_16 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_17 R2B_16 R2B_17 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_18 R2B_17 R2B_18 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_19 R2B_18 R2B_19 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_20 R2B_19 R2B_20 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_21 R2B_20 R2B_21 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_22 R2B_21 R2B_22 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_23 R2B_22 R2B_23 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_24 R2B_23 R2B_24 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_25 R2B_24 R2B_25 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_26 R2B_25 R2B_26 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_27 R2B_26 R2B_27 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_28 R2B_27 R2B_28 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_29 R2B_28 R2B_29 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_30 R2B_29 R2B_30 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_31 R2B_30 R2B_31 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_32 R2B_31 R2B_32 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_33 R2B_32 R2B_33 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_34 R2B_33 R2B_34 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_35 R2B_34 R2B_35 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_36 R2B_35 R2B_36 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_37 R2B_36 R2B_37 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_38 R2B_37 R2B_38 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_39 R2B_38 R2B_39 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_40 R2B_39 R2B_40 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_41 R2B_40 R2B_41 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_42 R2B_41 R2B_42 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_43 R2B_42 R2B_43 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_44 R2B_43 R2B_44 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_45 R2B_44 R2B_45 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_46 R2B_45 R2B_46 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_47 R2B_46 R2B_47 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_48 R2B_47 R2B_48 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_49 R2B_48 R2B_49 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_50 R2B_49 R2B_50 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_51 R2B_50 R2B_51 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_52 R2B_51 R2B_52 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_53 R2B_52 R2B_53 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_54 R2B_53 R2B_54 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_55 R2B_54 R2B_55 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_56 R2B_55 R2B_56 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_57 R2B_56 R2B_57 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR2B_58 R2B_57 B VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR1_1 B R1_1 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR1_2 R1_1 R1_2 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR1_3 R1_2 R1_3 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR1_4 R1_3 R1_4 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR1_5 R1_4 R1_5 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR1_6 R1_5 R1_6 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR1_7 R1_6 R1_7 VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
XR1_8 R1_7 C VSS sky130_fd_pr__res_high_po W=0.35 L=50.67
* amplifier
XRT_1 VREC RT_1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRT_2 RT_1 RT_2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRT_3 RT_2 RT_3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRT_4 RT_3 RT_4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRT_5 RT_4 RT_5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRT_6 RT_5 RT_6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRT_7 RT_6 RT_7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRT_8 RT_7 RT_8 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRT_9 RT_8 RT_9 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRT_10 RT_9 RT_10 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRT_11 RT_10 K VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRK_1 K T VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XMP1 X0 A T T sky130_fd_pr__pfet_g5v0d10v5 W=390 L=8 nf=39
XMP2 X1 B T T sky130_fd_pr__pfet_g5v0d10v5 W=390 L=8 nf=39
XMN3 X0 X0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=70 L=8 nf=14
XMN4 X1 X0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=70 L=8 nf=14
XMN5 Y X1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=35 L=8 nf=7
XMP6 Y Y VREC VREC sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4
XMP7 VREF Y VREC VREC sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=8
* compensation
XCC_1 X1 VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCC_2 X1 VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCC_3 X1 VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCC_4 X1 VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCC_5 X1 VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCC_6 X1 VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCC_7 X1 VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCC_8 X1 VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCC_9 X1 VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCC_10 X1 VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCFB_1 VREF B sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XCFB_2 VREF B sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XCFB_3 VREF B sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XCY_1 VREC Y sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCREF_1 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=18 L=18
* start-up
XMSS S Y VREC VREC sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2
XMSL S X0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=8
XMSIP SB S VREC VREC sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1
XMSIN SB S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
XMSK K S VREC VREC sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2
XMSAB A SB B VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
XMSE X1 SB X0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
XCS_1 S VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5
* ready
XMRH H R2A_30 VREC VREC sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8
XMRHN H X0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=8
XMRHIP HB H VREC VREC sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1
XMRHIN HB H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
XMRU DU Y VREC VREC sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8
XMRUH DS HB DU VREC sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1
XMRUS D SB DS VREC sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1
XMRDS D SB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
XMRDH D HB DD VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
XMRD DD X1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 nf=2
XMRL D X0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=8
XMRDIP DB D VREC VREC sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1
XMRDIN DB D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
XMROP READY DB VREC VREC sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1
XMRON READY DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
XCD_1 D VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCR_1 READY VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.ends bandgap
