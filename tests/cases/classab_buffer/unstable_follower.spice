* classab_buffer as sized before the margin at every input level was held
* Written by make netlist (xschem) from designs/classab_buffer/sizing.toml of commit 9cb7192, whose
* follower oscillates at cold corners with its input near 1.15 V; kept for the test of that margin.
.subckt classab_buffer VDD VSS INP INN OUT IBIAS
*.PININFO VDD:B VSS:B INP:I INN:I OUT:O IBIAS:B
XMB1 IBIAS IBIAS VDD VDD sg13_hv_pmos w=8u l=2.19u ng=4 m=1
XMB2 NB IBIAS VDD VDD sg13_hv_pmos w=4u l=2.19u ng=2 m=1
XMB3 NB NB VSS VSS sg13_hv_nmos w=4u l=0.85u ng=2 m=1
XMB4 VCN IBIAS VDD VDD sg13_hv_pmos w=2u l=2.19u ng=1 m=1
XMB5 VCN VCN VSS VSS sg13_hv_nmos w=2u l=11.49u ng=1 m=1
XMB6 VCP NB VSS VSS sg13_hv_nmos w=2u l=0.85u ng=1 m=1
XMB7 VCP VCP VDD VDD sg13_hv_pmos w=2u l=2.14u ng=1 m=1
XMTP TAILP IBIAS VDD VDD sg13_hv_pmos w=10u l=2.19u ng=5 m=1
XMP1 FN1 INN TAILP VDD sg13_hv_pmos w=27.24u l=1.64u ng=4 m=1
XMP2 FN2 INP TAILP VDD sg13_hv_pmos w=27.24u l=1.64u ng=4 m=1
XMTN TAILN NB VSS VSS sg13_hv_nmos w=8u l=0.85u ng=4 m=1
XMN1 FP1 INN TAILN VSS sg13_hv_nmos w=4.12u l=1.56u ng=2 m=1
XMN2 FP2 INP TAILN VSS sg13_hv_nmos w=4.12u l=1.56u ng=2 m=1
XM5 FP1 X1 VDD VDD sg13_hv_pmos w=23.97u l=0.96u ng=3 m=1
XM6 FP2 X1 VDD VDD sg13_hv_pmos w=23.97u l=0.96u ng=3 m=1
XM7 X1 VCP FP1 VDD sg13_hv_pmos w=24.39u l=0.7u ng=3 m=1
XM8 GP VCP FP2 VDD sg13_hv_pmos w=24.39u l=0.7u ng=3 m=1
XMPF X2 VABP X1 VDD sg13_hv_pmos w=8.78u l=0.56u ng=1 m=1
XMNF X1 VABN X2 VSS sg13_hv_nmos w=4.12u l=0.56u ng=1 m=1
XM11 X2 VCN FN1 VSS sg13_hv_nmos w=8.61u l=0.7u ng=1 m=1
XM12 GN VCN FN2 VSS sg13_hv_nmos w=8.61u l=0.7u ng=1 m=1
XM9 FN1 NB VSS VSS sg13_hv_nmos w=10u l=0.85u ng=5 m=1
XM10 FN2 NB VSS VSS sg13_hv_nmos w=10u l=0.85u ng=5 m=1
XMPAB GN VABP GP VDD sg13_hv_pmos w=8.78u l=0.56u ng=1 m=1
XMNAB GP VABN GN VSS sg13_hv_nmos w=4.12u l=0.56u ng=1 m=1
XMSN VABN IBIAS VDD VDD sg13_hv_pmos w=4u l=2.19u ng=2 m=1
XMND2 VABN VABN ND VSS sg13_hv_nmos w=6.18u l=0.56u ng=1 m=1
XMND1 ND ND VSS VSS sg13_hv_nmos w=2.36u l=0.55u ng=1 m=1
XMSP VABP NB VSS VSS sg13_hv_nmos w=4u l=0.85u ng=2 m=1
XMPD2 VABP VABP PD VDD sg13_hv_pmos w=13.16u l=0.56u ng=2 m=1
XMPD1 PD PD VDD VDD sg13_hv_pmos w=4.63u l=0.55u ng=1 m=1
XMPO OUT GP VDD VDD sg13_hv_pmos w=126.88u l=0.55u ng=13 m=1
XMNO OUT GN VSS VSS sg13_hv_nmos w=45.2u l=0.55u ng=5 m=1
XCM1 FP2 OUT cap_cmim w=23.25u l=23.25u m=1
XCM2 FN2 OUT cap_cmim w=23.25u l=23.25u m=1
.ends
