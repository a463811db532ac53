* VENLA DC headroom: Vds - Vdsat of the bias path at codes 0 and 7
.include ../ip/venla.sp
.param code=0 auxen=1
.include fixture.inc

vsupply vdd 0 {vdd}
ibench pref 0 100u
rsource rfin 0 50
rload rfout 0 50

* DAC cells and switches that are off at code 0 print idle margins,
* which mean nothing. Switches that are on run in triode by design.
.control
foreach code 0 7
  alterparam code = $code
  reset
  op
  echo "code = $code"

  * core and bias, NMOS
  foreach device xcore.xmt xcore.xst xcore.xmc xcore.xcr xcore.xcm xcore.xref xbias.xrefcas xbias.xcasreplica xbias.xedge
    let margin = 1e3*(abs(@n.xdut.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xdut.{$device}.nsg13_lv_nmos[vdss]))
    echo "headroom_mv = $&margin $device"
  end

  * bias feeds and every DAC cell and switch, PMOS
  foreach device xbias.xfeed xbias.xcasfeed xtrim.xub_1 xtrim.xsb xtrim.xu2_1 xtrim.xu2_2 xtrim.xu2_3 xtrim.xu2_4 xtrim.xs2 xtrim.xu1_1 xtrim.xu1_2 xtrim.xs1 xtrim.xu0_1 xtrim.xs0
    let margin = 1e3*(abs(@n.xdut.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xdut.{$device}.nsg13_lv_pmos[vdss]))
    echo "headroom_mv = $&margin $device"
  end
end
.endc
.end
