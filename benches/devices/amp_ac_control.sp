* open-loop ac run at the five loads of the phase margin row
.control
set num_threads=1
op
let idd_ua = -i(vdd)*1e6
echo "op outp = $&v(outp) outn = $&v(outn) n1 = $&v(xdut.n1) n3 = $&v(xdut.n3) vcas = $&v(xdut.vcas) tail1 = $&v(xdut.tail1) tail2 = $&v(xdut.tail2) idd_ua = $&idd_ua"

* saturation margin (VDS less VDSAT) and small-signal values of each device
foreach d mb1 mt1 mt2 mb2 m1 m2 m5 m6 m7 m8
  let margin = abs(@n.xdut.x{$d}.nsg13_hv_pmos[vds]) - abs(@n.xdut.x{$d}.nsg13_hv_pmos[vdss])
  let ids = abs(@n.xdut.x{$d}.nsg13_hv_pmos[ids])
  let gm = @n.xdut.x{$d}.nsg13_hv_pmos[gm]
  let gmb = @n.xdut.x{$d}.nsg13_hv_pmos[gmb]
  let gds = @n.xdut.x{$d}.nsg13_hv_pmos[gds]
  echo "device $d margin = $&margin ids = $&ids gm = $&gm gmb = $&gmb gds = $&gds"
end
foreach d mb3 m3a m3b m4a m4b m9a m9b m10a m10b
  let margin = abs(@n.xdut.x{$d}.nsg13_hv_nmos[vds]) - abs(@n.xdut.x{$d}.nsg13_hv_nmos[vdss])
  let ids = abs(@n.xdut.x{$d}.nsg13_hv_nmos[ids])
  let gm = @n.xdut.x{$d}.nsg13_hv_nmos[gm]
  let gmb = @n.xdut.x{$d}.nsg13_hv_nmos[gmb]
  let gds = @n.xdut.x{$d}.nsg13_hv_nmos[gds]
  echo "device $d margin = $&margin ids = $&ids gm = $&gm gmb = $&gmb gds = $&gds"
end

* gain at the block's own pins, so that the servo drops out
foreach load 5 10 20 30 50
  alter clp = {$load}e-12
  alter cln = {$load}e-12
  ac dec 40 1 2e9
  let a = (v(outp) - v(outn))/(v(inp) - v(inn))
  let adb = db(a)
  let phase = 180/pi*cph(a)
  let a0 = real(a[0])
  let gain_db = db(a0)*a0/abs(a0)
  meas ac gbw when adb=0
  meas ac phase_gbw find phase when adb=0
  let gbw_mhz = gbw/1e6
  let pm_deg = 180 + phase_gbw
  echo "cl_pf = $load gain_db = $&gain_db gbw_mhz = $&gbw_mhz pm_deg = $&pm_deg"
end
.endc
