* pcf_ota device operating points at tt, outputs balanced
* The kit's .spiceinit must be copied beside this deck, because a deck can't
* include it.  Run: PDK=ihp-sg13g2 ngspice -b amp_op.sp
* Magnitudes are printed for ids, vds and vdsat. cgg includes both overlaps,
* and cjd is the drain junction.
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
.include amp_bench.sp

.control
set num_threads=1
op
let idd_ua = -i(vdd)*1e6
echo "nodes outp = $&v(outp) outn = $&v(outn) n1 = $&v(xdut.n1) n2 = $&v(xdut.n2) n3 = $&v(xdut.n3) vcas = $&v(xdut.vcas) tail1 = $&v(xdut.tail1) tail2 = $&v(xdut.tail2) ibias = $&v(ibias)"
echo "supply idd_ua = $&idd_ua"

* print each pmos
foreach d mb1 mt1 mt2 mb2 m1 m2 m5 m6 m7 m8
  let ids = abs(@n.xdut.x{$d}.nsg13_hv_pmos[ids])
  let gm = @n.xdut.x{$d}.nsg13_hv_pmos[gm]
  let gm_id = gm/ids
  let gmb = @n.xdut.x{$d}.nsg13_hv_pmos[gmb]
  let gds = @n.xdut.x{$d}.nsg13_hv_pmos[gds]
  let vds = abs(@n.xdut.x{$d}.nsg13_hv_pmos[vds])
  let vdsat = abs(@n.xdut.x{$d}.nsg13_hv_pmos[vdss])
  let margin = vds - vdsat
  let vth = @n.xdut.x{$d}.nsg13_hv_pmos[vth]
  let cgg = @n.xdut.x{$d}.nsg13_hv_pmos[cgg]
  let cgdol = @n.xdut.x{$d}.nsg13_hv_pmos[cgdol]
  let cjd = @n.xdut.x{$d}.nsg13_hv_pmos[cjd]
  echo "device $d ids = $&ids gm = $&gm gm_id = $&gm_id gmb = $&gmb gds = $&gds vds = $&vds vdsat = $&vdsat margin = $&margin vth = $&vth cgg = $&cgg cgdol = $&cgdol cjd = $&cjd"
end

* print each nmos
foreach d mb3 m3a m3b m4a m4b m9a m9b m10a m10b
  let ids = abs(@n.xdut.x{$d}.nsg13_hv_nmos[ids])
  let gm = @n.xdut.x{$d}.nsg13_hv_nmos[gm]
  let gm_id = gm/ids
  let gmb = @n.xdut.x{$d}.nsg13_hv_nmos[gmb]
  let gds = @n.xdut.x{$d}.nsg13_hv_nmos[gds]
  let vds = abs(@n.xdut.x{$d}.nsg13_hv_nmos[vds])
  let vdsat = abs(@n.xdut.x{$d}.nsg13_hv_nmos[vdss])
  let margin = vds - vdsat
  let vth = @n.xdut.x{$d}.nsg13_hv_nmos[vth]
  let cgg = @n.xdut.x{$d}.nsg13_hv_nmos[cgg]
  let cgdol = @n.xdut.x{$d}.nsg13_hv_nmos[cgdol]
  let cjd = @n.xdut.x{$d}.nsg13_hv_nmos[cjd]
  echo "device $d ids = $&ids gm = $&gm gm_id = $&gm_id gmb = $&gmb gds = $&gds vds = $&vds vdsat = $&vdsat margin = $&margin vth = $&vth cgg = $&cgg cgdol = $&cgdol cjd = $&cjd"
end
.endc
.end
