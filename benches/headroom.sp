* VENLA DC headroom: Vds - Vdsat of the bias path at codes 0 and 7
.include ../ip/venla.sp
.param code=0 auxen=1
.include fixture.inc

vsupply vdd 0 {vdd}
ibench pref 0 100u
rsource rfin 0 50
rload rfout 0 50

* The DAC cells and switches that are off at code 0 print their idle
* margins, which mean nothing.
.control
foreach code 0 7
  alterparam code = $code
  reset
  op
  echo "code = $code"
  let margin = 1e3*(abs(@n.xdut.xcore.xmt.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xmt.nsg13_lv_nmos[vdss]))
  echo "headroom_core_mt_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xcore.xst.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xst.nsg13_lv_nmos[vdss]))
  echo "headroom_core_st_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xcore.xmc.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xmc.nsg13_lv_nmos[vdss]))
  echo "headroom_core_mc_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xcore.xcr.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xcr.nsg13_lv_nmos[vdss]))
  echo "headroom_core_cr_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xcore.xcm.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xcm.nsg13_lv_nmos[vdss]))
  echo "headroom_core_cm_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xbias.xref.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xref.nsg13_lv_nmos[vdss]))
  echo "headroom_bias_ref_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xbias.xrefcas.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xrefcas.nsg13_lv_nmos[vdss]))
  echo "headroom_bias_refcas_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xbias.xfeed.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xfeed.nsg13_lv_pmos[vdss]))
  echo "headroom_bias_feed_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xbias.xcasfeed.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xcasfeed.nsg13_lv_pmos[vdss]))
  echo "headroom_bias_casfeed_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xbias.xcasreplica.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xcasreplica.nsg13_lv_nmos[vdss]))
  echo "headroom_bias_casreplica_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xbias.xedge.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xedge.nsg13_lv_nmos[vdss]))
  echo "headroom_bias_edge_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xtrim.xub_1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtrim.xub_1.nsg13_lv_pmos[vdss]))
  echo "headroom_trim_ub_1_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xtrim.xub_2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtrim.xub_2.nsg13_lv_pmos[vdss]))
  echo "headroom_trim_ub_2_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xtrim.xub_3.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtrim.xub_3.nsg13_lv_pmos[vdss]))
  echo "headroom_trim_ub_3_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xtrim.xub_4.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtrim.xub_4.nsg13_lv_pmos[vdss]))
  echo "headroom_trim_ub_4_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xtrim.xub_5.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtrim.xub_5.nsg13_lv_pmos[vdss]))
  echo "headroom_trim_ub_5_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xtrim.xsb.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtrim.xsb.nsg13_lv_pmos[vdss]))
  echo "headroom_trim_sb_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xtrim.xu2_1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtrim.xu2_1.nsg13_lv_pmos[vdss]))
  echo "headroom_trim_u2_1_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xtrim.xu2_2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtrim.xu2_2.nsg13_lv_pmos[vdss]))
  echo "headroom_trim_u2_2_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xtrim.xu2_3.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtrim.xu2_3.nsg13_lv_pmos[vdss]))
  echo "headroom_trim_u2_3_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xtrim.xu2_4.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtrim.xu2_4.nsg13_lv_pmos[vdss]))
  echo "headroom_trim_u2_4_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xtrim.xu2_5.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtrim.xu2_5.nsg13_lv_pmos[vdss]))
  echo "headroom_trim_u2_5_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xtrim.xu2_6.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtrim.xu2_6.nsg13_lv_pmos[vdss]))
  echo "headroom_trim_u2_6_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xtrim.xu2_7.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtrim.xu2_7.nsg13_lv_pmos[vdss]))
  echo "headroom_trim_u2_7_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xtrim.xu2_8.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtrim.xu2_8.nsg13_lv_pmos[vdss]))
  echo "headroom_trim_u2_8_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xtrim.xs2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtrim.xs2.nsg13_lv_pmos[vdss]))
  echo "headroom_trim_s2_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xtrim.xu1_1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtrim.xu1_1.nsg13_lv_pmos[vdss]))
  echo "headroom_trim_u1_1_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xtrim.xu1_2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtrim.xu1_2.nsg13_lv_pmos[vdss]))
  echo "headroom_trim_u1_2_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xtrim.xu1_3.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtrim.xu1_3.nsg13_lv_pmos[vdss]))
  echo "headroom_trim_u1_3_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xtrim.xu1_4.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtrim.xu1_4.nsg13_lv_pmos[vdss]))
  echo "headroom_trim_u1_4_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xtrim.xs1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtrim.xs1.nsg13_lv_pmos[vdss]))
  echo "headroom_trim_s1_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xtrim.xu0_1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtrim.xu0_1.nsg13_lv_pmos[vdss]))
  echo "headroom_trim_u0_1_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xtrim.xu0_2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtrim.xu0_2.nsg13_lv_pmos[vdss]))
  echo "headroom_trim_u0_2_mv = $&margin"
  let margin = 1e3*(abs(@n.xdut.xtrim.xs0.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtrim.xs0.nsg13_lv_pmos[vdss]))
  echo "headroom_trim_s0_mv = $&margin"
end
.endc
.end
