* gm/ID tables of sg13_lv_nmos and sg13_lv_pmos
.lib cornerMOSlv.lib mos_tt
.param lch=0.5u vds=0.4
.temp 27

* one device each, W = 10 um, |Vgs| swept together, |Vds| fixed
vdd vdd 0 1.2
vgn gn 0 0.5
vdn dn 0 {vds}
xn dn gn 0 0 sg13_lv_nmos w=10u l={lch}
egp gp vdd gn 0 -1
vdp dp 0 {1.2-vds}
xp dp gp vdd vdd sg13_lv_pmos w=10u l={lch}

.control
set wr_singlescale
set wr_vecnames
option numdgt=5
foreach len 0.13u 0.3u 0.5u 1u 2u 4u
  alterparam lch = $len
  reset
  save all @n.xn.nsg13_lv_nmos[gm] @n.xn.nsg13_lv_nmos[gds] @n.xn.nsg13_lv_nmos[cgg] @n.xp.nsg13_lv_pmos[gm] @n.xp.nsg13_lv_pmos[gds] @n.xp.nsg13_lv_pmos[cgg]
  dc vgn 0.05 1.0 0.01
  let idn = -i(vdn)
  let idp = i(vdp)
  let gmn = @n.xn.nsg13_lv_nmos[gm]
  let gdsn = @n.xn.nsg13_lv_nmos[gds]
  let cggn = @n.xn.nsg13_lv_nmos[cgg]
  let gmp = @n.xp.nsg13_lv_pmos[gm]
  let gdsp = @n.xp.nsg13_lv_pmos[gds]
  let cggp = @n.xp.nsg13_lv_pmos[cgg]
  wrdata gmid_n_{$len}.txt gmn/idn idn/10 gmn/gdsn gmn/(2*pi*cggn)
  wrdata gmid_p_{$len}.txt gmp/idp idp/10 gmp/gdsp gmp/(2*pi*cggp)
end
.endc
.end
