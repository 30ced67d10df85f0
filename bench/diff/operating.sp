* sarwi_diff operating point from net voltages

.include fixture.spice
VSUPPLY VSUPPLY 0 {vdd}

RSOURCEP RFINP_SOURCE 0 50
RSOURCEN RFINN_SOURCE 0 50
CBLOCKP RFINP_SOURCE RFINP 100p
CBLOCKN RFINN_SOURCE RFINN 100p
RLOADP RFOUTP 0 50
RLOADN RFOUTN 0 50

* Only nets and elements outside the core are read, so the deck runs on the extracted core too.
* Ld's first half runs from DP to its centre tap, against the P half's drain current.
.control
op
if abs(v(xdut.xcore.gb) - v(xdut.gp)) < 1e-4 and abs(v(xdut.xcore.gb) - v(xdut.gn)) < 1e-4
  let supply_ua = -i(vsupply)*1e6
  let m1p_ua = -@l.xdut.xld.l1[i]*1e6
  let m1n_ua = @l.xdut.xld.l2[i]*1e6
  let a_mv = v(iref)*1e3
  let gb_mv = v(xdut.xcore.gb)*1e3
  let vc_mv = v(xdut.xcore.vc)*1e3
  let vds_m1p_mv = (v(xdut.xcore.xp) - v(xdut.sp))*1e3
  let vds_m1n_mv = (v(xdut.xcore.xn) - v(xdut.sn))*1e3
  let vds_m2p_mv = (v(xdut.dp) - v(xdut.xcore.xp))*1e3
  let vds_m2n_mv = (v(xdut.dn) - v(xdut.xcore.xn))*1e3
  let vds_mb_mv = v(xdut.xcore.bd)*1e3
  let vds_mr_mv = (v(iref) - v(xdut.xcore.bd))*1e3
  let vds_mn_mv = v(xdut.xcore.nc)*1e3
  let vds_mnc_mv = (v(xdut.xcore.pg) - v(xdut.xcore.nc))*1e3
  let vsd_mp1_mv = (v(vdd) - v(xdut.xcore.pg))*1e3
  let vsd_mp2_mv = (v(vdd) - v(xdut.xcore.st))*1e3
  let vds_mc_mv = (v(xdut.xcore.st) - v(xdut.xcore.sc))*1e3
  let vds_mt_mv = v(xdut.xcore.mt)*1e3
  let vds_ms_mv = v(xdut.xcore.gb)*1e3
  print supply_ua m1p_ua m1n_ua a_mv gb_mv vc_mv
  print vds_m1p_mv vds_m1n_mv vds_m2p_mv vds_m2n_mv vds_mb_mv vds_mr_mv vds_mn_mv vds_mnc_mv vsd_mp1_mv vsd_mp2_mv vds_mc_mv vds_mt_mv vds_ms_mv
end
.endc

.end
