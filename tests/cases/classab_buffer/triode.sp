* One output device of classab_buffer in triode, below the tables' first VDS
* Written for the model test: the PMOS of group outp and the NMOS of group outn at the gate drive
* and VDS that the parameters give, each alone, with its current printed.
.param w_p=240u l_p=0.5u ng_p=24 w_n=48u l_n=0.5u ng_n=8 vgs=2.9 vds=0.05
XP dp gp 0 0 sg13_hv_pmos w={w_p} l={l_p} ng={ng_p}
VGP gp 0 {-vgs}
VDP dp 0 {-vds}
XN dn gn 0 0 sg13_hv_nmos w={w_n} l={l_n} ng={ng_n}
VGN gn 0 {vgs}
VDN dn 0 {vds}

.control
op
let id_p_ua = 1e6*i(vdp)
let id_n_ua = -1e6*i(vdn)
print id_p_ua id_n_ua
.endc
.end
