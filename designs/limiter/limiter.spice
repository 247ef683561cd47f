* limiter
* Written by minshunt from designs/limiter/sizes.toml. Do not edit: 'make update' rewrites it.

.subckt limiter VREC VREF VSS
* divider
XRA1 VREC NA1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRA2 NA1 NA2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRA3 NA2 NA3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRA4 NA3 NA4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRA5 NA4 NA5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRA6 NA5 NA6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRA7 NA6 NA7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRA8 NA7 VB VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRB1 VB NB1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRB2 NB1 NB2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRB3 NB2 NB3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRB4 NB3 NB4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRB5 NB4 NB5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRB6 NB5 NB6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRB7 NB6 NB7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRB8 NB7 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
* bias
XRC1 VREC NC1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRC2 NC1 NC2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRC3 NC2 NC3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRC4 NC3 NC4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRC5 NC4 NC5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRC6 NC5 NC6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRC7 NC6 NC7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRC8 NC7 NC8 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRC9 NC8 NC9 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRC10 NC9 NC10 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRC11 NC10 NC11 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRC12 NC11 NC12 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRC13 NC12 NC13 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRC14 NC13 NC14 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRC15 NC14 NC15 VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XRC16 NC15 NBIAS VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
XMB NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
* error amplifier
XMT NT NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
XM1 D1 VREF NT VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4
XM2 D2 VB NT VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4
XM3 D1 D1 VREC VREC sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8
XM4 D2 D2 VREC VREC sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8
XM5 X D1 VREC VREC sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8
XM6 G D2 VREC VREC sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8
XM7 X X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
XM8 G X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
* shunt
XMS VREC G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 nf=10
* loop capacitors
XCFF1 G VREC sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCFF2 G VREC sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCFF3 G VREC sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCFF4 G VREC sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCG1 G VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCG2 G VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCG3 G VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCG4 G VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends limiter
