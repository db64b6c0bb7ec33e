* sg13_hv device curves at tt and 27 C
* The kit's .spiceinit must be copied beside this deck, because it loads the
* PSP OSDI models and a deck can't include it.
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
*   PDK=ihp-sg13g2 ngspice -b op_points.sp
* Each device is one finger of a pcf_ota group at that group's length, drain
* and body bias. ids and vds of the pmos come out of PSP with the sign of an
* nmos in this ngspice, so the deck takes the magnitude of ids.

.lib cornerMOShv.lib mos_tt
.temp 27

* nmos groups, source at 0, VGS swept
Vgn gn 0 1.0
Vd_load1 d_load1 0 1.04
Vd_casdiode d_casdiode 0 0.67
Vd_load2 d_load2 0 1.23
Xload1 d_load1 gn 0 0 sg13_hv_nmos w=3.9u l=1u ng=1
Xcasdiode d_casdiode gn 0 0 sg13_hv_nmos w=7.5u l=1u ng=1
Xload2 d_load2 gn 0 0 sg13_hv_nmos w=7u l=14u ng=1

* pmos groups, source at 0, drain at -VSD, body at +VSB, VSG swept
Vgp 0 gp 1.0
Vd_pair 0 d_pair 1.1
Vb_pair b_pair 0 1.1
Vd_driver 0 d_driver 0.45
Vb_driver b_driver 0 1.0
Vd_cascode 0 d_cascode 0.65
Vb_cascode b_cascode 0 1.4
Vd_mirror 0 d_mirror 1.0
Xpair d_pair gp 0 b_pair sg13_hv_pmos w=5u l=0.6u ng=1
Xdriver d_driver gp 0 b_driver sg13_hv_pmos w=9u l=0.6u ng=1
Xcascode d_cascode gp 0 b_cascode sg13_hv_pmos w=5u l=0.4u ng=1
Xmirror d_mirror gp 0 0 sg13_hv_pmos w=4u l=1u ng=1

* keep the operating point of every sweep point
.save all
.save @n.xload1.nsg13_hv_nmos[ids] @n.xload1.nsg13_hv_nmos[gm] @n.xload1.nsg13_hv_nmos[gds] @n.xload1.nsg13_hv_nmos[vth] @n.xload1.nsg13_hv_nmos[vdss]
.save @n.xcasdiode.nsg13_hv_nmos[ids] @n.xcasdiode.nsg13_hv_nmos[gm] @n.xcasdiode.nsg13_hv_nmos[gds] @n.xcasdiode.nsg13_hv_nmos[vth] @n.xcasdiode.nsg13_hv_nmos[vdss]
.save @n.xload2.nsg13_hv_nmos[ids] @n.xload2.nsg13_hv_nmos[gm] @n.xload2.nsg13_hv_nmos[gds] @n.xload2.nsg13_hv_nmos[vth] @n.xload2.nsg13_hv_nmos[vdss]
.save @n.xpair.nsg13_hv_pmos[ids] @n.xpair.nsg13_hv_pmos[gm] @n.xpair.nsg13_hv_pmos[gds] @n.xpair.nsg13_hv_pmos[vth] @n.xpair.nsg13_hv_pmos[vdss]
.save @n.xdriver.nsg13_hv_pmos[ids] @n.xdriver.nsg13_hv_pmos[gm] @n.xdriver.nsg13_hv_pmos[gds] @n.xdriver.nsg13_hv_pmos[vth] @n.xdriver.nsg13_hv_pmos[vdss]
.save @n.xcascode.nsg13_hv_pmos[ids] @n.xcascode.nsg13_hv_pmos[gm] @n.xcascode.nsg13_hv_pmos[gds] @n.xcascode.nsg13_hv_pmos[vth] @n.xcascode.nsg13_hv_pmos[vdss]
.save @n.xmirror.nsg13_hv_pmos[ids] @n.xmirror.nsg13_hv_pmos[gm] @n.xmirror.nsg13_hv_pmos[gds] @n.xmirror.nsg13_hv_pmos[vth] @n.xmirror.nsg13_hv_pmos[vdss]

.control
set num_threads=1
set width=140
set noaskquit

* finger widths in um, as on the instance lines
let width_load1 = 3.9
let width_casdiode = 7.5
let width_load2 = 7
let width_pair = 5
let width_driver = 9
let width_cascode = 5
let width_mirror = 4

* sweep the nmos groups
dc vgn 0.4 1.6 0.05
foreach group load1 casdiode load2
  let w = width_{$group}
  let id = abs(@n.x{$group}.nsg13_hv_nmos[ids])
  let gm_id = @n.x{$group}.nsg13_hv_nmos[gm]/id
  let id_w_ua_um = id/w*1e6
  let gds_id = @n.x{$group}.nsg13_hv_nmos[gds]/id
  let vth = @n.x{$group}.nsg13_hv_nmos[vth]
  let vdsat = @n.x{$group}.nsg13_hv_nmos[vdss]
  echo "curve sg13_hv_nmos $group"
  print gm_id id_w_ua_um gds_id vth vdsat
end

* sweep the pmos groups
dc vgp 0.4 1.8 0.05
foreach group pair driver cascode mirror
  let w = width_{$group}
  let id = abs(@n.x{$group}.nsg13_hv_pmos[ids])
  let gm_id = @n.x{$group}.nsg13_hv_pmos[gm]/id
  let id_w_ua_um = id/w*1e6
  let gds_id = @n.x{$group}.nsg13_hv_pmos[gds]/id
  let vth = @n.x{$group}.nsg13_hv_pmos[vth]
  let vdsat = @n.x{$group}.nsg13_hv_pmos[vdss]
  echo "curve sg13_hv_pmos $group"
  print gm_id id_w_ua_um gds_id vth vdsat
end
.endc
.end
