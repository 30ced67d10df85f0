* sarwi operating point: bias currents and headroom

.include fixture.spice
VSUPPLY VSUPPLY 0 {vdd}

RSOURCE RFIN_SOURCE 0 50
CBLOCK RFIN_SOURCE RFIN 100p
RLOAD RFOUT 0 50

.control
op
if abs(v(iref) - v(xdut.g)) < 1e-4
  let m1_ua = @n.xdut.xcore.xm1.nsg13_lv_nmos[ids]*1e6
  let stack_ua = @n.xdut.xcore.xmd.nsg13_lv_nmos[ids]*1e6
  let copy_ua = @n.xdut.xcore.xmn.nsg13_lv_nmos[ids]*1e6
  let m1_margin_mv = (@n.xdut.xcore.xm1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm1.nsg13_lv_nmos[vdss])*1e3
  let m2_margin_mv = (@n.xdut.xcore.xm2.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm2.nsg13_lv_nmos[vdss])*1e3
  let mr_margin_mv = (@n.xdut.xcore.xmr.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmr.nsg13_lv_nmos[vdss])*1e3
  let mb_margin_mv = (@n.xdut.xcore.xmb.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmb.nsg13_lv_nmos[vdss])*1e3
  let mp2_vsd_mv = (v(vdd) - v(xdut.xcore.st))*1e3
  let vdd_minus_vcasc_mv = (v(vdd) - v(xdut.xcore.vc))*1e3
  let m1_gm_id = @n.xdut.xcore.xm1.nsg13_lv_nmos[gm]/@n.xdut.xcore.xm1.nsg13_lv_nmos[ids]
  let startup_na = @n.xdut.xcore.xmsu.nsg13_lv_nmos[ids]*1e9
  print m1_ua stack_ua copy_ua m1_margin_mv m2_margin_mv mr_margin_mv mb_margin_mv mp2_vsd_mv vdd_minus_vcasc_mv m1_gm_id startup_na
end
.endc

.end
