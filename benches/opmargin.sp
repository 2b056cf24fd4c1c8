* thawband unit OTA operating-point margins

* supply, bias and range buffer
vdd vdd 0 {vdd}
vselect select 0 dc 0
brange range 0 v=v(vdd)*v(select)
vtrim3 trim3 0 {vdd}
xbias trim3 0 0 0 pd_hi pd_lo ntail ptail pfold ncas pcas vdd 0 thawband_bias
xctrl range 0 range_hi range_lo pd_hi pd_lo vdd 0 thawband_ctrl

* unit OTA in unity feedback
* The buffer keeps the loop resistor off the output, and voffset puts the output at vcm + voffset.
ehalf half 0 vdd 0 0.5
vshift cm half dc 0
xota cm inn out ntail ptail pfold ncas pcas range_hi range_lo vdd 0 thawband_ota
efb fbk 0 out 0 1
voffset fbk fbk2 dc 0
rfb fbk2 inn 10meg

* unit OTA steered by 100 mV with its output held at vcm
esteerp sp half vsteer 0 0.5
esteern sn half vsteer 0 -0.5
vsteer vsteer 0 dc 0
vhold held half dc 0
xsteer sp sn held ntail ptail pfold ncas pcas range_hi range_lo vdd 0 thawband_ota

.options rshunt=1e12 method=gear reltol=1e-4

.control
set num_threads=1

foreach rangev 0 1
  alter vselect dc=$rangev

* steps: output at vcm - 0.3, vcm, vcm + 0.3, inputs at vcm - 0.1 and vcm + 0.1
  foreach step 1 2 3 4 5
    alter voffset dc=0
    alter vshift dc=0
    if $step = 1
      alter voffset dc=-0.3
    end
    if $step = 3
      alter voffset dc=0.3
    end
    if $step = 4
      alter vshift dc=-0.1
    end
    if $step = 5
      alter vshift dc=0.1
    end
    op
    let vout = v(out) - v(half)
    echo "opnode $rangev $step out $&vout"
    foreach device xmfa1 xmfb1 xmca xmcb xmtp1
      let vds = @n.xota.{$device}.nsg13_hv_pmos[vds]
      let vdss = @n.xota.{$device}.nsg13_hv_pmos[vdss]
      let ids = @n.xota.{$device}.nsg13_hv_pmos[ids]
      echo "oprow $rangev $step $device $&vds $&vdss $&ids"
    end
    foreach device xmka1 xmkb1 xmcna xmcnb xmtn1
      let vds = @n.xota.{$device}.nsg13_hv_nmos[vds]
      let vdss = @n.xota.{$device}.nsg13_hv_nmos[vdss]
      let ids = @n.xota.{$device}.nsg13_hv_nmos[ids]
      echo "oprow $rangev $step $device $&vds $&vdss $&ids"
    end
  end

* steer by -100, 0 and +100 mV
  foreach steer -0.1 0 0.1
    alter vsteer dc=$steer
    op
    let left = @n.xsteer.xmcna.nsg13_hv_nmos[ids]
    let right = @n.xsteer.xmcnb.nsg13_hv_nmos[ids]
    let pleft = @n.xsteer.xmca.nsg13_hv_pmos[ids]
    let pright = @n.xsteer.xmcb.nsg13_hv_pmos[ids]
    echo "steerrow $rangev $steer $&left $&right $&pleft $&pright"
  end
end
.endc
.end
