oppoint bench: saturation margins and bias-switch poles at input common modes and swings
.param clocked=0 code=7 cm=0.7 diff=0
.include ../circuit/biquad.spice
.include ../circuit/torgm.spice
.include torgm_env.spice

* common mode and differential DC offsets of the input move both nodes
vsp sp 0 {cm + diff/2}
vsn sn 0 {cm - diff/2}
rsp sp inp 1k
rsn sn inn 1k
vten tens 0 0
rten tens test_en 1k

xdut inp inn outp outn ibias clk code0 code1 code2 test_en vdd 0 torgm

* Every analog device of unit 0 of each cell, both cmfb, the bias and both
* followers, at four points: the input common mode at 0.65 and 0.75 V, and
* +-100 mV differential at 0.7 V, so each side of both nodes moves by 50 mV.
* The first Newton attempt from zero never converged on this circuit, so the
* operating point starts with gmin stepping.
.option noopiter
.control
save v(xdut.xcore.n1p) v(xdut.xcore.n1n) v(xdut.n2p) v(xdut.n2n) v(xdut.xcore.vref) @n.xdut.xcore.xin.xu0.xmp.nsg13_lv_nmos[vsat] @n.xdut.xcore.xin.xu0.xmp.nsg13_lv_nmos[ids] @n.xdut.xcore.xin.xu0.xmn.nsg13_lv_nmos[vsat] @n.xdut.xcore.xin.xu0.xmn.nsg13_lv_nmos[ids] @n.xdut.xcore.xin.xu0.xmt.nsg13_lv_nmos[vsat] @n.xdut.xcore.xin.xu0.xmt.nsg13_lv_nmos[ids] @n.xdut.xcore.xin.xu0.xlbp.nsg13_lv_pmos[vsat] @n.xdut.xcore.xin.xu0.xlbp.nsg13_lv_pmos[ids] @n.xdut.xcore.xin.xu0.xlcp.nsg13_lv_pmos[vsat] @n.xdut.xcore.xin.xu0.xlcp.nsg13_lv_pmos[ids] @n.xdut.xcore.xin.xu0.xlbn.nsg13_lv_pmos[vsat] @n.xdut.xcore.xin.xu0.xlbn.nsg13_lv_pmos[ids] @n.xdut.xcore.xin.xu0.xlcn.nsg13_lv_pmos[vsat] @n.xdut.xcore.xin.xu0.xlcn.nsg13_lv_pmos[ids] @n.xdut.xcore.xq.xu0.xmp.nsg13_lv_nmos[vsat] @n.xdut.xcore.xq.xu0.xmp.nsg13_lv_nmos[ids] @n.xdut.xcore.xq.xu0.xmn.nsg13_lv_nmos[vsat] @n.xdut.xcore.xq.xu0.xmn.nsg13_lv_nmos[ids] @n.xdut.xcore.xq.xu0.xmt.nsg13_lv_nmos[vsat] @n.xdut.xcore.xq.xu0.xmt.nsg13_lv_nmos[ids] @n.xdut.xcore.xq.xu0.xlbp.nsg13_lv_pmos[vsat] @n.xdut.xcore.xq.xu0.xlbp.nsg13_lv_pmos[ids] @n.xdut.xcore.xq.xu0.xlcp.nsg13_lv_pmos[vsat] @n.xdut.xcore.xq.xu0.xlcp.nsg13_lv_pmos[ids] @n.xdut.xcore.xq.xu0.xlbn.nsg13_lv_pmos[vsat] @n.xdut.xcore.xq.xu0.xlbn.nsg13_lv_pmos[ids] @n.xdut.xcore.xq.xu0.xlcn.nsg13_lv_pmos[vsat] @n.xdut.xcore.xq.xu0.xlcn.nsg13_lv_pmos[ids] @n.xdut.xcore.xg1.xu0.xmp.nsg13_lv_nmos[vsat] @n.xdut.xcore.xg1.xu0.xmp.nsg13_lv_nmos[ids] @n.xdut.xcore.xg1.xu0.xmn.nsg13_lv_nmos[vsat] @n.xdut.xcore.xg1.xu0.xmn.nsg13_lv_nmos[ids] @n.xdut.xcore.xg1.xu0.xmt.nsg13_lv_nmos[vsat] @n.xdut.xcore.xg1.xu0.xmt.nsg13_lv_nmos[ids] @n.xdut.xcore.xg1.xu0.xlbp.nsg13_lv_pmos[vsat] @n.xdut.xcore.xg1.xu0.xlbp.nsg13_lv_pmos[ids] @n.xdut.xcore.xg1.xu0.xlcp.nsg13_lv_pmos[vsat] @n.xdut.xcore.xg1.xu0.xlcp.nsg13_lv_pmos[ids] @n.xdut.xcore.xg1.xu0.xlbn.nsg13_lv_pmos[vsat] @n.xdut.xcore.xg1.xu0.xlbn.nsg13_lv_pmos[ids] @n.xdut.xcore.xg1.xu0.xlcn.nsg13_lv_pmos[vsat] @n.xdut.xcore.xg1.xu0.xlcn.nsg13_lv_pmos[ids] @n.xdut.xcore.xg2.xu0.xmp.nsg13_lv_nmos[vsat] @n.xdut.xcore.xg2.xu0.xmp.nsg13_lv_nmos[ids] @n.xdut.xcore.xg2.xu0.xmn.nsg13_lv_nmos[vsat] @n.xdut.xcore.xg2.xu0.xmn.nsg13_lv_nmos[ids] @n.xdut.xcore.xg2.xu0.xmt.nsg13_lv_nmos[vsat] @n.xdut.xcore.xg2.xu0.xmt.nsg13_lv_nmos[ids] @n.xdut.xcore.xg2.xu0.xlbp.nsg13_lv_pmos[vsat] @n.xdut.xcore.xg2.xu0.xlbp.nsg13_lv_pmos[ids] @n.xdut.xcore.xg2.xu0.xlcp.nsg13_lv_pmos[vsat] @n.xdut.xcore.xg2.xu0.xlcp.nsg13_lv_pmos[ids] @n.xdut.xcore.xg2.xu0.xlbn.nsg13_lv_pmos[vsat] @n.xdut.xcore.xg2.xu0.xlbn.nsg13_lv_pmos[ids] @n.xdut.xcore.xg2.xu0.xlcn.nsg13_lv_pmos[vsat] @n.xdut.xcore.xg2.xu0.xlcn.nsg13_lv_pmos[ids] @n.xdut.xcore.xcm1.xtaila.nsg13_lv_nmos[vsat] @n.xdut.xcore.xcm1.xtaila.nsg13_lv_nmos[ids] @n.xdut.xcore.xcm1.xtailb.nsg13_lv_nmos[vsat] @n.xdut.xcore.xcm1.xtailb.nsg13_lv_nmos[ids] @n.xdut.xcore.xcm1.xa1.nsg13_lv_nmos[vsat] @n.xdut.xcore.xcm1.xa1.nsg13_lv_nmos[ids] @n.xdut.xcore.xcm1.xa2.nsg13_lv_nmos[vsat] @n.xdut.xcore.xcm1.xa2.nsg13_lv_nmos[ids] @n.xdut.xcore.xcm1.xb1.nsg13_lv_nmos[vsat] @n.xdut.xcore.xcm1.xb1.nsg13_lv_nmos[ids] @n.xdut.xcore.xcm1.xb2.nsg13_lv_nmos[vsat] @n.xdut.xcore.xcm1.xb2.nsg13_lv_nmos[ids] @n.xdut.xcore.xcm1.xdx.nsg13_lv_pmos[vsat] @n.xdut.xcore.xcm1.xdx.nsg13_lv_pmos[ids] @n.xdut.xcore.xcm1.xdy.nsg13_lv_pmos[vsat] @n.xdut.xcore.xcm1.xdy.nsg13_lv_pmos[ids] @n.xdut.xcore.xcm1.xmx.nsg13_lv_pmos[vsat] @n.xdut.xcore.xcm1.xmx.nsg13_lv_pmos[ids] @n.xdut.xcore.xcm1.xmy.nsg13_lv_pmos[vsat] @n.xdut.xcore.xcm1.xmy.nsg13_lv_pmos[ids] @n.xdut.xcore.xcm1.xfd.nsg13_lv_nmos[vsat] @n.xdut.xcore.xcm1.xfd.nsg13_lv_nmos[ids] @n.xdut.xcore.xcm1.xfm.nsg13_lv_nmos[vsat] @n.xdut.xcore.xcm1.xfm.nsg13_lv_nmos[ids] @n.xdut.xcore.xcm1.xd0.nsg13_lv_pmos[vsat] @n.xdut.xcore.xcm1.xd0.nsg13_lv_pmos[ids] @n.xdut.xcore.xcm1.xs0.nsg13_lv_nmos[vsat] @n.xdut.xcore.xcm1.xs0.nsg13_lv_nmos[ids] @n.xdut.xcore.xcm2.xtaila.nsg13_lv_nmos[vsat] @n.xdut.xcore.xcm2.xtaila.nsg13_lv_nmos[ids] @n.xdut.xcore.xcm2.xtailb.nsg13_lv_nmos[vsat] @n.xdut.xcore.xcm2.xtailb.nsg13_lv_nmos[ids] @n.xdut.xcore.xcm2.xa1.nsg13_lv_nmos[vsat] @n.xdut.xcore.xcm2.xa1.nsg13_lv_nmos[ids] @n.xdut.xcore.xcm2.xa2.nsg13_lv_nmos[vsat] @n.xdut.xcore.xcm2.xa2.nsg13_lv_nmos[ids] @n.xdut.xcore.xcm2.xb1.nsg13_lv_nmos[vsat] @n.xdut.xcore.xcm2.xb1.nsg13_lv_nmos[ids] @n.xdut.xcore.xcm2.xb2.nsg13_lv_nmos[vsat] @n.xdut.xcore.xcm2.xb2.nsg13_lv_nmos[ids] @n.xdut.xcore.xcm2.xdx.nsg13_lv_pmos[vsat] @n.xdut.xcore.xcm2.xdx.nsg13_lv_pmos[ids] @n.xdut.xcore.xcm2.xdy.nsg13_lv_pmos[vsat] @n.xdut.xcore.xcm2.xdy.nsg13_lv_pmos[ids] @n.xdut.xcore.xcm2.xmx.nsg13_lv_pmos[vsat] @n.xdut.xcore.xcm2.xmx.nsg13_lv_pmos[ids] @n.xdut.xcore.xcm2.xmy.nsg13_lv_pmos[vsat] @n.xdut.xcore.xcm2.xmy.nsg13_lv_pmos[ids] @n.xdut.xcore.xcm2.xfd.nsg13_lv_nmos[vsat] @n.xdut.xcore.xcm2.xfd.nsg13_lv_nmos[ids] @n.xdut.xcore.xcm2.xfm.nsg13_lv_nmos[vsat] @n.xdut.xcore.xcm2.xfm.nsg13_lv_nmos[ids] @n.xdut.xcore.xcm2.xd0.nsg13_lv_pmos[vsat] @n.xdut.xcore.xcm2.xd0.nsg13_lv_pmos[ids] @n.xdut.xcore.xcm2.xs0.nsg13_lv_nmos[vsat] @n.xdut.xcore.xcm2.xs0.nsg13_lv_nmos[ids] @n.xdut.xbias.xref.nsg13_lv_nmos[vsat] @n.xdut.xbias.xref.nsg13_lv_nmos[ids] @n.xdut.xbias.xrefc.nsg13_lv_nmos[vsat] @n.xdut.xbias.xrefc.nsg13_lv_nmos[ids] @n.xdut.xbias.xcasd.nsg13_lv_nmos[vsat] @n.xdut.xbias.xcasd.nsg13_lv_nmos[ids] @n.xdut.xbias.xcasp.nsg13_lv_pmos[vsat] @n.xdut.xbias.xcasp.nsg13_lv_pmos[ids] @n.xdut.xbias.xpd.nsg13_lv_pmos[vsat] @n.xdut.xbias.xpd.nsg13_lv_pmos[ids] @n.xdut.xbias.xpn.nsg13_lv_nmos[vsat] @n.xdut.xbias.xpn.nsg13_lv_nmos[ids] @n.xdut.xbias.xpnc.nsg13_lv_nmos[vsat] @n.xdut.xbias.xpnc.nsg13_lv_nmos[ids] @n.xdut.xbias.xcmp.nsg13_lv_pmos[vsat] @n.xdut.xbias.xcmp.nsg13_lv_pmos[ids] @n.xdut.xbias.xcmd.nsg13_lv_nmos[vsat] @n.xdut.xbias.xcmd.nsg13_lv_nmos[ids] @n.xdut.xbias.xfp.nsg13_lv_pmos[vsat] @n.xdut.xbias.xfp.nsg13_lv_pmos[ids] @n.xdut.xbias.xfd.nsg13_lv_nmos[vsat] @n.xdut.xbias.xfd.nsg13_lv_nmos[ids] @n.xdut.xfolp.xm1.nsg13_lv_nmos[vsat] @n.xdut.xfolp.xm1.nsg13_lv_nmos[ids] @n.xdut.xfolp.xm2.nsg13_lv_nmos[vsat] @n.xdut.xfolp.xm2.nsg13_lv_nmos[ids] @n.xdut.xfolp.xm3.nsg13_lv_pmos[vsat] @n.xdut.xfolp.xm3.nsg13_lv_pmos[ids] @n.xdut.xfolp.xm4.nsg13_lv_pmos[vsat] @n.xdut.xfolp.xm4.nsg13_lv_pmos[ids] @n.xdut.xfolp.xmt.nsg13_lv_nmos[vsat] @n.xdut.xfolp.xmt.nsg13_lv_nmos[ids] @n.xdut.xfolp.xm5.nsg13_lv_pmos[vsat] @n.xdut.xfolp.xm5.nsg13_lv_pmos[ids] @n.xdut.xfolp.xms.nsg13_lv_nmos[vsat] @n.xdut.xfolp.xms.nsg13_lv_nmos[ids] @n.xdut.xfoln.xm1.nsg13_lv_nmos[vsat] @n.xdut.xfoln.xm1.nsg13_lv_nmos[ids] @n.xdut.xfoln.xm2.nsg13_lv_nmos[vsat] @n.xdut.xfoln.xm2.nsg13_lv_nmos[ids] @n.xdut.xfoln.xm3.nsg13_lv_pmos[vsat] @n.xdut.xfoln.xm3.nsg13_lv_pmos[ids] @n.xdut.xfoln.xm4.nsg13_lv_pmos[vsat] @n.xdut.xfoln.xm4.nsg13_lv_pmos[ids] @n.xdut.xfoln.xmt.nsg13_lv_nmos[vsat] @n.xdut.xfoln.xmt.nsg13_lv_nmos[ids] @n.xdut.xfoln.xm5.nsg13_lv_pmos[vsat] @n.xdut.xfoln.xm5.nsg13_lv_pmos[ids] @n.xdut.xfoln.xms.nsg13_lv_nmos[vsat] @n.xdut.xfoln.xms.nsg13_lv_nmos[ids] @n.xdut.xcore.xin.xen0.xtn.nsg13_lv_nmos[gds] @n.xdut.xcore.xin.xen0.xtp.nsg13_lv_pmos[gds] @n.xdut.xcore.xin.xen0.xtn.nsg13_lv_nmos[cgs] @n.xdut.xcore.xin.xen0.xtn.nsg13_lv_nmos[cgd] @n.xdut.xcore.xin.xen0.xtp.nsg13_lv_pmos[cgs] @n.xdut.xcore.xin.xen0.xtp.nsg13_lv_pmos[cgd] @n.xdut.xcore.xin.xu0.xmt.nsg13_lv_nmos[cgg] @n.xdut.xcore.xin.xen0.xln.nsg13_lv_nmos[gds] @n.xdut.xcore.xin.xen0.xlp.nsg13_lv_pmos[gds] @n.xdut.xcore.xin.xen0.xln.nsg13_lv_nmos[cgs] @n.xdut.xcore.xin.xen0.xln.nsg13_lv_nmos[cgd] @n.xdut.xcore.xin.xen0.xlp.nsg13_lv_pmos[cgs] @n.xdut.xcore.xin.xen0.xlp.nsg13_lv_pmos[cgd] @n.xdut.xcore.xin.xu0.xlbp.nsg13_lv_pmos[cgg] @n.xdut.xcore.xin.xu0.xlbn.nsg13_lv_pmos[cgg] @n.xdut.xcore.xin.xen0.xcn.nsg13_lv_nmos[gds] @n.xdut.xcore.xin.xen0.xcp.nsg13_lv_pmos[gds] @n.xdut.xcore.xin.xen0.xcn.nsg13_lv_nmos[cgs] @n.xdut.xcore.xin.xen0.xcn.nsg13_lv_nmos[cgd] @n.xdut.xcore.xin.xen0.xcp.nsg13_lv_pmos[cgs] @n.xdut.xcore.xin.xen0.xcp.nsg13_lv_pmos[cgd] @n.xdut.xcore.xin.xu0.xlcp.nsg13_lv_pmos[cgg] @n.xdut.xcore.xin.xu0.xlcn.nsg13_lv_pmos[cgg] @n.xdut.xcore.xq.xen0.xtn.nsg13_lv_nmos[gds] @n.xdut.xcore.xq.xen0.xtp.nsg13_lv_pmos[gds] @n.xdut.xcore.xq.xen0.xtn.nsg13_lv_nmos[cgs] @n.xdut.xcore.xq.xen0.xtn.nsg13_lv_nmos[cgd] @n.xdut.xcore.xq.xen0.xtp.nsg13_lv_pmos[cgs] @n.xdut.xcore.xq.xen0.xtp.nsg13_lv_pmos[cgd] @n.xdut.xcore.xq.xu0.xmt.nsg13_lv_nmos[cgg] @n.xdut.xcore.xq.xen0.xln.nsg13_lv_nmos[gds] @n.xdut.xcore.xq.xen0.xlp.nsg13_lv_pmos[gds] @n.xdut.xcore.xq.xen0.xln.nsg13_lv_nmos[cgs] @n.xdut.xcore.xq.xen0.xln.nsg13_lv_nmos[cgd] @n.xdut.xcore.xq.xen0.xlp.nsg13_lv_pmos[cgs] @n.xdut.xcore.xq.xen0.xlp.nsg13_lv_pmos[cgd] @n.xdut.xcore.xq.xu0.xlbp.nsg13_lv_pmos[cgg] @n.xdut.xcore.xq.xu0.xlbn.nsg13_lv_pmos[cgg] @n.xdut.xcore.xq.xen0.xcn.nsg13_lv_nmos[gds] @n.xdut.xcore.xq.xen0.xcp.nsg13_lv_pmos[gds] @n.xdut.xcore.xq.xen0.xcn.nsg13_lv_nmos[cgs] @n.xdut.xcore.xq.xen0.xcn.nsg13_lv_nmos[cgd] @n.xdut.xcore.xq.xen0.xcp.nsg13_lv_pmos[cgs] @n.xdut.xcore.xq.xen0.xcp.nsg13_lv_pmos[cgd] @n.xdut.xcore.xq.xu0.xlcp.nsg13_lv_pmos[cgg] @n.xdut.xcore.xq.xu0.xlcn.nsg13_lv_pmos[cgg] @n.xdut.xcore.xg1.xen0.xtn.nsg13_lv_nmos[gds] @n.xdut.xcore.xg1.xen0.xtp.nsg13_lv_pmos[gds] @n.xdut.xcore.xg1.xen0.xtn.nsg13_lv_nmos[cgs] @n.xdut.xcore.xg1.xen0.xtn.nsg13_lv_nmos[cgd] @n.xdut.xcore.xg1.xen0.xtp.nsg13_lv_pmos[cgs] @n.xdut.xcore.xg1.xen0.xtp.nsg13_lv_pmos[cgd] @n.xdut.xcore.xg1.xu0.xmt.nsg13_lv_nmos[cgg] @n.xdut.xcore.xg1.xen0.xln.nsg13_lv_nmos[gds] @n.xdut.xcore.xg1.xen0.xlp.nsg13_lv_pmos[gds] @n.xdut.xcore.xg1.xen0.xln.nsg13_lv_nmos[cgs] @n.xdut.xcore.xg1.xen0.xln.nsg13_lv_nmos[cgd] @n.xdut.xcore.xg1.xen0.xlp.nsg13_lv_pmos[cgs] @n.xdut.xcore.xg1.xen0.xlp.nsg13_lv_pmos[cgd] @n.xdut.xcore.xg1.xu0.xlbp.nsg13_lv_pmos[cgg] @n.xdut.xcore.xg1.xu0.xlbn.nsg13_lv_pmos[cgg] @n.xdut.xcore.xg1.xen0.xcn.nsg13_lv_nmos[gds] @n.xdut.xcore.xg1.xen0.xcp.nsg13_lv_pmos[gds] @n.xdut.xcore.xg1.xen0.xcn.nsg13_lv_nmos[cgs] @n.xdut.xcore.xg1.xen0.xcn.nsg13_lv_nmos[cgd] @n.xdut.xcore.xg1.xen0.xcp.nsg13_lv_pmos[cgs] @n.xdut.xcore.xg1.xen0.xcp.nsg13_lv_pmos[cgd] @n.xdut.xcore.xg1.xu0.xlcp.nsg13_lv_pmos[cgg] @n.xdut.xcore.xg1.xu0.xlcn.nsg13_lv_pmos[cgg] @n.xdut.xcore.xg2.xen0.xtn.nsg13_lv_nmos[gds] @n.xdut.xcore.xg2.xen0.xtp.nsg13_lv_pmos[gds] @n.xdut.xcore.xg2.xen0.xtn.nsg13_lv_nmos[cgs] @n.xdut.xcore.xg2.xen0.xtn.nsg13_lv_nmos[cgd] @n.xdut.xcore.xg2.xen0.xtp.nsg13_lv_pmos[cgs] @n.xdut.xcore.xg2.xen0.xtp.nsg13_lv_pmos[cgd] @n.xdut.xcore.xg2.xu0.xmt.nsg13_lv_nmos[cgg] @n.xdut.xcore.xg2.xen0.xln.nsg13_lv_nmos[gds] @n.xdut.xcore.xg2.xen0.xlp.nsg13_lv_pmos[gds] @n.xdut.xcore.xg2.xen0.xln.nsg13_lv_nmos[cgs] @n.xdut.xcore.xg2.xen0.xln.nsg13_lv_nmos[cgd] @n.xdut.xcore.xg2.xen0.xlp.nsg13_lv_pmos[cgs] @n.xdut.xcore.xg2.xen0.xlp.nsg13_lv_pmos[cgd] @n.xdut.xcore.xg2.xu0.xlbp.nsg13_lv_pmos[cgg] @n.xdut.xcore.xg2.xu0.xlbn.nsg13_lv_pmos[cgg] @n.xdut.xcore.xg2.xen0.xcn.nsg13_lv_nmos[gds] @n.xdut.xcore.xg2.xen0.xcp.nsg13_lv_pmos[gds] @n.xdut.xcore.xg2.xen0.xcn.nsg13_lv_nmos[cgs] @n.xdut.xcore.xg2.xen0.xcn.nsg13_lv_nmos[cgd] @n.xdut.xcore.xg2.xen0.xcp.nsg13_lv_pmos[cgs] @n.xdut.xcore.xg2.xen0.xcp.nsg13_lv_pmos[cgd] @n.xdut.xcore.xg2.xu0.xlcp.nsg13_lv_pmos[cgg] @n.xdut.xcore.xg2.xu0.xlcn.nsg13_lv_pmos[cgg]
foreach c 0 7
foreach point 0 1 2 3
  if $point = 0
    alterparam cm = 0.65
    alterparam diff = 0
  end
  if $point = 1
    alterparam cm = 0.75
  end
  if $point = 2
    alterparam cm = 0.7
    alterparam diff = -0.1
  end
  if $point = 3
    alterparam diff = 0.1
  end
  alterparam code = $c
  reset
  op
  echo "code $c point $point"
  * worst saturation margin of the analog devices (PSP's vsat = vds - vdsat)
  let worst = 10
  foreach dev n.xdut.xcore.xin.xu0.xmp.nsg13_lv_nmos n.xdut.xcore.xin.xu0.xmn.nsg13_lv_nmos n.xdut.xcore.xin.xu0.xmt.nsg13_lv_nmos n.xdut.xcore.xin.xu0.xlbp.nsg13_lv_pmos n.xdut.xcore.xin.xu0.xlcp.nsg13_lv_pmos n.xdut.xcore.xin.xu0.xlbn.nsg13_lv_pmos n.xdut.xcore.xin.xu0.xlcn.nsg13_lv_pmos n.xdut.xcore.xq.xu0.xmp.nsg13_lv_nmos n.xdut.xcore.xq.xu0.xmn.nsg13_lv_nmos n.xdut.xcore.xq.xu0.xmt.nsg13_lv_nmos n.xdut.xcore.xq.xu0.xlbp.nsg13_lv_pmos n.xdut.xcore.xq.xu0.xlcp.nsg13_lv_pmos n.xdut.xcore.xq.xu0.xlbn.nsg13_lv_pmos n.xdut.xcore.xq.xu0.xlcn.nsg13_lv_pmos n.xdut.xcore.xg1.xu0.xmp.nsg13_lv_nmos n.xdut.xcore.xg1.xu0.xmn.nsg13_lv_nmos n.xdut.xcore.xg1.xu0.xmt.nsg13_lv_nmos n.xdut.xcore.xg1.xu0.xlbp.nsg13_lv_pmos n.xdut.xcore.xg1.xu0.xlcp.nsg13_lv_pmos n.xdut.xcore.xg1.xu0.xlbn.nsg13_lv_pmos n.xdut.xcore.xg1.xu0.xlcn.nsg13_lv_pmos n.xdut.xcore.xg2.xu0.xmp.nsg13_lv_nmos n.xdut.xcore.xg2.xu0.xmn.nsg13_lv_nmos n.xdut.xcore.xg2.xu0.xmt.nsg13_lv_nmos n.xdut.xcore.xg2.xu0.xlbp.nsg13_lv_pmos n.xdut.xcore.xg2.xu0.xlcp.nsg13_lv_pmos n.xdut.xcore.xg2.xu0.xlbn.nsg13_lv_pmos n.xdut.xcore.xg2.xu0.xlcn.nsg13_lv_pmos n.xdut.xcore.xcm1.xtaila.nsg13_lv_nmos n.xdut.xcore.xcm1.xtailb.nsg13_lv_nmos n.xdut.xcore.xcm1.xa1.nsg13_lv_nmos n.xdut.xcore.xcm1.xa2.nsg13_lv_nmos n.xdut.xcore.xcm1.xb1.nsg13_lv_nmos n.xdut.xcore.xcm1.xb2.nsg13_lv_nmos n.xdut.xcore.xcm1.xdx.nsg13_lv_pmos n.xdut.xcore.xcm1.xdy.nsg13_lv_pmos n.xdut.xcore.xcm1.xmx.nsg13_lv_pmos n.xdut.xcore.xcm1.xmy.nsg13_lv_pmos n.xdut.xcore.xcm1.xfd.nsg13_lv_nmos n.xdut.xcore.xcm1.xfm.nsg13_lv_nmos n.xdut.xcore.xcm1.xd0.nsg13_lv_pmos n.xdut.xcore.xcm1.xs0.nsg13_lv_nmos n.xdut.xcore.xcm2.xtaila.nsg13_lv_nmos n.xdut.xcore.xcm2.xtailb.nsg13_lv_nmos n.xdut.xcore.xcm2.xa1.nsg13_lv_nmos n.xdut.xcore.xcm2.xa2.nsg13_lv_nmos n.xdut.xcore.xcm2.xb1.nsg13_lv_nmos n.xdut.xcore.xcm2.xb2.nsg13_lv_nmos n.xdut.xcore.xcm2.xdx.nsg13_lv_pmos n.xdut.xcore.xcm2.xdy.nsg13_lv_pmos n.xdut.xcore.xcm2.xmx.nsg13_lv_pmos n.xdut.xcore.xcm2.xmy.nsg13_lv_pmos n.xdut.xcore.xcm2.xfd.nsg13_lv_nmos n.xdut.xcore.xcm2.xfm.nsg13_lv_nmos n.xdut.xcore.xcm2.xd0.nsg13_lv_pmos n.xdut.xcore.xcm2.xs0.nsg13_lv_nmos n.xdut.xbias.xref.nsg13_lv_nmos n.xdut.xbias.xrefc.nsg13_lv_nmos n.xdut.xbias.xcasd.nsg13_lv_nmos n.xdut.xbias.xcasp.nsg13_lv_pmos n.xdut.xbias.xpd.nsg13_lv_pmos n.xdut.xbias.xpn.nsg13_lv_nmos n.xdut.xbias.xpnc.nsg13_lv_nmos n.xdut.xbias.xcmp.nsg13_lv_pmos n.xdut.xbias.xcmd.nsg13_lv_nmos n.xdut.xbias.xfp.nsg13_lv_pmos n.xdut.xbias.xfd.nsg13_lv_nmos n.xdut.xfolp.xm1.nsg13_lv_nmos n.xdut.xfolp.xm2.nsg13_lv_nmos n.xdut.xfolp.xm3.nsg13_lv_pmos n.xdut.xfolp.xm4.nsg13_lv_pmos n.xdut.xfolp.xmt.nsg13_lv_nmos n.xdut.xfolp.xm5.nsg13_lv_pmos n.xdut.xfolp.xms.nsg13_lv_nmos n.xdut.xfoln.xm1.nsg13_lv_nmos n.xdut.xfoln.xm2.nsg13_lv_nmos n.xdut.xfoln.xm3.nsg13_lv_pmos n.xdut.xfoln.xm4.nsg13_lv_pmos n.xdut.xfoln.xmt.nsg13_lv_nmos n.xdut.xfoln.xm5.nsg13_lv_pmos n.xdut.xfoln.xms.nsg13_lv_nmos
    let m = @{$dev}[vsat]
    let mmv = m * 1000
    echo "margin_mv $dev $&mmv"
    if m < worst
      let worst = m
      set worstdev = $dev
    end
  end
  let worst_mv = worst * 1000
  echo "sat_margin_mv = $&worst_mv"
  echo "worst device $worstdev"
let cm1 = (v(xdut.xcore.n1p) + v(xdut.xcore.n1n)) / 2 - v(xdut.xcore.vref)
let cm2 = (v(xdut.n2p) + v(xdut.n2n)) / 2 - v(xdut.xcore.vref)
let cm1_mv = cm1 * 1000
let cm2_mv = cm2 * 1000
echo "node1_cm_error_mv = $&cm1_mv"
echo "node2_cm_error_mv = $&cm2_mv"
end
end
* pass-gate poles: on-resistance against the gates it drives and its own channel
let ron = 1 / (@n.xdut.xcore.xin.xen0.xtn.nsg13_lv_nmos[gds] + @n.xdut.xcore.xin.xen0.xtp.nsg13_lv_pmos[gds])
let cg = @n.xdut.xcore.xin.xu0.xmt.nsg13_lv_nmos[cgg] + @n.xdut.xcore.xin.xen0.xtn.nsg13_lv_nmos[cgs] + @n.xdut.xcore.xin.xen0.xtn.nsg13_lv_nmos[cgd] + @n.xdut.xcore.xin.xen0.xtp.nsg13_lv_pmos[cgs] + @n.xdut.xcore.xin.xen0.xtp.nsg13_lv_pmos[cgd]
let pole = 1 / (2 * pi * ron * cg) / 1e6
echo "switch_pole_mhz_xin_vtail = $&pole"
let ron = 1 / (@n.xdut.xcore.xin.xen0.xln.nsg13_lv_nmos[gds] + @n.xdut.xcore.xin.xen0.xlp.nsg13_lv_pmos[gds])
let cg = @n.xdut.xcore.xin.xu0.xlbp.nsg13_lv_pmos[cgg] + @n.xdut.xcore.xin.xu0.xlbn.nsg13_lv_pmos[cgg] + @n.xdut.xcore.xin.xen0.xln.nsg13_lv_nmos[cgs] + @n.xdut.xcore.xin.xen0.xln.nsg13_lv_nmos[cgd] + @n.xdut.xcore.xin.xen0.xlp.nsg13_lv_pmos[cgs] + @n.xdut.xcore.xin.xen0.xlp.nsg13_lv_pmos[cgd]
let pole = 1 / (2 * pi * ron * cg) / 1e6
echo "switch_pole_mhz_xin_vload = $&pole"
let ron = 1 / (@n.xdut.xcore.xin.xen0.xcn.nsg13_lv_nmos[gds] + @n.xdut.xcore.xin.xen0.xcp.nsg13_lv_pmos[gds])
let cg = @n.xdut.xcore.xin.xu0.xlcp.nsg13_lv_pmos[cgg] + @n.xdut.xcore.xin.xu0.xlcn.nsg13_lv_pmos[cgg] + @n.xdut.xcore.xin.xen0.xcn.nsg13_lv_nmos[cgs] + @n.xdut.xcore.xin.xen0.xcn.nsg13_lv_nmos[cgd] + @n.xdut.xcore.xin.xen0.xcp.nsg13_lv_pmos[cgs] + @n.xdut.xcore.xin.xen0.xcp.nsg13_lv_pmos[cgd]
let pole = 1 / (2 * pi * ron * cg) / 1e6
echo "switch_pole_mhz_xin_vcm = $&pole"
let ron = 1 / (@n.xdut.xcore.xq.xen0.xtn.nsg13_lv_nmos[gds] + @n.xdut.xcore.xq.xen0.xtp.nsg13_lv_pmos[gds])
let cg = @n.xdut.xcore.xq.xu0.xmt.nsg13_lv_nmos[cgg] + @n.xdut.xcore.xq.xen0.xtn.nsg13_lv_nmos[cgs] + @n.xdut.xcore.xq.xen0.xtn.nsg13_lv_nmos[cgd] + @n.xdut.xcore.xq.xen0.xtp.nsg13_lv_pmos[cgs] + @n.xdut.xcore.xq.xen0.xtp.nsg13_lv_pmos[cgd]
let pole = 1 / (2 * pi * ron * cg) / 1e6
echo "switch_pole_mhz_xq_vtail = $&pole"
let ron = 1 / (@n.xdut.xcore.xq.xen0.xln.nsg13_lv_nmos[gds] + @n.xdut.xcore.xq.xen0.xlp.nsg13_lv_pmos[gds])
let cg = @n.xdut.xcore.xq.xu0.xlbp.nsg13_lv_pmos[cgg] + @n.xdut.xcore.xq.xu0.xlbn.nsg13_lv_pmos[cgg] + @n.xdut.xcore.xq.xen0.xln.nsg13_lv_nmos[cgs] + @n.xdut.xcore.xq.xen0.xln.nsg13_lv_nmos[cgd] + @n.xdut.xcore.xq.xen0.xlp.nsg13_lv_pmos[cgs] + @n.xdut.xcore.xq.xen0.xlp.nsg13_lv_pmos[cgd]
let pole = 1 / (2 * pi * ron * cg) / 1e6
echo "switch_pole_mhz_xq_vload = $&pole"
let ron = 1 / (@n.xdut.xcore.xq.xen0.xcn.nsg13_lv_nmos[gds] + @n.xdut.xcore.xq.xen0.xcp.nsg13_lv_pmos[gds])
let cg = @n.xdut.xcore.xq.xu0.xlcp.nsg13_lv_pmos[cgg] + @n.xdut.xcore.xq.xu0.xlcn.nsg13_lv_pmos[cgg] + @n.xdut.xcore.xq.xen0.xcn.nsg13_lv_nmos[cgs] + @n.xdut.xcore.xq.xen0.xcn.nsg13_lv_nmos[cgd] + @n.xdut.xcore.xq.xen0.xcp.nsg13_lv_pmos[cgs] + @n.xdut.xcore.xq.xen0.xcp.nsg13_lv_pmos[cgd]
let pole = 1 / (2 * pi * ron * cg) / 1e6
echo "switch_pole_mhz_xq_vcm = $&pole"
let ron = 1 / (@n.xdut.xcore.xg1.xen0.xtn.nsg13_lv_nmos[gds] + @n.xdut.xcore.xg1.xen0.xtp.nsg13_lv_pmos[gds])
let cg = @n.xdut.xcore.xg1.xu0.xmt.nsg13_lv_nmos[cgg] + @n.xdut.xcore.xg1.xen0.xtn.nsg13_lv_nmos[cgs] + @n.xdut.xcore.xg1.xen0.xtn.nsg13_lv_nmos[cgd] + @n.xdut.xcore.xg1.xen0.xtp.nsg13_lv_pmos[cgs] + @n.xdut.xcore.xg1.xen0.xtp.nsg13_lv_pmos[cgd]
let pole = 1 / (2 * pi * ron * cg) / 1e6
echo "switch_pole_mhz_xg1_vtail = $&pole"
let ron = 1 / (@n.xdut.xcore.xg1.xen0.xln.nsg13_lv_nmos[gds] + @n.xdut.xcore.xg1.xen0.xlp.nsg13_lv_pmos[gds])
let cg = @n.xdut.xcore.xg1.xu0.xlbp.nsg13_lv_pmos[cgg] + @n.xdut.xcore.xg1.xu0.xlbn.nsg13_lv_pmos[cgg] + @n.xdut.xcore.xg1.xen0.xln.nsg13_lv_nmos[cgs] + @n.xdut.xcore.xg1.xen0.xln.nsg13_lv_nmos[cgd] + @n.xdut.xcore.xg1.xen0.xlp.nsg13_lv_pmos[cgs] + @n.xdut.xcore.xg1.xen0.xlp.nsg13_lv_pmos[cgd]
let pole = 1 / (2 * pi * ron * cg) / 1e6
echo "switch_pole_mhz_xg1_vload = $&pole"
let ron = 1 / (@n.xdut.xcore.xg1.xen0.xcn.nsg13_lv_nmos[gds] + @n.xdut.xcore.xg1.xen0.xcp.nsg13_lv_pmos[gds])
let cg = @n.xdut.xcore.xg1.xu0.xlcp.nsg13_lv_pmos[cgg] + @n.xdut.xcore.xg1.xu0.xlcn.nsg13_lv_pmos[cgg] + @n.xdut.xcore.xg1.xen0.xcn.nsg13_lv_nmos[cgs] + @n.xdut.xcore.xg1.xen0.xcn.nsg13_lv_nmos[cgd] + @n.xdut.xcore.xg1.xen0.xcp.nsg13_lv_pmos[cgs] + @n.xdut.xcore.xg1.xen0.xcp.nsg13_lv_pmos[cgd]
let pole = 1 / (2 * pi * ron * cg) / 1e6
echo "switch_pole_mhz_xg1_vcm = $&pole"
let ron = 1 / (@n.xdut.xcore.xg2.xen0.xtn.nsg13_lv_nmos[gds] + @n.xdut.xcore.xg2.xen0.xtp.nsg13_lv_pmos[gds])
let cg = @n.xdut.xcore.xg2.xu0.xmt.nsg13_lv_nmos[cgg] + @n.xdut.xcore.xg2.xen0.xtn.nsg13_lv_nmos[cgs] + @n.xdut.xcore.xg2.xen0.xtn.nsg13_lv_nmos[cgd] + @n.xdut.xcore.xg2.xen0.xtp.nsg13_lv_pmos[cgs] + @n.xdut.xcore.xg2.xen0.xtp.nsg13_lv_pmos[cgd]
let pole = 1 / (2 * pi * ron * cg) / 1e6
echo "switch_pole_mhz_xg2_vtail = $&pole"
let ron = 1 / (@n.xdut.xcore.xg2.xen0.xln.nsg13_lv_nmos[gds] + @n.xdut.xcore.xg2.xen0.xlp.nsg13_lv_pmos[gds])
let cg = @n.xdut.xcore.xg2.xu0.xlbp.nsg13_lv_pmos[cgg] + @n.xdut.xcore.xg2.xu0.xlbn.nsg13_lv_pmos[cgg] + @n.xdut.xcore.xg2.xen0.xln.nsg13_lv_nmos[cgs] + @n.xdut.xcore.xg2.xen0.xln.nsg13_lv_nmos[cgd] + @n.xdut.xcore.xg2.xen0.xlp.nsg13_lv_pmos[cgs] + @n.xdut.xcore.xg2.xen0.xlp.nsg13_lv_pmos[cgd]
let pole = 1 / (2 * pi * ron * cg) / 1e6
echo "switch_pole_mhz_xg2_vload = $&pole"
let ron = 1 / (@n.xdut.xcore.xg2.xen0.xcn.nsg13_lv_nmos[gds] + @n.xdut.xcore.xg2.xen0.xcp.nsg13_lv_pmos[gds])
let cg = @n.xdut.xcore.xg2.xu0.xlcp.nsg13_lv_pmos[cgg] + @n.xdut.xcore.xg2.xu0.xlcn.nsg13_lv_pmos[cgg] + @n.xdut.xcore.xg2.xen0.xcn.nsg13_lv_nmos[cgs] + @n.xdut.xcore.xg2.xen0.xcn.nsg13_lv_nmos[cgd] + @n.xdut.xcore.xg2.xen0.xcp.nsg13_lv_pmos[cgs] + @n.xdut.xcore.xg2.xen0.xcp.nsg13_lv_pmos[cgd]
let pole = 1 / (2 * pi * ron * cg) / 1e6
echo "switch_pole_mhz_xg2_vcm = $&pole"
.endc
.end
