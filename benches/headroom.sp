* VENLA DC headroom: Vds - Vdsat of the bias path at codes 0 and 7
.include ../ip/venla.sp
.param code=0 auxen=1
.include fixture.inc

vsupply vdd 0 {vdd}
ibench pref 0 100u
rsource rfin 0 50
rload rfout 0 50

* DAC cells and switches that are off at code 0 print idle margins,
* which mean nothing. Switches that are on run in triode by design, and so
* may xbias.xpass, the vcas generator's device from vdd (its loop absorbs it).
.control
foreach code 0 7
  alterparam code = $code
  reset
  op
  echo "code = $code"
  * the drain-source voltage of the pair that the bias sets, and what the
  * vcas generator keeps under vdd
  let xs = 1e3*(v(xdut.xcore.x) - v(xdut.s))
  echo "x_minus_s_mv = $&xs"
  let vcas_room = 1e3*(v(vdd) - v(xdut.vcas))
  echo "vdd_minus_vcas_mv = $&vcas_room"

  * core and bias, NMOS
  foreach device xcore.xmt xcore.xst xcore.xmc xcore.xcr xcore.xcm xbias.xnrc xbias.xnbp xbias.xnbpc xbias.xnf xbias.xnt xbias.xm1 xbias.xm2 xbias.xc1 xbias.xc2 xbias.xgf
    let margin = 1e3*(abs(@n.xdut.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xdut.{$device}.nsg13_lv_nmos[vdss]))
    echo "headroom_mv = $&margin $device"
  end

  * bias feeds and every DAC cell and switch, PMOS
  foreach device xbias.xpvb xbias.xpgs xbias.xpass xtrim.xub_1 xtrim.xsb xtrim.xu2_1 xtrim.xu2_2 xtrim.xu2_3 xtrim.xu2_4 xtrim.xs2 xtrim.xu1_1 xtrim.xu1_2 xtrim.xs1 xtrim.xu0_1 xtrim.xs0
    let margin = 1e3*(abs(@n.xdut.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xdut.{$device}.nsg13_lv_pmos[vdss]))
    echo "headroom_mv = $&margin $device"
  end
end
.endc
.end
